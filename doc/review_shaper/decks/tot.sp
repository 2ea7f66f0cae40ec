* ToT curve of the cells with the real holder
.include "corner.spice"
.include "decks/bench.inc"
.include "link.inc"
Vbrk holdc hold dc 0
Cfw in cout {cfw}
Cw  cout 0  {cw}
Iq 0 in dc 0 pulse(0 1m 5n 0.5n 0.5n 0.5n 1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @iq[pulse] = [ 0 0.01m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.01m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 0.1m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.1m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 0.2m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.2m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 0.3m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.3m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 0.5m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.5m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 0.7m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_0.7m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_1m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.12m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
wrdata pulse_1.12m.data v(out) v(cout) v(in)
destroy all
.endc
.end
