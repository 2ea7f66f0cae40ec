* Vgs over R current reference on xhigh_po
* ---------------------------------------------------------------------------
* reference_corners.sp   Vgs over R reference at one corner point
* ---------------------------------------------------------------------------

* corner.spice is read from the folder ngspice runs in. It holds the kit
* models of the point, .temp and the parameter vdd.
.include corner.spice

.param vload   = 1.0
.param rlength = 27.4
.param vlone   = 0.86

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

XMgs a vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMreg pd a vgs vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vsense vgs rtop 0
XRref rtop vss vss sky130_fd_pr__res_xhigh_po_0p69 L={rlength} mult=1 m=1

* ---------------------------------------------------------------------------
* PMOS mirror, low-voltage cascode
* ---------------------------------------------------------------------------

XMmir p1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMmirc pd pc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfeed p2 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfeedc a pc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMout p3 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMoutc out pc p3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias
XMbn pc vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMbp pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* While vgs is low, st is pulled up and the kick devices pull the mirror
* and cascode gates down. The three long pull-ups hold the standing
* current to 2 uA or less.
XMup1 u1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMup2 u2 vss u1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMup3 st vss u2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsense st vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMkick pd st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMkickc pc st vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Bench
* ---------------------------------------------------------------------------

* The output is held at vload, about the level of an NMOS diode. Supply
* and load ramp together from zero, so the transient starts with every
* node discharged and no junction is forward biased.
Vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vvss vss 0 0
Vprobe out 0 dc {vload} pwl(0 0 10u {vload})

* lone resistor of the same geometry near the operating voltage
Vlone lone 0 {vlone}
XRlone lone 0 0 sky130_fd_pr__res_xhigh_po_0p69 L={rlength} mult=1 m=1

.control
set num_threads = 1

op
let iout = i(vprobe)
let iref = i(vsense)
let vref = v(vgs)
let idd = -i(vvdd)
let rlone = -v(lone) / i(vlone)

* saturation margins of the mirror devices
let mout   = @m.xmout.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmout.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let moutc  = @m.xmoutc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmoutc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mfeed  = @m.xmfeed.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmfeed.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mfeedc = @m.xmfeedc.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmfeedc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mmir   = @m.xmmir.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmmir.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
compose margins values $&mout $&moutc $&mfeed $&mfeedc $&mmir
let margin = vecmin(margins)
print iout iref vref idd rlone margin

* start-up from a discharged circuit
tran 0.1u 100u
let istart = i(vprobe)[length(time) - 1]
print istart
.endc

.end
