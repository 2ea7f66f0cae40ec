* ToT of a 0.1 pC test charge after a train, against a fixed threshold
.include "corner.spice"
.include "decks/bench.inc"
.include "link.inc"
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
Iq  0 in dc 0 pulse(0 {@QIN@/1n} 5n 0.5n 0.5n 0.5n @PERIOD@)
Iq2 0 in dc 0 pulse(0 {0.1p/1n} @TTEST@ 0.5n 0.5n 0.5n 1)

.control
set numdgt=8
tran 50p @TSTOP@ 0 2u
meas tran base0 find v(out) at=4n
meas tran basetest find v(out) at=@TPRE@
meas tran tot trig v(out) val=@LEVEL@ fall=1 td=@TPRE@ targ v(out) val=@LEVEL@ rise=1 td=@TPRE@
let tot_ns = 1e9*tot
let shift_uv = 1e6*(basetest - base0)
print tot_ns shift_uv
.endc
.end
