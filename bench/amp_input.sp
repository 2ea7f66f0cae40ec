* A2 input capacitance bench
* ---------------------------------------------------------------------------
* amp_input.sp   A2 input capacitance as a follower in the Sallen-Key
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-amp loads the models and the
* amp netlist and sets vdd, ibias, vrest, cload and f0 before it includes
* this file. cload is C1 drawn plus the channel load, both seen from the
* output at f0. The supply current holds the bench's ibias, which flows
* through the bias diode.

.csparam f0 = {f0}

vdd   vdd  0  {vdd}
vss   vss  0  0
ibias vdd  ibias {ibias}
xdut  inp  out  out  ibias  vdd  vss  amp
cload out  0  {cload}
vin   inp  0  dc {vrest} ac 1

.control
set num_threads = 1
op
let supply_a = -i(vdd)
print supply_a
ac lin 3 1e6 $&f0
let cin = imag(-i(vin)) / (2 * pi * frequency)
meas ac input_cap find cin at=$&f0
.endc
.end
