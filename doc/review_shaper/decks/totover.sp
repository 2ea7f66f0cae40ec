* ToT just above full scale, where the feed-through lobe meets the threshold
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
alter @iq[pulse] = [ 0 1m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.02m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.02m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.04m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.04m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.06m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.06m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.08m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.08m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.1m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.1m.data v(out) v(cout) v(in)
destroy all
alter @iq[pulse] = [ 0 1.12m 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 200n 0 20p
wrdata pulse_1.12m.data v(out) v(cout) v(in)
destroy all
.endc
.end
