* 100 mV 40 MHz square on VDD from an abrupt start
.include "corner.spice"
.include "decks/benchsagg.inc"
Vbrk holdc hold dc 0
.include "link.inc"

.control
set numdgt=6
tran 20p 2.01u 0 50p
meas tran base find v(out) at=9n
let dev = abs(v(out) - base)
meas tran dmax max dev from=10n to=2.01u
meas tran hmax max v(hold) from=10n to=2.01u
meas tran coutpp pp v(cout) from=10n to=2.01u
wrdata agg.data v(out) v(cout) v(vdd) v(vdda)
.endc
.end
