model_offset1: input-referred offset of sdm2's first integrator
* ============================================================================
* offset1.sp   First integrator in a first-order loop, vin at vcm
* ============================================================================
* The second integrator's own offset only moves the level about which vint1
* settles, so the offset of sdm2 is that of its first integrator. Here it
* runs in a first-order loop closed by the comparator on vint1, which
* leaves a start state within 8 cycles. The model bench counts 8 decisions
* after those and takes the offset from them and the change of vint1.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator1.spice

.param period = 15.625n
.param t0     = 150n
.param cycles = 17
.param tend   = {t0 + cycles*period + 1n}

.include benches/supplies.inc
.include benches/strobe_step.inc

* ----------------------------------------------------------------------------
* Clock and input
* ----------------------------------------------------------------------------
Vclk   clk_s  0      pulse(0 {vdd} {t0} 100p 100p {period/2 - 100p} {period})
Rclk   clk_s  clk    50
Vin    vin_s  0      pwl(0 0 100n {vdd/2})
Rin    vin_s  vin    100

* ----------------------------------------------------------------------------
* First integrator in its loop
* ----------------------------------------------------------------------------
XCK    vdd 0 clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n clock_gen
XINT   vdd 0 ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint1
+ integrator1
XCMP   vdd 0 p1 vint1 vcm s_n r_n comparator
XLAT   vdd 0 s_n r_n q q_n sr_latch
CWV1   vint1  0      8f
CDO    q      0      20f
XCDV1  vdd    0      cap_cmim w=18u l=18u
XCDV2  vdd    0      cap_cmim w=18u l=18u
XCDV3  vdd    0      cap_cmim w=18u l=18u
XCDV4  vdd    0      cap_cmim w=18u l=18u

.save v(vint1) v(p1) v(q)
.tran 100p {tend} 0 400p uic

.control
set num_threads=1
run
wrdata offset1.txt v(vint1) v(p1) v(q)
rusage time
.endc
.end
