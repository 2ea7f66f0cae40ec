* periodic charges: baseline shift through the holder
.include "corner.spice"
.include "decks/bench.inc"
.include "link.inc"
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
Iq 0 in dc 0 pulse(0 {@QIN@/1n} 5n 0.5n 0.5n 0.5n @PERIOD@)

.control
set numdgt=8
tran 50p @TSTOP@ 0 2u
meas tran base0 find v(out) at=4n
meas tran baseend find v(out) at=@TLAST@
meas tran holdend find v(hold) at=@TLAST@
meas tran hold0 find v(hold) at=4n
let shift_uv = 1e6*(baseend - base0)
print shift_uv
.endc
.end
