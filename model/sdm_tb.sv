// ============================================================================
// sdm_tb.sv   Testbench that runs the modulator model from a file
// ============================================================================
//
// Usage: vvp sdm.vvp +params=FILE +out=FILE
//
// FILE holds one "name value" per line, "#" starts a comment, and
// "ota_gain VOUT GAIN" rows give the OTA gain table. Every scalar key must
// appear exactly once. The input is vin(k) = dc + amplitude*sin(2 pi
// tone_bin k / cycles). The output has one line per cycle: q(k) and vint(k).
// Any file that cannot be opened and any line that cannot be parsed ends
// the run with $fatal.

`timescale 1ns / 1ps

module sdm_tb;

    localparam integer N_KEYS = 18;

    reg  clk = 1'b0;
    reg  rst = 1'b0;
    real vin = 0.0;
    wire q;
    wire real vint_dec;
    wire real vint;

    sdm dut (.clk(clk), .rst(rst), .vin(vin), .q(q), .vint_dec(vint_dec), .vint(vint));

    `include "rnm_tb.svh"

    function integer is_integer_key(input integer index);
        is_integer_key = (index == 3 || index == 8 || index == 14 || index == 17);
    endfunction

    task set_key(input integer index);
        case (index)
            0:  dut.full_scale     = value;
            1:  dut.gain           = value;
            2:  dut.vint0          = value;
            3:  dut.q0             = ivalue;
            4:  dut.offset         = value;
            5:  dut.cmp_offset     = value;
            6:  dut.cmp_hysteresis = value;
            7:  dut.noise_rms      = value;
            8:  dut.seed           = ivalue;
            9:  dut.tau            = value;
            10: dut.slew           = value;
            11: dut.t_settle       = value;
            12: dut.vint_min       = value;
            13: dut.vint_max       = value;
            14: cycles             = ivalue;
            15: dc                 = value;
            16: amplitude          = value;
            17: tone_bin           = ivalue;
        endcase
    endtask

    task write_cycle;
        $fwrite(fd_out, "%0d %.17e\n", q, vint_dec);
    endtask

    initial begin
        key_names[0]  = "full_scale";
        key_names[1]  = "gain";
        key_names[2]  = "vint0";
        key_names[3]  = "q0";
        key_names[4]  = "offset";
        key_names[5]  = "cmp_offset";
        key_names[6]  = "cmp_hysteresis";
        key_names[7]  = "noise_rms";
        key_names[8]  = "seed";
        key_names[9]  = "tau";
        key_names[10] = "slew";
        key_names[11] = "t_settle";
        key_names[12] = "vint_min";
        key_names[13] = "vint_max";
        key_names[14] = "cycles";
        key_names[15] = "dc";
        key_names[16] = "amplitude";
        key_names[17] = "tone_bin";
        read_params;

        // Checks
        if (dut.q0 != 0 && dut.q0 != 1)
            $fatal(1, "%s: q0 must be 0 or 1", params_file);
        if (!(dut.full_scale > 0.0 && dut.gain > 0.0
              && dut.t_settle > 0.0 && dut.slew > 0.0))
            $fatal(1, "%s: full_scale, gain, t_settle and slew must be positive", params_file);
        if (dut.tau < 0.0 || dut.noise_rms < 0.0 || dut.cmp_hysteresis < 0.0)
            $fatal(1, "%s: tau, noise_rms and cmp_hysteresis must not be negative", params_file);
        if (!(dut.vint_min < dut.vint_max))
            $fatal(1, "%s: vint_min must lie below vint_max", params_file);

        run_stimulus;
    end

endmodule
