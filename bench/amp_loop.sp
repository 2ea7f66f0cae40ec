* A2 loop gain bench
* ---------------------------------------------------------------------------
* amp_loop.sp   A2 open loop and its return ratio in the shaper
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-amp loads the models and the
* amp netlist and sets vdd, ibias, cload, vrest, r1, r2, c1, c2, load and
* f0 before it includes this file. The open loop runs at the shaper's rest.

.csparam f0 = {f0}

vdd    vdd  0  {vdd}
vss    vss  0  0

* open loop at unity feedback, broken for AC and closed for DC
ibias  vdd  ibias  {ibias}
vcm    inp  0  {vrest}
xdut   inp  inn  out  ibias  vdd  vss  amp
cload  out  0  {cload}
lbreak out  fb  1e6
cinject inn drive 1
vdrive drive 0  dc 0 ac 1
rdc    fb   inn 1

* Unity-gain Sallen-Key at the shaper's drawn R1, R2, C1 and C2 plate.
* A2's own gate adds to C2. vloop injects between the output and the
* inverting gate.
isk    vdd  skbias {ibias}
vsk    skin 0  {vrest}
r1     skin skm  {r1}
r2     skm  skap {r2}
c1     skm  skout {c1}
c2     skap 0  {c2}
xsk    skap skag skout skbias vdd vss amp
vloop  skag skout dc 0 ac 1
csk    skout 0 {load}

.control
set num_threads=1
op
print v(out) v(inn) v(skout) v(skap)
ac dec 40 1e3 1e9
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_deg find phase at=unity_hz
meas ac dc_gain_db find gain_db at=1e3
let margin = 180 + phase_deg
print margin
* return ratio of A2 through both inputs, as in the chain's loop run
let loop = (v(skout) - v(skap)) / (v(skap) - v(skag))
let loopmag = mag(loop)
meas ac loop_gain find loopmag at=$&f0
.endc
.end
