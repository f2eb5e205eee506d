flicker: input-referred flicker noise of a resistor carrying current
* ============================================================================
* flicker.sp   Band noise of kf = 1e-10 at 0.5 mA
* ============================================================================
* R1 carries 0.5 mA, so its current noise is 4kT/R1 + kf I^2/f, and R2
* is noiseless. Referred to Vs through the divider of one half, the
* density is 4kT R1 + kf I^2 R1^2 / f, a corner of about 1.5 MHz.

Vs     in    0     dc 1 ac 1
R1     in    out   rflicker 1k
R2     out   0     1k noisy=0
.model rflicker r (kf=1e-10 af=2)

.temp 27

.control
let edge_hz = 32e6
let edge_top_hz = 2*edge_hz
echo "edge_hz = $&edge_hz"

* A dec sweep stops at its last point under fstop, 447 kHz here, so the
* band is swept in 1 kHz steps.
noise v(out) vs lin 500 1k 500k
setplot noise2
let band = inoise_total
echo "band_v = $&band"
noise v(out) vs dec 10 $&edge_hz $&edge_top_hz
setplot noise3
let density = inoise_spectrum[0]
echo "edge_v_rthz = $&density"
.endc
.end
