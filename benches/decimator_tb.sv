`timescale 1ns/1ps

module decimator_tb;

    localparam real PERIOD = 50.0;
    localparam real MARGIN = 3.0;
    localparam int LIMIT = 8191;
    localparam int RANDOM_FRAMES = 400;

    // decision profiles of a frame
    localparam int RANDOM = 0;
    localparam int ALL_PLUS = 1;
    localparam int ALL_MINUS = 2;
    localparam int NEAR_PLUS = 3;
    localparam int NEAR_MINUS = 4;
    localparam int LAST_ONLY = 5;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic [1:0] pins = 2'b00;
    logic d1p = 1'b0, d1n = 1'b0, d2p = 1'b0, d2n = 1'b0, d3p = 1'b0, d3n = 1'b0;
    logic [21:0] out;

    antova_logic dut (.in({pins, rstn, clk, d3n, d3p, d2n, d2p, d1n, d1p}), .out(out));

    wire rst1  = out[0];
    wire rst2  = out[1];
    wire mask1 = out[2];
    wire mask2 = out[3];
    wire rst3  = out[4];
    wire mask3 = out[5];
    wire on3   = out[6];
    wire signed [13:0] code = out[20:7];
    wire valid = out[21];

    always #(PERIOD / 2) clk = ~clk;

    int seed = 23;
    int failures = 0;

    function automatic int draw(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // frame schedule: pins at the boundary that starts the frame, the cycle of the frame
    // before in which they are set (-1 for its last cycle), pins held in cycles 3 to 5 of
    // the frame and then restored (-1 for none), and a reset in place of the boundary
    logic [1:0] schedule_pins [$];
    int schedule_profile [$];
    int schedule_change [$];
    int schedule_glitch [$];
    bit schedule_reset [$];

    task automatic add(input logic [1:0] value, input int profile,
            input int change = -1, input int glitch = -1, input bit with_reset = 1'b0);
        schedule_pins.push_back(value);
        schedule_profile.push_back(profile);
        schedule_change.push_back(change);
        schedule_glitch.push_back(glitch);
        schedule_reset.push_back(with_reset);
    endtask

    task automatic build_schedule();
        int index, pick, profile;

        // specification mode, pins 11 included
        add(2'b00, RANDOM);
        add(2'b00, ALL_PLUS);
        add(2'b00, ALL_MINUS);
        add(2'b00, LAST_ONLY);
        add(2'b11, RANDOM);

        // high resolution after a wake, with overrange on both sides
        add(2'b01, RANDOM);
        add(2'b01, ALL_PLUS);
        add(2'b01, ALL_MINUS);
        for (index = 0; index < 6; index++) add(2'b01, NEAR_PLUS);
        for (index = 0; index < 6; index++) add(2'b01, NEAR_MINUS);
        add(2'b01, LAST_ONLY);
        add(2'b01, RANDOM);

        // high speed straight after high resolution, then back
        add(2'b10, RANDOM);
        add(2'b10, ALL_PLUS);
        add(2'b10, ALL_MINUS);
        add(2'b10, LAST_ONLY);
        add(2'b01, RANDOM);

        // into and out of the two-stage mode
        add(2'b00, RANDOM);
        add(2'b10, RANDOM);
        add(2'b10, RANDOM);
        add(2'b00, ALL_PLUS);
        add(2'b01, RANDOM);
        add(2'b01, RANDOM);

        // pins that move inside a frame
        add(2'b01, RANDOM, -1, 0);
        add(2'b01, RANDOM, -1, 2);
        add(2'b00, RANDOM, -1, 1);
        add(2'b10, RANDOM, 7);
        add(2'b10, RANDOM, -1, 0);
        add(2'b01, RANDOM, 1);
        add(2'b00, RANDOM, 1, 3);

        // resets in the middle of a frame
        add(2'b01, RANDOM, -1, -1, 1'b1);
        add(2'b01, RANDOM);
        add(2'b10, RANDOM);
        add(2'b00, RANDOM, -1, -1, 1'b1);
        add(2'b10, RANDOM, -1, -1, 1'b1);
        add(2'b10, RANDOM);

        for (index = 0; index < RANDOM_FRAMES; index++) begin
            pick = draw(0, 9);
            profile = (pick < 6) ? RANDOM : (pick == 6) ? LAST_ONLY : (pick == 7) ? NEAR_PLUS
                : (pick == 8) ? NEAR_MINUS : ALL_PLUS;
            pick = draw(0, 19);
            add(2'(draw(0, 3)), profile,
                (pick == 0) ? 1 : (pick == 1) ? 7 : -1,
                (pick == 2 || pick == 3) ? draw(0, 3) : -1,
                pick == 4);
        end
    endtask

    function automatic int mode_of(logic [1:0] value);
        return (value == 2'b11) ? 0 : int'(value);
    endfunction

    function automatic bit three_stage(int mode);
        return mode == 1 || mode == 2;
    endfunction

    function automatic int length(int mode);
        return (mode == 2) ? 8 : 16;
    endfunction

    // frame being accumulated and frame being closed
    int current_d1 [1:16], current_d2 [2:17], current_d3 [3:18];
    int closing_d1 [1:16], closing_d2 [2:17], closing_d3 [3:18];
    int current_profile;
    int current_mode, closing_mode;
    int current_number, closing_number;
    bit current_after_three, closing_after_three;

    // sequencer as specified
    int count = 0;
    int mode = 0;
    int last_mode = 0;
    int scheduled = 0;

    function automatic int decision(int profile, int stage, int index, int frame_length);
        case (profile)
            ALL_PLUS: return 1;
            ALL_MINUS: return -1;
            NEAR_PLUS: return (stage < 3) ? 1 : draw(-1, 1);
            NEAR_MINUS: return (stage < 3) ? -1 : draw(-1, 1);
            LAST_ONLY: return (index == frame_length + stage - 1) ? 2 * draw(0, 1) - 1 : 0;
            default: return draw(-1, 1);
        endcase
    endfunction

    task automatic plan_frame();
        int n;
        current_profile = schedule_profile[scheduled];
        for (n = 1; n <= 16; n++) current_d1[n] = decision(current_profile, 1, n, length(mode));
        for (n = 2; n <= 17; n++) current_d2[n] = decision(current_profile, 2, n, length(mode));
        for (n = 3; n <= 18; n++) current_d3[n] = decision(current_profile, 3, n, length(mode));
        current_mode = mode;
        if (mode != mode_of(schedule_pins[scheduled])) begin
            $display("frame %0d: mode %0d, scheduled pins %b", scheduled, mode, schedule_pins[scheduled]);
            failures++;
        end
    endtask

    task automatic close_frame();
        for (int n = 1; n <= 16; n++) closing_d1[n] = current_d1[n];
        for (int n = 2; n <= 17; n++) closing_d2[n] = current_d2[n];
        for (int n = 3; n <= 18; n++) closing_d3[n] = current_d3[n];
        closing_mode = current_mode;
        closing_number = current_number;
        closing_after_three = current_after_three;
    endtask

    always @(posedge clk) begin
        if (!rstn) begin
            count = 0;
            last_mode = mode;
            mode = mode_of(pins);
            plan_frame();
            current_number = 1;
            current_after_three = 1'b0;
            closing_number = 0;
        end else if (count == length(mode)) begin
            count = 0;
            last_mode = mode;
            mode = mode_of(pins);
            close_frame();
            scheduled++;
            if (scheduled < schedule_pins.size()) plan_frame();
            current_number = closing_number + 1;
            current_after_three = three_stage(closing_mode);
        end else begin
            count++;
        end
    end

    // Each decision is taken a few nanoseconds after the rising edge and registered at the
    // falling edge of the same cycle, d[n] in cycle n+1. Masked slots get noise.
    function automatic int slot(int stage);
        int last;
        last = length(closing_mode);
        case (stage)
            1: return (count >= 2) ? current_d1[count - 1] : (count == 0) ? closing_d1[last] : draw(-1, 1);
            2: return (count >= 3) ? current_d2[count - 1] : (count <= 1) ? closing_d2[last + count] : draw(-1, 1);
            default: return (count >= 4) ? current_d3[count - 1] : (count <= 2) ? closing_d3[last + count] : draw(-1, 1);
        endcase
    endfunction

    function automatic logic [1:0] levels(int value);
        return (value > 0) ? 2'b10 : (value < 0) ? 2'b01 : 2'b00;
    endfunction

    always @(posedge clk) begin
        #(MARGIN);
        {d1p, d1n} = levels(rstn ? slot(1) : draw(-1, 1));
        {d2p, d2n} = levels(rstn ? slot(2) : draw(-1, 1));
        {d3p, d3n} = levels(rstn ? slot(3) : draw(-1, 1));
    end

    // design equations
    function automatic int choose2(int value);
        return value * (value - 1) / 2;
    endfunction

    function automatic int clamp(int value);
        return (value > LIMIT) ? LIMIT : (value < -LIMIT) ? -LIMIT : value;
    endfunction

    function automatic int two_stage_word();
        int n, sum;
        sum = 0;
        for (n = 1; n <= 16; n++) sum += 3 * (17 - n) * closing_d1[n];
        for (n = 2; n <= 17; n++) sum += 2 * closing_d2[n];
        return sum;
    endfunction

    function automatic int three_stage_word(int frame_length);
        int n, sum;
        sum = 0;
        for (n = 1; n <= frame_length; n++) sum += 9 * choose2(frame_length + 2 - n) * closing_d1[n];
        for (n = 2; n <= frame_length + 1; n++) sum += 6 * (frame_length + 2 - n) * closing_d2[n];
        for (n = 3; n <= frame_length + 2; n++) sum += 4 * closing_d3[n];
        return sum;
    endfunction

    // word due after this falling edge, and the controls of this cycle
    bit expect_valid = 1'b0;
    int expect_code = 0;
    int expect_mode = 0;
    int words = 0;
    int unflagged = 0;
    int saturated = 0;
    int mode_words [3] = '{0, 0, 0};
    int control_cycles = 0;
    bit expect_on3;

    always @(negedge clk) begin
        expect_valid = 1'b0;
        if (rstn) begin
            if (count == 1 && closing_number > 0 && !three_stage(closing_mode)) begin
                expect_valid = 1'b1;
                expect_code = two_stage_word();
            end
            if (count == 2 && closing_number > 0 && three_stage(closing_mode)) begin
                expect_code = three_stage_word(length(closing_mode));
                expect_valid = closing_after_three;
                if (!expect_valid) unflagged++;
            end
            expect_mode = closing_mode;

            expect_on3 = three_stage(mode) || (three_stage(last_mode) && count <= 2);
            if ({on3, mask3, rst3, mask2, mask1, rst2, rst1} !== {expect_on3, count == 3,
                    count == 2 || !expect_on3, count == 2, count == 1, count == 1, count == 0}) begin
                $display("t = %0t: controls %b in cycle %0d of mode %0d after mode %0d", $realtime,
                    {on3, mask3, rst3, mask2, mask1, rst2, rst1}, count, mode, last_mode);
                failures++;
            end
            control_cycles++;
        end
    end

    // words sampled in the middle of phi1
    always @(posedge clk) begin
        #(PERIOD / 4);
        if (rstn) begin
            if (valid !== expect_valid) begin
                $display("t = %0t: VALID %b, expected %b (cycle %0d, mode %0d)", $realtime, valid, expect_valid, count, expect_mode);
                failures++;
            end else if (expect_valid) begin
                words++;
                mode_words[expect_mode]++;
                if (expect_code != clamp(expect_code)) saturated++;
                if (code !== clamp(expect_code)) begin
                    $display("t = %0t: word %0d in mode %0d is %0d, expected %0d", $realtime, words, expect_mode, code, clamp(expect_code));
                    failures++;
                end
            end
        end
    end

    // scheduled pin changes and resets, at falling edges
    logic [1:0] held_pins;
    int next_entry;

    always @(negedge clk) begin
        if (rstn && scheduled < schedule_pins.size()) begin
            next_entry = scheduled + 1;
            if (schedule_glitch[scheduled] >= 0 && count == 3) begin
                held_pins = pins;
                pins = 2'(schedule_glitch[scheduled]);
            end
            if (schedule_glitch[scheduled] >= 0 && count == 6) pins = held_pins;
            if (next_entry < schedule_pins.size()) begin
                if (schedule_reset[next_entry] && count == ((mode == 2) ? 7 : 9)) begin
                    pins = schedule_pins[next_entry];
                    scheduled = next_entry;
                    #(MARGIN) rstn = 1'b0;
                    repeat (3) @(negedge clk);
                    #(MARGIN) rstn = 1'b1;
                end else if (!schedule_reset[next_entry] && (count == schedule_change[next_entry]
                        || schedule_change[next_entry] < 0 && count == length(mode))) begin
                    pins = schedule_pins[next_entry];
                end
            end
        end
    end

    initial begin
        build_schedule();
        pins = schedule_pins[0];

        // release just after a falling edge, so the first rising edge starts cycle 1
        repeat (3) @(negedge clk);
        #(MARGIN) rstn = 1'b1;

        wait (scheduled == schedule_pins.size());
        repeat (4) @(posedge clk);
        #(PERIOD / 2);

        if (mode_words[0] == 0 || mode_words[1] == 0 || mode_words[2] == 0 || saturated == 0 || unflagged == 0) begin
            $display("coverage short: words %0d %0d %0d, saturated %0d, unflagged %0d",
                mode_words[0], mode_words[1], mode_words[2], saturated, unflagged);
            failures++;
        end
        $display("frames = %0d", schedule_pins.size());
        $display("specification_words = %0d", mode_words[0]);
        $display("high_resolution_words = %0d", mode_words[1]);
        $display("high_speed_words = %0d", mode_words[2]);
        $display("saturated_words = %0d", saturated);
        $display("unflagged_words = %0d", unflagged);
        $display("control_cycles = %0d", control_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
