* ---------------------------------------------------------------------------
* supplybench-nocell.spice   csa without a shaper
* ---------------------------------------------------------------------------

.subckt csa in out ibias hold vcasn vcasp vdd vss
rin    in    vss   1g
ecsa   out   vss   in    vss  1
rib    ibias vss   1k
.ends
