// The Raife front end as a real-number model: the RTL wake sequencer driving the
// amplifier model, with the pins of the transistor-level top (supplies and iref aside).

`timescale 1ns / 1ps

module raife_afe_model (
    input  real        elp,
    input  real        eln,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] cnt,
    output real        outp,
    output real        outn,
    output logic       ready
);

    logic bias_en, cm_rst, amp_rst;

    raife_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cnt    (cnt),
        .bias_en(bias_en),
        .cm_rst (cm_rst),
        .amp_rst(amp_rst),
        .ready  (ready)
    );

    raife_amp amplifier (
        .elp    (elp),
        .eln    (eln),
        .vcm    (vcm),
        .bias_en(bias_en),
        .cm_rst (cm_rst),
        .amp_rst(amp_rst),
        .outp   (outp),
        .outn   (outn)
    );

endmodule
