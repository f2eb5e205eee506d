model_noise: noise of the sampling and integrating phases
* ============================================================================
* noise.sp   Sampled noise of C1, the integrator and the OTA
* ============================================================================
* ngspice's devices are silent in transient analysis, so the model's noise
* is an estimate from .noise, with the switch gates held at the levels of
* one phase. The charge that a cycle moves into Cf is C1 times the change of
* the voltage across C1 from the end of phase 1 to the end of phase 2, so
* the noise across C1 in each phase is the noise of one sample referred to
* the input. In phase 1 it is read from 1 kHz to 100 GHz, all of which the
* sampling folds into the band. In phase 2 only Cf holds the summing node,
* and leakage and flicker noise pile up on it at low frequency, where the
* loop does not see them as an error of one sample. The model bench reads
* the phase-2 density above fs/2 (noise_edge_hz) and at that edge, and
* takes the density at the edge as flat down to DC. The OTA alone gives its
* input-referred noise over the signal band and at the edge.
*
* The bias noise of the OTA's vcmi branch stands on C1's right plate in
* phase 1 and, through the loop, on the summing node in phase 2, so it is
* common to both phases. The deck therefore writes the noise across C1 of
* each phase device by device (noise_phase1.raw, noise_phase2.raw), and the
* transfer from vcmi to the voltage across C1 in each phase, found by
* driving a current into vcmi alone (vcmi_path1.txt, vcmi_path2.txt). All
* of them share one grid, 20 points a decade from 1 kHz to 100 GHz.
*
* Each servo holds its amplifier's output at vcm. Its inductor is 1 nH for
* the supply ramp and 1 MH, open at every noise frequency, for the noise.
* Every source ramps with the supply, and the operating point of each phase
* must be the state that the ramp reached. noise_startup_mv and
* noise_phase2_mv say how far they are, and the model bench stops above
* 10 mV.

.include benches/supplies.inc

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
XOTA   vdd 0 ibias vcmi inn out vcmi ota
XSC    vdd 0 vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n sc_branch
* The servo is held between the rails. Unbounded, it gave an operating
* point with inn at -1.4 V, which turned S4 on through its gate at 0 V and
* pulled vcmi below ground with the amplifier off. Its 1 kohm damps the
* inductor against the summing node; without it the servo rang through the
* ramp with Cf at 400 fF at ss, 1.08 V, -40 C, 70 mV from the operating
* point. The inductor is open at every noise frequency, so the resistor
* adds no noise.
Esrv   fb    0     vol='max(0, min(v(vdd), v(vcmi) + v(out) - v(vcm)))'
Lsrv   fb    fbr   1n
Rsrv   fbr   inn   1k
* about 20 fF: the comparator's input pair and kickback dummies on vint and
* the vint wire, the load that out sees besides Cf in the modulator
CL     out   0     20f
* AC probe of the paths from vcmi, silent in .noise
Iinj   0     vcmi  dc 0 ac 0

* input through the bench source impedance
Vin    vin_s 0     dc {vdd/2} ac 1 pwl(0 0 100n {vdd/2})
Rin    vin_s vin   100

* phase 1 levels
Vp1    p1    0     dc {vdd} pwl(0 0 100n {vdd})
Vp1n   p1_n  0     dc 0
Vp1d   p1d   0     dc {vdd} pwl(0 0 100n {vdd})
Vp1dn  p1d_n 0     dc 0
Vp2    p2    0     dc 0
Vp2n   p2_n  0     dc {vdd} pwl(0 0 100n {vdd})
Vp2d   p2d   0     dc 0
Vp2dn  p2d_n 0     dc {vdd} pwl(0 0 100n {vdd})
Vq     q     0     dc 0

* The closed right-plate switch's gate is held at vdd + 0.4 V, the level
* that its boost reaches in a running cycle. A DC solution leaves the boost
* node near vdd - Vtn, where both switches sit in subthreshold at the cold
* corners and the OTA's noise hardly reaches C1.
Vg3    xsc.xs3.g 0   dc {vdd + 0.4} pwl(0 0 100n {vdd + 0.4})
Vg4    xsc.xs4.g 0   dc 0

