* holder loop opened at the hold port, swept
.include "corner.spice"
.include "decks/bench.inc"
Vh    holdc 0     dc 1.0
Vmeas hold  holdc dc 0

.control
dc Vh 0 3.0 0.01
let err_mv = 1e3*(v(out)-v(vref))
let i_holder_na = 1e9*i(vmeas)
let i_off_ua = 1e6*@m.xcsa.xmos.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata hsweep.data err_mv i_holder_na v(in) v(cout) i_off_ua
.endc
.end
