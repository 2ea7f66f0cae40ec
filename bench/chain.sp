* chain pulse and time-over-threshold bench
* ---------------------------------------------------------------------------
* chain.sp   chain pulse, ToT curve and amplitude term
* ---------------------------------------------------------------------------

* The corner's models, .temp and the parameter vdd come from signoff or from
* the wrapper deck of pecshaper chain-bench, and so do the cells csa and
* shaper.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* bias and references at tt (sizing/default.params)
.param csa_ibias   = 10.38u
.param amp_ibias   = 5u
.param blh_current = 10n
.param vcasn       = 1.428
.param vcasp_drop  = 1.674
.param vref        = 1.4

* test plate and test segment, and the segments of Rf, R1 and R2
.param plate        = 11.45
.param segment      = 4.76
.param plate_mult   = 16
.param segment_mult = 2500
.param rf_segment   = 4.95
.param rf_count     = 4
.param r1_segment   = 6.66
.param r2_segment   = 2.85
.param r_count      = 4

* The same plate, segment and Vgs over R reference at tt, from this bench
* at tt. cap_ratio and bias_ratio are taken against them.
.param plate_tt    = 2.6912e-13
.param segment_tt  = 15012.998654
.param iref_tt     = 9.9769826e-06

* set by the control section: the bias currents against tt
.param bias_ratio  = 1

* ToT of the analytic shaper in ns, from ./pecshaper analytic -peaking 25n
* -threshold 0.05 -amplitudes 0.1,0.15,0.2,0.3,0.4,0.5,0.7,0.85,1.0,
* amplitude in hundredths of full scale
.param tot_ref_010 = 38.469145
.param tot_ref_015 = 48.213549
.param tot_ref_020 = 53.976044
.param tot_ref_030 = 61.050137
.param tot_ref_040 = 65.511346
.param tot_ref_050 = 68.714538
.param tot_ref_070 = 73.181287
.param tot_ref_085 = 75.581778
.param tot_ref_100 = 77.500159

.csparam plate_tt     = {plate_tt}
.csparam segment_tt   = {segment_tt}
.csparam iref_tt      = {iref_tt}
.csparam segment      = {segment}
.csparam vref_level   = {vref}
.csparam rf_segment   = {rf_segment}
.csparam rf_count     = {rf_count}
.csparam r1_segment   = {r1_segment}
.csparam r2_segment   = {r2_segment}
.csparam r_count      = {r_count}
.csparam tot_ref_010  = {tot_ref_010}
.csparam tot_ref_015  = {tot_ref_015}
.csparam tot_ref_020  = {tot_ref_020}
.csparam tot_ref_030  = {tot_ref_030}
.csparam tot_ref_040  = {tot_ref_040}
.csparam tot_ref_050  = {tot_ref_050}
.csparam tot_ref_070  = {tot_ref_070}
.csparam tot_ref_085  = {tot_ref_085}
.csparam tot_ref_100  = {tot_ref_100}

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------

xcsa     in    cout  ibias hold vcasn vcasp vdd vss csa
xshaper  cout  out   vref  iamp iblh  hold  vdd vss shaper

vvdd     vdd   0     {vdd}
vvss     vss   0     0

* bias currents, following the reference
icsa     ibias 0     {bias_ratio * csa_ibias}
iamp     vdd   iamp  {bias_ratio * amp_ibias}
iblh     iblh  0     {bias_ratio * blh_current}

* filtered references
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

* Trim of the pole resistors: one bench resistor beside Rf, R1 and R2,
* open until the control section sets it. The extracted shaper names m and
* ap but not the joints of its chains.
rtrim_f  in            cout          1e15
rtrim_1  cout          xshaper.m     1e15
rtrim_2  xshaper.m     xshaper.ap    1e15

* detector, load and charge, centroid at 5.75 ns
cdet     in    0     10p
cload    out   0     1p
iq       0     in    pulse(0 1m 5n 0.5n 0.5n 0.5n 1)

* ---------------------------------------------------------------------------
* Test plate and segments
* ---------------------------------------------------------------------------

