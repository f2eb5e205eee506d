offset: input-referred offset of the whole modulator at zero input
* ============================================================================
* offset.sp   Whole modulator on transistors, vin at vcm
* ============================================================================
* The first 8 cycles after the ramp are not counted. The post script takes
* the offset from the next 8 decisions and the change of vint over them.
* Each mismatch sample is one run of this deck.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator.spice
.include cells/sdm.spice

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
* Modulator
* ----------------------------------------------------------------------------
XDUT   vdd 0 clk ibias vin vcm vrefp vrefn dout sdm
CDO    dout   0      20f

.save v(xdut.vint) v(xdut.p1) v(dout)
* The step is held under 50 ps only around the strobe (strobe_step.inc), and
* the ceiling is 400 ps elsewhere.
.tran 100p {tend} 0 400p uic

.control
set num_threads=1
run
wrdata offset.txt v(xdut.vint) v(xdut.p1) v(dout)
rusage time
.endc
.end
