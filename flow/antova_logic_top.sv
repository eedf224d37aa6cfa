`timescale 1ns/1ps

// Plain ports for the flow. With the clock on a vector bit, the clock tree's
// cells are named after in[4], and the SPEF reader then misses them.
module antova_logic_top (
    input  logic       clk,
    input  logic       rstn,
    input  logic       d1p,
    input  logic       d1n,
    input  logic       d2p,
    input  logic       d2n,
    output logic       rst1,
    output logic       rst2,
    output logic       mask1,
    output logic       mask2,
    output logic [9:0] code,
    output logic       valid
);

    antova_logic logic_core (
        .in({rstn, clk, d2n, d2p, d1n, d1p}),
        .out({valid, code, mask2, mask1, rst2, rst1})
    );

endmodule