* ----------------------------------------------------------------------------
* OTA alone
* ----------------------------------------------------------------------------
* The noise of the vcmi branch is already in the figures of both phases,
* so it is kept out of the input-referred one. vcmi reaches inp through
* Lcmn, and Ccmn (1 pF for the ramp, 1 F after it) shorts inp to ground
* for the noise.
Ibn    vdd   ibn   10u
Rshn   vdd   ibn   10meg
XOTN   vdd 0 ibn inpn innn outn vcmn ota
Lcmn   vcmn  inpn  1n
Ccmn   inpn  0     1p
CLn    outn  0     0.4p
Esrvn  fbn   0     vol='max(0, min(v(vdd), v(inpn) + v(outn) - v(vcm)))'
Lsrvn  fbn   innn  1n
Cacn   innn  acn   1p
Vacn   acn   0     dc 0 ac 1

.control
set num_threads=1

* edge and band of the estimate
let noise_edge_hz = 32e6
let noise_band_low_hz = 1e3
let noise_band_high_hz = 500e3
echo "noise_edge_hz = $&noise_edge_hz"
echo "noise_band_low_hz = $&noise_band_low_hz"
echo "noise_band_high_hz = $&noise_band_high_hz"

* supply ramp with the servos closed
tran 1n 400n uic
let last = length(v(out)) - 1
let x_ramp = v(xota.x)[last]
let out_ramp = v(out)[last]
let xn_ramp = v(xotn.x)[last]
let outn_ramp = v(outn)[last]
set x_ramp = "$&x_ramp"
set out_ramp = "$&out_ramp"
set xn_ramp = "$&xn_ramp"
set outn_ramp = "$&outn_ramp"

* operating point against the ramped state
alter lsrv = 1e6
alter lsrvn = 1e6
alter lcmn = 1e6
alter ccmn = 1
alter cacn = 1
op
let noise_startup_mv = 1000*(abs(v(xota.x) - $x_ramp) + abs(v(out) - $out_ramp) + abs(v(xotn.x) - $xn_ramp) + abs(v(outn) - $outn_ramp))
echo "noise_startup_mv = $&noise_startup_mv"
let supply_v = v(vdd)
set supply = "$&supply_v"
let boost_v = v(vdd) + 0.4
set boost = "$&boost_v"

* phase 1: noise across C1, each device's density kept
set filetype=ascii
noise v(xsc.cl, xsc.cr) vin dec 20 1k 100g 1
let sample_v = onoise_total
echo "noise_sample_v = $&sample_v"
setplot previous
write noise_phase1.raw

* transfer from vcmi to C1
alter @vin[acmag] = 0
alter @vacn[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 100g
let path1 = v(xsc.cl, xsc.cr)/v(vcmi)
wrdata vcmi_path1.txt path1
alter @vin[acmag] = 1
alter @vacn[acmag] = 1
alter @iinj[acmag] = 0

* phase 2: S2N and S4 closed
alter vp1 dc = 0
alter vp1d dc = 0
alter vp1n dc = $supply
alter vp1dn dc = $supply
alter vp2 dc = $supply
alter vp2d dc = $supply
alter vp2n dc = 0
alter vp2dn dc = 0
alter vg3 dc = 0
alter vg4 dc = $boost
op
let noise_phase2_mv = 1000*(abs(v(xota.x) - $x_ramp) + abs(v(out) - $out_ramp))
echo "noise_phase2_mv = $&noise_phase2_mv"

* across C1 over the whole sweep, low-frequency pile-up included
noise v(xsc.cl, xsc.cr) vin dec 20 1k 100g 1
let transfer_v = onoise_total
echo "noise_transfer_v = $&transfer_v"
setplot previous
write noise_phase2.raw

* transfer from vcmi to C1
alter @vin[acmag] = 0
alter @vacn[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 100g
let path2 = v(xsc.cl, xsc.cr)/v(vcmi)
wrdata vcmi_path2.txt path2
alter @vin[acmag] = 1
alter @vacn[acmag] = 1
alter @iinj[acmag] = 0

* OTA input-referred over the band, and its density at the edge. A dec
* sweep stops at its last point under fstop (447 kHz for this band), so
* the band is swept in 1 kHz steps.
noise v(outn) vacn lin 500 $&noise_band_low_hz $&noise_band_high_hz
let ota_band_v = inoise_total
echo "noise_ota_band_v = $&ota_band_v"
let edge_top = 2*noise_edge_hz
noise v(outn) vacn dec 10 $&noise_edge_hz $&edge_top
setplot previous
let ota_edge = inoise_spectrum[0]
echo "noise_ota_edge_v_rthz = $&ota_edge"
rusage time
.endc
.end
