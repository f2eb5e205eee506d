loops2: loop gain of both integrators of sdm2 in both phases
* ============================================================================
* loops2.sp   Phase margin of each OTA in its own feedback loop
* ============================================================================
* Both integrators are built from their leaves with the switch gates held at
* the levels of one phase. Each loop is broken at its OTA's inverting input,
* where a series voltage and a shunt current are injected in turn, and the
* loop gain is the combination of both ratios (Tian's method), because the
* OTA's input capacitance is not small against the summing node. A servo
* holds each output at vcm through an inductor that is 1 nH for the supply
* ramp and 1 MH, open, for the AC sweeps. Its 1 kohm damps the inductor
* against the summing node; without it the servo oscillated through the
* ramp at ff, 1.32 V, -40 C. The closed right-plate switch's
* gate is held at vdd + 0.4 V, the level that its boost reaches, because a
* DC operating point cannot keep the boost.

.include benches/supplies.inc
Ibias2 vdd    ibias2 12u
Rsh2   vdd    ibias2 10meg

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
XOTA1  vdd 0 ibias vcmi1 pin1 vint1 vcmi1 ota
XSC1   vdd 0 vin vcmi1 vrefp vrefn net1 vint1 q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
+ sc_branch1
Esrv1  fb1    0      vol='max(0, min(v(vdd), v(vcmi1) + v(vint1) - v(vcm)))'
Lsrv1  fb1    fbr1   1n
Rsrv1  fbr1   pin1   1k
Vinj1  pin1   net1   dc 0 ac 0
Iinj1  0      net1   dc 0 ac 0
CWV1   vint1  0      8f

* ----------------------------------------------------------------------------
* Second integrator with the comparator on its output
* ----------------------------------------------------------------------------
XOTA2  vdd 0 ibias2 vcmi2 pin2 vint2 vcmi2 ota
XSC2   vdd 0 vint1 vcm vcmi2 vrefp vrefn net2 vint2 q p1 p1_n p1d p1d_n p2 p2_n
+ p2d p2d_n sc_branch2
Esrv2  fb2    0      vol='max(0, min(v(vdd), v(vcmi2) + v(vint2) - v(vcm)))'
Lsrv2  fb2    fbr2   1n
Rsrv2  fbr2   pin2   1k
Vinj2  pin2   net2   dc 0 ac 0
Iinj2  0      net2   dc 0 ac 0
XCMP   vdd 0 p1 vint2 vcm s_n r_n comparator
CWV2   vint2  0      5f

* input at vcm through the bench source impedance, DAC at vrefn
Vin    vin_s  0      dc {vdd/2} pwl(0 0 100n {vdd/2})
Rin    vin_s  vin    100
Vq     q      0      dc 0

* ----------------------------------------------------------------------------
* Phase levels, phase 2 first
* ----------------------------------------------------------------------------
Vp1    p1     0      dc 0
Vp1d   p1d    0      dc 0
Vp1n   p1_n   0      dc {vdd} pwl(0 0 100n {vdd})
Vp1dn  p1d_n  0      dc {vdd} pwl(0 0 100n {vdd})
Vp2    p2     0      dc {vdd} pwl(0 0 100n {vdd})
Vp2d   p2d    0      dc {vdd} pwl(0 0 100n {vdd})
Vp2n   p2_n   0      dc 0
Vp2dn  p2d_n  0      dc 0
Vg4a   xsc1.xsc.xs4.g 0 dc {vdd + 0.4} pwl(0 0 100n {vdd + 0.4})
Vg4b   xsc2.xs4.g     0 dc {vdd + 0.4} pwl(0 0 100n {vdd + 0.4})
Vg3a   xsc1.xsc.xs3.g 0 dc 0
Vg3b   xsc2.xs3.g     0 dc 0

.control
set num_threads=1

* supply ramp with both servos closed
tran 1n 400n uic
let last = length(v(vint1)) - 1
let out1_ramp = v(vint1)[last]
let out2_ramp = v(vint2)[last]
set out1_ramp = "$&out1_ramp"
set out2_ramp = "$&out2_ramp"

* operating point against the ramped state
alter lsrv1 = 1e6
alter lsrv2 = 1e6
op
let loop_startup_mv = 1000*(abs(v(vint1) - $out1_ramp) + abs(v(vint2) - $out2_ramp))
echo "loop_startup_mv = $&loop_startup_mv"
let supply_v = v(vdd)
set supply = "$&supply_v"
let boost_v = v(vdd) + 0.4
set boost = "$&boost_v"

* Each sweep's record holds v(net), v(pin) and i(vinj) of its loop, and the
* post script forms the loop gain. Phase 2 first.
set rec1v = loop1_v_p2.txt
set rec1i = loop1_i_p2.txt
set rec2v = loop2_v_p2.txt
set rec2i = loop2_i_p2.txt
repeat 2
  alter vinj1 acmag = 1
  ac dec 20 10meg 10g
  wrdata $rec1v v(net1) v(pin1) i(vinj1)
  alter vinj1 acmag = 0
  alter iinj1 acmag = 1
  ac dec 20 10meg 10g
  wrdata $rec1i v(net1) v(pin1) i(vinj1)
  alter iinj1 acmag = 0
  alter vinj2 acmag = 1
  ac dec 20 10meg 10g
  wrdata $rec2v v(net2) v(pin2) i(vinj2)
  alter vinj2 acmag = 0
  alter iinj2 acmag = 1
  ac dec 20 10meg 10g
  wrdata $rec2i v(net2) v(pin2) i(vinj2)
  alter iinj2 acmag = 0

  * phase 1: S3 and the sampling switches closed, C2 on vint1
  set rec1v = loop1_v_p1.txt
  set rec1i = loop1_i_p1.txt
  set rec2v = loop2_v_p1.txt
  set rec2i = loop2_i_p1.txt
  alter vp2 dc = 0
  alter vp2d dc = 0
  alter vp2n dc = $supply
  alter vp2dn dc = $supply
  alter vp1 dc = $supply
  alter vp1d dc = $supply
  alter vp1n dc = 0
  alter vp1dn dc = 0
  alter vg4a dc = 0
  alter vg4b dc = 0
  alter vg3a dc = $boost
  alter vg3b dc = $boost
  op
end
rusage time
.endc
.end
