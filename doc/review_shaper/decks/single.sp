* one 1 pC charge with the holder in the loop or frozen
.include "corner.spice"
.include "decks/bench.inc"
.include "link.inc"
.options reltol=1e-7 vntol=1e-11 abstol=1e-16
Iq 0 in dc 0 pulse(0 {qin/1n} 5n 0.5n 0.5n 0.5n 1)
.param qin=1p

.control
tran 20p 2m 0 1u
let dev = v(out) - v(out)[0]
meas tran base0 find v(out) at=4n
meas tran peak min v(out) from=5n to=200n
meas tran d200n  find dev at=200n
meas tran d500n  find dev at=500n
meas tran d1u    find dev at=1u
meas tran d3u    find dev at=3u
meas tran d10u   find dev at=10u
meas tran d30u   find dev at=30u
meas tran d100u  find dev at=100u
meas tran d300u  find dev at=300u
meas tran d1m    find dev at=1m
meas tran d2m    find dev at=2m
meas tran dmax   max dev from=100n to=2m
meas tran h0     find v(hold) at=4n
meas tran h1u    find v(hold) at=1u
meas tran h100u  find v(hold) at=100u
.endc
.end
