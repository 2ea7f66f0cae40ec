* A2 study: 1 MHz ripple on VDD in the time domain
* ---------------------------------------------------------------------------
* ripple.sp   transient cross-check of the supply rejection at 1 MHz
* ---------------------------------------------------------------------------

.include "corner.spice"
.include "point.spice"
.include "amp.spice"

* 10 mV peak at 1 MHz, read over the last two periods of ten
vdd0   vdd0  0     {vdd}
vrip   vdd   vdd0  dc 0 sin(0 10m 1meg)
vss    vss   0     0
ib     vdd   ib    {ibias}
vin    in    0     {rest}
r1     in    m     {r1}
r2     m     ap    {r2}
c1     m     out   {c1}
c2     ap    0     {c2}
x1     ap    out   out  ib  vdd  vss amp
cl     out   0     {load}

.control
set num_threads = 1
tran 1n 10u 0 1n
meas tran swing_v pp v(out) from=8u to=10u
let psrr_tran_db = 20 * log10(0.02 / swing_v)
print psrr_tran_db
.endc
.end
