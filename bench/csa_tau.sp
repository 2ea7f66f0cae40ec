* csa charge-step bench
* ---------------------------------------------------------------------------
* csa_tau.sp   csa step response to an injected charge
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-csa loads the models and the
* csa netlist and sets vdd, charge, cdet, cload, ibias, ioff, vcasn,
* vcasp_drop, null and the offset sink's size os_w, os_l and os_nf before
* it includes this file.

.param width = 0.2n
.param edge  = 20p
.param delay = 5n

* device under test
xdut   in out ibias hold vcasn vcasp vdd vss csa

* supplies and bias
vvdd   vdd   0  {vdd}
vvss   vss   0  0
ibias  ibias 0  {ibias}
vcasn  vcasn 0  {vcasn}
vcasp  vcasp 0  {vdd - vcasp_drop}

* The baseline holder is replaced by a diode of exactly the offset sink's
* size, so the sink carries ioff at its gate voltage
ihold  vdd   hold  {ioff}
xmhold hold  hold  vss vss sky130_fd_pr__nfet_g5v0d10v5 L={os_l} W={os_w} nf={os_nf}
+ ad={int((os_nf+1)/2) * os_w/os_nf * 0.29} as={int((os_nf+2)/2) * os_w/os_nf * 0.29}
+ pd={2*int((os_nf+1)/2) * (os_w/os_nf + 0.29)} ps={2*int((os_nf+2)/2) * (os_w/os_nf + 0.29)}
+ nrd={0.29 / os_w} nrs={0.29 / os_w} sa=0 sb=0 sd=0 mult=1 m=1

* The CSA's Rf Cf is the shaper's real pole, so a step decays within a
* few edge times. For the time constant, gnull takes back the change of
* Rf's current while Rf keeps its DC path. Its gain null is 1 / Rf or 0.
* The 0.1 s high pass is built of a small plate and a large resistor,
* because a 1 mF plate stalled the extracted csa at its last time point.
enull  dnull 0     out in 1
cnull  dnull hnull 10p
rnull  hnull 0     10g
gnull  in    out   hnull 0 {null}

* detector and load
cdet   in  0  {cdet}
cload  out 0  {cload}

* charge into in, delivered within width + edge
iq     0  in  pulse(0 {charge / (width + edge)} {delay} {edge} {edge} {width} 1)

* The step is 5 mV at 5 fC on a 1.4 V level, so reltol is tightened from
* 1e-3 to keep the solver tolerance well below the step.
.option reltol = 1e-5

.control
set num_threads = 1

op
let out_rest = v(out)
let in_rest = v(in)
let hold_rest = v(hold)
let supply = -i(vvdd)
print out_rest in_rest hold_rest supply

tran 10p 80n 0 10p
set wr_singlescale
set wr_vecnames
wrdata csa_step.data v(out) v(in)
.endc