* Two lengths give the segment's head resistance, which the sheet does not
* scale.
*
* The test pair stands for the replica, a large array of the same segment
* and plate, so the trim follows the corner and not the pair's own
* mismatch. The kit's mult divides an element's mismatch by its square
* root and leaves its value: the segment mismatches as a 50 by 50 array
* (0.051 % sigma against 2.56 % alone) and the plate as 4 by 4 plates
* (0.010 % against 0.041 %).
vtest_a  test_a 0    10m
xrtest_a test_a 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={segment} mult={segment_mult} m=1
rtrim_t  test_a 0    1e15
vtest_b  test_b 0    10m
xrtest_b test_b 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={2 * segment} mult={segment_mult} m=1
vtest_c  test_c 0    1
xctest   test_c 0    sky130_fd_pr__cap_mim_m3_1 W={plate} L={plate} MF=1 mult={plate_mult} m=1

* ---------------------------------------------------------------------------
* Vgs over R reference (bench/reference_corners.sp), on its own supply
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

vvddr   r_vdd  0 {vdd}
vprobe  r_out  0 1.0

* Starting levels of the operating point, at the rest and at the
* reference's working state. Without the reference's levels ngspice falls
* back to gmin stepping, in which the xhigh_po body overflows at tt.
.nodeset v(in)=0.82 v(cout)=1.4 v(out)=1.4 v(hold)=1.1 v(xshaper.m)=1.4 v(xshaper.ap)=1.4
.nodeset v(r_vgs)=0.862 v(r_a)=1.96 v(r_pd)=2.056 v(r_pc)=1.625 v(r_st)=0.0147
.nodeset v(r_p1)=2.848 v(r_p2)=2.847 v(r_p3)=2.843 v(r_u1)=2.94 v(r_u2)=2.469

* gmin stepping stays on, because the holder's node carries about 1 nA.
* Source stepping fails there, and the transient fallback stops with the
* holder still slewing.
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18

.control
set num_threads = 1

* ---------------------------------------------------------------------------
* Corner against tt
* ---------------------------------------------------------------------------

op
set run = $curplot
setplot const
let test_resistance = {$run}.test_a / -{$run}.vtest_a#branch
let long_resistance = {$run}.test_b / -{$run}.vtest_b#branch
let plate_capacitance = @c.xctest.c1[capacitance]
let cap_ratio = plate_capacitance / plate_tt
let bias_ratio = {$run}.vprobe#branch / iref_tt
destroy $run

