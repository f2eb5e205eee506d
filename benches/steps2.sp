steps2: largest steps of both integrators of sdm2 in a held phase 2
* ============================================================================
* steps2.sp   Settling of both integrators of sdm2
* ============================================================================
* Each integrator runs in a first-order loop of its own, closed by a
* comparator on its output. Six idle cycles (inputs at vcm) bring both
* outputs near vcm, and the inputs then hold them there until the held
* cycles. The clock is held low for 33 ns, over 20 time constants, in both
* held cycles, so each phase 2 reaches a settled final value.
*
* Loop A is the first integrator. From vin at vrefp (q = 1, no step) cycle 8
* takes vin to vrefn and integrates -a1 0.6 V, and cycle 9 takes it back.
* C2 is away from vint1 in phase 2, so its input switches leave only their
* junctions there, in the 18 fF on vint1.
*
* Loop B is the second integrator, with vint1 from a source. From vint1 at
* vcm + 0.15 V (q = 1, no step) cycle 8 takes vint1 to vcm - 0.25 V with the
* DAC at vrefp, -0.2 V, and cycle 9 to vcm + 0.25 V with the DAC at vrefn,
* +0.2 V, the largest steps of sdm2 up to -3 dBFS.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator1.spice
.include cells/integrator2.spice

.param period   = 15.625n
.param t0       = 150n
.param hold     = 33n
.param ibias2_ua = 12
.param t8       = {t0 + 8*period}
.param t9       = {t8 + period/2 + hold}
.param tend     = {t9 + period/2 + hold}

.include benches/supplies.inc
Ibias2 vdd    ibias2 {ibias2_ua*1u}
Rsh2   vdd    ibias2 10meg

* ----------------------------------------------------------------------------
* Clock: nine regular cycles, then two with phase 2 held
* ----------------------------------------------------------------------------
Vck8   ck8    0      pulse(0 1 {t0} 100p 100p {period/2 - 100p} {period} 9)
Vck9   ck9    0      pulse(0 1 {t9} 100p 100p {period/2 - 100p} {period} 1)
Bclk   clk_s  0      v = {vdd} * (v(ck8) + v(ck9))
Rclk   clk_s  clk    50

* ----------------------------------------------------------------------------
* Loop A: first integrator
* ----------------------------------------------------------------------------
* vin moves while S1 is open
Vina   vina_s vcm_s  pwl(0 0 {t0 + 5.5*period + 2n} 0 {t0 + 5.5*period + 2.1n} 0.3
+                          {t8 - period/2 + 2n} 0.3 {t8 - period/2 + 2.1n} -0.3
+                          {t9 - 0.4n} -0.3 {t9 - 0.3n} 0.3)
Rina   vina_s vina   100
XCKA   vdd 0 clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n clock_gen
XINTA  vdd 0 ibias vina vrefp vrefn qa p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint1
+ integrator1
XCMPA  vdd 0 p1 vint1 vcm sa_n ra_n comparator
XLATA  vdd 0 sa_n ra_n qa qa_n sr_latch
CWV1   vint1  0      18f

* ----------------------------------------------------------------------------
* Loop B: second integrator
* ----------------------------------------------------------------------------
* vint1 moves while C2's input switch is open
Vinb   vinb_s vcm_s  pwl(0 0 {t0 + 5.5*period + 2n} 0 {t0 + 5.5*period + 2.1n} 0.15
+                          {t8 - period/2 + 2n} 0.15 {t8 - period/2 + 2.1n} -0.25
+                          {t9 - 0.4n} -0.25 {t9 - 0.3n} 0.25)
Rinb   vinb_s vinb   100
XCKB   vdd 0 clk q1 q1_n q1d q1d_n q2 q2_n q2d q2d_n clock_gen
XINTB  vdd 0 ibias2 vinb vcm vrefp vrefn qb q1 q1_n q1d q1d_n q2 q2_n q2d q2d_n
+ vint2 integrator2
XCMPB  vdd 0 q1 vint2 vcm sb_n rb_n comparator
XLATB  vdd 0 sb_n rb_n qb qb_n sr_latch
CWV2   vint2  0      5f

* supply decoupling of sdm2
XCDV1  vdd    0      cap_cmim w=18u l=18u
XCDV2  vdd    0      cap_cmim w=18u l=18u
XCDV3  vdd    0      cap_cmim w=18u l=18u
XCDV4  vdd    0      cap_cmim w=18u l=18u
XCDV5  vdd    0      cap_cmim w=18u l=18u
XCDV6  vdd    0      cap_cmim w=18u l=18u

.save v(vint1) v(p2) v(vint2) v(q2)
.tran 50p {tend} 0 100p uic

.control
set num_threads=1
run
wrdata steps2.txt v(vint1) v(p2) v(vint2) v(q2)
rusage time
.endc
.end
