* ==========================================================================
* clock_gen.spice   Non-overlapping two-phase clock generator
* ==========================================================================
* Phase 1 is high while clk is high, phase 2 while clk is low. Each NOR of
* the cross-coupled pair is held off by the other side's delayed phase, so a
* phase can only rise after the other delayed phase has fallen.

.subckt clock_gen vdd vss clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------
Xclkn_n   clk_n     clk       vss       vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ light load on the 50 ohm clock line
Xclkn_p   clk_n     clk       vdd       vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ 2:1 for even edges
Xclkb_n   clk_b     clk_n     vss       vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ drives one NOR input
Xclkb_p   clk_b     clk_n     vdd       vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ 2:1 for even edges

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

* NOR of clk_n and p2d
* The pull-up is made strong and the pull-down weak so that the gate trips
* early on the falling p2d edge. This narrows the spread of the gap between
* the slow and fast corners.
Xnor1_na  ph1_nor   clk_n     vss       vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ weak, raises the trip point
Xnor1_nb  ph1_nor   p2d       vss       vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ weak, raises the trip point
Xnor1_pa  ph1_stack clk_n     vdd       vdd sg13_lv_pmos w=3.6u  l=0.13u ng=1  $ strong series pull-up
Xnor1_pb  ph1_nor   p2d       ph1_stack vdd sg13_lv_pmos w=3.6u  l=0.13u ng=1  $ strong series pull-up

* buffer to the p1 tap
Xbuf1a_n  ph1_mid   ph1_nor   vss       vss sg13_lv_nmos w=0.31u l=0.13u ng=1  $ small, sets gap21 to about 156 ps at ff -40 C
Xbuf1a_p  ph1_mid   ph1_nor   vdd       vdd sg13_lv_pmos w=0.62u l=0.13u ng=1  $ small, sets gap21
Xbuf1b_n  ph1_tap   ph1_mid   vss       vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ drives both splitter paths and the delay line
Xbuf1b_p  ph1_tap   ph1_mid   vdd       vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ drives both splitter paths and the delay line

* p1 and p1_n splitter
* The true path has two inverters and the complement path an always-on pass
* gate and one inverter. The pass gate is sized to the delay of the first
* inverter, so p1 and p1_n cross within about 15 ps at every corner.
Xspl1t_n  ph1_t     ph1_tap   vss       vss sg13_lv_nmos w=1.3u  l=0.13u ng=1  $ matched to the pass gate
Xspl1t_p  ph1_t     ph1_tap   vdd       vdd sg13_lv_pmos w=2.6u  l=0.13u ng=1  $ matched to the pass gate
Xspl1c_n  ph1_c     vdd       ph1_tap   vss sg13_lv_nmos w=0.9u  l=0.13u ng=1  $ pass gate, passes the falling edge
Xspl1c_p  ph1_c     vss       ph1_tap   vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1  $ pass gate, passes the rising edge
Xdrv1_n   p1        ph1_t     vss       vss sg13_lv_nmos w=2.4u  l=0.13u ng=1  $ 30 fF in under 100 ps at ss
Xdrv1_p   p1        ph1_t     vdd       vdd sg13_lv_pmos w=4.8u  l=0.13u ng=2  $ 30 fF in under 100 ps at ss
Xdrv1c_n  p1_n      ph1_c     vss       vss sg13_lv_nmos w=2.2u  l=0.13u ng=1  $ 20 fF, slower input edge than p1
Xdrv1c_p  p1_n      ph1_c     vdd       vdd sg13_lv_pmos w=4.4u  l=0.13u ng=2  $ 20 fF, slower input edge than p1

* delay line to the p1d tap
Xdel1a_n  ph1_d1    ph1_tap   vss       vss sg13_lv_nmos w=0.42u l=0.13u ng=1  $ line width sets p1d 110 to 280 ps after p1
Xdel1a_p  ph1_d1    ph1_tap   vdd       vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  $ as above
Xdel1b_n  ph1_d2    ph1_d1    vss       vss sg13_lv_nmos w=0.42u l=0.13u ng=1  $ as above
Xdel1b_p  ph1_d2    ph1_d1    vdd       vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  $ as above
Xdel1c_n  ph1_d3    ph1_d2    vss       vss sg13_lv_nmos w=0.42u l=0.13u ng=1  $ as above
Xdel1c_p  ph1_d3    ph1_d2    vdd       vdd sg13_lv_pmos w=0.84u l=0.13u ng=1  $ as above
Xdel1d_n  ph1d_tap  ph1_d3    vss       vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ same drive as the p1 tap
Xdel1d_p  ph1d_tap  ph1_d3    vdd       vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2.5:1 evens rising and falling delay

* p1d and p1d_n splitter
Xspl1dt_n ph1d_t    ph1d_tap  vss       vss sg13_lv_nmos w=1.3u  l=0.13u ng=1  $ matched to the pass gate
Xspl1dt_p ph1d_t    ph1d_tap  vdd       vdd sg13_lv_pmos w=2.6u  l=0.13u ng=1  $ matched to the pass gate
Xspl1dc_n ph1d_c    vdd       ph1d_tap  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ pass gate, passes the falling edge
Xspl1dc_p ph1d_c    vss       ph1d_tap  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ pass gate, passes the rising edge
Xdrv1d_n  p1d       ph1d_t    vss       vss sg13_lv_nmos w=2.4u  l=0.13u ng=1  $ 25 fF plus the phase 2 NOR
Xdrv1d_p  p1d       ph1d_t    vdd       vdd sg13_lv_pmos w=4.8u  l=0.13u ng=2  $ 25 fF plus the phase 2 NOR
Xdrv1dc_n p1d_n     ph1d_c    vss       vss sg13_lv_nmos w=2.8u  l=0.13u ng=1  $ 25 fF, slower input edge than p1d
Xdrv1dc_p p1d_n     ph1d_c    vdd       vdd sg13_lv_pmos w=5.6u  l=0.13u ng=2  $ 25 fF, slower input edge than p1d

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------