* The trim brings R C of the test pair back to its tt value, so a segment
* must become trim_scale times its value at this corner. Two lengths give
* the segment's head, so each pole resistor's segment is worked out at its
* own length (leff = L - 0.0592 um in the kit's xhigh_po).
let body_per_length = (long_resistance - test_resistance) / segment
let head = test_resistance - body_per_length * (segment - 0.0592)
let trim_scale = segment_tt / cap_ratio / test_resistance
let rf_resistance = (head + body_per_length * (rf_segment - 0.0592)) / rf_count
let r1_resistance = (head + body_per_length * (r1_segment - 0.0592)) * r_count
let r2_resistance = (head + body_per_length * (r2_segment - 0.0592)) * r_count

* This stands in for the calibration of the pole resistors, which does not
* exist yet: a bench resistor beside each of them sets the value that the
* trim would reach (negative where the trim raises it). A2's own Rz and Rb
* keep the corner's value, as under the trim. The kit writes its xhigh_po
* sheet with a GAUSS term, so alterparam cannot move the sheet itself.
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

* the test segment with its own trim resistor, as the circuit now holds it
op
set run = $curplot
setplot const
let trimmed = {$run}.test_a / -{$run}.vtest_a#branch
let trim_rc = trimmed * plate_capacitance / (segment_tt * plate_tt)
destroy $run

* ---------------------------------------------------------------------------
* Pulses
* ---------------------------------------------------------------------------

* Every pulse is read against a run without charge, interpolated onto the
* pulse's own time points. At reltol 1e-5 the rest drifts by a few uV within
* the window (6 uV at tt and 0 C), which moved the 46 uV threshold of the
* small-signal pulse by 0.9 ns. Both runs start from the same operating
* point and drift alike, so the drift cancels.
save v(out)
alter @iq[pulse] = [ 0 0 5n 0.5n 0.5n 0.5n 1 ]
tran 20p 400n 0 50p
set quiet = $curplot
let index = vector(length(time))
let start = v(out)[vecmax(index * (time lt 5n))]
let drift = vecmax(abs(v(out) - start))
setplot const
let quiet_drift_uv = 1e6 * {$quiet}.drift

* The 1 pC pulse runs first, because its peak sets every threshold. The
* charge is in hundredths of 1 pC, 001 being the small-signal pulse.
let extra_crossings = 0
let reverse_ratio = 0
foreach hundredths 100 010 015 020 030 040 050 070 085 001
  setplot const
  let current = $hundredths * 10u
  alter @iq[pulse] = [ 0 $&current 5n 0.5n 0.5n 0.5n 1 ]
  tran 20p 400n 0 50p
  set run = $curplot

  * deviation from the run without charge, in the pulse's sense
  let index = vector(length(time))
  let base = v(out)[vecmax(index * (time lt 5n))]
  let deviation = interpolate({$quiet}.v(out)) - v(out)

  * A pulse read in the wrong sense shows its real lobe below zero.
  let reverse = -vecmin(deviation) / vecmax(deviation)

  * crest: the largest sample, refined by a parabola through its neighbours
  let largest = vecmax(deviation)
  let top = vecmin(index + (deviation lt largest) * 1e9)
  let t0 = time[top - 1]
  let t1 = time[top]
  let t2 = time[top + 1]
  let y0 = deviation[top - 1]
  let y1 = deviation[top]
  let y2 = deviation[top + 1]
  let d1 = (y1 - y0) / (t1 - t0)
  let d2 = (y2 - y1) / (t2 - t1)
  let curvature = (d2 - d1) / ((t2 - t0) / 2)
  let crest_time = t1
  let crest_value = y1
  if curvature lt 0
    let crest_time = (t0 + t1) / 2 - d1 / curvature
    let crest_value = y1 + 0.5 * curvature * (crest_time - t1)^2 + (d1 + d2) / 2 * (crest_time - t1)
    if crest_time lt t0
      let crest_time = t0
    end
    if crest_time gt t2
      let crest_time = t2
    end
    if crest_value lt y1
      let crest_value = y1
    end
  end

  * threshold at 0.05 of the 1 pC peak, or of its own peak for 001
  setplot const
  if $hundredths eq 100
    let full_scale_v = {$run}.crest_value
    let peaking_ns = ({$run}.crest_time - 5.75n) * 1e9
    let rest_v = {$run}.base
  end
  let level = 0.05 * full_scale_v
  if $hundredths eq 1
    let level = 0.05 * {$run}.crest_value
  end
  setplot $run
  let level = const.level

  * edges, interpolated between the samples around each crossing
  let above = deviation ge level
  let rise = vecmin(index + (1 - above) * 1e9)
  let fall = vecmin(index + above * 1e9 + (index le rise) * 1e9)
  let rise_time = time[rise - 1] + (level - deviation[rise - 1]) * (time[rise] - time[rise - 1]) / (deviation[rise] - deviation[rise - 1])
  let fall_time = time[fall - 1] + (level - deviation[fall - 1]) * (time[fall] - time[fall - 1]) / (deviation[fall] - deviation[fall - 1])
  let last = length(above) - 1
  let changes = abs(above[1,$&last] - above[0,$&last - 1])
  let crossings = above[0] + floor(mean(changes) * length(changes) + 0.5)
  let reverse_max = (reverse + const.reverse_ratio + abs(reverse - const.reverse_ratio)) / 2

  setplot const
  let extra_crossings = extra_crossings + {$run}.crossings - 2
  let reverse_ratio = {$run}.reverse_max
  let tot_ns_$hundredths = ({$run}.fall_time - {$run}.rise_time) * 1e9
  destroy $run
end
destroy $quiet

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

setplot const
let tot_error_ns = 0
let tot_error_amplitude = 0
foreach hundredths 010 015 020 030 040 050 070 085 100
  let tot_error_ns_$hundredths = tot_ns_$hundredths - tot_ref_$hundredths
  if abs(tot_error_ns_$hundredths) gt abs(tot_error_ns)
    let tot_error_ns = tot_error_ns_$hundredths
    let tot_error_amplitude = $hundredths / 100
  end
end
let amplitude_term_ns = tot_ns_100 - tot_ns_001
let rest_offset_mv = 1000 * (rest_v - vref_level)

print trim_scale cap_ratio bias_ratio trim_rc rest_v rest_offset_mv
print peaking_ns full_scale_v
print tot_ns_010 tot_ns_015 tot_ns_020 tot_ns_030 tot_ns_040 tot_ns_050 tot_ns_070 tot_ns_085 tot_ns_100
print tot_error_ns_010 tot_error_ns_015 tot_error_ns_020 tot_error_ns_030 tot_error_ns_040
print tot_error_ns_050 tot_error_ns_070 tot_error_ns_085 tot_error_ns_100
print tot_error_ns tot_error_amplitude tot_ns_001 amplitude_term_ns extra_crossings reverse_ratio
print quiet_drift_uv
.endc
