spectrum: SNDR of the whole modulator for a -6 dBFS tone, and its power
* ============================================================================
* spectrum.sp   Whole modulator on transistors, 312.5 kHz tone at -6 dBFS
* ============================================================================
* The first 16 cycles after the ramp are not counted. The post script takes
* the spectrum of the next 1024 decisions, which hold exactly five periods of
* the tone (bin 5). A longer record sets cycles from its configuration
* (crossings/long_spectrum.toml). The tolerances follow the design notes, sections 2.3
* and 4.7 (run time and time-step stops).

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.include cells/integrator.spice
.include cells/sdm.spice

.param period = 15.625n
.param t0     = 150n
.param cycles = 1041

.include benches/supplies.inc
.include benches/strobe_step.inc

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
XDUT   vdd 0 clk ibias vin vcm vrefp vrefn dout sdm
CDO    dout   0      20f

.save v(xdut.vint) v(xdut.p1) v(dout) v(vsup) i(vsup) v(vrp_s) i(vrp) v(vrn_s) i(vrn)
+ v(vcm_s) i(vcm)
* The step is held under 50 ps only around the strobe (strobe_step.inc), and
* the ceiling is 400 ps elsewhere.
.tran 100p {t0 + cycles*period + 1n} 0 400p uic

.control
set num_threads=1
run

* power over the counted cycles, from the supply, bias and references
let from = 150e-9 + 16*15.625e-9
let to = 150e-9 + 1040*15.625e-9
let supply = -v(vsup)*i(vsup)
let refs = -v(vrp_s)*i(vrp) - v(vrn_s)*i(vrn) - v(vcm_s)*i(vcm)
meas tran supply_w avg supply from=$&from to=$&to
meas tran refs_w avg refs from=$&from to=$&to
let power_mw = 1e3*(supply_w + refs_w)
echo "power_mw = $&power_mw"
wrdata spectrum.txt v(xdut.vint) v(xdut.p1) v(dout)
rusage time
.endc
.end
