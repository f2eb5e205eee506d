* ============================================================================
* ota.spice   Two-stage Miller OTA with zero-tracking bias
* ============================================================================

.subckt ota vdd vss ibias inp inn out vcmi

* ----------------------------------------------------------------------------
* NMOS bias mirror
* ----------------------------------------------------------------------------
* Unequal finger widths in this kit shift a mirror ratio by up to 60%, so
* ratios are set by the finger count of one unit finger. Mb, M5 and M9 share
* a 4u/0.9u finger at 5 uA, a quarter of the current density of the old
* 4u/1.8u finger at 10 uA, so the tail keeps its Vdsat near 0.16 V at ss,
* 1.08 V, 105 C and stays out of triode there.
XMb   ibias ibias vss  vss sg13_lv_nmos w=8u    l=0.9u  ng=2   $ 10 uA diode, two fingers at 5 uA
XM5   tail  ibias vss  vss sg13_lv_nmos w=120u  l=0.9u  ng=30  $ I5 about 140 uA at tt, gm1 for settling at ss 105 C
XM7   out   g7    vss  vss sg13_lv_nmos w=148u  l=1.8u  ng=37  $ I6 about 490 uA at tt, Vdsat6 of 0.19 V at ss 105 C
XM9   a     g9    vss  vss sg13_lv_nmos w=28u   l=0.9u  ng=7   $ about 40 uA into node A, shared by M11 and M10

* The tail swings by tens of millivolts at each integrating phase and kicks
* the ibias line through the Cgd of M5. M9 sets the current of A, and from
* it M13 sets vcmi, so the kick came back as a vcmi drift of 2 mV with a
* time constant of about 3 ns. M9's gate is therefore filtered by R9, its
* own gate capacitance and CG9 (about 30 ns). CG9 also keeps R9's and the
* mirror's noise off node A, which M13 would carry to vcmi.
XR9A  ibias g9m   vss rppd w=0.5u l=43u b=0                      $ 25 kohm, two segments in series
XR9B  g9m   g9    vss rppd w=0.5u l=43u b=0
XCG9  g9    vss   cap_cmim w=14u l=14u                         $ 0.3 pF beside M9's gate, ends vcmi's bias noise near 5 MHz

* The output swing kicks about 13 fC into the gate of M7 through its Cgd.
* M7 therefore has a diode of its own, fed from the replica M11, so that
* charge stays off the ibias line, which also sets vcmi. On the shared line
* vcmi drifted by millivolts for tens of nanoseconds after each step.
XMP7  g7    a     vdd  vdd sg13_lv_pmos w=10.35u l=0.17u ng=1  $ one M11 finger, about 30 uA
XMB7  g7    g7    vss  vss sg13_lv_nmos w=12u   l=1.8u  ng=3   $ three unit fingers, 1/12 of M7

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* The cascodes M1C and M2C lift the first-stage gain. The NMOS output
* resistance of this kit (VA about 1 to 2.5 V) held a plain pair to 52 dB.
XM1   d1    inp   tail vss sg13_lv_nmos w=26.4u l=0.3u  ng=8   $ 7.9 um2, small gate for the feedback factor, Vt sigma about 1.4 mV
XM2   d2    inn   tail vss sg13_lv_nmos w=26.4u l=0.3u  ng=8   $ matched to M1; gm/Id 15 to 18, moderate inversion
XM1C  x     vcas  d1   vss sg13_lv_nmos w=16u   l=0.3u  ng=4   $ short, so its source pole stays well above the UGB
XM2C  y     vcas  d2   vss sg13_lv_nmos w=16u   l=0.3u  ng=4   $ matched to M1C
XM3   y     y     vdd  vdd sg13_lv_pmos w=15.6u l=0.26u ng=4   $ at M6's Vsg, long for first-stage gain
XM4   x     y     vdd  vdd sg13_lv_pmos w=15.6u l=0.26u ng=4   $ matched to M3

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
XM6   out   x     vdd  vdd sg13_lv_pmos w=129.6u l=0.17u ng=24 $ gm6 about 6 mS, wide for a low Vsg, so X leaves room for the stack
XM8   z     b     x    vss sg13_lv_nmos w=28u   l=0.5u  ng=8   $ triode Rz, eight fingers of the M10 unit
XCc   z     out   cap_cmim w=15.5u l=15.5u                     $ Cc = 0.36 pF, phase margin at sf -40 C bcs with 11 uA, bottom plate on out

* ----------------------------------------------------------------------------
* Zero-tracking chain
* ----------------------------------------------------------------------------
* M11 copies M6 at its current density, so A sits at the level of X. M10
* stands on A with M8's length and finger, so Vgs8 equals Vgs10.
XM11  a     a     vdd  vdd sg13_lv_pmos w=10.35u l=0.17u ng=1  $ 1/12.5 of M6, about 30 uA
XM12  b     a     vdd  vdd sg13_lv_pmos w=3.99u l=0.17u ng=1   $ about 9 uA into M10
XM10  b     b     a    vss sg13_lv_nmos w=3.5u  l=0.5u  ng=1   $ Vgs10 - Vtn about 0.06 V at ss -40 C

* ----------------------------------------------------------------------------
* Input common mode and cascode bias
* ----------------------------------------------------------------------------
* vcmi is a replica of the pair's Vgs on I R1 (about 0.2 V for the tail),
* and vcas adds I R2 for the drain of M1. Both follow the pair over
* process and temperature. S3 draws C1 (vin - vdac), up to 60 fC, from vcmi
* at every phase 1, and vcmi must be back within a millivolt before phase 2
* ends, so the branch runs at about 250 uA.
XM13  vcas  a     vdd  vdd sg13_lv_pmos w=82.8u l=0.17u ng=8   $ eight M11 fingers, about 250 uA at tt
XR2   vcas  vcmi  vss rppd w=7.38u l=28u b=0                   $ about 1.1 kohm, 0.26 V, cascode out of triode at ss 105 C poly wcs
XMC   vcmi  vcmi  vs   vss sg13_lv_nmos w=118.8u l=0.3u ng=36  $ M1's finger, 36 of them
XR1   vs    vss   vss rppd w=6.9u l=25u b=0                    $ about 1.05 kohm, 0.23 V, Vds5 just above Vdsat5 at ss 105 C
XCD1  vcmi  vss   cap_cmim w=18u l=18u                         $ 0.49 pF decoupling for the S3 charge
XCD2  vcas  vss   cap_cmim w=8u l=8u                           $ 0.1 pF decoupling

.ends ota
