* ============================================================================
* comparator.spice   StrongARM latch comparator with output buffers
* ============================================================================

.subckt comparator vdd vss clk inp inn s_n r_n

* clock buffer
* The strobe edge is made here, so that the dummies track the pair
* whatever edge rate the clock line has.
xc1n   clkb clk  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ light load on phase 1
xc1p   clkb clk  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2:1 for even edges
xc2n   clki clkb vss  vss sg13_lv_nmos w=2u   l=0.13u ng=2   $ drives tail, precharge and dummies
xc2p   clki clkb vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ 2:1 for even edges

* tail switch
xtail  tail clki vss  vss sg13_lv_nmos w=2u   l=0.13u ng=2   $ enough current for 1.5 ns at ss -40 C

* input pair, long for the cold slow threshold
xinp   dp   inp  tail vss sg13_lv_nmos w=1.5u l=0.5u  ng=2   $ decision time against kickback on vint
xinn   dn   inn  tail vss sg13_lv_nmos w=1.5u l=0.5u  ng=2   $ matched to xinp

* kickback dummies
* Their channels vanish as the strobe rises while the pair's channels form,
* so most of the charge that the pair draws from inp is given back.
xkp    clki inp  clki vss sg13_lv_nmos w=1.1u l=0.5u  ng=1   $ charge of the pair's channel, found by sweep
xkn    clki inn  clki vss sg13_lv_nmos w=1.1u l=0.5u  ng=1   $ matched to xkp

* cross-coupled latch
xlnp   outp outn dp   vss sg13_lv_nmos w=1u   l=0.3u  ng=1   $ 0.3 um has a lower threshold, faster when cold
xlnn   outn outp dn   vss sg13_lv_nmos w=1u   l=0.3u  ng=1   $ matched to xlnp
xlpp   outp outn vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ regeneration gain at low output load
xlpn   outn outp vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ matched to xlpp

* precharge
xrop   outp clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ small, resets within half a period
xron   outn clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ small, resets within half a period
xrdp   dp   clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ small, resets within half a period
xrdn   dn   clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ small, resets within half a period

* output buffers
* The first inverter switches low so that the loser's dip during
* regeneration never reaches the latch.
xb1np  bp   outp vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ trip point below the loser's dip
xb1pp  bp   outp vdd  vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  $ trip point below the loser's dip
xb2np  s_n  bp   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ pulls s_n low into the latch
xb2pp  s_n  bp   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ release only, after the decision

xb1nn  bn   outn vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xb1np
xb1pn  bn   outn vdd  vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  $ as xb1pp
xb2nn  r_n  bn   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ as xb2np
xb2pn  r_n  bn   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ as xb2pp

* wire loads
cwck   clki vss 2f
cwdp   dp   vss 1f
cwdn   dn   vss 1f
cwop   outp vss 1f
cwon   outn vss 1f
cwbp   bp   vss 0.5f
cwbn   bn   vss 0.5f
cws    s_n  vss 1f
cwr    r_n  vss 1f

.ends comparator
