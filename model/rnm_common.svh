// ============================================================================
// rnm_common.svh   Gain tables, noise and settling of the models
// ============================================================================

// Included in the body of a model, which declares STAGES, MODEL, t_settle
// and seed_state before it.

localparam integer MAX_ROWS = 64;
localparam real    TWO_PI   = 6.283185307179586;

// ----------------------------------------------------------------------------
// OTA gain tables
// ----------------------------------------------------------------------------

// Each table is kept sorted by output level. The row counts are int, which
// starts at zero, because Icarus refuses '{default: 0} on this declaration.
real    ota_vout [0:STAGES-1][0:MAX_ROWS-1];
real    ota_gain [0:STAGES-1][0:MAX_ROWS-1];
int     ota_rows [0:STAGES-1];

// Parameter-file key of one table
function string table_key(input integer stage);
    if (STAGES == 1)
        table_key = "ota_gain";
    else
        table_key = $sformatf("ota_gain%0d", stage + 1);
endfunction

task add_ota_gain(input integer stage, input real vout, input real gain_vv);
    integer i;
    begin
        if (ota_rows[stage] >= MAX_ROWS)
            $fatal(1, "%s: more than %0d %s rows", MODEL, MAX_ROWS, table_key(stage));
        i = ota_rows[stage];
        while (i > 0 && ota_vout[stage][i-1] > vout) begin
            ota_vout[stage][i] = ota_vout[stage][i-1];
            ota_gain[stage][i] = ota_gain[stage][i-1];
            i = i - 1;
        end
        if (i > 0 && ota_vout[stage][i-1] == vout)
            $fatal(1, "%s: two %s rows at %g V", MODEL, table_key(stage), vout);
        ota_vout[stage][i] = vout;
        ota_gain[stage][i] = gain_vv;
        ota_rows[stage] = ota_rows[stage] + 1;
    end
endtask

function real gain_at(input integer stage, input real v);
    integer i, last;
    real    result;
    begin
        last = ota_rows[stage] - 1;
        if (v <= ota_vout[stage][0]) begin
            result = ota_gain[stage][0];
        end else if (v >= ota_vout[stage][last]) begin
            result = ota_gain[stage][last];
        end else begin
            i = 0;
            while (v >= ota_vout[stage][i+1])
                i = i + 1;
            result = ota_gain[stage][i]
                     + (ota_gain[stage][i+1] - ota_gain[stage][i])
                     * (v - ota_vout[stage][i])
                     / (ota_vout[stage][i+1] - ota_vout[stage][i]);
        end
        gain_at = result;
    end
endfunction

// ----------------------------------------------------------------------------
// Noise and settling
// ----------------------------------------------------------------------------

// Uniform in (0, 1] from one $random draw on seed_state
task uniform(output real value);
    reg [31:0] bits;
    begin
        bits = $random(seed_state);
        value = (bits + 1.0) / 4294967296.0;
    end
endtask

// One Gaussian sample of unit rms (Box-Muller, two draws)
task gaussian(output real value);
    real r1, r2;
    begin
        uniform(r1);
        uniform(r2);
        value = $sqrt(-2.0 * $ln(r1)) * $cos(TWO_PI * r2);
    end
endtask

// Part of the step left unsettled after t_settle
function real settle_error(input real delta, input real tau, input real slew);
    real size, sign, t_slew;
    begin
        size = (delta < 0.0) ? -delta : delta;
        sign = (delta < 0.0) ? -1.0 : 1.0;
        if (tau == 0.0) begin
            settle_error = 0.0;
        end else if (size <= slew * tau) begin
            settle_error = delta * $exp(-t_settle / tau);
        end else begin
            t_slew = size / slew - tau;
            if (t_slew >= t_settle)
                settle_error = delta - sign * slew * t_settle;
            else
                settle_error = sign * slew * tau * $exp(-(t_settle - t_slew) / tau);
        end
    end
endfunction
