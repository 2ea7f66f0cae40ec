* A2 study: open loop, return ratio and supply rejection in the Sallen-Key
* ---------------------------------------------------------------------------
* loop.sp   gain, crossing and supply rejection of A2
* ---------------------------------------------------------------------------

.include "corner.spice"
.include "point.spice"
.include "amp.spice"
.csparam f0 = {f0}

vss    vss   0     0

* open loop at unity feedback, broken for AC and closed for DC
vdd1   vdd1  0     {vdd}
ib1    vdd1  ib1   {ibias}
vcm    inp   0     {rest}
x1     inp   inn   out  ib1  vdd1 vss amp
cl1    out   0     {cload}
lbreak out   fb    1e6
cinj   inn   drive 1
vdrive drive 0     dc 0 ac 1
rdc    fb    inn   1

* return ratio in the Sallen-Key, injected between the output and inn
vdd2   vdd2  0     {vdd}
ib2    vdd2  ib2   {ibias}
vin2   in2   0     {rest}
r12    in2   m2    {r1}
r22    m2    ap2   {r2}
c12    m2    out2  {c1}
c22    ap2   0     {c2}
x2     ap2   ag2   out2 ib2  vdd2 vss amp
vloop  ag2   out2  dc 0 ac 1
cl2    out2  0     {load}

* supply rejection: input held at the rest behind the Sallen-Key
vdd3   vdd3  0     {vdd} ac 1
ib3    vdd3  ib3   {ibias}
vin3   in3   0     {rest}
r13    in3   m3    {r1}
r23    m3    ap3   {r2}
c13    m3    out3  {c1}
c23    ap3   0     {c2}
x3     ap3   out3  out3 ib3  vdd3 vss amp
cl3    out3  0     {load}

.control
set num_threads = 1
op
print v(out) v(out3) v(x3.o1) v(x3.tail) v(x3.da) v(x3.nd) v(x3.pg)
print -i(vdd3)
ac dec 40 1e3 2e9

let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_deg find phase at=unity_hz
meas ac dc_gain_db find gain_db at=1e3
let margin = 180 + phase_deg
print margin

let loop = (v(out2) - v(ap2)) / (v(ap2) - v(ag2))
let loopmag = mag(loop)
meas ac loop_gain find loopmag at=$&f0

let ripple = mag(v(out3))
meas ac ripple_1m find ripple at=1e6
meas ac ripple_40m find ripple at=4e7
let psrr_db = -20 * log10(ripple_1m)
print psrr_db
.endc
.end
