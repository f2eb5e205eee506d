modulator2: ones density of sdm2 on transistors at +FS/4 from a supply ramp
* ============================================================================
* modulator2.sp   Second-order modulator on transistors at a DC input
* ============================================================================
* The first 41 cycles after the ramp are not counted, because the loop took
* up to 37 cycles to leave an arbitrary start state in the model. The post
* script counts the next `counted` decisions.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sdm2.spice

.param period  = 15.625n
.param t0      = 150n
.param counted = 128
.param vin_dc  = 0.075

.include benches/supplies.inc
.include benches/strobe_step.inc
Ibias2 vdd    ibias2 12u
Rsh2   vdd    ibias2 10meg

* ----------------------------------------------------------------------------
* Clock and input
* ----------------------------------------------------------------------------
Vclk   clk_s  0      pulse(0 {vdd} {t0} 100p 100p {period/2 - 100p} {period})
Rclk   clk_s  clk    50
Vin    vin_s  0      pwl(0 0 100n {vdd/2 + vin_dc})
Rin    vin_s  vin    100

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
XDUT   vdd 0 clk ibias ibias2 vin vcm vrefp vrefn dout sdm2
CDO    dout   0      20f

.save v(xdut.vint1) v(xdut.p1) v(dout) v(xdut.vint2) v(vsup) i(vsup) v(vrp_s) i(vrp)
+ v(vrn_s) i(vrn) v(vcm_s) i(vcm)
* The step is held under 50 ps only around the strobe (strobe_step.inc), and
* the ceiling is 400 ps elsewhere.
.tran 100p {t0 + (counted + 42)*period + 1n} 0 400p uic

.control
set num_threads=1
run

* power over the counted cycles, from the supply, bias and references
let from = 150e-9 + 41*15.625e-9
let to = length(time) - 1
let to = time[to]
let supply = -v(vsup)*i(vsup)
let refs = -v(vrp_s)*i(vrp) - v(vrn_s)*i(vrn) - v(vcm_s)*i(vcm)
meas tran supply_w avg supply from=$&from to=$&to
meas tran refs_w avg refs from=$&from to=$&to
let power_mw = 1e3*(supply_w + refs_w)
echo "power_mw = $&power_mw"
wrdata modulator2.txt v(xdut.vint1) v(xdut.p1) v(dout) v(xdut.vint2)
rusage time
.endc
.end
