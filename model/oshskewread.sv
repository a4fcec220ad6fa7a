// -----------------------------------------------------------------------------
// oshskewread.sv  macro model, controller and array
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module oshskewread #(
    parameter int TRIP_SEED = 1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RE,
    input  logic [6:0]  RA,
    input  logic        WE,
    input  logic [6:0]  WA,
    input  logic [15:0] DIN,
    input  logic [1:0]  SKEW,
    output logic [15:0] DOUT,
    output logic        READY
);

    logic [6:0]  ra_q;
    logic [6:0]  wa_q;
    logic [15:0] din_q;
    logic        pch_b;
    logic        rwl_en;
    logic        sae_en;
    logic        sel0;
    logic        en0a;
    logic        en0b;
    logic        en1a;
    logic        en1b;
    logic        wen;
    logic        wwl_en;

    rdctl controller (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .RE     (RE),
        .RA     (RA),
        .WE     (WE),
        .WA     (WA),
        .DIN    (DIN),
        .SKEW   (SKEW),
        .RA_Q   (ra_q),
        .WA_Q   (wa_q),
        .DIN_Q  (din_q),
        .PCH_B  (pch_b),
        .RWL_EN (rwl_en),
        .SAE_EN (sae_en),
        .SEL0   (sel0),
        .EN0A   (en0a),
        .EN0B   (en0b),
        .EN1A   (en1a),
        .EN1B   (en1b),
        .WEN    (wen),
        .WWL_EN (wwl_en),
        .READY  (READY)
    );

    skewread_array #(
        .TRIP_SEED (TRIP_SEED)
    ) array (
        .CLK    (CLK),
        .RA_Q   (ra_q),
        .WA_Q   (wa_q),
        .DIN_Q  (din_q),
        .PCH_B  (pch_b),
        .RWL_EN (rwl_en),
        .SAE_EN (sae_en),
        .SEL0   (sel0),
        .EN0A   (en0a),
        .EN0B   (en0b),
        .EN1A   (en1a),
        .EN1B   (en1b),
        .WEN    (wen),
        .WWL_EN (wwl_en),
        .DOUT   (DOUT)
    );

endmodule
