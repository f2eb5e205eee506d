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

* wire loads
CWI   inn   vss   3f       $ summing node strap to the added units
CWO   out   vss   6f       $ their bottom plates (3%)

.ends sc_branch1
