ota_ac: open-loop gain and phase of the OTA into 0.4 pF, with its headroom
* ============================================================================
* ota_ac.sp   OTA open-loop response, operating point and headroom margins
* ============================================================================
* A servo outside the OTA holds the output at a target level (vdd/2 unless
* stated). For the supply ramp it closes the loop directly. For the AC sweeps
* its inductor opens the loop and the 1 F capacitor couples the drive.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12

* supplies and bias
.param ibias_ua = 10
Vsup  vsup  0     dc {vdd} pwl(0 0 100n {vdd})
Rsup  vsup  vdd   1
Ibias vdd   ibias {ibias_ua*1u}
Rsh   vdd   ibias 10meg

* device under test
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

* operating point must be the state the ramp reached
alter lsrv = 1e6
alter cac = 1
op
let startup_mv = 1000*(abs(v(xdut.x) - $x_ramp) + abs(v(out) - $out_ramp))
if startup_mv > 10
  echo "the operating point is not the ramped state, no figures"
  quit
end
echo "startup_mv = $&startup_mv"

* node voltages at mid-rail output
* The stack is read from the labelled nets. The merged extraction keeps the
* schematic's device names, so the tail is judged against its own Vdsat.
* The other margins against each device's Vdsat are rows of
* crossings/headroom.toml.
let vds5_vdsat_margin_mv = 1000*(@n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss])
let vds1_mv        = 1000*(v(xdut.d1) - v(xdut.tail))
let vds1c_mv       = 1000*(v(xdut.x) - v(xdut.d1))
let vsd12_mv       = 1000*(v(vdd) - v(xdut.b))
let vgs8_mv        = 1000*(v(xdut.b) - v(xdut.x))
let vcmi_v         = v(vcmi)
let idd_ua         = -1e6*i(vsup)
echo "vds5_vdsat_margin_mv = $&vds5_vdsat_margin_mv"
echo "vds1_mv = $&vds1_mv"
echo "vds1c_mv = $&vds1c_mv"
echo "vsd12_mv = $&vsd12_mv"
echo "vgs8_mv = $&vgs8_mv"
echo "vcmi_v = $&vcmi_v"
echo "idd_ua = $&idd_ua"
let low = v(vdd)/2 - 0.3
let high = v(vdd)/2 + 0.3
set low = $&low
set high = $&high

* open-loop response at mid-rail
ac dec 50 10 10g
let h = v(out)/(v(vcmi) - v(inn))
let mag = db(h)
let phase = 180/pi*cph(h)
meas ac dc_gain_db find mag at=100
meas ac ugb when mag=0 fall=1
meas ac phase_ugb find phase when mag=0 fall=1
let ugb_mhz = ugb/1e6
let phase_margin_deg = 180 + phase_ugb
wrdata ota_ac_bode.txt mag phase
echo "ugb_mhz = $&ugb_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* compensation branch between the dominant and the mirror poles
ac dec 10 100meg 1g
wrdata ota_ac_nodes.txt v(xdut.x) v(xdut.z) v(out) v(vcmi) v(inn)

* DC gain at the ends of the full-scale swing, vcm - 0.3 V and vcm + 0.3 V
alter vtgt dc = $low
ac lin 3 100 300
let g = db(v(out)/(v(vcmi) - v(inn)))
meas ac gain_low_db find g at=100
alter vtgt dc = $high
ac lin 3 100 300
let g = db(v(out)/(v(vcmi) - v(inn)))
meas ac gain_high_db find g at=100

rusage time
.endc
.end
