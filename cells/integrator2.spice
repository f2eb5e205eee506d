* ============================================================================
* integrator2.spice   Second integrator of sdm2
* ============================================================================

.subckt integrator2 vdd vss ibias vint1 vcm vrefp vrefn q p1 p1_n p1d p1d_n p2
+ p2_n p2d p2d_n vint2

XAMP  vdd vss ibias vcmi inn vint2 vcmi ota
XSC   vdd vss vint1 vcm vcmi vrefp vrefn inn vint2 q p1 p1_n p1d p1d_n p2 p2_n
+ p2d p2d_n sc_branch2

.ends integrator2
