`timescale 1ns/1ps

// Plain ports for the flow. With the clock on a vector bit, the clock tree's
// cells are named after in[6], and the SPEF reader then misses them.
module antova_logic_top (
    input  logic        clk,
    input  logic        rstn,
    input  logic        mode1,
    input  logic        mode0,
    input  logic        d1p,
    input  logic        d1n,
    input  logic        d2p,
    input  logic        d2n,
    input  logic        d3p,
    input  logic        d3n,
    output logic        rst1,
    output logic        rst2,
    output logic        rst3,
    output logic        mask1,
    output logic        mask2,
    output logic        mask3,
    output logic        on3,
    output logic [13:0] code,
    output logic        valid
);

    antova_logic logic_core (
        .in({mode1, mode0, rstn, clk, d3n, d3p, d2n, d2p, d1n, d1p}),
        .out({valid, code, on3, mask3, rst3, mask2, mask1, rst2, rst1})
    );

endmodule
