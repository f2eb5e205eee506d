* Case for tests/test_merge_fingers.py, written here in the form that Magic
* extracts: three fingers of XM1, the middle one turned round, a shorted
* dummy, a continuation line and wiring capacitance.
.subckt amp vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=3p pd=6u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1p pd=4u
+ as=2p ps=8u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X5 out vss cap_cmim l=5u w=5u
Cw0 out in 1.5e-15
Cw1 out vss 2.5e-15
.ends amp
