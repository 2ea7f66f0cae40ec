* start-up from discharged nodes after a VDD ramp
.include "corner.spice"
.include "decks/benchramp.inc"
.include "link.inc"
Vbrk holdc hold dc 0

.control
set numdgt=7
tran 1u @TSTOP@ 0 20u uic
let err = v(out) - v(vref)
meas tran hold_end find v(hold) at=@TSTOP@
meas tran err_end find err at=@TSTOP@
meas tran t_cross when err=0 cross=1
meas tran t_settle when err=-0.0001 rise=last
meas tran hold_max max v(hold)
meas tran out_min min v(out) from=@TRAMP@ to=@TSTOP@
wrdata startup.data v(out) v(hold) v(cout) v(in)
.endc
.end
