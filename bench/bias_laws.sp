* bias laws on the trimmed resistor
* ---------------------------------------------------------------------------
* bias_laws.sp   bias law stand-ins against their tt values
* ---------------------------------------------------------------------------

* corner.spice and .spiceinit are read from the folder ngspice runs in. The
* first holds the kit models of the point, .temp and the parameter vdd, the
* second the kit's start-up settings (ngbehavior=hsa).
.include corner.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* law resistors, xhigh_po 0.69 um wide
.param vr_length  = 27.4
.param vt_length  = 27.4
.param cw_length  = 2.4
.param cs_length  = 8

* test plate and test segment of the chain bench, and A2's Cc
.param plate      = 11.45
.param segment    = 4.76
.param cc_side    = 12.92

* the same elements and each law at tt, 3.3 V and 27 C, from this bench
* there; every ratio is taken against them
.param plate_tt   = 2.6912e-13
.param segment_tt = 15012.998654
.param cc_tt      = 3.416498e-13
.param vr_tt      = 9.97698263e-06
.param vr_r_tt    = 86424.178
.param vr_pair_tt = 0.000375193648
.param vr_min_tt  = 0.00497331854
.param vt_tt      = 9.97698263e-06
.param vt_r_tt    = 86424.178
.param vt_pair_tt = 0.000375193648
.param vt_min_tt  = 0.00497331854
.param cw_tt      = 1.04853296e-05
.param cw_r_tt    = 7567.7809
.param cw_pair_tt = 0.00039023856
.param cw_min_tt  = 0.00519160628
.param cs_tt      = 9.77197314e-06
.param cs_r_tt    = 25232.0707
.param cs_pair_tt = 0.000369036076
.param cs_min_tt  = 0.0048844084

.csparam plate_tt    = {plate_tt}
.csparam segment_tt  = {segment_tt}
.csparam cc_tt       = {cc_tt}
.csparam vr_tt       = {vr_tt}
.csparam vr_r_tt     = {vr_r_tt}
.csparam vr_pair_tt  = {vr_pair_tt}
.csparam vr_min_tt   = {vr_min_tt}
.csparam vt_tt       = {vt_tt}
.csparam vt_r_tt     = {vt_r_tt}
.csparam vt_pair_tt  = {vt_pair_tt}
.csparam vt_min_tt   = {vt_min_tt}
.csparam cw_tt       = {cw_tt}
.csparam cw_r_tt     = {cw_r_tt}
.csparam cw_pair_tt  = {cw_pair_tt}
.csparam cw_min_tt   = {cw_min_tt}
.csparam cs_tt       = {cs_tt}
.csparam cs_r_tt     = {cs_r_tt}
.csparam cs_pair_tt  = {cs_pair_tt}
.csparam cs_min_tt   = {cs_min_tt}

* ---------------------------------------------------------------------------
* Supplies, test plate and segment
* ---------------------------------------------------------------------------

* Each core has its own supply, so its current is read apart from the legs.
* The legs end in diodes of the A2 input device (amp.pair) and the CSA input
* device (csa.in), at the cells' own currents at tt.

vvss     vss    0  0
vvr      vr_vdd 0  {vdd}
vvt      vt_vdd 0  {vdd}
vcw      cw_vdd 0  {vdd}
vcs      cs_vdd 0  {vdd}
vlegs    legs   0  {vdd}

vtest_a  test_a 0    10m
xrtest_a test_a 0 0  sky130_fd_pr__res_xhigh_po_0p69 L={segment} mult=1 m=1
vtest_c  test_c 0    1
xctest   test_c 0    sky130_fd_pr__cap_mim_m3_1 W={plate} L={plate} MF=1 m=1
vcc      cc_top 0    1
xcc      cc_top 0    sky130_fd_pr__cap_mim_m3_1 W={cc_side} L={cc_side} MF=1 m=1

* ---------------------------------------------------------------------------
* Vgs over R, untrimmed (bench/reference_corners.sp)
* ---------------------------------------------------------------------------

* Mreg holds the Vgs of Mgs across the resistor.
Xvrgs    vr_a vr_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrreg   vr_pd vr_a vr_vgs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvrsense vr_vgs vr_rtop 0
Xvrref   vr_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L={vr_length} mult=1 m=1

