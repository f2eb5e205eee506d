// ============================================================================
// sdm2_tb.sv   Testbench that runs the second-order model from a file
// ============================================================================
//
// Usage: vvp sdm2.vvp +params=FILE +out=FILE
//
// FILE holds one "name value" per line, "#" starts a comment, and
// "ota_gain1 VOUT GAIN" and "ota_gain2 VOUT GAIN" rows give the gain tables
// of the two OTAs. Every scalar key must appear exactly once. The input is
// vin(k) = dc + amplitude*sin(2 pi tone_bin k / cycles). The output has one
// line per cycle: q(k), y1(k) and y2(k). Any file that cannot be opened and
// any line that cannot be parsed ends the run with $fatal.

`timescale 1ns / 1ps

module sdm2_tb;

    localparam integer N_KEYS = 26;
    localparam real    TWO_PI = 6.283185307179586;

    reg  clk = 1'b0;
    reg  rst = 1'b0;
    real vin = 0.0;
    wire q;
    wire real y1_dec;
    wire real y2_dec;
    wire real y1;
    wire real y2;

    sdm2 dut (.clk(clk), .rst(rst), .vin(vin), .q(q), .y1_dec(y1_dec), .y2_dec(y2_dec),
              .y1(y1), .y2(y2));

    // Stimulus
    integer cycles;
    real    dc;
    real    amplitude;
    integer tone_bin;

    // Parsing
    string  params_file, out_file, line, name, tok1, tok2, tok3;
    integer fd_in, fd_out, count, line_no, i, k, key, stage;
    integer seen [0:N_KEYS-1];
    string  key_names [0:N_KEYS-1];
    real    value, value2;
    integer ivalue;

    // Number of a scalar key, -1 for an unknown one
    function integer key_index(input string key_name);
        integer j;
        begin
            key_index = -1;
            for (j = 0; j < N_KEYS; j = j + 1)
                if (key_name == key_names[j])
                    key_index = j;
        end
    endfunction

    function integer is_integer_key(input integer index);
        is_integer_key = (index == 6 || index == 12 || index == 22 || index == 25);
    endfunction

    // Stop on a token holding "_", which $sscanf would skip in a number
    task refuse_underscore(input string token);
        integer j;
        begin
            for (j = 0; j < token.len(); j = j + 1)
                if (token[j] == "_")
                    $fatal(1, "%s line %0d: bad number '%s'", params_file, line_no, token);
        end
    endtask

    // Parse one finite real token, or stop
    task parse_real(input string token, output real result);
        integer n;
        string  junk;
        begin
            refuse_underscore(token);
            n = $sscanf(token, "%g%s", result, junk);
            if (n != 1 || result != result || result > 1.0e300 || result < -1.0e300)
                $fatal(1, "%s line %0d: bad number '%s'", params_file, line_no, token);
        end
    endtask

    // Parse one integer token, or stop
    task parse_integer(input string token, output integer result);
        integer n;
        string  junk;
        begin
            refuse_underscore(token);
            n = $sscanf(token, "%d%s", result, junk);
            if (n != 1)
                $fatal(1, "%s line %0d: bad integer '%s'", params_file, line_no, token);
        end
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("out=%s", out_file))
            $fatal(1, "no +out=FILE given");
        fd_in = $fopen(params_file, "r");
        if (fd_in == 0)
            $fatal(1, "cannot open parameter file %s", params_file);
        key_names[0]  = "full_scale";
        key_names[1]  = "gain1";
        key_names[2]  = "gain2";
        key_names[3]  = "gain3";
        key_names[4]  = "y1_0";
        key_names[5]  = "y2_0";
        key_names[6]  = "q0";
        key_names[7]  = "offset";
        key_names[8]  = "offset2";
        key_names[9]  = "cmp_offset";
        key_names[10] = "cmp_hysteresis";
        key_names[11] = "noise_rms";
        key_names[12] = "seed";
        key_names[13] = "tau1";
        key_names[14] = "slew1";
        key_names[15] = "tau2";
        key_names[16] = "slew2";
        key_names[17] = "t_settle";
        key_names[18] = "y1_min";
        key_names[19] = "y1_max";
        key_names[20] = "y2_min";
        key_names[21] = "y2_max";
        key_names[22] = "cycles";
        key_names[23] = "dc";
        key_names[24] = "amplitude";
        key_names[25] = "tone_bin";
        for (i = 0; i < N_KEYS; i = i + 1)
            seen[i] = 0;

        // Read the parameter file
        line_no = 0;
        while ($fgets(line, fd_in) > 0) begin
            line_no = line_no + 1;
            for (i = 0; i < line.len(); i = i + 1)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%s %s %s %s", name, tok1, tok2, tok3);
            if (count > 0) begin
                if (name == "ota_gain1" || name == "ota_gain2") begin
                    stage = (name == "ota_gain1") ? 0 : 1;
                    if (count != 3)
                        $fatal(1, "%s line %0d: %s needs VOUT and GAIN",
                               params_file, line_no, name);
                    parse_real(tok1, value);
                    parse_real(tok2, value2);
                    if (!(value2 > 0.0))
                        $fatal(1, "%s line %0d: ota gain must be positive",
                               params_file, line_no);
                    dut.add_ota_gain(stage, value, value2);
                end else begin
                    key = key_index(name);
                    if (key < 0)
                        $fatal(1, "%s line %0d: unknown key '%s'", params_file, line_no, name);
                    if (count != 2)
                        $fatal(1, "%s line %0d: '%s' needs one value",
                               params_file, line_no, name);
                    if (seen[key])
                        $fatal(1, "%s line %0d: '%s' given twice", params_file, line_no, name);
                    seen[key] = 1;
                    if (is_integer_key(key))
                        parse_integer(tok1, ivalue);
                    else
                        parse_real(tok1, value);
                    case (key)
                        0:  dut.full_scale     = value;
                        1:  dut.gain1          = value;
                        2:  dut.gain2          = value;
                        3:  dut.gain3          = value;
                        4:  dut.y1_0           = value;
                        5:  dut.y2_0           = value;
                        6:  dut.q0             = ivalue;
                        7:  dut.offset         = value;
                        8:  dut.offset2        = value;
                        9:  dut.cmp_offset     = value;
                        10: dut.cmp_hysteresis = value;
                        11: dut.noise_rms      = value;
                        12: dut.seed           = ivalue;
                        13: dut.tau1           = value;
                        14: dut.slew1          = value;
                        15: dut.tau2           = value;
                        16: dut.slew2          = value;
                        17: dut.t_settle       = value;
                        18: dut.y1_min         = value;
                        19: dut.y1_max         = value;
                        20: dut.y2_min         = value;
                        21: dut.y2_max         = value;
                        22: cycles             = ivalue;
                        23: dc                 = value;
                        24: amplitude          = value;
                        25: tone_bin           = ivalue;
                    endcase
                end
            end
        end
        $fclose(fd_in);

        // Checks
        for (i = 0; i < N_KEYS; i = i + 1)
            if (!seen[i])
                $fatal(1, "%s: key '%s' missing", params_file, key_names[i]);
        if (dut.ota_rows[0] < 1)
            $fatal(1, "%s: no ota_gain1 row", params_file);
        if (dut.ota_rows[1] < 1)
            $fatal(1, "%s: no ota_gain2 row", params_file);
        if (cycles < 1)
            $fatal(1, "%s: cycles must be positive", params_file);
        if (tone_bin < 0)
            $fatal(1, "%s: tone_bin must not be negative", params_file);
        if (dut.q0 != 0 && dut.q0 != 1)
            $fatal(1, "%s: q0 must be 0 or 1", params_file);
        if (!(dut.full_scale > 0.0 && dut.gain1 > 0.0 && dut.gain2 > 0.0 && dut.gain3 > 0.0))
            $fatal(1, "%s: full_scale, gain1, gain2 and gain3 must be positive", params_file);
        if (!(dut.t_settle > 0.0 && dut.slew1 > 0.0 && dut.slew2 > 0.0))
            $fatal(1, "%s: t_settle, slew1 and slew2 must be positive", params_file);
        if (dut.tau1 < 0.0 || dut.tau2 < 0.0 || dut.noise_rms < 0.0 || dut.cmp_hysteresis < 0.0)
            $fatal(1, "%s: tau1, tau2, noise_rms and cmp_hysteresis must not be negative",
                   params_file);
        if (!(dut.y1_min < dut.y1_max && dut.y2_min < dut.y2_max))
            $fatal(1, "%s: y1_min and y2_min must lie below y1_max and y2_max", params_file);

        fd_out = $fopen(out_file, "w");
        if (fd_out == 0)
            $fatal(1, "cannot open output file %s", out_file);

        // Run
        #1 rst = 1'b1;
        #1 rst = 1'b0;
        for (k = 0; k < cycles; k = k + 1) begin
            vin = dc + amplitude * $sin(TWO_PI * tone_bin * k / cycles);
            #4 clk = 1'b1;
            #1 $fwrite(fd_out, "%0d %.17e %.17e\n", q, y1_dec, y2_dec);
            #2 clk = 1'b0;
            #1;
        end
        $fclose(fd_out);
        $finish;
    end

endmodule
