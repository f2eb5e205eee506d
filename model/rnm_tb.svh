// ============================================================================
// rnm_tb.svh   Parameter file and stimulus of the model testbenches
// ============================================================================

// Included in the body of a testbench, which declares N_KEYS, clk, rst, vin
// and dut before it, fills key_names before read_params, and defines
// is_integer_key, set_key and write_cycle.

localparam real TWO_PI = 6.283185307179586;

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

// ----------------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------------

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

// Gain table of a row key, -1 for any other key
function integer table_index(input string key_name);
    integer j;
    begin
        table_index = -1;
        for (j = 0; j < dut.STAGES; j = j + 1)
            if (key_name == dut.table_key(j))
                table_index = j;
    end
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
    string junk;
    begin
        refuse_underscore(token);
        if ($sscanf(token, "%g%s", result, junk) != 1 || result != result
            || result > 1.0e300 || result < -1.0e300)
            $fatal(1, "%s line %0d: bad number '%s'", params_file, line_no, token);
    end
endtask

// Parse one integer token, or stop
task parse_integer(input string token, output integer result);
    string junk;
    begin
        refuse_underscore(token);
        if ($sscanf(token, "%d%s", result, junk) != 1)
            $fatal(1, "%s line %0d: bad integer '%s'", params_file, line_no, token);
    end
endtask

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

task read_params;
    begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("out=%s", out_file))
            $fatal(1, "no +out=FILE given");
        fd_in = $fopen(params_file, "r");
        if (fd_in == 0)
            $fatal(1, "cannot open parameter file %s", params_file);
        for (i = 0; i < N_KEYS; i = i + 1)
            seen[i] = 0;

        // Read the file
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
                stage = table_index(name);
                if (stage >= 0) begin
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
                    set_key(key);
                end
            end
        end
        $fclose(fd_in);

        // Checks
        for (i = 0; i < N_KEYS; i = i + 1)
            if (!seen[i])
                $fatal(1, "%s: key '%s' missing", params_file, key_names[i]);
        for (i = 0; i < dut.STAGES; i = i + 1)
            if (dut.ota_rows[i] < 1)
                $fatal(1, "%s: no %s row", params_file, dut.table_key(i));
        if (cycles < 1)
            $fatal(1, "%s: cycles must be positive", params_file);
    end
endtask

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

task run_stimulus;
    begin
        fd_out = $fopen(out_file, "w");
        if (fd_out == 0)
            $fatal(1, "cannot open output file %s", out_file);

        #1 rst = 1'b1;
        #1 rst = 1'b0;
        for (k = 0; k < cycles; k = k + 1) begin
            vin = dc + amplitude * $sin(TWO_PI * tone_bin * k / cycles);
            #4 clk = 1'b1;
            #1 write_cycle;
            #2 clk = 1'b0;
            #1;
        end
        $fclose(fd_out);
        $finish;
    end
endtask
