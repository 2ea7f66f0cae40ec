* amp_loop.sp   open-loop gain of A2 at unity feedback
* the wrapper deck sets vdd, ibias and cload and includes models and cell

.param vcm=1.55
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm inp 0 {vcm}
xdut inp inn out ibias vdd vss amp
Cload out 0 {cload}

* loop broken for AC, closed for DC
Lbreak out fb 1e6
Cinject inn drive 1
Vdrive drive 0 dc 0 ac 1
Rdc fb inn 1

.control
set num_threads=1
op
print v(out) v(inn)
ac dec 40 1e3 1e9
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_deg find phase at=unity_hz
meas ac dc_gain_db find gain_db at=1e3
let margin = 180 + phase_deg
print margin
.endc
.end
