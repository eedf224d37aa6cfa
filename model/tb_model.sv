`timescale 1ns/1ps

module tb_model;

    localparam real period = 50.0;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic [4:0] count;
    logic rst1, rst2, mask1, mask2;
    logic d1p, d1n, d2p, d2n;
    logic signed [9:0] code;
    logic valid;
    real u = 0.0;

    sequencer sequencer (
        .clk(clk), .rstn(rstn), .count(count),
        .rst1(rst1), .rst2(rst2), .mask1(mask1), .mask2(mask2)
    );

    antova_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .mask1(mask1), .mask2(mask2), .u(u),
        .d1p(d1p), .d1n(d1n), .d2p(d2p), .d2n(d2n), .code(code), .valid(valid)
    );

    always #(period / 2) clk = ~clk;

    // input
    string words_path, dc_path, decisions_path;
    integer decisions_file = 0;
    real amplitude, inputs[$];
    integer bin, frames;
    bit sine;

    initial begin
        string line;
        integer file, number;
        real value, dbfs;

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
                $fdisplay(decisions_file, "frames %0d", frames);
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
                u = amplitude * $sin(6.283185307179586 * bin * (17.0 * (frame - 1) + count + 0.5) / (17.0 * frames));
            else
                u = inputs[frame - 1];
        end else begin
            u = 0.0;
        end
    end

    // Per-cycle decisions of every dc frame, in the decimator's order: d1[n] and d2[n] are
    // read in cycle n+1, where cycles 17 and 18 are cycles 0 and 1 of the next frame.
    integer decision_frame = -1;
    integer decided1[1:17], decided2[1:17];

    always @(negedge clk) begin
        integer n;
        if (rstn && decisions_file != 0) begin
            if (count == 5'd2) decision_frame = decision_frame + 1;
            n = (count >= 5'd2) ? count - 1 : count + 16;
            if (decision_frame >= 0 && count <= 5'd16) begin
                decided1[n] = $signed({1'b0, d1p}) - $signed({1'b0, d1n});
                decided2[n] = $signed({1'b0, d2p}) - $signed({1'b0, d2n});
            end
            if (count == 5'd1 && decision_frame >= 1 && decision_frame <= frames) begin
                $fwrite(decisions_file, "%0d", decision_frame);
                for (int k = 1; k <= 16; k++) $fwrite(decisions_file, " %0d", decided1[k]);
                for (int k = 2; k <= 17; k++) $fwrite(decisions_file, " %0d", decided2[k]);
                $fwrite(decisions_file, "\n");
            end
        end
    end

    // words
    integer word_count = 0;
    logic signed [9:0] words[$];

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
