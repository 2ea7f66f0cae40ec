* amplitude per CSA step bench
* ---------------------------------------------------------------------------
* amplitude_xfer.sp   shaper step response as s_xfer sections
* ---------------------------------------------------------------------------

* The wrapper deck written by pecshaper check-amplitude sets the
* parameters below and adds one s_xfer section for each extra pole, from
* node pair to node out, before it includes this file.

* Parameters, poles and time constants in units of 1 / alpha and alpha:
*   peaking   peaking time
*   p0        real pole of the CSA decay (Rf Cf)
*   w0        f0 of the complex pair in rad per alpha
*   q         Q of the complex pair
.param alpha = {peaking / 1.5}

* step: 0 to 1 V in 1 ps from 1 ns
.param delay = 1n
.param edge  = 1p
.param step  = 10p
.param stop  = {delay + 12 * peaking}

.csparam peaking = {peaking}
.csparam p0      = {p0}
.csparam w0      = {w0}
.csparam q       = {q}
.csparam step    = {step}
.csparam stop    = {stop}

* unit step source
vin  in  0  pulse(0 1 {delay} {edge} {edge} {stop} {2 * stop})

* The CSA section s / (s + p0) turns the unit step into the step decaying
* with Rf Cf, and the pair has a DC gain of 1.
acsa   in   csa   csa
apair  csa  pair  pair
.model csa  s_xfer(gain = 1 num_coeff = [1 0] den_coeff = [1 {p0}]
+                  int_ic = [0] denormalized_freq = {1 / alpha})
.model pair s_xfer(gain = 1 num_coeff = [{w0 * w0}] den_coeff = [1 {w0 / q} {w0 * w0}]
+                  int_ic = [0 0] denormalized_freq = {1 / alpha})

.option reltol = 1e-5

.control
set num_threads = 1
tran $&step $&stop 0 $&step
print peaking p0 w0 q

* peak from the step
meas tran peak_value max v(out)
.endc
