rc_sampling: kT/C of a switch resistance onto a sampling capacitor
* ============================================================================
* rc_sampling.sp   1 kohm onto 100 fF at 27 C and 105 C
* ============================================================================
* The pole sits at 1.59 GHz, so the sweep runs to 1 THz to hold all but
* 0.1% of the power.

Vs     in    0     dc 0 ac 1
R1     in    top   1k
C1     top   0     100f

.temp 27

.control
let edge_hz = 32e6
echo "edge_hz = $&edge_hz"

* 27 C
noise v(top) vs dec 20 1k 1t
setplot noise2
let total = onoise_total
echo "cold_total_v = $&total"
noise v(top) vs dec 20 $&edge_hz 1t
setplot noise4
let above = onoise_total
echo "cold_above_v = $&above"
setplot noise3
let density = onoise_spectrum[0]
echo "cold_edge_v_rthz = $&density"

* 105 C
option temp=105
noise v(top) vs dec 20 1k 1t
setplot noise6
let total = onoise_total
echo "hot_total_v = $&total"
noise v(top) vs dec 20 $&edge_hz 1t
setplot noise8
let above = onoise_total
echo "hot_above_v = $&above"
setplot noise7
let density = onoise_spectrum[0]
echo "hot_edge_v_rthz = $&density"
.endc
.end
