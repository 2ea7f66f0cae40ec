* A2 study: follower range at DC
* ---------------------------------------------------------------------------
* swing.sp   input range over which the follower holds its gain
* ---------------------------------------------------------------------------

.include "corner.spice"
.include "point.spice"
.include "amp.spice"
.csparam rest = {rest}
.csparam top = {vdd}

vdd    vdd   0     {vdd}
vss    vss   0     0
ib     vdd   ib    {ibias}
vin    inp   0     {rest}
x1     inp   out   out  ib  vdd  vss amp
cl     out   0     {cload}

* The limits are where the follower's slope falls below 0.99, which is
* 40 dB of open-loop gain, searched outward from the rest.
.control
set num_threads = 1
dc vin 0.3 $&top 0.005
let slope = deriv(v(out))
let offset = v(out) - v(inp)
meas dc offset_v find offset at=$&rest
let below = (v(inp) le $&rest) * (slope lt 0.99) * v(inp)
let above = (v(inp) ge $&rest) * (slope lt 0.99) * ($&top - v(inp))
meas dc lowest_in max below
meas dc top_gap max above
let highest = $&top - top_gap
print lowest_in highest
.endc
.end
