spectrum2: SNDR of sdm2 on transistors for a -6 dBFS tone, and its power
* ============================================================================
* spectrum2.sp   Second-order modulator on transistors, tone at -6 dBFS
* ============================================================================
* The first 41 cycles after the ramp are not counted. The post script takes
* the spectrum of the next `counted` decisions; 1024 hold exactly five
* periods of the 312.5 kHz tone (bin 5).

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/sdm2.spice

.param period  = 15.625n
.param t0      = 150n
.param counted = 1024

.include benches/supplies.inc
.include benches/strobe_step.inc
Ibias2 vdd    ibias2 12u
Rsh2   vdd    ibias2 10meg

* ----------------------------------------------------------------------------
* Clock and input
* ----------------------------------------------------------------------------
Vclk   clk_s  0      pulse(0 {vdd} {t0} 100p 100p {period/2 - 100p} {period})
Rclk   clk_s  clk    50
* The input's common mode ramps with the supply; the tone starts at the
* first clock edge.
Vin    vin_r  0      pwl(0 0 100n {vdd/2})
Vtone  vin_s  vin_r  dc 0 sin(0 0.15 312.5k {t0})
Rin    vin_s  vin    100

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
XDUT   vdd 0 clk ibias ibias2 vin vcm vrefp vrefn dout sdm2
CDO    dout   0      20f

.save v(xdut.vint1) v(xdut.p1) v(dout) v(xdut.vint2) v(vsup) i(vsup) v(vrp_s) i(vrp)
+ v(vrn_s) i(vrn) v(vcm_s) i(vcm)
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
wrdata spectrum2.txt v(xdut.vint1) v(xdut.p1) v(dout) v(xdut.vint2)
rusage time
.endc
.end
