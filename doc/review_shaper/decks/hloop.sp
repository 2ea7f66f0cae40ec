* baseline holder loop gain, broken at the hold port
.include "corner.spice"
.include "decks/bench.inc"
Vbrk holdc hold dc 0 ac 1

.control
op
print v(out) v(hold)
ac dec 40 0.1 1e9
let t = -v(hold)/v(holdc)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac unity_hz when tmag=1 fall=1
meas ac phase_deg find tph at=unity_hz
meas ac t_at_1hz find tmag at=1
meas ac t_at_1mhz find tmag at=1e6
meas ac t_at_10mhz find tmag at=1e7
meas ac tmax_hf max tmag from=1e4 to=1e9
wrdata hloop.data tmag tph
.endc
.end
