comparator and SR latch decision with 1 mV at vcm
* ============================================================================
* comparator.sp   comparator and latch decision time at 1 mV
* ============================================================================

.param period=15.625n
.param first=150n
.param delta=1m

* supply and references
vsup   vsrc  0     pwl(0 0 100n {vdd})
rsup   vsrc  vdd   1
vcm    cmsrc 0     pwl(0 0 100n {vdd/2})
rcm    cmsrc inn   50
ccm    inn   0     100p

* input, sign of delta flips each cycle while clk is low
vdelta ipsrc cmsrc pulse({delta} {-delta} {first+0.75*period} 100p 100p {period-100p} {2*period})
rinp   ipsrc inp   100
cinp   inp   0     400f

* clock
* The first strobe waits 50 ns after the ramp, so that inn has settled on its
* 100 pF to far below 1 mV.
vclk   cksrc 0     pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rclk   cksrc clk   50

* blocks under test
xcmp   vdd 0 clk inp inn s_n r_n comparator
xlat   vdd 0 s_n r_n q q_n sr_latch

* loads: DAC gates and dout on q, DAC gates on q_n
cq     q     0     30f
cqn    q_n   0     10f

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=20 rshunt=1e12
.save v(clk) v(q) v(inp) v(ipsrc) v(vsrc) i(vsup)
.tran 5p {first+8*period} 0 20p

.control
set num_threads=1
run

* strobe times, as in first and period above
let strobes = 8
let per = 15.625e-9
let t0 = 150e-9
let half = vecmax(v(vsrc))/2
let hi = 1.8*half
let lo = 0.2*half

* decision time, level and kickback per strobe
let worst = 0
let ok = 1
let kick = 0
let k = 0
let sign = 1
while k < strobes
  let tk = t0 + k*per
  let tstart = tk - 2e-9
  let tsample = tk + per - 0.3e-9
  let tend = tk + 3e-9

  * A failed measure keeps the old value, so preset one that fails the row.
  let dec = 1
  if sign > 0
    meas tran dec trig v(clk) val=$&half rise=1 td=$&tstart targ v(q) val=$&half rise=1 td=$&tstart
  else
    meas tran dec trig v(clk) val=$&half rise=1 td=$&tstart targ v(q) val=$&half fall=1 td=$&tstart
  end
  if dec > worst
    let worst = dec
  end

  meas tran qend find v(q) at=$&tsample
  if sign > 0
    if qend < hi
      let ok = 0
    end
  else
    if qend > lo
      let ok = 0
    end
  end

  meas tran inmax max v(inp) from=$&tk to=$&tend
  meas tran inmin min v(inp) from=$&tk to=$&tend
  meas tran insrc find v(ipsrc) at=$&tk
  if abs(inmax - insrc) > kick
    let kick = abs(inmax - insrc)
  end
  if abs(insrc - inmin) > kick
    let kick = abs(insrc - inmin)
  end

  let k = k + 1
  let sign = -sign
end

* supply current over whole cycles after the ramp
let tfrom = t0
let tto = t0 + strobes*per
meas tran iavg avg i(vsup) from=$&tfrom to=$&tto

let decision_ns = worst*1e9
let q_ok = ok
let kick_mv = kick*1e3
let idd_ua = -iavg*1e6
print decision_ns
print q_ok
print kick_mv
print idd_ua
rusage time
.endc

.end
