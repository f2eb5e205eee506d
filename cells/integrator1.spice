* ============================================================================
* integrator1.spice   First integrator of sdm2, gain of one quarter
* ============================================================================

.subckt integrator1 vdd vss ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n
+ p2d p2d_n vint1

XAMP  vdd vss ibias vcmi inn vint1 vcmi ota
XSC   vdd vss vin vcmi vrefp vrefn inn vint1 q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
+ sc_branch1

.ends integrator1
