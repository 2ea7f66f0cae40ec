* A2 input capacitance as a follower
* ---------------------------------------------------------------------------
* amp_input.sp   A2 input capacitance in the Sallen-Key
* ---------------------------------------------------------------------------
* Run from the project's root after make chain-study:
*   ngspice -b bench/amp_input.sp
.include "build/chain/candidate3/fit/models.spice"
.include "build/chain/candidate3/cells/netlist/amp.spice"
.temp 27

Vdda  vdda 0 3.3
Vddb  vddb 0 3.3
Xamp  ap aout aout aib vdda 0 amp
Iaib  vddb aib 17u
* C1 of candidate 3 and the channel load
Cload aout 0 1.28p
Vin   ap 0 dc 1.5 ac 1

.control
ac lin 3 1e6 12e6
let cin  = imag(-i(vin)) / (2 * pi * frequency)
let gain = mag(v(aout))
print frequency cin gain
.endc
.end
