// Wake sequencer for the Raife front end.
//
// The sequencer powers up the front end after en rises. It asserts bias_en first and
// holds the amplifier in reset for a fixed settling wait plus cnt + 1 clock cycles,
// then releases amp_rst and raises ready. cm_rst, which ties the CM sense node to the
// outputs, is released CM_LEAD_CYCLES before amp_rst, so that the OTA keeps its full
// differential gain while its offset is stored. Dropping en or rst_n clears every flop
// at once, without a clock edge, which puts the front end back into power-down.

module raife_seq #(
    // Keeps amp_rst high long enough at cnt = 0 for the OTA offset to be stored on the
    // input capacitors after bias start.
    parameter int unsigned SETTLE_CYCLES = 40,
    // Lets the offset settle onto the input capacitors once the CM sense node is free.
    parameter int unsigned CM_LEAD_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] cnt,
    output logic       bias_en,
    output logic       cm_rst,
    output logic       amp_rst,
    output logic       ready
);

    localparam int unsigned COUNT_WIDTH = $clog2(SETTLE_CYCLES + 16);

    logic                   clear_n;
    logic [1:0]             en_sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   start;

    // Every flop clears asynchronously while en or rst_n is low. The clear is released
    // asynchronously too, which is safe because only en_sync[0] loads a non-reset value
    // in the next cycle, and the second synchroniser flop absorbs its metastability.
    assign clear_n = rst_n & en;

    assign start = en_sync[1] & ~bias_en;

    // Enable synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) en_sync <= '0;
        else          en_sync <= {en_sync[0], 1'b1};
    end

    // Bias enable and settling counter
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            bias_en <= 1'b0;
            count   <= '0;
        end else begin
            bias_en <= en_sync[1];
            if (start)
                count <= COUNT_WIDTH'(SETTLE_CYCLES) + COUNT_WIDTH'(cnt);
            else if (count != '0)
                count <= count - 1'b1;
        end
    end

    // CM sense release
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            cm_rst <= 1'b1;
        else if (bias_en && count <= COUNT_WIDTH'(CM_LEAD_CYCLES))
            cm_rst <= 1'b0;
    end

    // Reset release
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            amp_rst <= 1'b1;
            ready   <= 1'b0;
        end else if (bias_en && count == '0) begin
            amp_rst <= 1'b0;
            ready   <= 1'b1;
        end
    end

endmodule
