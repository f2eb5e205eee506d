// ============================================================================
// sdm2.sv   Real-number model of the second-order modulator
// ============================================================================

// One step is one clock cycle, and every voltage is about vcm. The
// parameters are variables that the testbench sets by hierarchical name
// before rst falls. Gain table 0 belongs to the first integrator, 1 to the
// second.

module sdm2 (
    input  wire clk,
    input  wire rst,
    input  real vin,
    output reg  q,
    output real y1_dec,
    output real y2_dec,
    output real y1,
    output real y2
);

    localparam integer STAGES = 2;
    localparam string  MODEL  = "sdm2";

    // Parameters
    real    full_scale;
    real    gain1;
    real    gain2;
    real    gain3;
    real    y1_0;
    real    y2_0;
    integer q0;
    real    offset;
    real    offset2;
    real    cmp_offset;
    real    cmp_hysteresis;
    real    noise_rms;
    integer seed;
    real    tau1;
    real    slew1;
    real    tau2;
    real    slew2;
    real    t_settle;
    real    y1_min;
    real    y1_max;
    real    y2_min;
    real    y2_max;

    // State
    reg     q_prev;
    integer seed_state;

    `include "rnm_common.svh"

    // ------------------------------------------------------------------------
    // Reset and cycle
    // ------------------------------------------------------------------------

    always @(posedge rst) begin
        if (ota_rows[0] < 1 || ota_rows[1] < 1)
            $fatal(1, "sdm2: an OTA gain table has no row");
        y1         = y1_0;
        y2         = y2_0;
        y1_dec     = y1_0;
        y2_dec     = y2_0;
        q_prev     = (q0 != 0);
        q          = q_prev;
        seed_state = seed;
    end

    always @(posedge clk) begin : cycle
        real v1, v2, threshold, noise, u, d;
        real a, den, target1, target2, delta, next1, next2;
        reg  decision;
        if (!rst) begin
            v1 = y1;
            v2 = y2;

            // 1. Decision on y2
            threshold = q_prev ? cmp_offset - cmp_hysteresis / 2.0
                               : cmp_offset + cmp_hysteresis / 2.0;
            decision = (v2 > threshold);
            d = decision ? full_scale : -full_scale;

            // 2. Sampled input
            noise = 0.0;
            if (noise_rms > 0.0) begin
                gaussian(noise);
                noise = noise_rms * noise;
            end
            u = vin + offset + noise;

            // 3. First integrator, C1 on u - d
            a = gain_at(0, v1);
            den = 1.0 + (1.0 + gain1) / a;
            target1 = v1 * (1.0 + 1.0 / a) / den + gain1 * (u - d) / den;

            // 4. Second integrator, C2 on y1 and C3 on -d
            a = gain_at(1, v2);
            den = 1.0 + (1.0 + gain2 + gain3) / a;
            target2 = v2 * (1.0 + 1.0 / a) / den
                      + (gain2 * (v1 + offset2) - gain3 * d) / den;

            // 5. Settling
            delta = target1 - v1;
            next1 = v1 + delta - settle_error(delta, tau1, slew1);
            delta = target2 - v2;
            next2 = v2 + delta - settle_error(delta, tau2, slew2);

            // 6. Output swing
            if (next1 > y1_max) next1 = y1_max;
            if (next1 < y1_min) next1 = y1_min;
            if (next2 > y2_max) next2 = y2_max;
            if (next2 < y2_min) next2 = y2_min;

            q      = decision;
            q_prev = decision;
            y1_dec = v1;
            y2_dec = v2;
            y1     = next1;
            y2     = next2;
        end
    end

endmodule
