* ============================================================================
* supplies.inc   Bench supply, references and bias of the modulator
* ============================================================================
* Every source ramps with the supply over 100 ns. The references sit behind
* 50 ohm and 100 pF, and ibias has a 10 Mohm shunt.

Vsup   vsup   0      dc {vdd} pwl(0 0 100n {vdd})
Rsup   vsup   vdd    1
Vcm    vcm_s  0      dc {vdd/2} pwl(0 0 100n {vdd/2})
Rcm    vcm_s  vcm    50
Ccm    vcm    0      100p
Vrp    vrp_s  0      dc {vdd/2 + 0.3} pwl(0 0 100n {vdd/2 + 0.3})
Rrp    vrp_s  vrefp  50
Crp    vrefp  0      100p
Vrn    vrn_s  0      dc {vdd/2 - 0.3} pwl(0 0 100n {vdd/2 - 0.3})
Rrn    vrn_s  vrefn  50
Crn    vrefn  0      100p
Ibias  vdd    ibias  10u
Rsh    vdd    ibias  10meg
