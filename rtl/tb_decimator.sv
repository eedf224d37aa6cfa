`timescale 1ns/1ps

module tb_decimator;

    localparam int BLOCKS = 7;
    localparam int BLOCK_FRAMES = 20;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic [1:0] pins = 2'b00;
    logic [5:0] decisions = '0;
    logic [21:0] out;

    antova_logic dut (.in({pins, rstn, clk, decisions}), .out(out));

    wire signed [13:0] code = out[20:7];
    wire valid = out[21];

    always #25 clk = ~clk;

    int seed = 5;
    int d1 [1:16], d2 [2:17], d3 [3:18];
    int closing_d1 [1:16], closing_d2 [2:17], closing_d3 [3:18];
    int expected [$];
    int frame = 0;
    int words = 0;
    int failures = 0;
    bit before_three = 1'b0;
    bit closing_before_three = 1'b0;

    function automatic logic [1:0] block_pins(int block);
        case (block)
            1, 4: return 2'b01;
            2, 6: return 2'b10;
            3: return 2'b11;
            default: return 2'b00;
        endcase
    endfunction

    function automatic bit three_stage(logic [1:0] mode);
        return mode == 2'b01 || mode == 2'b10;
    endfunction

    function automatic int choose2(int value);
        return value * (value - 1) / 2;
    endfunction

    function automatic int word(logic [1:0] mode);
        int n, m, sum;
        sum = 0;
        if (!three_stage(mode)) begin
            for (n = 1; n <= 16; n++) sum += 3 * (17 - n) * closing_d1[n];
            for (n = 2; n <= 17; n++) sum += 2 * closing_d2[n];
            return sum;
        end
        m = (mode == 2'b10) ? 8 : 16;
        for (n = 1; n <= m; n++) sum += 9 * choose2(m + 2 - n) * closing_d1[n];
        for (n = 2; n <= m + 1; n++) sum += 6 * (m + 2 - n) * closing_d2[n];
        for (n = 3; n <= m + 2; n++) sum += 4 * closing_d3[n];
        return (sum > 8191) ? 8191 : (sum < -8191) ? -8191 : sum;
    endfunction

    function automatic logic [1:0] pick();
        case ($unsigned($random(seed)) % 3)
            0: return 2'b00;
            1: return 2'b01;
            default: return 2'b10;
        endcase
    endfunction

    // decisions change a little after the rising edge, as the comparator latches do
    always @(posedge clk) begin
        #2;
        decisions = {pick(), pick(), pick()};
    end

    function automatic int level(logic positive, logic negative);
        return int'(positive) - int'(negative);
    endfunction

    // decisions as registered, d[n] in cycle n+1, with the frame being closed in cycles 0 to 2
    always @(negedge clk) begin
        int count, last;
        if (rstn) begin
            count = dut.count;
            last = (dut.last_mode == 2'b10) ? 8 : 16;
            if (count >= 2) d1[count - 1] = level(decisions[0], decisions[1]);
            if (count >= 3) d2[count - 1] = level(decisions[2], decisions[3]);
            if (count >= 4) d3[count - 1] = level(decisions[4], decisions[5]);
            if (count == 0) closing_d1[last] = level(decisions[0], decisions[1]);
            if (count <= 1) closing_d2[last + count] = level(decisions[2], decisions[3]);
            if (count <= 2) closing_d3[last + count] = level(decisions[4], decisions[5]);
            if (frame > 0 && count == 1 && !three_stage(dut.last_mode)) expected.push_back(word(dut.last_mode));
            if (frame > 0 && count == 2 && three_stage(dut.last_mode) && closing_before_three)
                expected.push_back(word(dut.last_mode));
        end
    end

    // frame boundaries, with the pins of each block set in cycle 0 of the frame before it
    always @(posedge clk) begin
        #1;
        if (rstn && dut.count == 5'd0) begin
            for (int n = 1; n <= 16; n++) closing_d1[n] = d1[n];
            for (int n = 2; n <= 17; n++) closing_d2[n] = d2[n];
            for (int n = 3; n <= 18; n++) closing_d3[n] = d3[n];
            closing_before_three = before_three;
            before_three = three_stage(dut.last_mode);
            frame++;
            if (frame / BLOCK_FRAMES < BLOCKS) pins = block_pins(frame / BLOCK_FRAMES);
        end
    end

    always @(posedge clk) begin
        #12;
        if (valid) begin
            words++;
            if (expected.size() == 0) begin
                $display("word %0d: VALID with no frame pending", words);
                failures++;
            end else begin
                if (code !== expected[0]) begin
                    $display("word %0d: code %0d, expected %0d", words, code, expected[0]);
                    failures++;
                end
                void'(expected.pop_front());
            end
        end
    end

    initial begin
        repeat (3) @(negedge clk);
        #5 rstn = 1'b1;
        wait (frame == BLOCKS * BLOCK_FRAMES + 1);
        repeat (20) @(posedge clk);
        if (expected.size() > 0) begin
            $display("%0d words never flagged", expected.size());
            failures++;
        end
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
