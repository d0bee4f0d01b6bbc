// Wake of the modelled front end, timed as the transistor wake bench: supplies and vcm
// up in 2 us, the 1 MHz clock from 1 us for 100 cycles, en high at 10.3 us, electrodes
// at a 300 mV offset. Writes a record in ngspice's wrdata layout to +record=PATH.

`timescale 1ns / 1ps

module raife_wake_tb;

    localparam real VDDD = 1.8;
    localparam real STOP_NS = 250000.0;
    localparam real SAMPLE_NS = 100.0;

    real elp = 1.0, eln = 0.7, vcm = 0.0;
    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0;
    logic [3:0] cnt;
    real outp, outn;
    logic ready;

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

    // vcm ramp, as the bench's source
    initial begin
        for (int step = 1; step <= 20; step++) begin
            #100;
            vcm = 0.8 * step / 20.0;
        end
    end

    // Clock edges cross mid-supply 2.5 ns into each ramp
    initial begin
        #1002.5;
        repeat (100) begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    initial begin
        #10302.5 en = 1'b1;
    end

    // Record
    integer out, count;
    string path;
    initial begin
        if (!$value$plusargs("cnt=%d", count)) begin
            $display("raife_wake_tb: error: no +cnt");
            $fatal(1);
        end
        cnt = count[3:0];
        if (!$value$plusargs("record=%s", path)) begin
            $display("raife_wake_tb: error: no +record");
            $fatal(1);
        end
        out = $fopen(path, "w");
        if (out == 0) begin
            $display("raife_wake_tb: error: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(out, " time en amp_rst v(outp) v(outn) v(vcm)");
        #1;
        while ($realtime <= STOP_NS) begin
            $fdisplay(out, " %.10e %.6e %.6e %.10e %.10e %.10e", $realtime * 1e-9,
                      en ? VDDD : 0.0, dut.amp_rst ? VDDD : 0.0, outp, outn, vcm);
            #(SAMPLE_NS);
        end
        $fclose(out);
        $finish;
    end

endmodule
