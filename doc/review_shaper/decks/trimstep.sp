* one trim step of Rf (0.6 %) and the holder's recovery
.include "corner.spice"
.include "decks/bench.inc"
Vbrk holdc hold dc 0
.model trimswitch sw vt=0.5 vh=0 ron=1 roff=1e15
Vcode code 0 dc 0 pwl(0 0 10u 0 10.01u 1)
Strim in rtrim code 0 trimswitch
Rtrim rtrim cout {4486.7/0.006}

.control
set numdgt=7
set wr_singlescale
tran 0.1u 2m 0 1u
meas tran base find v(out) at=9u
let dev = v(out) - base
meas tran jump min dev from=10u to=50u
meas tran jumpmax max dev from=10u to=50u
wrdata trimstep.data dev
.endc
.end
