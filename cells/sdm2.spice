* ============================================================================
* sdm2.spice   Second-order switched-capacitor sigma-delta modulator
* ============================================================================

.subckt sdm2 vdd vss clk ibias1 ibias2 vin vcm vrefp vrefn dout

* Each integrator has a clock generator of its own, so that each sees the
* load of sdm's. One generator for both put about twice that load on every
* phase line, and the non-overlap grew to 424 ps at ss, 1.08 V, -40 C.
XCLK1 vdd vss clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n clock_gen
XCLK2 vdd vss clk r1 r1_n r1d r1d_n r2 r2_n r2d r2d_n clock_gen
XINT1 vdd vss ibias1 vin vrefp vrefn dout p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n
+ vint1 integrator1
XINT2 vdd vss ibias2 vint1 vcm vrefp vrefn dout r1 r1_n r1d r1d_n r2 r2_n r2d
+ r2d_n vint2 integrator2
XCMP  vdd vss p1 vint2 vcm s_n r_n comparator
XLAT  vdd vss s_n r_n dout q_n sr_latch

* The latch output is the bitstream and also selects both DAC levels
CWQ   dout  vss   8f       $ routing to both DACs and the pin
CWV1  vint1 vss   8f       $ routing to C2's input switches
CWV2  vint2 vss   5f       $ routing to the comparator

* supply decoupling
XCDV1 vdd   vss   cap_cmim w=18u l=18u    $ 3 pF in all, for the clock edges of two branches
XCDV2 vdd   vss   cap_cmim w=18u l=18u
XCDV3 vdd   vss   cap_cmim w=18u l=18u
XCDV4 vdd   vss   cap_cmim w=18u l=18u
XCDV5 vdd   vss   cap_cmim w=18u l=18u
XCDV6 vdd   vss   cap_cmim w=18u l=18u

.ends sdm2
