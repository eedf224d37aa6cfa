`timescale 1ns/1ps

module tb_model;

    localparam real period = 50.0;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic [1:0] mode_pins = 2'b00;
    logic [1:0] mode, last_mode;
    logic [4:0] count;
    logic rst1, rst2, rst3, mask1, mask2, mask3, on3;
    logic d1p, d1n, d2p, d2n, d3p, d3n;
    logic signed [13:0] code;
    logic valid;
    real u = 0.0;

    sequencer sequencer (
        .clk(clk), .rstn(rstn), .mode_pins(mode_pins), .count(count), .mode(mode), .last_mode(last_mode),
        .rst1(rst1), .rst2(rst2), .rst3(rst3), .mask1(mask1), .mask2(mask2), .mask3(mask3), .on3(on3)
    );

    antova_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .mask1(mask1), .mask2(mask2),
        .rst3(rst3), .mask3(mask3), .mode(mode), .u(u),
        .d1p(d1p), .d1n(d1n), .d2p(d2p), .d2n(d2n), .d3p(d3p), .d3n(d3n),
        .code(code), .valid(valid)
    );

    always #(period / 2) clk = ~clk;

    // input, and the mode pins: 0 specification, 1 high resolution (M = 16), 2 high speed
    // (M = 8), 3 read as 0
    string words_path, dc_path, decisions_path;
    integer decisions_file = 0;
    real amplitude, inputs[$];
    integer bin, frames;
    bit sine;
    integer pins = 0;
    integer osr = 16;
    bit three = 1'b0;

    initial begin
        string line;
        integer file, number;
        real value, dbfs;

        if ($value$plusargs("mode=%d", pins) && (pins < 0 || pins > 3))
            $fatal(1, "tb_model: +mode=%0d is not a value of the two mode pins", pins);
        mode_pins = pins[1:0];
        three = pins == 1 || pins == 2;
        osr = (pins == 2) ? 8 : 16;

        if (!$value$plusargs("words=%s", words_path)) $fatal(1, "tb_model: no +words=PATH");
        if ($value$plusargs("dc=%s", dc_path)) begin
            sine = 0;
            file = $fopen(dc_path, "r");
            if (file == 0) $fatal(1, "tb_model: cannot open %s", dc_path);
            number = 0;
            while ($fgets(line, file)) begin
                number++;
                if ($sscanf(line, "%f", value) != 1) $fatal(1, "tb_model: %s line %0d is not a number", dc_path, number);
                inputs.push_back(value);
            end
            $fclose(file);
            frames = inputs.size();
            if (frames == 0) $fatal(1, "tb_model: %s holds no input", dc_path);
            if ($value$plusargs("decisions=%s", decisions_path)) begin
                decisions_file = $fopen(decisions_path, "w");
                if (decisions_file == 0) $fatal(1, "tb_model: cannot write %s", decisions_path);
                if (three) $fdisplay(decisions_file, "frames %0d stages 3 osr %0d", frames, osr);
                else $fdisplay(decisions_file, "frames %0d", frames);
            end
        end else if ($value$plusargs("sine_dbfs=%f", dbfs) && $value$plusargs("sine_bin=%d", bin)
                     && $value$plusargs("frames=%d", frames)) begin
            sine = 1;
            amplitude = 10.0 ** (dbfs / 20.0);
        end else begin
            $fatal(1, "tb_model: give +dc=PATH or +sine_dbfs=A +sine_bin=B +frames=N");
        end
    end

    // Frame 0 is the start-up frame and takes u = 0. The value for each sampling instant
    // is set a quarter period ahead, so it never changes on the clock edge that samples it.
    // Stage 1 samples at the falling edge, half a cycle after the count changes, so the sine
    // is taken there, as the design equation takes it.
    integer frame = -1;
    always @(posedge clk) begin
        #(period / 4);
        if (count == 5'd1) frame = frame + 1;
        if (frame >= 1 && frame <= frames) begin
            if (sine)
                u = amplitude * $sin(6.283185307179586 * bin * ((osr + 1.0) * (frame - 1) + count + 0.5)
                                     / ((osr + 1.0) * frames));
            else
                u = inputs[frame - 1];
        end else begin
            u = 0.0;
        end
    end

    // Per-cycle decisions of every dc frame, in the decimator's order: d1[n], d2[n] and d3[n]
    // are read in cycle n+1, where cycles M+1 to M+3 are cycles 0 to 2 of the next frame. A
    // two-stage line holds d1[1..M] d2[2..M+1], a three-stage line d3[3..M+2] as well.
    integer decision_frame = -1;
    integer decided1[1:18], decided2[1:18], decided3[1:18];

    task automatic write_decisions();
        if (decision_frame < 1 || decision_frame > frames) return;
        $fwrite(decisions_file, "%0d", decision_frame);
        for (int k = 1; k <= osr; k++) $fwrite(decisions_file, " %0d", decided1[k]);
        for (int k = 2; k <= osr + 1; k++) $fwrite(decisions_file, " %0d", decided2[k]);
        if (three) for (int k = 3; k <= osr + 2; k++) $fwrite(decisions_file, " %0d", decided3[k]);
        $fwrite(decisions_file, "\n");
    endtask

    always @(negedge clk) begin
        integer n;
        if (rstn && decisions_file != 0) begin
            if (count == 5'd2 && three) begin
                decided3[osr + 2] = $signed({1'b0, d3p}) - $signed({1'b0, d3n});
                write_decisions();
            end
            if (count == 5'd2) decision_frame = decision_frame + 1;
            n = (count >= 5'd2) ? count - 1 : count + osr;
            if (decision_frame >= 0) begin
                decided1[n] = $signed({1'b0, d1p}) - $signed({1'b0, d1n});
                decided2[n] = $signed({1'b0, d2p}) - $signed({1'b0, d2n});
                decided3[n] = $signed({1'b0, d3p}) - $signed({1'b0, d3n});
            end
            if (count == 5'd1 && !three) write_decisions();
        end
    end

    // words
    integer word_count = 0;
    logic signed [13:0] words[$];

    initial begin
        integer file;
        #(3 * period) rstn = 1'b1;
        while (words.size() < frames) begin
            @(negedge clk);
            #1;
            if (valid) begin
                if (word_count > 0) words.push_back(code);
                word_count++;
            end
        end

        file = $fopen(words_path, "w");
        if (file == 0) $fatal(1, "tb_model: cannot write %s", words_path);
        $fdisplay(file, "words %0d", words.size());
        foreach (words[i]) $fdisplay(file, "%0d", words[i]);
        $fclose(file);
        if (decisions_file != 0) $fclose(decisions_file);
        $finish;
    end

endmodule
