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
.param vref        = 1.95

* test plate and test segment, and the segments of Rf, R1 and R2
.param plate       = 11.45
.param segment     = 4.76
.param rf_segment  = 9.92
.param rf_count    = 4
.param r1_segment  = 6.66
.param r2_segment  = 2.85
.param r_count     = 4

* The same plate and segment, and the probe currents of the bias laws, at
* tt, from this bench at tt. cap_ratio and the bias ratios are taken
* against them.
.param plate_tt    = 2.6912e-13
.param segment_tt  = 15012.998654
.param vt_tt       = 9.97698263e-06
.param cw_tt       = 1.04853296e-05

* set by the control section: each bias current against tt, following its
* law (CSA on vt, A2 and holder on cw)
.param csa_ratio    = 1
.param amp_ratio    = 1
.param holder_ratio = 1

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
.csparam vt_tt        = {vt_tt}
.csparam cw_tt        = {cw_tt}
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

* bias currents, each following its law
icsa     ibias 0     {csa_ratio * csa_ibias}
iamp     vdd   iamp  {amp_ratio * amp_ibias}
iblh     iblh  0     {holder_ratio * blh_current}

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
vtest_a  test_a 0    10m
xrtest_a test_a 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={segment} mult=1 m=1
rtrim_t  test_a 0    1e15
vtest_b  test_b 0    10m
xrtest_b test_b 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={2 * segment} mult=1 m=1
vtest_c  test_c 0    1
xctest   test_c 0    sky130_fd_pr__cap_mim_m3_1 W={plate} L={plate} MF=1 m=1

* ---------------------------------------------------------------------------
* Bias laws (bench/bias_laws.sp), on their own supplies
* ---------------------------------------------------------------------------

* These stand in for the bias cell, which comes later. The CSA follows Vgs
* over a resistor under the calibration code (vt), A2 and the holder a
* constant-gm core in weak inversion on such a resistor (cw). The control
* section trims both resistors and scales each bench source by its law's
* probe current against tt.

vvt      vt_vdd 0  {vdd}
vcw      cw_vdd 0  {vdd}

* Vgs over the trimmed resistor, the Vgs of Xvtgs held across it by Xvtreg
Xvtgs    vt_a vt_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtreg   vt_pd vt_a vt_vgs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvtsense vt_vgs vt_rtop 0
Xvtref   vt_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L=27.4 mult=1 m=1
rvttrim  vt_rtop vss 1e15

* PMOS mirror, low-voltage cascode
Xvtmir   vt_p1 vt_pd vt_vdd vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmirc  vt_pd vt_pc vt_p1 vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtfeed  vt_p2 vt_pd vt_vdd vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtfeedc vt_a vt_pc vt_p2 vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias
Xvtbn    vt_pc vt_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtbp    vt_pc vt_pc vt_vdd vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start-up
Xvtup1   vt_u1 vss vt_vdd vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtup2   vt_u2 vss vt_u1 vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtup3   vt_st vss vt_u2 vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtsense vt_st vt_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtkick  vt_pd vt_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtkickc vt_pc vt_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* probe at 1 V
Xvtout   vt_p3 vt_pd vt_vdd vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtoutc  vt_out vt_pc vt_p3 vt_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvtprobe vt_out 0 1.0

* constant-gm core, K = 8, m1 and m2 in weak inversion
Xcwc1    cw_a cw_ncas cw_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwm1    cw_n1 cw_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwc2    cw_pd cw_ncas cw_n2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwm2    cw_n2 cw_a cw_rs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcwsense cw_rs cw_rtop 0
Xcwref   cw_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L=2.4 mult=1 m=1
rcwtrim  cw_rtop vss 1e15

* cascode gate of the NMOS pair
Xcwnl    cw_ncas cw_pd cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwnb    cw_ncas cw_ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* PMOS mirror, low-voltage cascode
Xcwmir   cw_p1 cw_pd cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmirc  cw_pd cw_pc cw_p1 cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwfeed  cw_p2 cw_pd cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwfeedc cw_a cw_pc cw_p2 cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias
Xcwbn    cw_pc cw_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwbp    cw_pc cw_pc cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start-up
Xcwup1   cw_u1 vss cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwup2   cw_u2 vss cw_u1 cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwup3   cw_st vss cw_u2 cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwsense cw_st cw_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwkick  cw_pd cw_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwkickc cw_pc cw_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* probe at 1 V
Xcwout   cw_p3 cw_pd cw_vdd cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwoutc  cw_out cw_pc cw_p3 cw_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcwprobe cw_out 0 1.0

