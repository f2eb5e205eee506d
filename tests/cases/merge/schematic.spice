* Case for tests/test_merge_fingers.py, written here: a pair of devices
* drawn as fingers, one PMOS load and a capacitor.
.subckt amp vdd vss in out
XM1   out  in   vss  vss sg13_lv_nmos w=6u  l=0.5u ng=3
XM2   out  bias vdd  vdd sg13_lv_pmos w=2u  l=0.2u ng=1
XC    out  vss  cap_cmim w=5u l=5u
.ends amp
