// A long electrode record through the modelled front end. The record (+input=PATH) holds
// lines of time, elp and eln in seconds and volts, one sample each; en rises 1 us into it,
// the clock runs until ready and then stops, as the SoC gates it. Each output sample is
// taken just before the next input sample, and written to +record=PATH.

`timescale 1ns / 1ps

module raife_record_tb;

    localparam real VCM = 0.8;

    real elp = 0.0, eln = 0.0, vcm = VCM;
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

    initial begin
        #1000 en = 1'b1;
    end

    initial begin
        #500;
        while (ready !== 1'b1) begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    integer source, sink, fields, count, samples;
    string input_path, output_path;
    real t_s, next_elp, next_eln;
    initial begin
        if (!$value$plusargs("cnt=%d", count)) count = 0;
        cnt = count[3:0];
        if (!$value$plusargs("input=%s", input_path) || !$value$plusargs("record=%s", output_path)) begin
            $display("raife_record_tb: error: +input and +record are needed");
            $fatal(1);
        end
        source = $fopen(input_path, "r");
        sink = $fopen(output_path, "w");
        if (source == 0 || sink == 0) begin
            $display("raife_record_tb: error: cannot open %s or %s", input_path, output_path);
            $fatal(1);
        end
        $fdisplay(sink, " time elp eln ready v(outp) v(outn) v(vcm)");

        samples = 0;
        while (!$feof(source)) begin
            fields = $fscanf(source, "%f %f %f\n", t_s, next_elp, next_eln);
            if (fields != 3) begin
                $display("raife_record_tb: error: line %0d of %s is not three numbers", samples + 1, input_path);
                $fatal(1);
            end
            if (t_s * 1e9 < $realtime) begin
                $display("raife_record_tb: error: time goes back at line %0d", samples + 1);
                $fatal(1);
            end
            #(t_s * 1e9 - $realtime);
            if (samples > 0)
                $fdisplay(sink, " %.9e %.9e %.9e %0d %.9e %.9e %.9e", t_s, elp, eln, ready, outp, outn, vcm);
            elp = next_elp;
            eln = next_eln;
            samples++;
        end
        $fclose(sink);
        $display("raife_record_tb: %0d samples", samples);
        $finish;
    end

endmodule
