* ============================================================================
* sc_branch2.spice   Second integrator's branch of the second-order loop
* ============================================================================

.subckt sc_branch2 vdd vss vint1 vcm vcmi vrefp vrefn inn out q p1 p1_n p1d
+ p1d_n p2 p2_n p2d p2d_n

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* 50 fF units as in sc_branch. C2 and C3 share one right plate, so one pair
* of right-plate switches serves both and the feedback factor in phase 2 is
* 400 / (400 + 300 + about 270 of summing node) = 0.41.
XC2A  cr    la    cap_cmim w=5.72u l=5.72u                     $ C2 = 4 units, 200 fF, a2 = 1/2
XC2B  cr    la    cap_cmim w=5.72u l=5.72u
XC2C  cr    la    cap_cmim w=5.72u l=5.72u
XC2D  cr    la    cap_cmim w=5.72u l=5.72u
XC3A  cr    lb    cap_cmim w=5.72u l=5.72u                     $ C3 = 2 units, 100 fF, a2 b2 = 1/4
XC3B  cr    lb    cap_cmim w=5.72u l=5.72u
XCFA  inn   out   cap_cmim w=5.72u l=5.72u                     $ Cf2 = 8 units, 400 fF
XCFB  inn   out   cap_cmim w=5.72u l=5.72u
XCFC  inn   out   cap_cmim w=5.72u l=5.72u
XCFD  inn   out   cap_cmim w=5.72u l=5.72u
XCFE  inn   out   cap_cmim w=5.72u l=5.72u
XCFF  inn   out   cap_cmim w=5.72u l=5.72u
XCFG  inn   out   cap_cmim w=5.72u l=5.72u
XCFH  inn   out   cap_cmim w=5.72u l=5.72u

* ----------------------------------------------------------------------------
* C2 left plate: vint1 in phase 1, vcm in phase 2
* ----------------------------------------------------------------------------
* S1's pair doubled for twice its capacitor, so the RC of the sample stays
* that of sc_branch.
XS5N  vint1 p1d   la   vss sg13_lv_nmos w=4u   l=0.5u  ng=2    $ long for low Vt at ss -40 C
XS5P  vint1 p1d_n la   vdd sg13_lv_pmos w=4u   l=0.13u ng=2    $ carries the upper part of the swing
XS6N  vcm   p2d   la   vss sg13_lv_nmos w=4u   l=0.5u  ng=2    $ as S5, vcm is mid-rail
XS6P  vcm   p2d_n la   vdd sg13_lv_pmos w=4u   l=0.13u ng=2

* ----------------------------------------------------------------------------
* C3 left plate: vcm in phase 1, DAC level in phase 2
* ----------------------------------------------------------------------------
XS7N  vcm   p1d   lb   vss sg13_lv_nmos w=4u   l=0.5u  ng=1    $ S1's pair for S1's capacitor
XS7P  vcm   p1d_n lb   vdd sg13_lv_pmos w=4u   l=0.13u ng=1
XS8   vdd   vss   vrefp vrefn lb q p2d p2d_n dac_switch

* ----------------------------------------------------------------------------
* Right-plate switches S3 (phase 1) and S4 (phase 2)
* ----------------------------------------------------------------------------
XS3   vdd   vss   cr    vcmi p1 boost_switch
XS4   vdd   vss   cr    inn  p2 boost_switch

* ----------------------------------------------------------------------------
* Wire and plate loads
* ----------------------------------------------------------------------------
CWA   la    vss   12f      $ C2 bottom plates (3%) and routing
CWB   lb    vss   6f       $ C3 bottom plates (3%) and routing
CWR   cr    vss   8f       $ six top plates to S3 and S4
CWI   inn   vss   8f       $ summing node to the OTA, eight units
CWO   out   vss   12f      $ Cf2 bottom plates (3%)

.ends sc_branch2
