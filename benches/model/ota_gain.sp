model_ota_gain: OTA DC gain against output level for the model
* ============================================================================
* ota_gain.sp   OTA low-frequency gain across the output swing
* ============================================================================
* The servo of the open-loop bench holds the output at vcm + level. Each
* level prints one line "ota_gain LEVEL GAIN" in volts and V/V. As in
* ota_ac, the operating point at mid-rail must be the state that the supply
* ramp reached; gain_startup_mv says how far it is, and the model bench
* stops above 10 mV.

* supplies and bias
Vsup  vsup  0     dc {vdd} pwl(0 0 100n {vdd})
Rsup  vsup  vdd   1
Ibias vdd   ibias 10u
Rsh   vdd   ibias 10meg

* amplifier with the integrator's load
XDUT  vdd   0     ibias vcmi inn out vcmi ota
CL    out   0     0.4p

* output servo and AC drive
Vtgt  tgt   0     dc {vdd/2}
Esrv  fb    0     vol='v(vcmi) + v(out) - v(tgt)'
Lsrv  fb    inn   1n
Cac   inn   ac    1p
Vac   ac    0     dc 0 ac 1

.control
set num_threads=1

* supply ramp with the servo closed
tran 1n 400n uic
let last = length(v(out)) - 1
let x_ramp = v(xdut.x)[last]
let out_ramp = v(out)[last]
set x_ramp = "$&x_ramp"
set out_ramp = "$&out_ramp"

* operating point against the ramped state
alter lsrv = 1e6
alter cac = 1
op
let gain_startup_mv = 1000*(abs(v(xdut.x) - $x_ramp) + abs(v(out) - $out_ramp))
echo "gain_startup_mv = $&gain_startup_mv"

* levels about vcm
let mid_v = vecmax(v(vdd))/2
set mid = "$&mid_v"
foreach level -0.55 -0.50 -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  let target = $mid + $level
  alter vtgt dc = $&target
  ac lin 1 100 100
  let gain_now = mag(v(out)/(v(vcmi) - v(inn)))
  echo "ota_gain $level $&gain_now"
end
rusage time
.endc
.end
