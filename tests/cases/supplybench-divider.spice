* ---------------------------------------------------------------------------
* supplybench-divider.spice   resistive divider from VDD to the output
* ---------------------------------------------------------------------------

* The divider returns to vref plus rest_offset, so the output rests near
* vref. Parameters: ra, rb, rest_offset.

.subckt csa in out ibias hold vcasn vcasp vdd vss
rin    in    vss   1g
ecsa   out   vss   in    vss  1
rib    ibias vss   1k
.ends

.subckt shaper in out vref iamp iblh hold vdd vss
erest  rest0 vss   vref  vss  1
vofs   rest  rest0 {rest_offset}
ra     vdd   out   {ra}
rb     out   rest  {rb}
rm     in    m     1k
rap    m     ap    1k
cap    ap    vss   1p
rh     hold  vss   1k
ria    iamp  vss   1k
rbl    iblh  vss   1k
.ends
