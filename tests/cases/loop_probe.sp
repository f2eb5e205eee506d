loop_probe: return ratio of a capacitive loop against series and shunt injection
* ============================================================================
* loop_probe.sp   Known loop gain, and the same loop probed as loops2 does
* ============================================================================
* An inverting amplifier of gain 100 with 1 kohm out drives 200 fF and a
* capacitive divider (400 fF over 300 fF) back to its input, which carries
* 50 fF. The first copy opens the loop at the amplifier's controlling
* voltage and gives the return ratio exactly. The second closes it and is
* probed at the amplifier's input as loops2.sp probes each OTA.

* reference: the controlled source driven from outside
Eref   oref_i 0      ctl   0      -100
Vctl   ctl    0      dc 0 ac 1
Rref   oref_i oref   1k
CLref  oref   0      200f
Cfref  oref   nref   400f
Csref  nref   0      300f
Ciref  nref   0      50f
Rbref  nref   0      1g

* probed loop
Eamp   o_i    0      pin   0      -100
Ramp   o_i    o      1k
CLamp  o      0      200f
Cfamp  o      net    400f
Csamp  net    0      300f
Ciamp  pin    0      50f
Rbamp  pin    0      1g
Vinj   pin    net    dc 0 ac 0
Iinj   0      net    dc 0 ac 0

.control
ac dec 20 1meg 10g
let loop_gain = -v(nref)
wrdata reference.txt loop_gain
alter vinj acmag = 1
ac dec 20 1meg 10g
wrdata voltage.txt v(net) v(pin) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1meg 10g
wrdata current.txt v(net) v(pin) i(vinj)
.endc
.end
