* ============================================================================
* integrator.spice   Parasitic-insensitive integrator with a gain of one half
* ============================================================================

.subckt integrator vdd vss ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n
+ p2d p2d_n vint

XAMP  vdd vss ibias vcmi inn vint vcmi ota
XSC   vdd vss vin vcmi vrefp vrefn inn vint q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
+ sc_branch

.ends integrator
