`timescale 1ns/1ps

module decimator_tb;

    localparam real PERIOD = 50.0;
    localparam real FRAME = 17 * PERIOD;
    localparam real PI = 3.14159265358979;
    localparam real RATE = 1.0 / FRAME;
    localparam real MARGIN = 5.0;

    // frames of each input, run back to back with no reset between them
    typedef enum {TIES, OVERRANGE, DC, SINE, FAST_SINE, CLIPPED_SINE, SAWTOOTH, TRIANGLE, STEP, NOISE, ALTERNATING, DONE} kind_t;
    kind_t kinds [11] = '{TIES, OVERRANGE, DC, SINE, FAST_SINE, CLIPPED_SINE, SAWTOOTH, TRIANGLE, STEP, NOISE, ALTERNATING};
    int lengths [11] = '{17, 18, 40, 200, 40, 40, 30, 30, 60, 40, 20};

    logic clk = 1'b0;
    logic rstn = 1'b0;
    real u = 0.0;
    logic d1p, d1n, d2p, d2n;
    logic signed [9:0] model_code;
    logic model_valid;
    logic [14:0] out;

    wire rst1 = out[0];
    wire rst2 = out[1];
    wire mask1 = out[2];
    wire mask2 = out[3];
    wire signed [9:0] code = out[13:4];
    wire valid = out[14];

    antova_logic dut (.in({rstn, clk, d2n, d2p, d1n, d1p}), .out(out));

    antova_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .mask1(mask1), .mask2(mask2), .u(u),
        .d1p(d1p), .d1n(d1n), .d2p(d2p), .d2n(d2n), .code(model_code), .valid(model_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    int seed = 7;
    bit exact = 1'b0;
    int total = 0;
    int failures = 0;

    // input of the current frame
    kind_t kind = TIES;
    int frame = 0;
    int segment = 0;
    int in_segment = 0;
    real frame_start = 0.0;
    real level = 0.0;
    real level_after = 0.0;
    real step_at = 0.0;
    real phase = 0.0;
    real held [$];
    bit is_held [$];

    function automatic real uniform(real low, real high);
        return low + (high - low) * real'($unsigned($random(seed)) % 1000001) / 1000000.0;
    endfunction

    // Held levels are put on a grid of 2^-12, so the stage arithmetic is exact in any order
    // of operations. A level of 1.1 would leave stage 2 a rounding error away from 1/2.
    function automatic real on_grid(real value);
        return $floor(value * 4096.0 + 0.5) / 4096.0;
    endfunction

    task automatic plan_frame();
        if (segment < 11 && in_segment == lengths[segment]) begin
            segment++;
            in_segment = 0;
        end
        kind = (segment < 11) ? kinds[segment] : DONE;
        case (kind)
            TIES: level = (in_segment - 8) / 8.0;
            OVERRANGE: begin
                case (in_segment % 6)
                    0: level = 1.0;
                    1: level = -1.0;
                    2: level = on_grid(1.1);
                    3: level = on_grid(-1.1);
                    4: level = on_grid(1.3);
                    default: level = on_grid(-1.3);
                endcase
            end
            DC: level = on_grid(uniform(-1.0, 1.0));
            STEP: begin
                level = uniform(-1.2, 1.2);
                level_after = uniform(-1.2, 1.2);
                step_at = uniform(PERIOD, FRAME - PERIOD);
            end
            ALTERNATING: level = on_grid((in_segment % 2) ? -0.95 : 0.95);
            DONE: level = 0.0;
            default: level = 0.0;
        endcase
        if (in_segment == 0) phase = uniform(0.0, 2.0 * PI);
        held.push_back(level);
        is_held.push_back(kind == TIES || kind == OVERRANGE || kind == DC || kind == ALTERNATING);
        frame_start = $realtime;
        in_segment++;
        frame++;
    endtask

    // input waveform, updated every nanosecond halfway between the clock edges
    function automatic real input_at(real t);
        real x;
        x = t - frame_start;
        case (kind)
            SINE: return 0.98 * $sin(2.0 * PI * RATE * 1021.0 / 4096.0 * t + phase);
            FAST_SINE: return 0.98 * $sin(2.0 * PI * RATE * 0.47 * t + phase);
            CLIPPED_SINE: return 1.25 * $sin(2.0 * PI * RATE * 0.13 * t + phase);
            SAWTOOTH: return -1.2 + 2.4 * x / FRAME;
            TRIANGLE: begin
                x = (t - phase * FRAME) / (3.0 * FRAME);
                x = x - $floor(x);
                return (x < 0.5) ? -1.1 + 4.4 * x : 3.3 - 4.4 * x;
            end
            STEP: return (x < step_at) ? level : level_after;
            NOISE: return uniform(-1.0, 1.0);
            default: return level;
        endcase
    endfunction

    initial begin
        #0.5;
        forever begin
            if (rstn) u = input_at($realtime);
            #1;
        end
    end

    // a new frame's input in cycle 0, after stage 2 has taken its last sample
    always @(negedge clk) begin
        if (rstn && rst1) begin
            #(MARGIN);
            plan_frame();
        end
    end

    // decisions must hold still around the falling edge that registers them
    real last_change = 0.0;
    real last_fall = 0.0;

    always @(d1p, d1n, d2p, d2n) begin
        last_change = $realtime;
        if (rstn && $realtime - last_fall < MARGIN) begin
            $display("t = %0t: decisions changed %.3f ns after a falling edge", $realtime, $realtime - last_fall);
            failures++;
        end
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (rstn) begin
            if ((^{d1p, d1n, d2p, d2n}) === 1'bx) begin
                $display("t = %0t: decisions unknown (%b)", $realtime, {d1p, d1n, d2p, d2n});
                failures++;
            end else if ((d1p && d1n) || (d2p && d2n)) begin
                $display("t = %0t: a quantizer gives both outputs (%b)", $realtime, {d1p, d1n, d2p, d2n});
                failures++;
            end
            if ($realtime - last_change < MARGIN) begin
                $display("t = %0t: decisions changed %.3f ns before a falling edge", $realtime, $realtime - last_change);
                failures++;
            end
        end
    end

    // decisions as the decimator registers them: d1[n] and d2[n] in cycle n+1
    int d1_seen [1:16];
    int d2_seen [1:17];
    int decided = 0;
    bit started = 1'b0;

    function automatic int level_of(logic positive, logic negative);
        return (positive === 1'b1) - (negative === 1'b1);
    endfunction

    always @(negedge clk) begin
        if (rstn) begin
            case (dut.count)
                5'd0: begin
                    d1_seen[16] = level_of(d1p, d1n);
                    d2_seen[16] = level_of(d2p, d2n);
                end
                5'd1: begin
                    d2_seen[17] = level_of(d2p, d2n);
                    if (started) begin
                        check_decisions(decided);
                        decided++;
                    end
                end
                default: begin
                    d1_seen[dut.count - 1] = level_of(d1p, d1n);
                    d2_seen[dut.count - 1] = level_of(d2p, d2n);
                    started = 1'b1;
                end
            endcase
        end
    end

    function automatic int quantize(real v);
        return (v > 0.5) ? 1 : (v < -0.5) ? -1 : 0;
    endfunction

    // with ideal blocks a held input must give exactly the design equation's decisions, ties included
    task automatic check_decisions(input int index);
        real v1, v2, input_level;
        int d1, d2, n;
        if (!exact || index >= held.size() || !is_held[index]) return;
        input_level = held[index];
        v1 = input_level;
        v2 = 0.0;
        d2 = 0;
        for (n = 1; n <= 17; n++) begin
            if (n <= 16) begin
                d1 = quantize(v1);
                if (d1 != d1_seen[n]) begin
                    $display("frame %0d: d1[%0d] is %0d for a held input of %.6f, expected %0d", index, n, d1_seen[n], input_level, d1);
                    failures++;
                end
            end
            if (n >= 2) begin
                d2 = quantize(v2);
                if (d2 != d2_seen[n]) begin
                    $display("frame %0d: d2[%0d] is %0d for a held input of %.6f, expected %0d", index, n, d2_seen[n], input_level, d2);
                    failures++;
                end
            end
            if (n <= 16) begin
                v2 = v2 + 1.5 * (v1 - d1) - d2;
                v1 = v1 + input_level - d1;
            end
        end
    endtask

    // words of both sides, sampled once a cycle in the middle of phi1
    int rtl_words [$];
    int model_words [$];
    int model_count = 0;

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (rstn && valid === 1'b1) rtl_words.push_back(code);
        if (rstn && model_valid === 1'b1) begin
            model_words.push_back(model_code);
            check_word(model_count, model_code);
            model_count++;
        end
        while (rtl_words.size() > 0 && model_words.size() > 0) begin
            if (rtl_words[0] !== model_words[0]) begin
                $display("t = %0t: word %0d is %0d in the decimator and %0d in the model",
                    $realtime, total, rtl_words[0], model_words[0]);
                failures++;
            end
            void'(rtl_words.pop_front());
            void'(model_words.pop_front());
            total++;
        end
    end

    // with ideal blocks a held input must land within one step, and overrange at full scale
    task automatic check_word(input int index, input int word);
        real input_level;
        if (!exact || index >= held.size() || !is_held[index]) return;
        input_level = held[index];
        if (input_level >= 1.0 && word < 408 || input_level <= -1.0 && word > -408
                || input_level > -1.0 && input_level < 1.0 && (word - 408.0 * input_level > 1.0 + 1e-9
                || 408.0 * input_level - word > 1.0 + 1e-9)) begin
            $display("word %0d: %0d for a held input of %.6f", index, word, input_level);
            failures++;
        end
    endtask

    int frames_run;

    initial begin
        if ($test$plusargs("exact")) exact = 1'b1;
        frames_run = 0;
        foreach (lengths[index]) frames_run += lengths[index];

        // release just after a falling edge, so the first rising edge starts cycle 1
        repeat (3) @(negedge clk);
        plan_frame();
        #5 rstn = 1'b1;

        wait (frame == frames_run + 1);
        repeat (4) @(posedge clk);
        #(PERIOD / 2);

        if (rtl_words.size() > 0 || model_words.size() > 0) begin
            $display("%0d decimator words and %0d model words left unpaired", rtl_words.size(), model_words.size());
            failures += rtl_words.size() + model_words.size();
        end
        if (total < frames_run) begin
            $display("%0d words compared, %0d frames run", total, frames_run);
            failures += frames_run - total;
        end else if (total > frames_run) begin
            $display("%0d words compared, only %0d frames run", total, frames_run);
            failures += total - frames_run;
        end
        $display("frames = %0d", frames_run);
        $display("words = %0d", total);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
