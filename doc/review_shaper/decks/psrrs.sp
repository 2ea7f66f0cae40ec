* supply rejection at 1 MHz, split by the holder's supply
.include "corner.spice"
.include "decks/benchs.inc"
.include "link.inc"
Vbrk holdc hold dc 0

.control
set numdgt=6
op
print v(out) v(hold)
ac dec 20 1e3 1e8
let g = mag(v(out))
let gh = mag(v(hold))
let gc = mag(v(cout))
meas ac out_1m find g at=1e6
meas ac hold_1m find gh at=1e6
meas ac cout_1m find gc at=1e6
meas ac out_10k find g at=1e4
meas ac out_100k find g at=1e5
meas ac out_40m find g at=4e7
let psrr_db = -20*log10(out_1m)
print psrr_db
.endc
.end
