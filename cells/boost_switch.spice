* ============================================================================
* boost_switch.spice   Right-plate NMOS switch with a boosted gate
* ============================================================================

.subckt boost_switch vdd vss a b ph

* vcmi sits where neither a plain NMOS nor a PMOS conducts well at ss,
* 1.08 V, -40 C, and complementary switches large enough for 2 kohm put
* about 0.1 pF on the summing node. The switch is therefore a small NMOS
* whose gate is boosted to about vdd + 0.45 V while ph is high, so that Vgs
* is near vdd at vcmi.
XSW   a     g     b    vss sg13_lv_nmos w=4u   l=0.13u ng=1          $ under 1 kohm with Vgs near vdd, 4 fF of junction

* ----------------------------------------------------------------------------
* Gate boost
* ----------------------------------------------------------------------------
* Cb is charged to vdd while ph is low and is then lifted, so t reaches
* about vdd + 0.45 V, and the PMOS pass device hands it to the gate. The
* pass device's gate h rests at vdd and is kicked down to about 0.4 vdd
* through Ck, never to vss. The edges are ordered from ph alone, so that no
* oxide sees more than vdd: on the rise the hold of h is released, then h
* is kicked and the gate follows t, and only then is Cb lifted; on the fall
* Cb drops first and the gate follows t down, then h is released and the
* gate is pulled to vss. The precharge PMOS is gated by the switch gate, so
* it cannot leak the boost while the gate follows t. The shared well
* follows the higher of vdd and t, so no junction of t forward-biases when
* t falls below vdd at the end of the phase. A cascode at vdd holds the
* gate's pull-down below vdd.
XCB   t     b1    cap_cmim w=4.6u l=4.6u                             $ Cb about 32 fF against about 40 fF on t
XCK   h     m     cap_cmim w=1.9u l=1.9u                             $ Ck about 6 fF against about 4 fF on h
XPC   vdd   g     t    w   sg13_lv_pmos w=0.5u l=0.5u  ng=1          $ weak precharge, off while the gate follows t
XWV   w     t     vdd  w   sg13_lv_pmos w=0.5u l=0.13u ng=1          $ well to vdd while t is low
XWT   w     vdd   t    w   sg13_lv_pmos w=0.5u l=0.13u ng=1          $ well to t while t is boosted
XTG   g     h     t    w   sg13_lv_pmos w=2u   l=0.13u ng=1          $ pass device, Vsg within vdd
XHP   h     x     vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ holds h at vdd outside the phase
XGC   g     vdd   gc   vss sg13_lv_nmos w=1u   l=0.13u ng=1          $ cascode, keeps the pull-down below vdd
XGD   gc    k     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1          $ gate pull-down outside the phase

* ----------------------------------------------------------------------------
* Local delay chain
* ----------------------------------------------------------------------------
* rise: k releases the pull-down, x the hold of h, m kicks h, b1 lifts t
* fall: b1 drops t and the gate with it, k pulls the gate down, x and m release h
XEP   ea    ph    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1          $ delayed from ph alone, so the order
XEN   ea    ph    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ does not depend on its complement
XFP   eb    ea    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XFN   eb    ea    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XKP1  km    ph    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1          $ k = nor(ph, delayed ph)
XKP2  k     eb    km   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XKN1  k     ph    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XKN2  k     eb    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XXP   x     k     vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1          $ x = or(ph, delayed ph)
XXN   x     k     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP   m     x     vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1          $ kicks h through Ck once x has released it
XMN   m     x     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XAP1  na    ph    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1          $ na = nand(ph, delayed ph)
XAP2  na    eb    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XAN1  na    ph    nam  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XAN2  nam   eb    vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XBP   b1    na    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1          $ drives Cb
XBN   b1    na    vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* wire loads
CWT   t     vss   3f       $ boost node
CWG   g     vss   2f       $ gate strap

.ends boost_switch
