model_comparator: comparator threshold on a slow ramp, both directions
* ============================================================================
* comparator.sp   Comparator offset and hysteresis for the model
* ============================================================================
* inp ramps from vcm - 3 mV to vcm + 3 mV over 48 strobes and back over the
* next 48, 0.125 mV a strobe. The post reads the input at each strobe and
* the latched q half a period later.

.param period = 15.625n
.param first  = 150n
.param span   = 3m

* supply and references
vsup   vsrc  0     pwl(0 0 100n {vdd})
rsup   vsrc  vdd   1
vcm    cmsrc 0     pwl(0 0 100n {vdd/2})
rcm    cmsrc inn   50
ccm    inn   0     100p

* ramp up and down about vcm
vramp  ipsrc cmsrc pwl(0 {-span} {first} {-span} {first + 48*period} {span}
+                      {first + 96*period} {-span})
* vint's source as in the comparator bench: 100 ohm and the 0.4 pF that the
* amplifier's output is specified into
rinp   ipsrc inp   100
cinp   inp   0     400f

* clock
vclk   cksrc 0     pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rclk   cksrc clk   50

* blocks under test with the loads of the modulator
xcmp   vdd 0 clk inp inn s_n r_n comparator
xlat   vdd 0 s_n r_n q q_n sr_latch
cq     q     0     30f
cqn    q_n   0     10f

.save v(clk) v(q) v(inp) v(inn)
.tran 20p {first + 97*period} 0 50p

.control
set num_threads=1
run
wrdata comparator.txt v(inp) v(inn) v(clk) v(q)
rusage time
.endc
.end
