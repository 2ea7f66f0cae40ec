* ---------------------------------------------------------------------------
* supplybench-stop.spice   output that runs away at 1 us
* ---------------------------------------------------------------------------

.subckt csa in out ibias hold vcasn vcasp vdd vss
rin    in    vss   1g
ecsa   out   vss   in    vss  1
rib    ibias vss   1k
.ends

.subckt shaper in out vref iamp iblh hold vdd vss
bout   out   vss   v = v(vref) - v(in) + (time > 300n ? 1 / (1.0001u - time) : 0)
rm     in    m     1k
rap    m     ap    1k
cap    ap    vss   1p
rh     hold  vss   1k
ria    iamp  vss   1k
rbl    iblh  vss   1k
.ends
