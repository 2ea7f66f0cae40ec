* A2 input capacitance as the Sallen-Key follower
.include "corner.spice"
.include "../../build/netlist/amp.spice"
.options reltol=1e-6
Vdda  vdda 0 {vdd}
xamp  ap aout aout aib vdda 0 amp
iaib  vdda aib {5u*ratio}
cload aout 0 1.28227p
vin   ap 0 dc 1.4 ac 1

.control
set numdgt=6
ac lin 3 1e6 10.66e6
let cin  = imag(-i(vin)) / (2 * pi * frequency)
meas ac input_cap find cin at=10.66e6
meas ac input_cap_1m find cin at=1e6
.endc
.end
