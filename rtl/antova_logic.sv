`timescale 1ns/1ps

// One input and one output vector, because Verilator reorders ports.
// in  = {MODE1, MODE0, RSTN, CLK, D3N, D3P, D2N, D2P, D1N, D1P}
// out = {VALID, CODE[13:0], ON3, MASK3, RST3, MASK2, MASK1, RST2, RST1}
module antova_logic (
    input  logic [9:0]  in,
    output logic [21:0] out
);

    logic rstn, clk;
    logic [1:0] mode_pins;
    logic [4:0] count;
    logic [1:0] mode, last_mode;
    logic rst1, rst2, rst3, mask1, mask2, mask3, on3;
    logic signed [13:0] code;
    logic valid;

    assign mode_pins = in[9:8];
    assign rstn = in[7];
    assign clk  = in[6];

    sequencer sequencer (
        .clk(clk), .rstn(rstn), .mode_pins(mode_pins), .count(count),
        .mode(mode), .last_mode(last_mode),
        .rst1(rst1), .rst2(rst2), .rst3(rst3),
        .mask1(mask1), .mask2(mask2), .mask3(mask3), .on3(on3)
    );

    decimator decimator (
        .clk(clk), .rstn(rstn), .count(count), .last_mode(last_mode),
        .d1p(in[0]), .d1n(in[1]), .d2p(in[2]), .d2n(in[3]), .d3p(in[4]), .d3n(in[5]),
        .code(code), .valid(valid)
    );

    assign out = {valid, code, on3, mask3, rst3, mask2, mask1, rst2, rst1};

endmodule
