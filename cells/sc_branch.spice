* ============================================================================
* sc_branch.spice   Sampling branch, feedback capacitor and DAC switches
* ============================================================================

.subckt sc_branch vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n
+ p2 p2_n p2d p2d_n

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* 50 fF unit (5.72 um square). Bottom plates face the driven nodes cl and
* out, so only the top plates see the summing node.
XC1A  cr    cl    cap_cmim w=5.72u l=5.72u                     $ C1 = 2 units, 100 fF
XC1B  cr    cl    cap_cmim w=5.72u l=5.72u
XCFA  inn   out   cap_cmim w=5.72u l=5.72u                     $ Cf = 4 units, 200 fF, gain of one half
XCFB  inn   out   cap_cmim w=5.72u l=5.72u
XCFC  inn   out   cap_cmim w=5.72u l=5.72u
XCFD  inn   out   cap_cmim w=5.72u l=5.72u

* ----------------------------------------------------------------------------
* Input switch S1 (phase 1 delayed)
* ----------------------------------------------------------------------------
XS1N  vin   p1d   cl   vss sg13_lv_nmos w=4u   l=0.5u  ng=1    $ long for low Vt at ss -40 C, under 5 kohm at 0.24 to 0.84 V
XS1P  vin   p1d_n cl   vdd sg13_lv_pmos w=4u   l=0.13u ng=1    $ carries the upper part of the input range

* ----------------------------------------------------------------------------
* DAC switches S2P and S2N (phase 2 delayed, selected by q)
* ----------------------------------------------------------------------------
XS2   vdd   vss   vrefp vrefn cl q p2d p2d_n dac_switch

* ----------------------------------------------------------------------------
* Right-plate switches S3 (phase 1) and S4 (phase 2)
* ----------------------------------------------------------------------------
* Equal in size and edges, so the charge that S3 releases into the right
* plate is taken back by S4.
XS3   vdd   vss   cr    vcmi p1 boost_switch
XS4   vdd   vss   cr    inn  p2 boost_switch

* ----------------------------------------------------------------------------
* Wire and plate loads
* ----------------------------------------------------------------------------
CWL   cl    vss   6f       $ C1 bottom plate (3%) and routing
CWR   cr    vss   4f       $ C1 top plate to S3 and S4
CWI   inn   vss   5f       $ summing node to the OTA
CWO   out   vss   6f       $ Cf bottom plate (3%)

.ends sc_branch
