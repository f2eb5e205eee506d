* ============================================================================
* sc_branch1.spice   First integrator's branch of the second-order loop
* ============================================================================

.subckt sc_branch1 vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n
+ p2 p2_n p2d p2d_n

* sdm's branch as it stands, C1 = 100 fF and Cf = 200 fF
XSC   vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
+ sc_branch

* Four more units bring Cf1 to 400 fF, a gain of one quarter, so vint1 stays
* within 0.25 V of its centre up to -3 dBFS.
XCFE  inn   out   cap_cmim w=5.72u l=5.72u
XCFF  inn   out   cap_cmim w=5.72u l=5.72u
XCFG  inn   out   cap_cmim w=5.72u l=5.72u
XCFH  inn   out   cap_cmim w=5.72u l=5.72u

* vcmi decoupling
* The bias noise that the OTA's vcmi branch carries up to about 13 MHz
* stands on C1's right plate in both phases and was the larger part of the
* sample noise. 10 pF puts a pole near 8 MHz on it with the branch's 1.9 kohm,
* and the noise of a sample fell from 0.81 to 0.58 mV at tt, 1.20 V, 27 C.
XCD1  vcmi  vss   cap_cmim w=41u l=41u                         $ 2.6 pF each, 10.4 pF in all
XCD2  vcmi  vss   cap_cmim w=41u l=41u
XCD3  vcmi  vss   cap_cmim w=41u l=41u
XCD4  vcmi  vss   cap_cmim w=41u l=41u

* wire loads
CWI   inn   vss   3f       $ summing node strap to the added units
CWO   out   vss   6f       $ their bottom plates (3%)

.ends sc_branch1
