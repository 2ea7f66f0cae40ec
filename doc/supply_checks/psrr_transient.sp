* supply rejection from a transient ripple
* ---------------------------------------------------------------------------
* psrr_transient.sp   1 MHz ripple on VDD in a transient
* ---------------------------------------------------------------------------

.param ripple = 50m

xcsa     in    cout  ibias hold vcasn vcasp vdd vss csa
xshaper  cout  out   vref  iamp iblh  hold  vdd vss shaper

vvdd     vdd   0     dc {vdd} sin({vdd} {ripple} 1meg)

.include bench/chain_supply.inc

.csparam ripple = {ripple}

.control
save v(out)
tran 1n 10u 0 1n
linearize v(out)

* The last four cycles, after the channel has settled: the swing, and the
* 1 MHz part found by correlation, which drift and harmonics do not reach.
let inside = (time ge 6u) * (time lt 10u)
let share = mean(inside)
let level = mean(v(out) * inside) / share
let in_phase = 2 * mean((v(out) - level) * sin(2 * pi * 1e6 * time) * inside) / share
let quadrature = 2 * mean((v(out) - level) * cos(2 * pi * 1e6 * time) * inside) / share
let amplitude = sqrt(in_phase^2 + quadrature^2)
let highest = vecmax(v(out) * inside + (1 - inside) * level)
let lowest = vecmin(v(out) * inside + (1 - inside) * level)
let swing = (highest - lowest) / 2
let psrr_transient_db = 20 * log10(ripple / amplitude)
let psrr_swing_db = 20 * log10(ripple / swing)
let output_ripple_mv = 1000 * amplitude
print output_ripple_mv psrr_transient_db psrr_swing_db
.endc
