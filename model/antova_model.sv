`timescale 1ns/1ps

// States are in units of the nominal 0.4 V step (a1 times the 0.8 V reference), so every
// quantizer decides at +-1/2 and the ideal parameters give the design equation exactly.
// Stage 3 and the mode default to a held reset and the specification mode, so a harness that
// leaves them open gets the two-stage converter.
module antova_model (
    input  logic clk,
    input  logic rst1, rst2, mask1, mask2,
    input  logic rst3 = 1'b1,
    input  logic mask3 = 1'b0,
    input  logic [1:0] mode = 2'b00,
    input  real  u,
    output logic d1p, d1n, d2p, d2n, d3p, d3n,
    output logic signed [13:0] code,
    output logic valid
);

    localparam real step_volts = 0.4;
    localparam logic [1:0] HIGH_RESOLUTION = 2'b01;
    localparam logic [1:0] HIGH_SPEED = 2'b10;
    localparam int code_limit = 8191;

    // block parameters
    real int1_settle_ns, int1_window_ns;
    real comp1_upper_mv, comp1_lower_mv, comp2_upper_mv, comp2_lower_mv;
    real comp3_upper_mv, comp3_lower_mv;
    real cs1_cf1, cs2_cf2, cd2_cf2, cr2_cf2, cs3_cf3, cd3_cf3, cr3_cf3;
    real noise_uv;
    integer noise_seed;
    real input_ratio, bank_error_mv_pc, bank_columns;

    // derived coefficients
    real leak1, gain1, leak2, gain2, leak3, gain3, residue1;
    real trip1_upper, trip1_lower, trip2_upper, trip2_lower, trip3_upper, trip3_lower;

    real v1, v2, v3, v1_held, v2_held;
    integer d1, d2, d3;

    // decimator sums: three on d1, two on d2, one on d3
    integer sum1, sum2, sum3, sum_d2, weighted_d2, sum_d3;
    logic [1:0] word_mode;
    logic primed;

    function automatic bit three_stage(logic [1:0] value);
        return value == HIGH_RESOLUTION || value == HIGH_SPEED;
    endfunction

    function automatic integer saturate(integer word);
        if (word > code_limit) return code_limit;
        if (word < -code_limit) return -code_limit;
        return word;
    endfunction

    // parameter file
    localparam int parameter_count = 23;
    string names[parameter_count];
    real values[parameter_count];
    bit ideal[parameter_count], seen[parameter_count];

    function automatic string strip(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                                 || text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic int index(string name);
        for (int i = 0; i < parameter_count; i++) if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic bit numeric(string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "-"
                  || text[i] == "+" || text[i] == "e" || text[i] == "E")) return 0;
        return 1;
    endfunction

    task automatic read_params();
        string path, line, name, value;
        int file, number, equals, slot;
        real parsed;

        names = '{"ota1_gain_db", "ota2_gain_db", "ota3_gain_db", "int1_settle_ns", "int1_window_ns",
                  "comp1_upper_mv", "comp1_lower_mv", "comp2_upper_mv", "comp2_lower_mv",
                  "comp3_upper_mv", "comp3_lower_mv",
                  "cs1_cf1", "cs2_cf2", "cd2_cf2", "cr2_cf2", "cs3_cf3", "cd3_cf3", "cr3_cf3",
                  "noise_uv", "noise_seed", "input_ratio", "bank_error_mv_pc", "bank_columns"};
        for (int i = 0; i < parameter_count; i++) begin
            seen[i] = 0;
            ideal[i] = 0;
            values[i] = 0.0;
        end

        if (!$value$plusargs("params=%s", path)) $fatal(1, "antova_model: no +params=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "antova_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            line = strip(line);
            if (line == "" || line[0] == "#") continue;
            equals = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "=" && equals < 0) equals = i;
            if (equals < 1 || equals == line.len() - 1)
                $fatal(1, "antova_model: %s line %0d is not 'name = value'", path, number);
            name = strip(line.substr(0, equals - 1));
            value = strip(line.substr(equals + 1, line.len() - 1));
            slot = index(name);
            if (slot < 0) $fatal(1, "antova_model: %s line %0d names unknown parameter %s", path, number, name);
            if (seen[slot]) $fatal(1, "antova_model: %s line %0d repeats %s", path, number, name);
            seen[slot] = 1;
            if (value == "ideal" && (name.substr(name.len() - 7, name.len() - 1) == "gain_db"
                                     || name == "int1_settle_ns"))
                ideal[slot] = 1;
            else if (numeric(value) && $sscanf(value, "%f", parsed) == 1)
                values[slot] = parsed;
            else
                $fatal(1, "antova_model: %s line %0d: %s is not a value of %s", path, number, value, name);
        end
        $fclose(file);
        for (int i = 0; i < parameter_count; i++) if (!seen[i]) $fatal(1, "antova_model: %s lacks %s", path, names[i]);
    endtask

    // A switched-capacitor integrator with OTA gain A keeps (1 + 1/A) of its charge and
    // scales the new charge by the same divider, 1 + (1 + sum Cin / Cf) / A.
    function automatic real divider(int slot, real inputs);
        if (ideal[slot]) return 1.0;
        return 1.0 + (1.0 + inputs) / 10.0 ** (values[slot] / 20.0);
    endfunction

    function automatic real hold(int slot);
        if (ideal[slot]) return 1.0;
        return 1.0 + 1.0 / 10.0 ** (values[slot] / 20.0);
    endfunction

    function automatic real value_of(string name);
        int slot = index(name);
        if (slot < 0) $fatal(1, "antova_model: no parameter %s", name);
        return values[slot];
    endfunction

    initial begin
        read_params();
        int1_settle_ns = value_of("int1_settle_ns");
        int1_window_ns = value_of("int1_window_ns");
        comp1_upper_mv = value_of("comp1_upper_mv");
        comp1_lower_mv = value_of("comp1_lower_mv");
        comp2_upper_mv = value_of("comp2_upper_mv");
        comp2_lower_mv = value_of("comp2_lower_mv");
        comp3_upper_mv = value_of("comp3_upper_mv");
        comp3_lower_mv = value_of("comp3_lower_mv");
        cs1_cf1        = value_of("cs1_cf1");
        cs2_cf2        = value_of("cs2_cf2");
        cd2_cf2        = value_of("cd2_cf2");
        cr2_cf2        = value_of("cr2_cf2");
        cs3_cf3        = value_of("cs3_cf3");
        cd3_cf3        = value_of("cd3_cf3");
        cr3_cf3        = value_of("cr3_cf3");
        noise_uv       = value_of("noise_uv");
        noise_seed     = $rtoi(value_of("noise_seed"));
        input_ratio    = value_of("input_ratio");
        bank_error_mv_pc = value_of("bank_error_mv_pc");
        bank_columns   = value_of("bank_columns");
        if (bank_columns < 1.0 || bank_columns != $floor(bank_columns))
            $fatal(1, "antova_model: bank_columns must be a whole number of columns, not %g", bank_columns);

        leak1 = hold(0) / divider(0, cs1_cf1);
        gain1 = 1.0 / divider(0, cs1_cf1);
        leak2 = hold(1) / divider(1, cs2_cf2 + cd2_cf2 + cr2_cf2);
        gain2 = 1.0 / divider(1, cs2_cf2 + cd2_cf2 + cr2_cf2);
        leak3 = hold(2) / divider(2, cs3_cf3 + cd3_cf3 + cr3_cf3);
        gain3 = 1.0 / divider(2, cs3_cf3 + cd3_cf3 + cr3_cf3);

        // single-pole settling, 0.1 % reached at the measured time
        if (ideal[3] || int1_settle_ns == 0.0) residue1 = 0.0;
        else residue1 = $exp(-int1_window_ns * $ln(1000.0) / int1_settle_ns);

        trip1_upper = 0.5 + comp1_upper_mv / 1000.0 / step_volts;
        trip1_lower = 0.5 + comp1_lower_mv / 1000.0 / step_volts;
        trip2_upper = 0.5 + comp2_upper_mv / 1000.0 / step_volts;
        trip2_lower = 0.5 + comp2_lower_mv / 1000.0 / step_volts;
        trip3_upper = 0.5 + comp3_upper_mv / 1000.0 / step_volts;
        trip3_lower = 0.5 + comp3_lower_mv / 1000.0 / step_volts;
    end

    // thermal noise estimate, input-referred, one fixed-seed gaussian draw a sample
    function automatic real gaussian();
        real first, second;
        first = ($unsigned($random(noise_seed)) % 2147483647 + 1.0) / 2147483648.0;
        second = ($unsigned($random(noise_seed)) % 2147483647 + 1.0) / 2147483648.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function automatic integer quantize(real v, real upper, real lower);
        if (v > upper) return 1;
        if (v < -lower) return -1;
        return 0;
    endfunction

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        d1 = 0;
        d2 = 0;
        d3 = 0;
    end

    // Bank reference error: bank_columns columns draw their dac charge from REFP in the same
    // phi2, and the others are taken to draw as much as this one: 64 for the planned bank, 1
    // where a transistor bench puts one column on the bank. A plate that switches to REFP
    // moves by 0.4 V from VCM, and Cs1's by 0.4 (1 - d1 u) from its input sample.
    localparam real cs1_pf = 0.2, cd2_pf = 0.075, cr2_pf = 0.05, cd3_pf = 0.075, cr3_pf = 0.05;

    function automatic real reference_scale(integer dac1, integer dac2, integer dac3, bit stage3, real sample);
        real charge_pc;
        charge_pc = 0.0;
        if (dac1 != 0) charge_pc += 0.4 * (cs1_pf * (1.0 - dac1 * sample) + cd2_pf);
        if (dac2 != 0) charge_pc += 0.4 * cr2_pf;
        if (stage3 && dac2 != 0) charge_pc += 0.4 * cd3_pf;
        if (stage3 && dac3 != 0) charge_pc += 0.4 * cr3_pf;
        return 1.0 - bank_error_mv_pc * bank_columns * charge_pc / 800.0;
    endfunction

    // phi2: stages 2 and 3 take V1 and V2 as held in phi1, then all integrate with the latched
    // decisions
    always @(negedge clk) begin
        real sample, error1, error2, settled1, reference, level1, level2, level3;
        integer dac1, dac2, dac3;

        v1_held = v1;
        v2_held = v2;
        dac1 = mask1 ? 0 : d1;
        dac2 = mask2 ? 0 : d2;
        dac3 = mask3 ? 0 : d3;

        sample = u;
        if (noise_uv != 0.0) sample = u + noise_uv * 1e-6 / 0.8 * gaussian();
        reference = reference_scale(dac1, dac2, dac3, !rst3, u);
        level1 = reference * dac1;
        level2 = reference * dac2;
        level3 = reference * dac3;

        // the input path has its own gain against the dac path (int1_paths)
        settled1 = leak1 * v1 + gain1 * cs1_cf1 / 0.5 * input_ratio * sample - gain1 * cs1_cf1 / 0.5 * level1;
        v1 = rst1 ? 0.0 : settled1 - residue1 * (settled1 - v1);

        // Cd2 against Cs2 sets how exactly the stage-1 level is removed from V1
        error1 = v1_held - cd2_cf2 / cs2_cf2 * 2.0 * level1;
        v2 = rst2 ? 0.0 : leak2 * v2 + gain2 * cs2_cf2 * error1 - gain2 * cr2_cf2 * 2.0 * level2;

        error2 = v2_held - cd3_cf3 / cs3_cf3 * 2.0 * level2;
        v3 = rst3 ? 0.0 : leak3 * v3 + gain3 * cs3_cf3 * error2 - gain3 * cr3_cf3 * 2.0 * level3;
    end

    // comparators latch at the end of phi2
    always @(posedge clk) begin
        d1 = quantize(v1, trip1_upper, trip1_lower);
        d2 = quantize(v2, trip2_upper, trip2_lower);
        d3 = quantize(v3, trip3_upper, trip3_lower);
        d1p <= d1 > 0;
        d1n <= d1 < 0;
        d2p <= d2 > 0;
        d2n <= d2 < 0;
        d3p <= d3 > 0;
        d3n <= d3 < 0;
    end

    // Decimator: d1[n], d2[n] and d3[n] arrive in cycle n+1, d1[M] in cycle 0 and d2[M+1] in
    // cycle 1 of the next frame, which closes a two-stage word. d3[M+2] arrives in cycle 2 and
    // closes a three-stage word before the sums restart. The word keeps the mode that its
    // frame started in, because the sequencer changes the mode at cycle 0.
    always @(negedge clk) begin
        integer decision1, decision2, decision3;
        decision1 = d1p - d1n;
        decision2 = d2p - d2n;
        decision3 = d3p - d3n;
        valid <= 1'b0;
        if (rst2) begin
            if (primed && !three_stage(word_mode)) begin
                code  <= 14'(saturate(3 * sum2 + 2 * (sum_d2 + decision2)));
                valid <= 1'b1;
            end
            sum_d2      += decision2;
            weighted_d2 += sum_d2;
            sum_d3      += decision3;
        end else if (mask2) begin
            if (primed && three_stage(word_mode)) begin
                code  <= 14'(saturate(9 * sum3 + 6 * weighted_d2 + 4 * (sum_d3 + decision3)));
                valid <= 1'b1;
            end
            sum1        = decision1;
            sum2        = decision1;
            sum3        = decision1;
            sum_d2      = 0;
            weighted_d2 = 0;
            sum_d3      = 0;
            word_mode   = mode;
            primed      = 1'b1;
        end else begin
            sum1        += decision1;
            sum2        += sum1;
            sum3        += sum2;
            sum_d2      += decision2;
            weighted_d2 += sum_d2;
            sum_d3      += decision3;
        end
    end

    initial begin
        primed = 1'b0;
        valid = 1'b0;
        code = '0;
        sum1 = 0;
        sum2 = 0;
        sum3 = 0;
        sum_d2 = 0;
        weighted_d2 = 0;
        sum_d3 = 0;
        word_mode = 2'b00;
        d1p = 0;
        d1n = 0;
        d2p = 0;
        d2n = 0;
        d3p = 0;
        d3n = 0;
    end

endmodule