* PMOS mirror, low-voltage cascode
Xvrmir   vr_p1 vr_pd vr_vdd vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmirc  vr_pd vr_pc vr_p1 vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrfeed  vr_p2 vr_pd vr_vdd vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrfeedc vr_a vr_pc vr_p2 vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias
Xvrbn    vr_pc vr_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrbp    vr_pc vr_pc vr_vdd vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start-up
Xvrup1   vr_u1 vss vr_vdd vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrup2   vr_u2 vss vr_u1 vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrup3   vr_st vss vr_u2 vr_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrsense vr_st vr_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrkick  vr_pd vr_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrkickc vr_pc vr_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output legs: probe, A2 input device at 2.5 times, CSA input device at 30
Xvrout   vr_p3 vr_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvroutc  vr_out vr_pc vr_p3 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvrprobe vr_out 0 1.0
Xvrpl    vr_p4 vr_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrplc   vr_pair vr_pc vr_p4 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrpair  vr_pair vr_pair vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmla   vr_p5 vr_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmlb   vr_p5 vr_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmlca  vr_min vr_pc vr_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmlcb  vr_min vr_pc vr_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvrmin   vr_min vr_min vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=320 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Vgs over the trimmed resistor
* ---------------------------------------------------------------------------

Xvtgs    vt_a vt_vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtreg   vt_pd vt_a vt_vgs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvtsense vt_vgs vt_rtop 0
Xvtref   vt_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L={vt_length} mult=1 m=1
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

* output legs: probe, A2 input device at 2.5 times, CSA input device at 30
Xvtout   vt_p3 vt_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtoutc  vt_out vt_pc vt_p3 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvtprobe vt_out 0 1.0
Xvtpl    vt_p4 vt_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtplc   vt_pair vt_pc vt_p4 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtpair  vt_pair vt_pair vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmla   vt_p5 vt_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmlb   vt_p5 vt_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmlca  vt_min vt_pc vt_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmlcb  vt_min vt_pc vt_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvtmin   vt_min vt_min vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=320 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Constant-gm core in weak inversion, K = 8, on the trimmed resistor
* ---------------------------------------------------------------------------

* The bodies of m1 and m2 sit at VSS, as in a plain substrate layout, so the
* source of m2 acts through the body factor and not the gate's slope factor.
* I R is then Ut ln K times their ratio (about 1.47 here), not n Ut ln K,
* and I still follows T / R.
Xcwc1    cw_a cw_ncas cw_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwm1    cw_n1 cw_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwc2    cw_pd cw_ncas cw_n2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwm2    cw_n2 cw_a cw_rs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcwsense cw_rs cw_rtop 0
Xcwref   cw_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L={cw_length} mult=1 m=1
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

* output legs: probe, A2 input device at 2.5 times, CSA input device at 30
Xcwout   cw_p3 cw_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwoutc  cw_out cw_pc cw_p3 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcwprobe cw_out 0 1.0
Xcwpl    cw_p4 cw_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwplc   cw_pair cw_pc cw_p4 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwpair  cw_pair cw_pair vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmla   cw_p5 cw_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmlb   cw_p5 cw_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmlca  cw_min cw_pc cw_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmlcb  cw_min cw_pc cw_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcwmin   cw_min cw_min vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=320 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Constant-gm core in strong inversion, K = 4, on the trimmed resistor
* ---------------------------------------------------------------------------

Xcsc1    cs_a cs_ncas cs_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsm1    cs_n1 cs_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsc2    cs_pd cs_ncas cs_n2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsm2    cs_n2 cs_a cs_rs vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcssense cs_rs cs_rtop 0
Xcsref   cs_rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L={cs_length} mult=1 m=1
rcstrim  cs_rtop vss 1e15

* cascode gate of the NMOS pair
Xcsnl    cs_ncas cs_pd cs_vdd cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsnb    cs_ncas cs_ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* PMOS mirror, low-voltage cascode
Xcsmir   cs_p1 cs_pd cs_vdd cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmirc  cs_pd cs_pc cs_p1 cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsfeed  cs_p2 cs_pd cs_vdd cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsfeedc cs_a cs_pc cs_p2 cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias
Xcsbn    cs_pc cs_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsbp    cs_pc cs_pc cs_vdd cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start-up
Xcsup1   cs_u1 vss cs_vdd cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsup2   cs_u2 vss cs_u1 cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsup3   cs_st vss cs_u2 cs_vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcssense cs_st cs_a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcskick  cs_pd cs_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcskickc cs_pc cs_st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output legs: probe, A2 input device at 2.5 times, CSA input device at 30
Xcsout   cs_p3 cs_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsoutc  cs_out cs_pc cs_p3 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vcsprobe cs_out 0 1.0
Xcspl    cs_p4 cs_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsplc   cs_pair cs_pc cs_p4 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcspair  cs_pair cs_pair vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmla   cs_p5 cs_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmlb   cs_p5 cs_pd legs legs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmlca  cs_min cs_pc cs_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmlcb  cs_min cs_pc cs_p5 legs sky130_fd_pr__pfet_g5v0d10v5 L=1 W=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcsmin   cs_min cs_min vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=320 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads = 1
set numdgt = 10

