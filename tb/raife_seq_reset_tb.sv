// Reset test of the wake sequencer, for the RTL and for the synthesised netlist.

`timescale 1ns / 1ps

module raife_seq_reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  EVENTS    = 4000;
    localparam int  MIN_WAKES = 20;
    localparam real LIMIT_US  = 200000.0;

    // The cell models give every flop a unit delay of 1 ns, so each sample is taken 2 ns after
    // the clock edge or input change that starts it.
    localparam real SETTLE_NS = 2.0;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [3:0] cnt;
    wire        bias_en, cm_rst, amp_rst, ready;

    raife_seq dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cnt    (cnt),
        .bias_en(bias_en),
        .cm_rst (cm_rst),
        .amp_rst(amp_rst),
        .ready  (ready)
    );

    int      unknowns = 0;
    int      samples = 0;
    int      wakes = 0;
    int      pulses = 0;
    logic    sampling = 1'b0;
    realtime reset_time;
    integer  seed = 11;

    // Icarus 13 reads $isunknown of a concatenation as 1 even when every bit is known, so
    // the unknown bits are found by a reduction XOR, which is x for any x or z bit.
    task automatic sample(input string cause);
        samples++;
        if ((^{bias_en, cm_rst, amp_rst, ready}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 20)
                $display("unknown: %0.3f us, after %s: bias_en, cm_rst, amp_rst, ready are %b%b%b%b",
                         $realtime / 1000.0, cause, bias_en, cm_rst, amp_rst, ready);
        end
    endtask

    // Samples after every clock edge and input change, and at every output change
    always @(clk)
        if (sampling)
            fork
                begin #(SETTLE_NS); sample("a clock edge"); end
            join_none

    always @(rst_n or en or cnt)
        if (sampling)
            fork
                begin #(SETTLE_NS); sample("an input change"); end
            join_none

    always @(bias_en or cm_rst or amp_rst or ready)
        if (sampling && $realtime >= reset_time + SETTLE_NS)
            sample("an output change");

    always @(posedge ready)
        if (sampling)
            wakes++;

    initial begin
        real limit_us;
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = LIMIT_US;
        #(limit_us * 1000.0);
        $display("error: the reset test ran into its limit of %0.0f us of simulated time", limit_us);
        $fatal(1);
    end

    // Uniform in [low, high) ns, at 1 ps resolution
    function automatic real uniform_ns(input real low, input real high);
        int unsigned steps;
        steps = $unsigned($random(seed)) % $rtoi((high - low) * 1000.0);
        return low + steps / 1000.0;
    endfunction

    // Mostly short gaps, with enough long ones for whole wakes
    function automatic real gap_ns();
        int unsigned pick;
        pick = $unsigned($random(seed)) % 10;
        if (pick < 4)
            return uniform_ns(0.001, 1000.0);
        if (pick < 7)
            return uniform_ns(1000.0, 10000.0);
        return uniform_ns(10000.0, 80000.0);
    endfunction

    initial begin
        int unsigned pick;

        // every input unknown, then reset asserted with the others still unknown
        clk = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;
        cnt = 4'bx;
        #100;
        sampling = 1'b1;
        reset_time = $realtime;
        rst_n = 1'b0;

        // clock started while en and cnt are still unknown
        #1000 clk = 1'b0;
        fork
            forever #(PERIOD_NS / 2.0) clk = ~clk;
        join_none
        #3200 en = 1'b0;
        #500 cnt = 4'd0;
        #1000 rst_n = 1'b1;

        // en toggled asynchronously, rst_n pulsed, cnt changed
        for (int step = 0; step < EVENTS; step++) begin
            #(gap_ns());
            pick = $unsigned($random(seed)) % 20;
            if (pick < 9) begin
                en = ~en;
            end else if (pick < 12) begin
                pulses++;
                rst_n = 1'b0;
                if ($unsigned($random(seed)) % 2)
                    #(uniform_ns(0.001, 50.0));
                else
                    #(uniform_ns(50.0, 20000.0));
                rst_n = 1'b1;
            end else begin
                cnt = $random(seed);
            end
        end

        #(4.0 * SETTLE_NS);
        $display("%0d samples, %0d wakes to ready, %0d rst_n pulses, %0.1f us simulated",
                 samples, wakes, pulses, $realtime / 1000.0);
        if (wakes < MIN_WAKES) begin
            $display("error: only %0d wakes reached ready, %0d needed", wakes, MIN_WAKES);
            $fatal(1);
        end
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