* NOR of clk_b and p1d
Xnor2_na  ph2_nor   clk_b     vss       vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ weak, raises the trip point
Xnor2_nb  ph2_nor   p1d       vss       vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ weak, raises the trip point
Xnor2_pa  ph2_stack clk_b     vdd       vdd sg13_lv_pmos w=3.6u  l=0.13u ng=1  $ strong series pull-up
Xnor2_pb  ph2_nor   p1d       ph2_stack vdd sg13_lv_pmos w=3.6u  l=0.13u ng=1  $ strong series pull-up

* buffer to the p2 tap
Xbuf2a_n  ph2_mid   ph2_nor   vss       vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ smaller than phase 1, evens gap12 with gap21
Xbuf2a_p  ph2_mid   ph2_nor   vdd       vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ smaller than phase 1, evens gap12 with gap21
Xbuf2b_n  ph2_tap   ph2_mid   vss       vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ drives both splitter paths and the delay line
Xbuf2b_p  ph2_tap   ph2_mid   vdd       vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ drives both splitter paths and the delay line

* p2 and p2_n splitter
Xspl2t_n  ph2_t     ph2_tap   vss       vss sg13_lv_nmos w=1.1u  l=0.13u ng=1  $ matched to the pass gate
Xspl2t_p  ph2_t     ph2_tap   vdd       vdd sg13_lv_pmos w=2.2u  l=0.13u ng=1  $ matched to the pass gate
Xspl2c_n  ph2_c     vdd       ph2_tap   vss sg13_lv_nmos w=1.1u  l=0.13u ng=1  $ pass gate, passes the falling edge
Xspl2c_p  ph2_c     vss       ph2_tap   vdd sg13_lv_pmos w=2.2u  l=0.13u ng=1  $ pass gate, passes the rising edge
Xdrv2_n   p2        ph2_t     vss       vss sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ 20 fF in under 100 ps at ss
Xdrv2_p   p2        ph2_t     vdd       vdd sg13_lv_pmos w=3.2u  l=0.13u ng=1  $ 20 fF in under 100 ps at ss
Xdrv2c_n  p2_n      ph2_c     vss       vss sg13_lv_nmos w=2.2u  l=0.13u ng=1  $ 20 fF, slower input edge than p2
Xdrv2c_p  p2_n      ph2_c     vdd       vdd sg13_lv_pmos w=4.4u  l=0.13u ng=2  $ 20 fF, slower input edge than p2

* delay line to the p2d tap
Xdel2a_n  ph2_d1    ph2_tap   vss       vss sg13_lv_nmos w=0.37u l=0.13u ng=1  $ narrower than phase 1 for its lighter taps
Xdel2a_p  ph2_d1    ph2_tap   vdd       vdd sg13_lv_pmos w=0.74u l=0.13u ng=1  $ as above
Xdel2b_n  ph2_d2    ph2_d1    vss       vss sg13_lv_nmos w=0.37u l=0.13u ng=1  $ as above
Xdel2b_p  ph2_d2    ph2_d1    vdd       vdd sg13_lv_pmos w=0.74u l=0.13u ng=1  $ as above
Xdel2c_n  ph2_d3    ph2_d2    vss       vss sg13_lv_nmos w=0.37u l=0.13u ng=1  $ as above
Xdel2c_p  ph2_d3    ph2_d2    vdd       vdd sg13_lv_pmos w=0.74u l=0.13u ng=1  $ as above
Xdel2d_n  ph2d_tap  ph2_d3    vss       vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ same drive as the p2 tap
Xdel2d_p  ph2d_tap  ph2_d3    vdd       vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2.5:1 evens rising and falling delay

* p2d and p2d_n splitter
Xspl2dt_n ph2d_t    ph2d_tap  vss       vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ matched to the pass gate
Xspl2dt_p ph2d_t    ph2d_tap  vdd       vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ matched to the pass gate
Xspl2dc_n ph2d_c    vdd       ph2d_tap  vss sg13_lv_nmos w=0.9u  l=0.13u ng=1  $ pass gate, passes the falling edge
Xspl2dc_p ph2d_c    vss       ph2d_tap  vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1  $ pass gate, passes the rising edge
Xdrv2d_n  p2d       ph2d_t    vss       vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ 15 fF plus the phase 1 NOR and its wire
Xdrv2d_p  p2d       ph2d_t    vdd       vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ 15 fF plus the phase 1 NOR and its wire
Xdrv2dc_n p2d_n     ph2d_c    vss       vss sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ 15 fF
Xdrv2dc_p p2d_n     ph2d_c    vdd       vdd sg13_lv_pmos w=3.2u  l=0.13u ng=1  $ 15 fF

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cwire_clk_n   clk_n  vss  2f   $ clock to the phase 1 NOR
Cwire_clk_b   clk_b  vss  2f   $ clock to the phase 2 NOR
Cwire_p1d     p1d    vss  3f   $ feedback across to the phase 2 NOR
Cwire_p2d     p2d    vss  3f   $ feedback across to the phase 1 NOR

.ends clock_gen
