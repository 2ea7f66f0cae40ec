* ---------------------------------------------------------------------------
* chain_supply.inc   channel, bias and trim of the supply benches
* ---------------------------------------------------------------------------

* The bias, reference, test pair and trim are those of the chain bench
* (bench/chain.sp), copied here because that deck holds its own control
* section. A change to the sizing or to the reference must be made in both.
* The including deck instantiates csa and shaper, supplies vdd and runs
* after the control section below.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* bias and references at tt (sizing/default.params)
.param csa_ibias   = 10.38u
.param amp_ibias   = 5u
.param blh_current = 10n
.param vcasn       = 1.428
.param vcasp_drop  = 1.674
.param vref        = 1.95

* test plate and test segment, and the segments of Rf, R1 and R2
.param plate       = 11.45
.param segment     = 4.76
.param rf_segment  = 9.92
.param rf_count    = 4
.param r1_segment  = 6.66
.param r2_segment  = 2.85
.param r_count     = 4

* plate, segment and reference current at tt, from the chain bench
.param plate_tt    = 2.6912e-13
.param segment_tt  = 15012.998654
.param iref_tt     = 9.9769826e-06

* set by the control section: the bias currents against tt
.param bias_ratio  = 1

* An output resting further than this from vref, or a trimmed test pair
* further than this from its tt product, voids the figures.
.param rest_limit_mv = 20
.param trim_limit    = 1e-4

.csparam plate_tt      = {plate_tt}
.csparam segment_tt    = {segment_tt}
.csparam iref_tt       = {iref_tt}
.csparam segment       = {segment}
.csparam vref_level    = {vref}
.csparam rf_segment    = {rf_segment}
.csparam rf_count      = {rf_count}
.csparam r1_segment    = {r1_segment}
.csparam r2_segment    = {r2_segment}
.csparam r_count       = {r_count}
.csparam rest_limit_mv = {rest_limit_mv}
.csparam trim_limit    = {trim_limit}

* ---------------------------------------------------------------------------
* Bias, references, detector and load
* ---------------------------------------------------------------------------

vvss     vss   0     0

* bias currents, following the reference
icsa     ibias 0     {bias_ratio * csa_ibias}
iamp     vdd   iamp  {bias_ratio * amp_ibias}
iblh     iblh  0     {bias_ratio * blh_current}

* filtered references, vcasp referred to VDD
vs_vcasn vcasn_s 0       {vcasn}
rs_vcasn vcasn_s vcasn_r 100k
rl_vcasn vcasn_r vcasn   100k
cl_vcasn vcasn   0       10p
vs_vcasp vcasp_s vdd     {-vcasp_drop}
rs_vcasp vcasp_s vcasp_r 100k
rl_vcasp vcasp_r vcasp   100k
cl_vcasp vcasp   vdd     10p
vs_vref  vref_s  0       {vref}
rs_vref  vref_s  vref_r  100k
rl_vref  vref_r  vref    100k
cl_vref  vref    0       10p

* trim of the pole resistors, open until the control section sets it
rtrim_f  in            cout          1e15
rtrim_1  cout          xshaper.m     1e15
rtrim_2  xshaper.m     xshaper.ap    1e15

cdet     in    0     10p
cload    out   0     1p

* ---------------------------------------------------------------------------
* Test plate and segments
* ---------------------------------------------------------------------------

vtest_a  test_a 0    10m
xrtest_a test_a 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={segment} mult=1 m=1
rtrim_t  test_a 0    1e15
vtest_b  test_b 0    10m
xrtest_b test_b 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={2 * segment} mult=1 m=1
vtest_c  test_c 0    1
xctest   test_c 0    sky130_fd_pr__cap_mim_m3_1 W={plate} L={plate} MF=1 m=1

* ---------------------------------------------------------------------------
* Vgs over R reference, on its own quiet supply
* ---------------------------------------------------------------------------

XMgs    r_a r_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMreg   r_pd r_a r_vgs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vsense  r_vgs r_rtop 0
XRref   r_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L=27.4 mult=1 m=1

