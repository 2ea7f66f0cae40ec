* aggressor from the AC transfer at the harmonics of the square
* ---------------------------------------------------------------------------
* aggressor_harmonics.sp   steady aggressor ripple, harmonic sum and transient
* ---------------------------------------------------------------------------

.param square = 0.1
.param period = 25n
.param edge   = 0.5n
.param start  = 50n
.param window = 2u

xcsa     in    cout  ibias hold vcasn vcasp vdd vss csa
xshaper  cout  out   vref  iamp iblh  hold  vdd vss shaper

vvdd     vdd_dc 0      {vdd}
vaggr    vdd    vdd_dc dc 0 ac 1 pulse(0 {square} {start} {edge} {edge} {period / 2 - edge} {period})

.include bench/chain_supply.inc

.csparam square = {square}
.csparam period = {period}
.csparam edge   = {edge}
.csparam start  = {start}
.csparam stop   = {start + window}

.control

* ---------------------------------------------------------------------------
* Harmonic sum
* ---------------------------------------------------------------------------

* The square from 0 to 100 mV with 0.5 ns edges holds the odd harmonics
* only, each weighted by its edge term sin(x) / x, which first falls to
* zero at the 50th.
setplot const
save v(out) v(vdd)
let phase = 2 * pi * vector(1000) / 1000
let ripple = 0 * phase
let sign = 1
let order = 1
while order lt period / edge
  let frequency = order / period
  ac lin 1 $&frequency $&frequency
  set run = $curplot
  let gain = mag(v(out) / v(vdd))
  let shift = ph(v(out) / v(vdd))
  setplot const
  let gain = {$run}.gain
  let shift = {$run}.shift
  destroy $run
  let x = order * pi * edge / period
  let coefficient = sign * 2 * square / (order * pi) * sin(x) / x
  let ripple = ripple + coefficient * gain * cos(order * phase + shift)
  if order eq 1
    let gain_40meg = gain
  end
  let sign = -sign
  let order = order + 2
end
let harmonic_pp_mv = 1000 * (vecmax(ripple) - vecmin(ripple))

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

* The swing over the last period and over the last four, and the
* deviation from the level just before the start, which the bench does
* not use.
tran 20p $&stop 0 50p
let before = start - 1n
let last_one = stop - period
let last_four = stop - 4 * period
meas tran level find v(out) at=$&before
meas tran swing_one pp v(out) from=$&last_one to=$&stop
meas tran swing_four pp v(out) from=$&last_four to=$&stop
let after = time ge start
let from_level_mv = 1000 * vecmax(abs(v(out) - level) * after)
let transient_pp_mv = 1000 * swing_one
let transient_pp4_mv = 1000 * swing_four
print transient_pp_mv transient_pp4_mv from_level_mv
setplot const
print gain_40meg harmonic_pp_mv
.endc
