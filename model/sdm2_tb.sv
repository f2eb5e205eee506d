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

    `include "rnm_tb.svh"

    function integer is_integer_key(input integer index);
        is_integer_key = (index == 6 || index == 12 || index == 22 || index == 25);
    endfunction

    task set_key(input integer index);
        case (index)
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
    endtask

    task write_cycle;
        $fwrite(fd_out, "%0d %.17e %.17e\n", q, y1_dec, y2_dec);
    endtask

    initial begin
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
        read_params;

        // Checks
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

        run_stimulus;
    end

endmodule
