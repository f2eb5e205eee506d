closed_loop: white noise through one pole on top of a leaking integrator
* ============================================================================
* closed_loop.sp   One pole above fs/2 with a pile-up below it
* ============================================================================
* R1 into C1 is white noise through one pole at 199 MHz, whose whole power
* is kT/C1. Both stand on the output of an ideal integrator (Cf 200 fF)
* fed by the 1 Gohm leak Rlk, whose current noise piles up on Cf as
* 1/f^2 below about 800 kHz, as leakage does in the held integrating phase.

Vs     in    vi    dc 0 ac 1
R1     in    top   1k
C1     top   vi    0.8p
Rlk    0     sum   1g
Cf     sum   vi    200f
Eamp   vi    0     0 sum 1e4

.temp 27

.control
let edge_hz = 32e6
echo "edge_hz = $&edge_hz"
noise v(top) vs dec 20 1k 1t
setplot noise2
let total = onoise_total
echo "total_v = $&total"
noise v(top) vs dec 20 $&edge_hz 1t
setplot noise4
let above = onoise_total
echo "above_v = $&above"
setplot noise3
let density = onoise_spectrum[0]
echo "edge_v_rthz = $&density"
.endc
.end
