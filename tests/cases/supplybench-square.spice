* ---------------------------------------------------------------------------
* supplybench-square.spice   known charge gain and VDD coupling
* ---------------------------------------------------------------------------

* The output is vref + charge_gain v(in) + coupling (VDD - its DC level),
* with coupling at early before switch_time and at late after it, plus a
* drift that is common to every run. lp holds the DC level of VDD.
* Parameters: charge_gain, early, late, switch_time, drift (V/s).

.subckt csa in out ibias hold vcasn vcasp vdd vss
rin    in    vss   1g
ecsa   out   vss   in    vss  1
rib    ibias vss   1k
.ends

.subckt shaper in out vref iamp iblh hold vdd vss
rlp    vdd   lp    1meg
clp    lp    vss   1
bout   out   vss   v = v(vref) + {charge_gain} * v(in) + (time < {switch_time} ? {early} : {late}) * (v(vdd) - v(lp)) + {drift} * time
rm     in    m     1k
rap    m     ap    1k
cap    ap    vss   1p
rh     hold  vss   1k
ria    iamp  vss   1k
rbl    iblh  vss   1k
.ends
