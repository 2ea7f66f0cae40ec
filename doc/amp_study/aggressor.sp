* A2 study: 100 mV 40 MHz square wave on VDD in the Sallen-Key
* ---------------------------------------------------------------------------
* aggressor.sp   output deviation from the quiet baseline over 2 us
* ---------------------------------------------------------------------------

.include "corner.spice"
.include "point.spice"
.include "amp.spice"

* abrupt start at 10 ns, 0.5 ns edges, period 25 ns
vdd0   vdd0  0     {vdd}
vagg   vdd   vdd0  dc 0 pulse(0 0.1 10n 0.5n 0.5n 12n 25n)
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
tran 20p 2.01u 0 50p
meas tran base find v(out) at=9n
let deviation = v(out) - base
let size = abs(deviation)
meas tran disturbance_v max size from=10n to=2.01u
meas tran highest_v max deviation from=10n to=2.01u
meas tran lowest_v min deviation from=10n to=2.01u
meas tran settled_v avg deviation from=1.5u to=2.01u
.endc
.end