* ---------------------------------------------------------------------------
* Trim
* ---------------------------------------------------------------------------

op
set run = $curplot
setplot const
let test_resistance = {$run}.test_a / -{$run}.vtest_a#branch
let plate_capacitance = @c.xctest.c1[capacitance]
let cap_ratio = plate_capacitance / plate_tt
let cc_ratio = @c.xcc.c1[capacitance] / cc_tt
let trim_scale = segment_tt / cap_ratio / test_resistance
let vt_resistance = {$run}.vt_rtop / {$run}.vvtsense#branch
let cw_resistance = {$run}.cw_rtop / {$run}.vcwsense#branch
let cs_resistance = {$run}.cs_rtop / {$run}.vcssense#branch
destroy $run

* The calibration code scales every trimmed resistor by trim_scale, the
* factor that brings R C of the test pair back to tt. A bench resistor
* beside each law resistor does it (negative where the trim raises it).
* The xhigh_po body depends on its voltage, so the second pass takes the
* resistor at the voltage of the first.
let beside_vt = 1e15
let beside_cw = 1e15
let beside_cs = 1e15
foreach pass 1 2
  setplot const
  if abs(trim_scale - 1) gt 1e-9
    let beside_vt = vt_resistance * trim_scale / (1 - trim_scale)
    let beside_cw = cw_resistance * trim_scale / (1 - trim_scale)
    let beside_cs = cs_resistance * trim_scale / (1 - trim_scale)
  end
  alter rvttrim = $&beside_vt
  alter rcwtrim = $&beside_cw
  alter rcstrim = $&beside_cs
  op
  set run = $curplot
  setplot const
  let vt_resistance = {$run}.vt_rtop / ({$run}.vvtsense#branch - {$run}.vt_rtop / beside_vt)
  let cw_resistance = {$run}.cw_rtop / ({$run}.vcwsense#branch - {$run}.cw_rtop / beside_cw)
  let cs_resistance = {$run}.cs_rtop / ({$run}.vcssense#branch - {$run}.cs_rtop / beside_cs)
  if $pass eq 1
    destroy $run
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* Each law: output current, its ratio to tt, the core's own supply
* current, the gm of an A2 input device and of the CSA input device on
* its legs against tt, R C of its resistor against tt, and the current
* that the start-up still injects, against the output.
let vr_ua = 1e6 * {$run}.vvrprobe#branch
let vr_ratio = {$run}.vvrprobe#branch / vr_tt
let vr_core_ua = -1e6 * {$run}.vvr#branch
let vr_pair_ratio = @m.xvrpair.msky130_fd_pr__nfet_g5v0d10v5[gm] / vr_pair_tt
let vr_min_ratio = @m.xvrmin.msky130_fd_pr__nfet_g5v0d10v5[gm] / vr_min_tt
let vr_min_vgs = {$run}.vr_min
let vr_r = {$run}.vr_rtop / {$run}.vvrsense#branch
let vr_rc = vr_r * plate_capacitance / (vr_r_tt * plate_tt)
let vr_fu_ratio = vr_pair_ratio / cc_ratio
let vr_kick = (@m.xvrkick.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvrkickc.msky130_fd_pr__nfet_g5v0d10v5[id]) / {$run}.vvrprobe#branch

let vt_ua = 1e6 * {$run}.vvtprobe#branch
let vt_ratio = {$run}.vvtprobe#branch / vt_tt
let vt_core_ua = -1e6 * {$run}.vvt#branch
let vt_pair_ratio = @m.xvtpair.msky130_fd_pr__nfet_g5v0d10v5[gm] / vt_pair_tt
let vt_min_ratio = @m.xvtmin.msky130_fd_pr__nfet_g5v0d10v5[gm] / vt_min_tt
let vt_min_vgs = {$run}.vt_min
let vt_r = {$run}.vt_rtop / {$run}.vvtsense#branch
let vt_rc = vt_r * plate_capacitance / (vt_r_tt * plate_tt)
let vt_fu_ratio = vt_pair_ratio / cc_ratio
let vt_kick = (@m.xvtkick.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvtkickc.msky130_fd_pr__nfet_g5v0d10v5[id]) / {$run}.vvtprobe#branch

let cw_ua = 1e6 * {$run}.vcwprobe#branch
let cw_ratio = {$run}.vcwprobe#branch / cw_tt
let cw_core_ua = -1e6 * {$run}.vcw#branch
let cw_pair_ratio = @m.xcwpair.msky130_fd_pr__nfet_g5v0d10v5[gm] / cw_pair_tt
let cw_min_ratio = @m.xcwmin.msky130_fd_pr__nfet_g5v0d10v5[gm] / cw_min_tt
let cw_min_vgs = {$run}.cw_min
let cw_r = {$run}.cw_rtop / {$run}.vcwsense#branch
let cw_rc = cw_r * plate_capacitance / (cw_r_tt * plate_tt)
let cw_fu_ratio = cw_pair_ratio / cc_ratio
let cw_kick = (@m.xcwkick.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xcwkickc.msky130_fd_pr__nfet_g5v0d10v5[id]) / {$run}.vcwprobe#branch

let cs_ua = 1e6 * {$run}.vcsprobe#branch
let cs_ratio = {$run}.vcsprobe#branch / cs_tt
let cs_core_ua = -1e6 * {$run}.vcs#branch
let cs_pair_ratio = @m.xcspair.msky130_fd_pr__nfet_g5v0d10v5[gm] / cs_pair_tt
let cs_min_ratio = @m.xcsmin.msky130_fd_pr__nfet_g5v0d10v5[gm] / cs_min_tt
let cs_min_vgs = {$run}.cs_min
let cs_r = {$run}.cs_rtop / {$run}.vcssense#branch
let cs_rc = cs_r * plate_capacitance / (cs_r_tt * plate_tt)
let cs_fu_ratio = cs_pair_ratio / cc_ratio
let cs_kick = (@m.xcskick.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xcskickc.msky130_fd_pr__nfet_g5v0d10v5[id]) / {$run}.vcsprobe#branch

* constant-gm invariant: gm of the unit device times the resistor
let cw_gm_r = @m.xcwm1.msky130_fd_pr__nfet_g5v0d10v5[gm] * cw_r
let cs_gm_r = @m.xcsm1.msky130_fd_pr__nfet_g5v0d10v5[gm] * cs_r

* saturation margin of every device that must be saturated, start-up and
* diodes aside
let low = 10
foreach device xvrgs xvrreg xvrbn
  let margin = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
foreach device xvrmir xvrmirc xvrfeed xvrfeedc xvrout xvroutc xvrpl xvrplc xvrmla xvrmlca
  let margin = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
let vr_margin = low
let low = 10
foreach device xvtgs xvtreg xvtbn
  let margin = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
foreach device xvtmir xvtmirc xvtfeed xvtfeedc xvtout xvtoutc xvtpl xvtplc xvtmla xvtmlca
  let margin = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
let vt_margin = low
let low = 10
foreach device xcwc1 xcwm1 xcwc2 xcwm2 xcwbn
  let margin = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
foreach device xcwmir xcwmirc xcwfeed xcwfeedc xcwnl xcwout xcwoutc xcwpl xcwplc xcwmla xcwmlca
  let margin = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
let cw_margin = low
let low = 10
foreach device xcsc1 xcsm1 xcsc2 xcsm2 xcsbn
  let margin = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
foreach device xcsmir xcsmirc xcsfeed xcsfeedc xcsnl xcsout xcsoutc xcspl xcsplc xcsmla xcsmlca
  let margin = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let low = (low + margin - abs(low - margin)) / 2
end
let cs_margin = low

print trim_scale cap_ratio cc_ratio
print vr_ua vr_ratio vr_core_ua vr_pair_ratio vr_fu_ratio vr_min_ratio vr_min_vgs vr_r vr_rc vr_margin vr_kick
print vt_ua vt_ratio vt_core_ua vt_pair_ratio vt_fu_ratio vt_min_ratio vt_min_vgs vt_r vt_rc vt_margin vt_kick
print cw_ua cw_ratio cw_core_ua cw_pair_ratio cw_fu_ratio cw_min_ratio cw_min_vgs cw_r cw_rc cw_margin cw_kick
print cs_ua cs_ratio cs_core_ua cs_pair_ratio cs_fu_ratio cs_min_ratio cs_min_vgs cs_r cs_rc cs_margin cs_kick
print cw_gm_r cs_gm_r

* absolute values at this point, for the tt parameters
let plate_abs = plate_capacitance
let segment_abs = test_resistance
let cc_abs = @c.xcc.c1[capacitance]
let vr_pair_abs = @m.xvrpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vr_min_abs = @m.xvrmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vt_pair_abs = @m.xvtpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vt_min_abs = @m.xvtmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cw_pair_abs = @m.xcwpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cw_min_abs = @m.xcwmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cs_pair_abs = @m.xcspair.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cs_min_abs = @m.xcsmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
print plate_abs segment_abs cc_abs vr_pair_abs vr_min_abs vt_pair_abs vt_min_abs cw_pair_abs cw_min_abs cs_pair_abs cs_min_abs
.endc

.end
