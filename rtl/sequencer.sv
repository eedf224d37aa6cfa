`timescale 1ns/1ps

// mode pins: 00 specification (two stages, M = 16), 01 high resolution (three stages,
// M = 16), 10 high speed (three stages, M = 8); 11 is taken as the specification mode
module sequencer (
    input  logic clk,
    input  logic rstn,
    input  logic [1:0] mode_pins,
    output logic [4:0] count,
    output logic [1:0] mode,
    output logic [1:0] last_mode,
    output logic rst1,
    output logic rst2,
    output logic rst3,
    output logic mask1,
    output logic mask2,
    output logic mask3,
    output logic on3
);

    localparam logic [1:0] SPECIFICATION = 2'b00;
    localparam logic [1:0] HIGH_RESOLUTION = 2'b01;
    localparam logic [1:0] HIGH_SPEED = 2'b10;

    function automatic logic three_stage(logic [1:0] value);
        return value == HIGH_RESOLUTION || value == HIGH_SPEED;
    endfunction

    logic [4:0] count_next;
    logic [4:0] last_count;
    logic boundary;
    logic [1:0] pins;
    logic [1:0] mode_next;
    logic [1:0] last_mode_next;
    logic on3_next;

    assign last_count = (mode == HIGH_SPEED) ? 5'd8 : 5'd16;
    assign boundary = !rstn || count == last_count;
    assign count_next = boundary ? 5'd0 : count + 5'd1;

    // pins are read only at the frame boundary, so a change in mid-frame waits for the next one
    assign pins = (mode_pins == 2'b11) ? SPECIFICATION : mode_pins;
    assign mode_next = boundary ? pins : mode;
    assign last_mode_next = boundary ? mode : last_mode;

    // Stage 3 keeps its bias through cycle 2 of the frame after a three-stage one,
    // because d3[M+2] of that frame is taken in cycle 1.
    assign on3_next = three_stage(mode_next) || (three_stage(last_mode_next) && count_next <= 5'd2);

    always_ff @(posedge clk) begin
        count     <= count_next;
        mode      <= mode_next;
        last_mode <= last_mode_next;
    end

    // decode the next count so the controls leave flip-flops and never glitch
    always_ff @(posedge clk) begin
        rst1  <= (count_next == 5'd0);
        rst2  <= (count_next == 5'd1);
        rst3  <= (count_next == 5'd2) || !on3_next;
        mask1 <= (count_next == 5'd1);
        mask2 <= (count_next == 5'd2);
        mask3 <= (count_next == 5'd3);
        on3   <= on3_next;
    end

endmodule
