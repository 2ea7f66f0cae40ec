* chain aggressor bench
* ---------------------------------------------------------------------------
* chain_aggressor.sp   40 MHz square on VDD against full scale
* ---------------------------------------------------------------------------

* The corner's models, .temp and the parameter vdd come from signoff or
* from a wrapper deck, and so do the cells csa and shaper.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* The square and the charge start at the same time after the operating
* point. The square rises first, from VDD to VDD + 100 mV.
.param start            = 50n
.param window           = 2u
.param pulse_window     = 400n
.param charge_peak      = 1m
.param square           = 0.1
.param period           = 25n
.param edge             = 0.5n

* Output sample and largest time step of the pulse and aggressor runs. A
* 100 ps step gave the 50 ps step's deviation within 0.02 % on the
* extracted cells at tt and runs each point in about two thirds the time.
.param sample           = 20p
.param max_step         = 100p

* A pulse below this is no full scale: the charge did not reach the output.
.param full_scale_floor = 1m

.csparam start            = {start}
.csparam aggr_stop        = {start + window}
.csparam pulse_stop       = {start + pulse_window}
.csparam charge_peak      = {charge_peak}
.csparam square           = {square}
.csparam period           = {period}
.csparam edge             = {edge}
.csparam square_width     = {period / 2 - edge}
.csparam full_scale_floor = {full_scale_floor}
.csparam sample           = {sample}
.csparam max_step         = {max_step}

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------

xcsa     in    cout  ibias hold vcasn vcasp vdd vss csa
xshaper  cout  out   vref  iamp iblh  hold  vdd vss shaper

* aggressor and charge, both off until the control section sets them;
* the charge is 1 pC with its centroid at start + 0.75 ns
vvdd     vdd_dc 0      {vdd}
vaggr    vdd    vdd_dc dc 0 pulse(0 0 {start} {edge} {edge} {period / 2 - edge} {period})
iq       0      in     dc 0 pulse(0 0 {start} 0.5n 0.5n 0.5n 1)

.include bench/chain_supply.inc

.control

* ---------------------------------------------------------------------------
* Quiet run
* ---------------------------------------------------------------------------

* The quiet run is the baseline of both others, sample by sample, so a
* drift of the channel itself is not taken for a disturbance.
save v(out)
tran $&sample $&aggr_stop 0 1n
set tran = $curplot
let reached = time[length(time) - 1]
linearize v(out)
set run = $curplot
let quiet_out = v(out)
setplot const
let quiet_out = {$run}.quiet_out
let complete = {$tran}.reached ge aggr_stop * (1 - 1e-9)
destroy $run $tran

* ---------------------------------------------------------------------------
* Full scale, then the aggressor
* ---------------------------------------------------------------------------

* Run 1 is the 1 pC pulse, run 2 the aggressor. Each is compared with the
* quiet run after start, in either sense.
foreach kind 1 2
  setplot const
  if $kind eq 1
    let stop = pulse_stop
    alter @iq[pulse] = [ 0 $&charge_peak $&start 0.5n 0.5n 0.5n 1 ]
  else
    let stop = aggr_stop
    alter @iq[pulse] = [ 0 0 $&start 0.5n 0.5n 0.5n 1 ]
    alter @vaggr[pulse] = [ 0 $&square $&start $&edge $&edge $&square_width $&period ]
  end
  tran $&sample $&stop 0 $&max_step
  set tran = $curplot
  let reached = time[length(time) - 1]
  linearize v(out)
  set run = $curplot
  let last = length(time) - 1
  let inside = time ge start
  let largest = vecmax(abs(v(out) - quiet_out[0,$&last]) * inside)
  setplot const
  let complete = complete * ({$tran}.reached ge stop * (1 - 1e-9))
  let largest_$kind = {$run}.largest
  destroy $run $tran
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

setplot const
let quiet_drift_mv = 1000 * vecmax(abs(quiet_out - rest_v))
if complete lt 1
  echo "Error: a transient stopped before its end"
  let setup_ok = 0
end
if largest_1 lt full_scale_floor
  echo "Error: the 1 pC pulse moves the output by only $&largest_1 V"
  let setup_ok = 0
end
if setup_ok gt 0
  let full_scale_v = largest_1
  let deviation_mv = 1000 * largest_2
  let disturbance_pct = 100 * largest_2 / largest_1
  print full_scale_v deviation_mv disturbance_pct quiet_drift_mv
else
  echo "Error: chain_aggressor gives no figures"
end
.endc
