// ============================================================================
// sdm.sv   Real-number model of the first-order modulator
// ============================================================================

// One step is one clock cycle, and every voltage is about vcm. The
// parameters are variables that the testbench sets by hierarchical name
// before rst falls.

module sdm (
    input  wire clk,
    input  wire rst,
    input  real vin,
    output reg  q,
    output real vint_dec,
    output real vint
);

    localparam integer MAX_ROWS = 64;
    localparam real    TWO_PI   = 6.283185307179586;

    // Parameters
    real    full_scale;
    real    gain;
    real    vint0;
    integer q0;
    real    offset;
    real    cmp_offset;
    real    cmp_hysteresis;
    real    noise_rms;
    integer seed;
    real    tau;
    real    slew;
    real    t_settle;
    real    vint_min;
    real    vint_max;

    // OTA gain table, kept sorted by output level
    real    ota_vout [0:MAX_ROWS-1];
    real    ota_gain [0:MAX_ROWS-1];
    integer ota_rows = 0;

    // State
    reg     q_prev;
    integer seed_state;

    // ------------------------------------------------------------------------
    // Gain table, noise and settling
    // ------------------------------------------------------------------------

    task add_ota_gain(input real vout, input real gain_vv);
        integer i;
        begin
            if (ota_rows >= MAX_ROWS)
                $fatal(1, "sdm: more than %0d ota_gain rows", MAX_ROWS);
            i = ota_rows;
            while (i > 0 && ota_vout[i-1] > vout) begin
                ota_vout[i] = ota_vout[i-1];
                ota_gain[i] = ota_gain[i-1];
                i = i - 1;
            end
            if (i > 0 && ota_vout[i-1] == vout)
                $fatal(1, "sdm: two ota_gain rows at %g V", vout);
            ota_vout[i] = vout;
            ota_gain[i] = gain_vv;
            ota_rows = ota_rows + 1;
        end
    endtask

    function real gain_at(input real v);
        integer i;
        real    result;
        begin
            if (v <= ota_vout[0]) begin
                result = ota_gain[0];
            end else if (v >= ota_vout[ota_rows-1]) begin
                result = ota_gain[ota_rows-1];
            end else begin
                i = 0;
                while (v >= ota_vout[i+1])
                    i = i + 1;
                result = ota_gain[i] + (ota_gain[i+1] - ota_gain[i])
                         * (v - ota_vout[i]) / (ota_vout[i+1] - ota_vout[i]);
            end
            gain_at = result;
        end
    endfunction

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
    function real settle_error(input real delta);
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

    // ------------------------------------------------------------------------
    // Reset and cycle
    // ------------------------------------------------------------------------

    always @(posedge rst) begin
        if (ota_rows < 1)
            $fatal(1, "sdm: no ota_gain row");
        vint       = vint0;
        vint_dec   = vint0;
        q_prev     = (q0 != 0);
        q          = q_prev;
        seed_state = seed;
    end

    always @(posedge clk) begin : cycle
        real v, threshold, noise, u, d, a, den, target, delta, next;
        reg  decision;
        if (!rst) begin
            v = vint;

            // 1. Decision
            threshold = q_prev ? cmp_offset - cmp_hysteresis / 2.0
                               : cmp_offset + cmp_hysteresis / 2.0;
            decision = (v > threshold);

            // 2. Sampled input
            noise = 0.0;
            if (noise_rms > 0.0) begin
                gaussian(noise);
                noise = noise_rms * noise;
            end
            u = vin + offset + noise;

            // 3. Charge transfer with finite OTA gain
            d = decision ? full_scale : -full_scale;
            a = gain_at(v);
            den = 1.0 + (1.0 + gain) / a;
            target = v * (1.0 + 1.0 / a) / den + gain * (u - d) / den;

            // 4. Settling
            delta = target - v;
            next = v + delta - settle_error(delta);

            // 5. Output swing
            if (next > vint_max) next = vint_max;
            if (next < vint_min) next = vint_min;

            q        = decision;
            q_prev   = decision;
            vint_dec = v;
            vint     = next;
        end
    end

endmodule
