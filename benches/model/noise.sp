model_noise: noise of the sampling and integrating phases
* ============================================================================
* noise.sp   Sampled noise of C1 and of the integrator output
* ============================================================================
* The switch gates are held at the levels of one phase and .noise integrates
* the noise over 1 kHz to 100 GHz, which the sampling aliases into the band.
* The first sweep reads the noise across C1 at the end of phase 1, the second
* the noise at vint at the end of phase 2. The amplifier's servo holds its
* output at vcm; its inductor is 1 nH for the supply ramp and 1 MH, open at
* every noise frequency, for the noise. Every source ramps with the supply,
* and the operating point of each phase must be the state that the ramp
* reached: noise_startup_mv and noise_phase2_mv say how far they are, and
* the model bench stops above 10 mV.

.include benches/supplies.inc

* amplifier and branch
XOTA   vdd 0 ibias vcmi inn out vcmi ota
XSC    vdd 0 vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n sc_branch
* The servo is held between the rails. Unbounded, it gave an operating
* point with inn at -1.4 V, which turned S4 on through its gate at 0 V and
* pulled vcmi below ground with the amplifier off.
Esrv   fb    0     vol='max(0, min(v(vdd), v(vcmi) + v(out) - v(vcm)))'
Lsrv   fb    inn   1n
* about 20 fF: the comparator's input pair and kickback dummies on vint and
* the vint wire, the load that out sees besides Cf in the modulator
CL     out   0     20f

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

.control
set num_threads=1

* supply ramp with the servo closed
tran 1n 400n uic
let last = length(v(out)) - 1
let x_ramp = v(xota.x)[last]
let out_ramp = v(out)[last]
set x_ramp = "$&x_ramp"
set out_ramp = "$&out_ramp"

* operating point against the ramped state
alter lsrv = 1e6
op
let noise_startup_mv = 1000*(abs(v(xota.x) - $x_ramp) + abs(v(out) - $out_ramp))
echo "noise_startup_mv = $&noise_startup_mv"
let supply_v = v(vdd)
set supply = "$&supply_v"

* phase 1: noise across C1
noise v(xsc.cl, xsc.cr) vin dec 20 1k 100g
setplot noise2
let sample_v = onoise_total
echo "noise_sample_v = $&sample_v"

* phase 2: S2N and S4 closed, noise at vint
alter vp1 dc = 0
alter vp1d dc = 0
alter vp1n dc = $supply
alter vp1dn dc = $supply
alter vp2 dc = $supply
alter vp2d dc = $supply
alter vp2n dc = 0
alter vp2dn dc = 0
op
let noise_phase2_mv = 1000*(abs(v(xota.x) - $x_ramp) + abs(v(out) - $out_ramp))
echo "noise_phase2_mv = $&noise_phase2_mv"
noise v(out) vin dec 20 1k 100g
setplot noise4
let transfer_v = onoise_total
echo "noise_transfer_v = $&transfer_v"
rusage time
.endc
.end