* Starting levels of the operating point, at the rest and at the bias
* laws' working state. Without the laws' levels ngspice falls back to gmin
* stepping, in which the xhigh_po body overflows at tt.
.nodeset v(in)=0.84 v(cout)=1.95 v(out)=1.95 v(hold)=1.16 v(xshaper.m)=1.95 v(xshaper.ap)=1.95
.nodeset v(vt_vgs)=0.862 v(vt_a)=1.96 v(vt_pd)=2.056 v(vt_pc)=1.625 v(vt_st)=0.0147
.nodeset v(vt_p1)=2.853 v(vt_p2)=2.853 v(vt_p3)=2.849 v(vt_u1)=2.94 v(vt_u2)=2.469
.nodeset v(cw_a)=0.814 v(cw_n1)=0.226 v(cw_n2)=0.309 v(cw_rs)=0.0792 v(cw_ncas)=1.134
.nodeset v(cw_pd)=2.05 v(cw_pc)=1.57 v(cw_st)=0.0027 v(cw_p1)=2.813 v(cw_p2)=2.807
.nodeset v(cw_p3)=2.808 v(cw_u1)=2.94 v(cw_u2)=2.469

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
let vt_resistance = {$run}.vt_rtop / {$run}.vvtsense#branch
let cw_resistance = {$run}.cw_rtop / {$run}.vcwsense#branch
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

* The law resistors take the same trim_scale as the pole resistors, in two
* passes because the xhigh_po body depends on its voltage. The bias
* sources then follow the laws' probes.
let beside_vt = 1e15
let beside_cw = 1e15
foreach pass 1 2
  setplot const
  if abs(trim_scale - 1) gt 1e-9
    let beside_vt = vt_resistance * trim_scale / (1 - trim_scale)
    let beside_cw = cw_resistance * trim_scale / (1 - trim_scale)
  end
  alter rvttrim = $&beside_vt
  alter rcwtrim = $&beside_cw
  op
  set run = $curplot
  setplot const
  let vt_resistance = {$run}.vt_rtop / ({$run}.vvtsense#branch - {$run}.vt_rtop / beside_vt)
  let cw_resistance = {$run}.cw_rtop / ({$run}.vcwsense#branch - {$run}.cw_rtop / beside_cw)
  let csa_ratio = {$run}.vvtprobe#branch / vt_tt
  let amp_ratio = {$run}.vcwprobe#branch / cw_tt
  destroy $run
end
let holder_ratio = amp_ratio
print csa_ratio amp_ratio holder_ratio
alterparam csa_ratio = $&csa_ratio
alterparam amp_ratio = $&amp_ratio
alterparam holder_ratio = $&holder_ratio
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

* The 1 pC pulse runs first, because its peak sets every threshold. The
* charge is in hundredths of 1 pC, 001 being the small-signal pulse.
save v(out)
let extra_crossings = 0
let reverse_ratio = 0
foreach hundredths 100 010 015 020 030 040 050 070 085 001
  setplot const
  let current = $hundredths * 10u
  alter @iq[pulse] = [ 0 $&current 5n 0.5n 0.5n 0.5n 1 ]
  tran 20p 400n 0 50p
  set run = $curplot

  * deviation from the last sample before the charge, in the pulse's sense
  let index = vector(length(time))
  let base = v(out)[vecmax(index * (time lt 5n))]
  let deviation = base - v(out)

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

print trim_scale cap_ratio trim_rc rest_v rest_offset_mv
print peaking_ns full_scale_v
print tot_ns_010 tot_ns_015 tot_ns_020 tot_ns_030 tot_ns_040 tot_ns_050 tot_ns_070 tot_ns_085 tot_ns_100
print tot_error_ns_010 tot_error_ns_015 tot_error_ns_020 tot_error_ns_030 tot_error_ns_040
print tot_error_ns_050 tot_error_ns_070 tot_error_ns_085 tot_error_ns_100
print tot_error_ns tot_error_amplitude tot_ns_001 amplitude_term_ns extra_crossings reverse_ratio
.endc
