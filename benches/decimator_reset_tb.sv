`timescale 1ns/1ps

module decimator_reset_tb;

    // The sequencer clears on a rising edge and the decimator on a falling
    // edge, so reset needs one edge of each before every output is defined.
    localparam int HOLD_EDGES = 2;
    localparam int CHECK_CYCLES = 3 * 17;

    logic clk = 1'bx;
    logic rstn = 1'bx;
    logic [1:0] pins = 2'bxx;
    logic [5:0] decisions = 6'bxxxxxx;
    logic [21:0] out;

    antova_logic dut (.in({pins, rstn, clk, decisions}), .out(out));

    int edges_in_reset = 0;
    int checking = 0;
    int unknown_outputs = 0;
    int edges_checked = 0;
    int words = 0;
    int seed = 11;

    // clock, after a power-up with no level
    initial begin
        #10 clk = 1'b0;
        forever #25 clk = ~clk;
    end

    always @(clk) begin
        if (rstn === 1'b0) edges_in_reset++;
        else edges_in_reset = 0;
    end

    // decisions as the latches give them, unknown until the first reset ends
    always @(posedge clk) begin
        #3;
        if (rstn === 1'b1 || words > 0) decisions = 6'($random(seed));
    end

    // outputs one picosecond after every edge
    always @(clk) begin
        #0.001;
        if (edges_in_reset >= HOLD_EDGES || checking > 0) begin
            edges_checked++;
            for (int bit_index = 0; bit_index < 22; bit_index++) begin
                if (out[bit_index] !== 1'b0 && out[bit_index] !== 1'b1) begin
                    $display("t = %0t: output bit %0d is %b", $time, bit_index, out[bit_index]);
                    unknown_outputs++;
                end
            end
            if (clk === 1'b0 && out[21] === 1'b1) words++;
            if (checking > 0) checking--;
        end
    end

    task automatic check_after_release(input string label);
        int first_word;
        first_word = words;
        checking = 2 * CHECK_CYCLES;
        wait (checking == 0);
        if (words == first_word) $fatal(1, "%s: no word within %0d cycles of the release", label, CHECK_CYCLES);
    endtask

    initial begin
        // The mode pins are unknown at power-up and must be valid by the reset edges,
        // which load them. A three-stage mode first, whose first word is not flagged.
        #30 rstn = 1'b0;
        pins = 2'b01;
        wait (edges_in_reset == HOLD_EDGES);
        #7 rstn = 1'b1;
        check_after_release("power-up");

        // reset again in cycle 9, released at once after its edges, in high speed
        wait (dut.count == 5'd9);
        #12 rstn = 1'b0;
        pins = 2'b10;
        wait (edges_in_reset == HOLD_EDGES);
        #7 rstn = 1'b1;
        check_after_release("mid-frame");

        // a longer reset that starts just before a falling edge, in the specification mode
        wait (dut.count == 5'd4);
        #24 rstn = 1'b0;
        pins = 2'b11;
        repeat (40) @(posedge clk);
        #5 rstn = 1'b1;
        check_after_release("long");

        $display("edges_checked = %0d", edges_checked);
        $display("words = %0d", words);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
