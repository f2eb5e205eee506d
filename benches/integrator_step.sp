integrator_step: largest integrator steps in a held phase 2, both polarities
* ============================================================================
* integrator_step.sp   Settling of the integrator with the comparator load
* ============================================================================
* The whole loop runs from a supply ramp. Six idle cycles (vin at vcm) bring
* vint within 0.15 V of vcm. Cycles 6 and 7 then place vint 75 to 225 mV
* below vcm with q = 0. Cycle 8 takes vin to vrefp and integrates +0.3 V,
* and cycle 9 takes it to vrefn and integrates -0.3 V, the largest steps of
* normal operation. The clock is held low for 42 ns in both, so each phase 2
* reaches a settled final value.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator.spice
.include cells/sdm.spice

.param period = 15.625n
.param t0     = 150n
.param hold   = 42n
.param duty   = 0.5
.param ibias_ua = 10
.param t8     = {t0 + 8*period}
.param t9     = {t8 + period/2 + hold}
.param tend   = {t9 + period/2 + hold}

.include benches/supplies.inc

* bench current off its nominal 10 uA
Ibdev  vdd    ibias  {(ibias_ua - 10)*1u}

* ----------------------------------------------------------------------------
* Clock: nine regular cycles, then two with phase 2 held
* ----------------------------------------------------------------------------
Vck8   ck8    0      pulse(0 1 {t0} 100p 100p {duty*period - 100p} {period} 9)
Vck9   ck9    0      pulse(0 1 {t9} 100p 100p {duty*period - 100p} {period} 1)
Bclk   clk_s  0      v = {vdd} * (v(ck8) + v(ck9))
Rclk   clk_s  clk    50

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* vin moves while S1 is open, but for cycles 6 and 7, and equals vrefp or
* vrefn exactly at DC in the measured steps.
* Idle vint lies anywhere within 0.15 V of vcm, and steps of 0.15 and 0.3 V
* keep it on that lattice, so a fixed input can leave vint within a
* millivolt of the comparator's threshold before the measured steps. Cycles
* 6 and 7 therefore take their input from q, which the latch sets early in
* phase 1 while S1 still tracks: cycle 6 steps by -0.225 V at q = 1 and
* +0.15 V at q = 0, and cycle 7 by -0.225 V and 0.
.param ta = {t0 + 5.5*period + 2n}
.param tb = {t0 + 6.5*period + 2n}
.param tc = {t8 - period/2 + 2n}
Vwa    wina   0      pwl(0 0 {ta} 0 {ta + 0.1n} 1 {tb} 1 {tb + 0.1n} 0)
Vwb    winb   0      pwl(0 0 {tb} 0 {tb + 0.1n} 1 {tc} 1 {tc + 0.1n} 0)
Vfix   fix    0      pwl(0 0 {tc} 0 {tc + 0.1n} 0.3 {t9 - 0.4n} 0.3 {t9 - 0.3n} -0.3)
Bin    vin_s  vcm_s  V = v(fix) - 0.15*v(wina)*v(dout)/{vdd}
+                        + v(winb)*(0.15*v(dout)/{vdd} - 0.3)
Rin    vin_s  vin    100

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
XDUT   vdd 0 clk ibias vin vcm vrefp vrefn dout sdm
CDO    dout   0      20f

.save v(xdut.vint) v(xdut.p2)
.tran 50p {tend} uic

.control
set num_threads=1
run
wrdata integrator_step.txt v(xdut.vint) v(xdut.p2)
rusage time
.endc
.end