XMmir   r_p1 r_pd r_vdd r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMmirc  r_pd r_pc r_p1 r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfeed  r_p2 r_pd r_vdd r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfeedc r_a r_pc r_p2 r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMout   r_p3 r_pd r_vdd r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMoutc  r_out r_pc r_p3 r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

XMbn    r_pc r_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMbp    r_pc r_pc r_vdd r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

XMup1   r_u1 vss r_vdd r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMup2   r_u2 vss r_u1 r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMup3   r_st vss r_u2 r_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsense r_st r_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMkick  r_pd r_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMkickc r_pc r_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* The reference has its own supply at vdd, so the ripple and the aggressor
* on VDD do not reach the bench bias.
vvddr   r_vdd  0 {vdd}
vprobe  r_out  0 1.0

* Starting levels of the operating point, as in the chain bench
.nodeset v(in)=0.84 v(cout)=1.95 v(out)=1.95 v(hold)=1.16 v(xshaper.m)=1.95 v(xshaper.ap)=1.95
.nodeset v(r_vgs)=0.862 v(r_a)=1.96 v(r_pd)=2.056 v(r_pc)=1.625 v(r_st)=0.0147
.nodeset v(r_p1)=2.848 v(r_p2)=2.847 v(r_p3)=2.843 v(r_u1)=2.94 v(r_u2)=2.469

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18

* ---------------------------------------------------------------------------
* Corner against tt, and the trim
* ---------------------------------------------------------------------------

* This section runs ahead of the including deck's own. It leaves the
* vector setup_ok in the plot const, at 1 when the trim reached the test
* pair and the output rests at vref.

.control
set num_threads = 1

op
set run = $curplot
setplot const
let test_resistance = {$run}.test_a / -{$run}.vtest_a#branch
let long_resistance = {$run}.test_b / -{$run}.vtest_b#branch
let plate_capacitance = @c.xctest.c1[capacitance]
let cap_ratio = plate_capacitance / plate_tt
let bias_ratio = {$run}.vprobe#branch / iref_tt
destroy $run

* Each pole resistor's segment is worked out at its own length from the
* two test lengths (leff = L - 0.0592 um in the kit's xhigh_po).
let body_per_length = (long_resistance - test_resistance) / segment
let head = test_resistance - body_per_length * (segment - 0.0592)
let trim_scale = segment_tt / cap_ratio / test_resistance
let rf_resistance = (head + body_per_length * (rf_segment - 0.0592)) / rf_count
let r1_resistance = (head + body_per_length * (r1_segment - 0.0592)) * r_count
let r2_resistance = (head + body_per_length * (r2_segment - 0.0592)) * r_count

* A bench resistor beside each pole resistor sets the value that the trim
* would reach (negative where the trim raises it).
let beside_segment = 1e15
let beside_rf = 1e15
let beside_r1 = 1e15
let beside_r2 = 1e15
if abs(trim_scale - 1) gt 1e-9
  let beside_segment = test_resistance * trim_scale / (1 - trim_scale)
  let beside_rf = rf_resistance * trim_scale / (1 - trim_scale)
  let beside_r1 = r1_resistance * trim_scale / (1 - trim_scale)
  let beside_r2 = r2_resistance * trim_scale / (1 - trim_scale)
end
alterparam bias_ratio = $&bias_ratio
reset
alter rtrim_f = $&beside_rf
alter rtrim_1 = $&beside_r1
alter rtrim_2 = $&beside_r2
alter rtrim_t = $&beside_segment

* trimmed test pair and output rest
op
set run = $curplot
setplot const
let trimmed = {$run}.test_a / -{$run}.vtest_a#branch
let trim_rc = trimmed * plate_capacitance / (segment_tt * plate_tt)
let rest_v = {$run}.v(out)
let rest_offset_mv = 1000 * (rest_v - vref_level)
destroy $run
print trim_scale cap_ratio bias_ratio trim_rc rest_v rest_offset_mv

let setup_ok = 1
if abs(trim_rc - 1) gt trim_limit
  echo "Error: trim missed, R C of the test pair is $&trim_rc of its tt value"
  let setup_ok = 0
end
if abs(rest_offset_mv) gt rest_limit_mv
  echo "Error: output rests $&rest_offset_mv mV from vref, a false operating point"
  let setup_ok = 0
end
.endc
