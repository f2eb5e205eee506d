* ============================================================================
* dac_switch.spice   Reference switches of the one-bit DAC
* ============================================================================

.subckt dac_switch vdd vss vrefp vrefn cl q p2d p2d_n

* vrefp while phase 2 is high and q is 1, vrefn while it is high and q is 0
XS2P  vrefp g2p   cl   vdd sg13_lv_pmos w=6u   l=0.13u ng=2    $ vrefp is 0.84 V or more, so PMOS alone
XS2N  vrefn g2n   cl   vss sg13_lv_nmos w=4u   l=0.13u ng=2    $ vrefn is 0.36 V or less, so NMOS alone

* g2p = not (p2d and q)
XG1N  g2p   p2d   g1   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ small gate, drives one switch gate
XG2N  g1    q     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XG1P  g2p   p2d   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XG2P  g2p   q     vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* g2n = not (p2d_n or q)
XG3P  g3    p2d_n vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ stacked PMOS twice as wide for even edges
XG4P  g2n   q     g3   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XG3N  g2n   p2d_n vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XG4N  g2n   q     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
CWG1  g2p   vss   2f       $ gate strap of S2P
CWG2  g2n   vss   2f       $ gate strap of S2N

.ends dac_switch
