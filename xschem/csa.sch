v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=vcasn}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=vcasp}
C {devices/iopin.sym} 0 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=Min
W=320
L=0.5
nf=16
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMinD sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMinG sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMinS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMinB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -300 0 0 {name=Mcn
W=54
L=0.5
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=lMcnD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 360 -300 0 0 {name=lMcnG sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 400 -270 0 1 {name=lMcnS sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 -300 0 1 {name=lMcnB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=Mcp
W=166.5
L=0.5
nf=9
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 -270 0 1 {name=lMcpD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 -300 0 0 {name=lMcpG sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 580 -330 0 1 {name=lMcpS sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 580 -300 0 1 {name=lMcpB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -300 0 0 {name=Mld1
W=225
L=2
nf=30
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 -270 0 1 {name=lMld1D sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMld1G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 760 -330 0 1 {name=lMld1S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -300 0 1 {name=lMld1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=Mld2
W=225
L=2
nf=30
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 -270 0 1 {name=lMld2D sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 900 -300 0 0 {name=lMld2G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 940 -330 0 1 {name=lMld2S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 1 {name=lMld2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=Mmr
W=15
L=2
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=lMmrD sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lMmrG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=lMmrS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=lMmrB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -300 0 0 {name=Mos
W=25
L=1
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=lMosD sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=lMosG sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=lMosS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=lMosB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Ccf
model=cap_mim_m3_1
W=15.67
L=15.67
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=lCcfc0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -70 0 0 {name=lCcfc1 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 380 -100 0 0 {name=Rf1
L=9.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -130 0 0 {name=lRf1P sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -70 0 0 {name=lRf1M sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 360 -100 0 0 {name=lRf1B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 -100 0 0 {name=Rf2
L=9.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -130 0 0 {name=lRf2P sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 -70 0 0 {name=lRf2M sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 -100 0 0 {name=lRf2B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 740 -100 0 0 {name=Rf3
L=9.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -130 0 0 {name=lRf3P sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 -70 0 0 {name=lRf3M sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 720 -100 0 0 {name=lRf3B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 -100 0 0 {name=Rf4
L=9.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lRf4P sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 -70 0 0 {name=lRf4M sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 -100 0 0 {name=lRf4B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 100 0 0 {name=Mor
W=2.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lMorD sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1260 100 0 0 {name=lMorG sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lMorS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 100 0 1 {name=lMorB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 100 0 0 {name=Mpr
W=6.5
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 1 {name=lMprD sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1440 100 0 0 {name=lMprG sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1480 70 0 1 {name=lMprS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 1 {name=lMprB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 100 0 0 {name=Mps
W=65
L=1
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1660 130 0 1 {name=lMpsD sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1620 100 0 0 {name=lMpsG sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1660 70 0 1 {name=lMpsS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 100 0 1 {name=lMpsB sig_type=std_logic lab=vdd}
