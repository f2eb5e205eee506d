ota_op: operating point of the OTA against each device's own Vdsat
* ============================================================================
* ota_op.sp   OTA headroom margins from device probes, schematic only
* ============================================================================
* The output servo of ota_ac holds out at vdd/2 through the supply ramp. The
* probes name devices of the schematic, so this bench runs without the
* layout of the OTA.

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12

Vsup  vsup  0     dc {vdd} pwl(0 0 100n {vdd})
Rsup  vsup  vdd   1
Ibias vdd   ibias 10u
Rsh   vdd   ibias 10meg

XDUT  vdd   0     ibias vcmi inn out vcmi ota
CL    out   0     0.4p

Vtgt  tgt   0     dc {vdd/2}
Esrv  fb    0     vol='v(vcmi) + v(out) - v(tgt)'
Lsrv  fb    inn   1n

.control
set num_threads=1
tran 1n 400n uic
let last = length(v(out)) - 1
let x_ramp = v(xdut.x)[last]
let out_ramp = v(out)[last]
set x_ramp = "$&x_ramp"
set out_ramp = "$&out_ramp"

* operating point, accepted only where it is the ramped state
alter lsrv = 1e6
op
let startup_mv = 1000*(abs(v(xdut.x) - $x_ramp) + abs(v(out) - $out_ramp))
if startup_mv > 10
  echo "the operating point is not the ramped state, no figures"
  quit
end

* margins against the devices' own Vdsat
let vds1_margin_mv  = 1000*(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss] - 0.05)
let vds1c_margin_mv = 1000*(@n.xdut.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xm1c.nsg13_lv_nmos[vdss])
let m12_margin_mv   = 1000*(abs(@n.xdut.xm12.nsg13_lv_pmos[vds]) - @n.xdut.xm12.nsg13_lv_pmos[vdss])
let m9_margin_mv    = 1000*(@n.xdut.xm9.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vdss])
let vov8_mv         = 1000*(@n.xdut.xm8.nsg13_lv_nmos[vgs] - @n.xdut.xm8.nsg13_lv_nmos[vth])
let vdsat6_mv       = 1000*@n.xdut.xm6.nsg13_lv_pmos[vdss]
let vds5_margin_mv  = 1000*(@n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss])
let i6_ua           = 1e6*abs(@n.xdut.xm6.nsg13_lv_pmos[ids])
echo "vds1_margin_mv = $&vds1_margin_mv"
echo "vds1c_margin_mv = $&vds1c_margin_mv"
echo "m12_margin_mv = $&m12_margin_mv"
echo "m9_margin_mv = $&m9_margin_mv"
echo "vov8_mv = $&vov8_mv"
echo "vdsat6_mv = $&vdsat6_mv"
echo "vds5_vdsat_margin_mv = $&vds5_margin_mv"
echo "i6_ua = $&i6_ua"
rusage time
.endc
.end
