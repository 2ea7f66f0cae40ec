* baseline holder of the shaper
* ---------------------------------------------------------------------------
* holder.sp   rest, loop gain and undershoot of the baseline holder
* ---------------------------------------------------------------------------

* The corner's models, .temp and the parameter vdd come from the wrapper
* deck, and so do the cells csa and shaper. A wrapper that sets vref does so
* after including this deck. The bias sources hold the tt values of
* sizing/default.params at every corner; the chain bench scales them with
* the reference.

.param vref   = 1.95
.param charge = 1p
.param delay  = 5n

* devices under test
xcsa   in cout ibias holdc vcasn vcasp vdd vss csa
xsh    cout out vref iamp iblh hold vdd vss shaper

* Loop break for the return ratio, 0 V except in the loop run. The csa's
* gate is a few ten fF against the 7.3 pF of the hold plates, so the series
* source reads the loop within about 1 %.
vloop  holdc  hold  dc 0 ac 0

* supplies and bias
vvdd   vdd    0     {vdd}
vvss   vss    0     0
ibias  ibias  0     10.38u
iamp   vdd    iamp  5u
iblh   iblh   0     10n
vcasn  vcasn  0     1.428
vcasp  vcasp  vdd   -1.674
vvref  vref_s 0     dc {vref} ac 0
rvref  vref_s vref  100k
cvref  vref   0     10p

* detector and load
cdet   in  0  10p
cload  out 0  1p

* charge into in, and a unit current for the transfer
iq     0  in  dc 0 ac 1 pulse(0 {charge / 1n} {delay} 0.5n 0.5n 0.5n 1)

* Away from these levels the operating point at ss, 3.6 V, -40 C and a
* vref of 2.1 V lands on a false state with the CSA input near -13 V, where
* an xhigh_po model overflows in gmin stepping.
.nodeset v(in)=0.97 v(cout)={vref} v(out)={vref} v(xsh.m)={vref} v(xsh.ap)={vref}
.nodeset v(hold)=1.28 v(holdc)=1.28

* The holder runs at about 1 nA, so the current tolerance must lie far
* below it: at the default abstol the operating point leaves the output
* about 0.2 mV off its rest, which then drifts within the pulse window.
.options abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
op
let rest_out_v   = v(out)
let rest_hold_v  = v(hold)
let offset_mv    = 1000 * (v(out) - v(vref))
let rest_held    = abs(offset_mv) lt 20
print rest_out_v rest_hold_v offset_mv rest_held

* transimpedance to the output, high-pass corner against 1 MHz
ac dec 50 10 10meg
let gain = mag(v(out))
meas ac band find gain at=1meg
let relative = gain / band
meas ac crossing_hz when relative=0.7071 rise=1

* Return ratio through the break: the test source drives the csa's gate
* and the holder answers on hold.
alter iq acmag = 0
alter vloop acmag = 1
ac dec 50 1 1meg
let loop = -v(hold) / v(holdc)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_hz when loop_mag=1 fall=1
meas ac loop_phase find loop_deg at=loop_hz
let margin_deg = 180 + loop_phase
meas ac loop_low find loop_mag at=10
print margin_deg
alter vloop acmag = 0
alter iq acmag = 1

* the 1 pC pulse and the undershoot that follows it
tran 10n 400u 0
meas tran rest   find v(out) at=0
meas tran bottom min v(out) from=5n to=100n
meas tran above  max v(out) from=1u to=400u
meas tran tail   max v(out) from=100n to=1u
let full_scale_v = rest - bottom
let undershoot_uv = 1e6 * (above - rest)
let undershoot_pct = 100 * (above - rest) / (rest - bottom)
let overshoot_pct  = 100 * (tail - rest) / (rest - bottom)
print full_scale_v undershoot_uv undershoot_pct overshoot_pct
.endc
.end
