clock_gen testbench
* ==========================================================================
* clock_gen.sp   Phase timing, skew and current of clock_gen
* ==========================================================================

.param period = 15.625n

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
Vsupply   vdd_src  0      pwl(0 0 100n {vdd})
Rsupply   vdd_src  vdd    1

Vclock    clk_src  0      pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclock    clk_src  clk    50

* ---------------------------------------------------------------------------
* Device under test and next-stage loads
* ---------------------------------------------------------------------------
Xdut vdd 0 clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n clock_gen

* sdm's loads, or with line2 = 1 those of the second clock generator of
* sdm2, which drives the second branch alone: the charge that its switch
* gates draw per edge (a scratch deck of sc_branch2 with ideal phases) and
* 5 fF of wire on each line
.param line2 = 0
Cp1       p1       0      {30f + line2*(16f - 30f)}
Cp1_n     p1_n     0      {20f + line2*(5f - 20f)}
Cp1d      p1d      0      {25f + line2*(24f - 25f)}
Cp1d_n    p1d_n    0      {25f + line2*(14f - 25f)}
Cp2       p2       0      {20f + line2*(16f - 20f)}
Cp2_n     p2_n     0      {20f + line2*(5f - 20f)}
Cp2d      p2d      0      {15f + line2*(19f - 15f)}
Cp2d_n    p2d_n    0      {15f + line2*(13f - 15f)}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.save v(vdd) v(p1) v(p1_n) v(p1d) v(p1d_n) v(p2) v(p2_n) v(p2d) v(p2d_n) i(Vsupply)
.tran 10p 240n uic

.control
set num_threads=1
run

* thresholds from the settled supply
meas tran supply find v(vdd) at=200n > /dev/null
let mid = supply/2
let low = supply/10
let high = supply*9/10

* Measures start just before the clk rise of cycle 13 (203.125 ns). Every time
* is preset to -1, so a measure that finds no edge leaves a value that is
* caught below instead of an older one.
let start = 203n
let p1_rise = -1
let p1_fall = -1
let p1_n_rise = -1
let p1_n_fall = -1
let p1d_rise = -1
let p1d_fall = -1
let p1d_n_rise = -1
let p1d_n_fall = -1
let p2_rise = -1
let p2_fall = -1
let p2_next_fall = -1
let p2_n_rise = -1
let p2_n_fall = -1
let p2d_rise = -1
let p2d_fall = -1
let p2d_n_rise = -1
let p2d_n_fall = -1
let current = 0

* edges at the 50% points
meas tran p1_rise     when v(p1)=$&mid    rise=1 from=$&start > /dev/null
meas tran p1_fall     when v(p1)=$&mid    fall=1 from=$&start > /dev/null
meas tran p1_n_fall   when v(p1_n)=$&mid  fall=1 from=$&start > /dev/null
meas tran p1_n_rise   when v(p1_n)=$&mid  rise=1 from=$&start > /dev/null
meas tran p1d_rise    when v(p1d)=$&mid   rise=1 from=$&start > /dev/null
meas tran p1d_fall    when v(p1d)=$&mid   fall=1 from=$&start > /dev/null
meas tran p1d_n_fall  when v(p1d_n)=$&mid fall=1 from=$&start > /dev/null
meas tran p1d_n_rise  when v(p1d_n)=$&mid rise=1 from=$&start > /dev/null
meas tran p2_fall     when v(p2)=$&mid    fall=1 from=$&start > /dev/null
meas tran p2_rise     when v(p2)=$&mid    rise=1 from=$&start > /dev/null
meas tran p2_next_fall when v(p2)=$&mid   fall=2 from=$&start > /dev/null
meas tran p2_n_rise   when v(p2_n)=$&mid  rise=1 from=$&start > /dev/null
meas tran p2_n_fall   when v(p2_n)=$&mid  fall=1 from=$&start > /dev/null
meas tran p2d_fall    when v(p2d)=$&mid   fall=1 from=$&start > /dev/null
meas tran p2d_rise    when v(p2d)=$&mid   rise=1 from=$&start > /dev/null
meas tran p2d_n_rise  when v(p2d_n)=$&mid rise=1 from=$&start > /dev/null
meas tran p2d_n_fall  when v(p2d_n)=$&mid fall=1 from=$&start > /dev/null

* supply current over two whole cycles
let stop = start + 2*15.625n
meas tran current avg i(Vsupply) from=$&start to=$&stop > /dev/null

* earliest edge, which stays -1 when any measure missed
let times = vector(17)
let times[0] = p1_rise
let times[1] = p1_fall
let times[2] = p1_n_rise
let times[3] = p1_n_fall
let times[4] = p1d_rise
let times[5] = p1d_fall
let times[6] = p1d_n_rise
let times[7] = p1d_n_fall
let times[8] = p2_rise
let times[9] = p2_fall
let times[10] = p2_next_fall
let times[11] = p2_n_rise
let times[12] = p2_n_fall
let times[13] = p2d_rise
let times[14] = p2d_fall
let times[15] = p2d_n_rise
let times[16] = p2d_n_fall
let first = vecmin(times)

* 10-90% transition of every output, both edges
let edge_max = -1
foreach node p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($node) val=$&low rise=1 td=$&start targ v($node) val=$&high rise=1 td=$&start > /dev/null
  meas tran fall_time trig v($node) val=$&high fall=1 td=$&start targ v($node) val=$&low fall=1 td=$&start > /dev/null
  if rise_time > edge_max
    let edge_max = rise_time
  end
  if fall_time > edge_max
    let edge_max = fall_time
  end
  if rise_time <= 0
    let first = -1
  end
  if fall_time <= 0
    let first = -1
  end
end

* figures
let gap12 = (p2_rise - p1d_fall)*1e12
let gap21 = (p1_rise - p2d_fall)*1e12
let delays = vector(4)
let delays[0] = p1d_rise - p1_rise
let delays[1] = p1d_fall - p1_fall
let delays[2] = p2d_rise - p2_rise
let delays[3] = p2d_fall - p2_fall
let delay_min = vecmin(delays)*1e12
let delay_max = vecmax(delays)*1e12
let p1_width = (p1_fall - p1_rise)*1e9
let p2_width = (p2_next_fall - p2_rise)*1e9
let skews = vector(8)
let skews[0] = abs(p1_rise - p1_n_fall)
let skews[1] = abs(p1_fall - p1_n_rise)
let skews[2] = abs(p1d_rise - p1d_n_fall)
let skews[3] = abs(p1d_fall - p1d_n_rise)
let skews[4] = abs(p2_rise - p2_n_fall)
let skews[5] = abs(p2_fall - p2_n_rise)
let skews[6] = abs(p2d_rise - p2d_n_fall)
let skews[7] = abs(p2d_fall - p2d_n_rise)
let skew = vecmax(skews)*1e12
let idd = -current*1e6
let edge_max = edge_max*1e12

* A missed edge or current leaves every figure unprinted, so the run fails.
if first > 0
  if current < 0
    echo "gap12_ps = $&gap12"
    echo "gap21_ps = $&gap21"
    echo "delay_min_ps = $&delay_min"
    echo "delay_max_ps = $&delay_max"
    echo "p1_width_ns = $&p1_width"
    echo "p2_width_ns = $&p2_width"
    echo "skew_ps = $&skew"
    echo "edge_max_ps = $&edge_max"
    echo "idd_ua = $&idd"
  end
end
rusage time
.endc
