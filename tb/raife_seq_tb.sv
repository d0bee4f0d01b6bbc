// Self-checking bench of the wake sequencer, driving the real-number model of the front end.

`timescale 1ns / 1ps

module raife_seq_tb;

    // Clock grid of the transistor wake runs, rising edges at 1.005 us + k us
    localparam real PERIOD_NS     = 1000.0;
    localparam real FIRST_EDGE_NS = 1005.0;

    // Rising clock edges from the moment en and rst_n are both high
    localparam int BIAS_EDGE    = 3;
    localparam int CM_EDGE      = 36;
    localparam int RELEASE_EDGE = 44;

    localparam real BAND_V      = 10e-3;
    localparam real VCM_TOL_V   = 1e-6;
    localparam real LIMIT_US    = 30000.0;

    // Band hold after ready, long against the closed-loop pole and the CM loop
    localparam real HOLD_NS     = 400000.0;
    localparam int  HOLD_EDGES  = 405;

    // Front end pins
    real        elp = 1.0;
    real        eln = 0.7;
    real        vcm = 0.8;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [3:0] cnt;
    real        outp, outn;
    logic       ready;

    raife_afe_model dut (
        .elp  (elp),
        .eln  (eln),
        .vcm  (vcm),
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .cnt  (cnt),
        .outp (outp),
        .outn (outn),
        .ready(ready)
    );

    wire bias_en = dut.sequencer.bias_en;
    wire cm_rst  = dut.sequencer.cm_rst;
    wire amp_rst = dut.sequencer.amp_rst;

    int      failures = 0;
    logic    armed = 1'b0;
    real     step_ns;

    // Clock
    logic    clock_on = 1'b1;
    int      posedges = 0;
    realtime edge_time = 0.0;

    // Current wake
    logic       awake = 1'b0;
    int         wake_id = 0;
    int         start_edge;
    realtime    start_time;
    logic [3:0] wake_cnt;
    int         changes [4];
    int         change_edge [4];
    realtime    change_offset [4];
    realtime    change_time [4];
    logic       change_value [4];

    // Current power-down
    int      sleep_id = 0;
    realtime sleep_time = 0.0;
    logic    sleep_failed;

    function automatic string name_of(input int signal);
        case (signal)
            0: return "bias_en";
            1: return "cm_rst";
            2: return "amp_rst";
            default: return "ready";
        endcase
    endfunction

    // Power-down level of each output
    function automatic logic rest_of(input int signal);
        return signal == 1 || signal == 2;
    endfunction

    // Rising edge at which each output leaves its power-down level
    function automatic int edge_of(input int signal, input logic [3:0] count);
        case (signal)
            0: return BIAS_EDGE;
            1: return CM_EDGE + count;
            default: return RELEASE_EDGE + count;
        endcase
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int edges_since_start();
        return posedges - start_edge;
    endfunction

    function automatic string wake_label();
        return $sformatf("wake %0d (cnt %0d)", wake_id, wake_cnt);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("fail: %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // Bench limit in simulated time, so that a stuck wait cannot hang the run
    initial begin
        real limit_us;
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = LIMIT_US;
        #(limit_us * 1000.0);
        $display("error: the bench ran into its limit of %0.1f us of simulated time", limit_us);
        $fatal(1);
    end

    // Clock, stopped at whatever level it has while clock_on is low
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            if (clock_on && clk == 1'b0) begin
                posedges++;
                edge_time = $realtime;
                if (awake && edges_since_start() == BIAS_EDGE)
                    wake_cnt = cnt;
                clk = 1'b1;
            end
            #(PERIOD_NS / 2.0);
            if (clock_on)
                clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // Output transitions
    always @(bias_en) note(0, bias_en);
    always @(cm_rst)  note(1, cm_rst);
    always @(amp_rst) note(2, amp_rst);
    always @(ready)   note(3, ready);

    task automatic note(input int signal, input logic value);
        if (!armed)
            return;
        if (awake) begin
            changes[signal]++;
            if (changes[signal] == 1) begin
                change_edge[signal] = edges_since_start();
                change_offset[signal] = $realtime - edge_time;
                change_time[signal] = $realtime;
                change_value[signal] = value;
            end
        end else if (value !== rest_of(signal) || $realtime - sleep_time > step_ns) begin
            fail($sformatf("%s went to %b in power-down", name_of(signal), value));
        end
    endtask

    // ready and amp_rst may change in the same time step, so the overlap is judged 1 ps later.
    always @(posedge ready or posedge amp_rst)
        if (armed)
            fork
                begin
                    #0.001;
                    if (ready !== 1'b0 && amp_rst !== 1'b0)
                        fail($sformatf("ready is %b while amp_rst is %b", ready, amp_rst));
                end
            join_none

    // Band of the outputs at the ready edge and through the hold after it
    always @(posedge ready)
        if (armed && awake)
            fork
                watch_band(wake_id);
            join_none

    task automatic watch_band(input int id);
        real dm, cm, worst_dm, worst_cm;
        realtime finish;
        string label;
        label = wake_label();
        dm = outp - outn;
        cm = 0.5 * (outp + outn) - vcm;
        if (magnitude(dm) > BAND_V || magnitude(cm) > BAND_V)
            fail($sformatf("%s: ready rose with the outputs %0.2f mV differential and %0.2f mV common mode",
                           label, dm * 1e3, cm * 1e3));

        worst_dm = 0.0;
        worst_cm = 0.0;
        finish = $realtime + HOLD_NS;
        while ($realtime < finish) begin
            #(step_ns);
            if (id != wake_id || !awake) begin
                fail($sformatf("%s: en or rst_n fell within %0.0f us of ready, before the band hold ended",
                               label, HOLD_NS / 1000.0));
                return;
            end
            dm = outp - outn;
            cm = 0.5 * (outp + outn) - vcm;
            if (magnitude(dm) > magnitude(worst_dm)) worst_dm = dm;
            if (magnitude(cm) > magnitude(worst_cm)) worst_cm = cm;
        end
        if (magnitude(worst_dm) > BAND_V || magnitude(worst_cm) > BAND_V)
            fail($sformatf({"%s: outputs out of the band in the %0.0f us after ready, ",
                            "at worst %0.2f mV differential and %0.2f mV common mode"},
                           label, HOLD_NS / 1000.0, worst_dm * 1e3, worst_cm * 1e3));
    endtask

    // Every edge of the wake, judged when it ends
    task automatic begin_wake();
        realtime phase;
        phase = $realtime - FIRST_EDGE_NS - PERIOD_NS * $floor(($realtime - FIRST_EDGE_NS) / PERIOD_NS);
        if (phase < 1.0 || phase > PERIOD_NS - 1.0) begin
            $display("error: the bench moved en or rst_n within 1 ns of the clock grid");
            $fatal(1);
        end
        wake_id++;
        start_edge = posedges;
        start_time = $realtime;
        wake_cnt = cnt;
        for (int signal = 0; signal < 4; signal++)
            changes[signal] = 0;
    endtask

    task automatic finish_wake();
        int reached, expected;
        logic level;
        reached = edges_since_start();
        for (int signal = 0; signal < 4; signal++) begin
            expected = edge_of(signal, wake_cnt);
            level = !rest_of(signal);
            if (expected > reached) begin
                if (changes[signal] != 0)
                    fail($sformatf("%s: %s went to %b at edge %0d, due at edge %0d and en fell at edge %0d",
                                   wake_label(), name_of(signal), change_value[signal], change_edge[signal],
                                   expected, reached));
            end else if (changes[signal] == 0) begin
                fail($sformatf("%s: %s never changed, due at edge %0d", wake_label(), name_of(signal), expected));
            end else if (changes[signal] > 1) begin
                fail($sformatf("%s: %s changed %0d times", wake_label(), name_of(signal), changes[signal]));
            end else if (change_value[signal] !== level || change_edge[signal] != expected
                         || change_offset[signal] >= 1.0) begin
                fail($sformatf("%s: %s went to %b at edge %0d + %0.0f ns, due to go to %b at edge %0d",
                               wake_label(), name_of(signal), change_value[signal], change_edge[signal],
                               change_offset[signal], level, expected));
            end
        end
    endtask

    // Power-down, reached without a clock edge
    task automatic enter_power_down();
        sleep_id++;
        sleep_time = $realtime;
        sleep_failed = 1'b0;
        fork
            check_power_down(sleep_id);
        join_none
    endtask

    task automatic check_rest(input string when);
        if (bias_en !== 1'b0 || cm_rst !== 1'b1 || amp_rst !== 1'b1 || ready !== 1'b0) begin
            fail($sformatf("%s: bias_en, cm_rst, amp_rst, ready are %b%b%b%b, not 0110",
                           when, bias_en, cm_rst, amp_rst, ready));
            sleep_failed = 1'b1;
        end
    endtask

    task automatic check_clamped(input string when);
        if (magnitude(outp - vcm) > VCM_TOL_V || magnitude(outn - vcm) > VCM_TOL_V) begin
            fail($sformatf("%s: outp and outn are %0.4f mV and %0.4f mV from vcm",
                           when, (outp - vcm) * 1e3, (outn - vcm) * 1e3));
            sleep_failed = 1'b1;
        end
    endtask

    task automatic check_power_down(input int id);
        #0.001;
        if (id == sleep_id && !awake)
            check_rest("1 ps into power-down");
        #(step_ns);
        if (id == sleep_id && !awake) begin
            check_rest("one model step into power-down");
            check_clamped("one model step into power-down");
        end
    endtask

    // Power-down held, and the clamps held until bias_en rises, 1 ps after each microsecond
    initial begin
        #1000.001;
        forever begin
            if (armed && !sleep_failed && $realtime - sleep_time > step_ns
                && (!awake || edges_since_start() < BIAS_EDGE)) begin
                if (!awake)
                    check_rest("power-down held");
                check_clamped(awake ? "before bias_en" : "power-down held");
            end
            #(PERIOD_NS);
        end
    end

    // Input changes
    task automatic drive(input logic new_en, input logic new_rst_n);
        logic was_awake;
        was_awake = awake;
        en = new_en;
        rst_n = new_rst_n;
        awake = en && rst_n;
        if (awake && !was_awake)
            begin_wake();
        else if (!awake && was_awake) begin
            finish_wake();
            enter_power_down();
        end
    endtask

    task automatic wait_edges(input int count);
        while (edges_since_start() < count)
            @(posedge clk);
    endtask

    // A whole wake at cnt with en 0.3 us after the microsecond, as in the transistor runs.
    // cnt is changed in the middle of the count, where it must be ignored.
    task automatic sweep_wake(input logic [3:0] count, input real drop_ns);
        realtime expected;
        cnt = count;
        @(posedge clk);
        #295;
        drive(1'b1, 1'b1);
        wait_edges(20);
        #400;
        cnt = ~count;
        wait_edges(RELEASE_EDGE + count);
        #1;
        expected = 43705.0 + 1000.0 * count;
        if (changes[3] == 1 && magnitude(change_time[3] - start_time - expected) > 0.0005)
            fail($sformatf("%s: ready rose %0.3f us after en, %0.3f us expected",
                           wake_label(), (change_time[3] - start_time) / 1000.0, expected / 1000.0));
        wait_edges(RELEASE_EDGE + count + HOLD_EDGES);
        #(drop_ns);
        drive(1'b0, 1'b1);
        #10000;
    endtask

    // The rest of a wake through the band hold, then en dropped off the grid
    task automatic finish_and_drop(input real drop_ns);
        wait_edges(BIAS_EDGE);
        #1;
        wait_edges(RELEASE_EDGE + wake_cnt + HOLD_EDGES);
        #(drop_ns);
        drive(1'b0, 1'b1);
        #5000;
    endtask

    initial begin
        // every input unknown until reset
        rst_n = 1'bx;
        en = 1'bx;
        cnt = 4'bx;
        #10;
        step_ns = dut.amplifier.step_ns;
        drive(1'b0, 1'b0);
        enter_power_down();
        #0.001 armed = 1'b1;
        #2300 drive(1'b0, 1'b1);
        #5000;

        // every count
        for (int count = 0; count < 16; count++)
            sweep_wake(count, 137.0 + 41.0 * count);

        // en dropped in the count, then raised with a new cnt, which a later change must not move
        cnt = 5;
        @(posedge clk) #640 drive(1'b1, 1'b1);
        wait_edges(20);
        #310 drive(1'b0, 1'b1);
        #2000 cnt = 9;
        #1730 drive(1'b1, 1'b1);
        wait_edges(25);
        #100 cnt = 2;
        finish_and_drop(77.0);

        // en dropped while cm_rst is low and amp_rst still high
        cnt = 12;
        @(posedge clk) #150 drive(1'b1, 1'b1);
        wait_edges(CM_EDGE + 12 + 3);
        #500 drive(1'b0, 1'b1);
        #3000 cnt = 0;
        drive(1'b1, 1'b1);
        finish_and_drop(613.0);

        // en dropped for 300 ns between the synchroniser flops
        cnt = 3;
        @(posedge clk) #200 drive(1'b1, 1'b1);
        wait_edges(1);
        #100 drive(1'b0, 1'b1);
        #300 drive(1'b1, 1'b1);
        wait_edges(30);

        // en dropped for less than one model step in the count
        #250 drive(1'b0, 1'b1);
        #40 drive(1'b1, 1'b1);
        finish_and_drop(333.0);

        // rst_n pulsed in the count with en high, then released with en still high
        cnt = 7;
        @(posedge clk) #450 drive(1'b1, 1'b1);
        wait_edges(38);
        #200 drive(1'b1, 1'b0);
        #4000 drive(1'b1, 1'b1);
        finish_and_drop(871.0);

        // en raised while rst_n is low, then rst_n released
        cnt = 14;
        #1000 drive(1'b0, 1'b0);
        #2000 drive(1'b1, 1'b0);
        #3000 drive(1'b1, 1'b1);
        finish_and_drop(505.0);

        // clock stopped low after ready, en dropped and raised without a clock edge, clock restarted
        cnt = 1;
        @(posedge clk) #380 drive(1'b1, 1'b1);
        wait_edges(RELEASE_EDGE + 1 + HOLD_EDGES);
        @(negedge clk) #100 clock_on = 1'b0;
        #2000 drive(1'b0, 1'b1);
        #30000 drive(1'b1, 1'b1);
        #20000 clock_on = 1'b1;
        finish_and_drop(250.0);

        // clock stopped high in the count, rst_n pulsed without a clock edge, clock restarted
        cnt = 4;
        @(posedge clk) #700 drive(1'b1, 1'b1);
        wait_edges(20);
        @(posedge clk) #100 clock_on = 1'b0;
        #3000 drive(1'b1, 1'b0);
        #20000 drive(1'b1, 1'b1);
        #10000 clock_on = 1'b1;
        finish_and_drop(150.0);

        #10000;
        $display("%0d wakes, %0d power-downs, %0.1f us simulated", wake_id, sleep_id, $realtime / 1000.0);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
