* csa charge-step bench
* ---------------------------------------------------------------------------
* csa_tau.sp   csa step response to an injected charge
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-csa loads the models and the
* csa netlist and sets vdd, charge, cdet, cload, ibias, ioff, vcasn and
* vcasp_drop before it includes this file.

.param width = 0.2n
.param edge  = 20p
.param delay = 5n

* device under test
xdut   in out ibias ioff vcasn vcasp vdd vss csa

* supplies and bias
vvdd   vdd   0  {vdd}
vvss   vss   0  0
ibias  ibias 0  {ibias}
ioff   0  ioff  {ioff}
vcasn  vcasn 0  {vcasn}
vcasp  vcasp 0  {vdd - vcasp_drop}

* detector and load
cdet   in  0  {cdet}
cload  out 0  {cload}

* charge into in, delivered within width + edge
iq     0  in  pulse(0 {charge / (width + edge)} {delay} {edge} {edge} {width} 1)

* The step is 5 mV at 5 fC on a 1.9 V level, so reltol is tightened from
* 1e-3 to keep the solver tolerance well below the step.
.option reltol = 1e-5

.control
set num_threads = 1

op
let out_rest = v(out)
let in_rest = v(in)
print out_rest in_rest

tran 10p 80n 0 10p
set wr_singlescale
set wr_vecnames
wrdata csa_step.data v(out) v(in)
.endc
