* analytic shaper impulse bench
* ---------------------------------------------------------------------------
* analytic_xfer.sp   closed-form shaper as s_xfer sections
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-analytic sets peaking and
* threshold before it includes this file.

* poles in units of 1 / alpha
.param p0    = 1.263
.param r1    = 1.149
.param c1    = 0.786
.param alpha = {peaking / 1.5}

* impulse: 1 V over 9 ps, centred at delay + edge + width / 2
.param delay = 1n
.param edge  = 1p
.param width = 8p
.param area  = {width + edge}
* Samples are kept from 20 ps after the pulse. Within the pulse ngspice
* takes steps near 1e-20 s, which wrdata prints as repeated times and on
* which deriv fails.
.param step  = 10p
.param start = {delay + 20p}
.param stop  = {delay + 12 * peaking}

.csparam peaking      = {peaking}
.csparam threshold    = {threshold}
.csparam pulse_centre = {delay + edge + width / 2}
.csparam pulse_area   = {area}
.csparam step         = {step}
.csparam start        = {start}
.csparam stop         = {stop}

* impulse source
vin  in  0  pulse(0 1 {delay} {edge} {edge} {width} 1)

* The real section carries a gain of alpha / area, so that the shaper
* sees an impulse of area alpha. Driven with a pulse of that area instead,
* kilovolts at 250 ns peaking, the transient stops with "timestep too
* small" once reltol is tightened.
areal     in   mid  real
acomplex  mid  out  complex
.model real    s_xfer(gain = {alpha / area} num_coeff = [1] den_coeff = [1 {p0}]
+                     int_ic = [0] denormalized_freq = {1 / alpha})
.model complex s_xfer(gain = 1 num_coeff = [1] den_coeff = [1 {2 * r1} {r1 * r1 + c1 * c1}]
+                     int_ic = [0 0] denormalized_freq = {1 / alpha})

* At the default reltol of 1e-3 the output carries a spike of up to
* 0.1 % at the peak from about 250 ns peaking, which then sets the
* normalisation. Tightening reltol to 1e-5 removes it.
.option reltol = 1e-5

.control
set num_threads = 1
tran $&step $&stop $&start $&step
print peaking threshold pulse_centre pulse_area step

* peak
let peak_value = vecmax(v(out))
let slope = deriv(v(out))
print peak_value

meas tran peak_at when slope = 0 fall = 1
let peak_time = peak_at - pulse_centre
print peak_time

* ToT at each amplitude

* The output is scaled to the level, threshold / amplitude of its own
* peak, and crossed at 1, because a level handed to meas as $&level text
* keeps only 6 digits.
foreach percent 10 20 30 50 70 100
  let level = threshold * 100 / $percent * peak_value
  if level < peak_value
    let relative = v(out) / level
    meas tran rise_$percent when relative = 1 rise = 1
    meas tran fall_$percent when relative = 1 fall = 1
    let tot_$percent = fall_$percent - rise_$percent
    print tot_$percent
  else
    echo tot_$percent = below
  end
end

* waveform
set wr_singlescale
set wr_vecnames
wrdata analytic_xfer.data v(out)
.endc
