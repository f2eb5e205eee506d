* ============================================================================
* sdm.spice   First-order switched-capacitor sigma-delta modulator
* ============================================================================

.subckt sdm vdd vss clk ibias vin vcm vrefp vrefn dout

XCLK  vdd vss clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n clock_gen
XINT  vdd vss ibias vin vrefp vrefn dout p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint
+ integrator
XCMP  vdd vss p1 vint vcm s_n r_n comparator
XLAT  vdd vss s_n r_n dout q_n sr_latch

* The latch output is the bitstream and also selects the DAC level
CWQ   dout  vss   5f       $ routing to the DAC gates and the pin
CWV   vint  vss   5f       $ routing to the comparator

* supply decoupling
XCDV1 vdd   vss   cap_cmim w=18u l=18u    $ 2 pF in all, for the edges of the clock and the latch
XCDV2 vdd   vss   cap_cmim w=18u l=18u
XCDV3 vdd   vss   cap_cmim w=18u l=18u
XCDV4 vdd   vss   cap_cmim w=18u l=18u

.ends sdm
