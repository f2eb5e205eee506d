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

    localparam integer STAGES = 1;
    localparam string  MODEL  = "sdm";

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

    // State
    reg     q_prev;
    integer seed_state;

    `include "rnm_common.svh"

    // ------------------------------------------------------------------------
    // Reset and cycle
    // ------------------------------------------------------------------------

    always @(posedge rst) begin
        if (ota_rows[0] < 1)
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
            a = gain_at(0, v);
            den = 1.0 + (1.0 + gain) / a;
            target = v * (1.0 + 1.0 / a) / den + gain * (u - d) / den;

            // 4. Settling
            delta = target - v;
            next = v + delta - settle_error(delta, tau, slew);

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
