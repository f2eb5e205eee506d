* ============================================================================
* sr_latch.spice   Cross-coupled NAND latch, active-low set and reset
* ============================================================================

.subckt sr_latch vdd vss s_n r_n q q_n

* q = nand(s_n, q_n)
xqp1   q    s_n  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ q drives 30 fF of DAC gates and pin
xqp2   q    q_n  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xqn1   q    q_n  xq   vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ stacked pair as wide as the PMOS, for a fast fall
xqn2   xq   s_n  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

* q_n = nand(r_n, q)
xbp1   q_n  r_n  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ symmetric with the q side
xbp2   q_n  q    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xbn1   q_n  q    xb   vss sg13_lv_nmos w=2u   l=0.13u ng=1
xbn2   xb   r_n  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1

* wire loads
cwq    q    vss 2f
cwqn   q_n  vss 2f

.ends sr_latch
