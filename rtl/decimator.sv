`timescale 1ns/1ps

module decimator (
    input  logic clk,
    input  logic rstn,
    input  logic [4:0] count,
    input  logic [1:0] last_mode,
    input  logic d1p,
    input  logic d1n,
    input  logic d2p,
    input  logic d2n,
    input  logic d3p,
    input  logic d3n,
    output logic signed [13:0] code,
    output logic valid
);

    localparam logic [1:0] HIGH_RESOLUTION = 2'b01;
    localparam logic [1:0] HIGH_SPEED = 2'b10;
    localparam logic signed [14:0] LIMIT = 15'sd8191;

    function automatic logic three_stage(logic [1:0] value);
        return value == HIGH_RESOLUTION || value == HIGH_SPEED;
    endfunction

    // an overranged three-stage word reaches 8224 and would wrap to the other sign
    function automatic logic signed [13:0] saturate(logic signed [14:0] value);
        if (value > LIMIT) return LIMIT[13:0];
        if (value < -LIMIT) return -LIMIT[13:0];
        return value[13:0];
    endfunction

    logic signed [1:0] d1;
    logic signed [1:0] d2;
    logic signed [1:0] d3;

    // cascaded sums: three on d1, two on d2, one on d3
    logic signed [5:0] d1_sum;
    logic signed [8:0] d1_sum2;
    logic signed [10:0] d1_sum3;
    logic signed [5:0] d2_sum;
    logic signed [8:0] d2_sum2;
    logic signed [5:0] d3_sum;

    logic signed [5:0] d1_sum_next;
    logic signed [8:0] d1_sum2_next;
    logic signed [5:0] d2_sum_next;
    logic signed [5:0] d3_sum_next;
    logic signed [14:0] two_stage_word;
    logic signed [14:0] three_stage_word;
    logic primed;
    logic warm;

    assign d1 = $signed({1'b0, d1p}) - $signed({1'b0, d1n});
    assign d2 = $signed({1'b0, d2p}) - $signed({1'b0, d2n});
    assign d3 = $signed({1'b0, d3p}) - $signed({1'b0, d3n});

    assign d1_sum_next  = d1_sum + d1;
    assign d1_sum2_next = d1_sum2 + d1_sum_next;
    assign d2_sum_next  = d2_sum + d2;
    assign d3_sum_next  = d3_sum + d3;

    assign two_stage_word   = 15'(3 * d1_sum2) + 15'(2 * d2_sum_next);
    assign three_stage_word = 15'(9 * d1_sum3) + 15'(6 * d2_sum2) + 15'(4 * d3_sum_next);

    // Decisions arrive one cycle after they are taken, d[n] in cycle n+1 with cycle M+1 as
    // cycle 0 of the next frame. The two-stage word closes on d2[M+1] in cycle 1 and the
    // three-stage word on d3[M+2] in cycle 2, on the same edge that starts the next frame's d1.
    always_ff @(negedge clk) begin
        if (!rstn) begin
            d1_sum  <= '0;
            d1_sum2 <= '0;
            d1_sum3 <= '0;
            d2_sum  <= '0;
            d2_sum2 <= '0;
            d3_sum  <= '0;
            code    <= '0;
            valid   <= 1'b0;
            primed  <= 1'b0;
            warm    <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (count)
                5'd1: begin
                    if (primed && !three_stage(last_mode)) begin
                        code  <= saturate(two_stage_word);
                        valid <= 1'b1;
                    end
                    d2_sum  <= d2_sum_next;
                    d2_sum2 <= d2_sum2 + d2_sum_next;
                    d3_sum  <= d3_sum_next;
                end
                5'd2: begin
                    // Stage 3 needs a whole frame of bias before its word counts, so the first
                    // three-stage word after a two-stage frame or a reset is left unflagged.
                    if (primed && warm && three_stage(last_mode)) begin
                        code  <= saturate(three_stage_word);
                        valid <= 1'b1;
                    end
                    warm    <= primed && three_stage(last_mode);
                    primed  <= 1'b1;
                    d1_sum  <= 6'(d1);
                    d1_sum2 <= 9'(d1);
                    d1_sum3 <= 11'(d1);
                end
                5'd3: begin
                    d1_sum  <= d1_sum_next;
                    d1_sum2 <= d1_sum2_next;
                    d1_sum3 <= d1_sum3 + d1_sum2_next;
                    d2_sum  <= 6'(d2);
                    d2_sum2 <= 9'(d2);
                end
                default: begin
                    d1_sum  <= d1_sum_next;
                    d1_sum2 <= d1_sum2_next;
                    d1_sum3 <= d1_sum3 + d1_sum2_next;
                    d2_sum  <= d2_sum_next;
                    d2_sum2 <= d2_sum2 + d2_sum_next;
                    d3_sum  <= (count == 5'd4) ? 6'(d3) : d3_sum_next;
                end
            endcase
        end
    end

endmodule
