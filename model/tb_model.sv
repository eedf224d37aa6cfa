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
    string words_path, dc_path;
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
    integer frame = -1;
    always @(posedge clk) begin
        #(period / 4);
        if (count == 5'd1) frame = frame + 1;
        if (frame >= 1 && frame <= frames) begin
            if (sine)
                u = amplitude * $sin(6.283185307179586 * bin * (17.0 * (frame - 1) + count) / (17.0 * frames));
            else
                u = inputs[frame - 1];
        end else begin
            u = 0.0;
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
        $finish;
    end

endmodule
