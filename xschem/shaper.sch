v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=iamp}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=iblh}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=hold}
C {devices/iopin.sym} 0 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -120 0 0 {name=p8 lab=vss}
C {amp.sym} 300 -300 0 0 {name=xa2}
C {devices/lab_pin.sym} 240 -340 0 0 {name=lxa2inp sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 240 -320 0 0 {name=lxa2inn sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -300 0 0 {name=lxa2out sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -280 0 0 {name=lxa2ibias sig_type=std_logic lab=iamp}
C {devices/lab_pin.sym} 240 -260 0 0 {name=lxa2vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -240 0 0 {name=lxa2vss sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -100 0 0 {name=R1a
L=6.66
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=lR1aP sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -70 0 0 {name=lR1aM sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lR1aB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 380 -100 0 0 {name=R1b
L=6.66
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -130 0 0 {name=lR1bP sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 380 -70 0 0 {name=lR1bM sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 360 -100 0 0 {name=lR1bB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 -100 0 0 {name=R1c
L=6.66
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -130 0 0 {name=lR1cP sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 560 -70 0 0 {name=lR1cM sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 540 -100 0 0 {name=lR1cB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 740 -100 0 0 {name=R1d
L=6.66
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -130 0 0 {name=lR1dP sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 740 -70 0 0 {name=lR1dM sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 720 -100 0 0 {name=lR1dB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 -100 0 0 {name=R2a
L=2.85
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lR2aP sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 920 -70 0 0 {name=lR2aM sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 900 -100 0 0 {name=lR2aB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -100 0 0 {name=R2b
L=2.85
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lR2bP sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lR2bM sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=lR2bB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1280 -100 0 0 {name=R2c
L=2.85
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=lR2cP sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=lR2cM sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=lR2cB sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1460 -100 0 0 {name=R2d
L=2.85
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -130 0 0 {name=lR2dP sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=lR2dM sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=lR2dB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=Cc1
model=cap_mim_m3_1
W=12.25
L=12.25
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=lCc1c0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 200 130 0 0 {name=lCc1c1 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 100 0 0 {name=Cc2
model=cap_mim_m3_1
W=9.79
L=9.79
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=lCc2c0 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 130 0 0 {name=lCc2c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 100 0 0 {name=Mbp1
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 130 0 1 {name=lMbp1D sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 540 100 0 0 {name=lMbp1G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 70 0 1 {name=lMbp1S sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 580 100 0 1 {name=lMbp1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 100 0 0 {name=Mbp2
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 130 0 1 {name=lMbp2D sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 100 0 0 {name=lMbp2G sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 70 0 1 {name=lMbp2S sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 760 100 0 1 {name=lMbp2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 100 0 0 {name=Mbl1
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 1 {name=lMbl1D sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 900 100 0 0 {name=lMbl1G sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 940 130 0 1 {name=lMbl1S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 100 0 1 {name=lMbl1B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=Mbl2
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=lMbl2D sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1080 100 0 0 {name=lMbl2G sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1120 130 0 1 {name=lMbl2S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=lMbl2B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 100 0 0 {name=Mbt
W=5
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lMbtD sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1260 100 0 0 {name=lMbtG sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lMbtS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 100 0 1 {name=lMbtB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 100 0 0 {name=Mbd
W=50
L=4
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 1 {name=lMbdD sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 1440 100 0 0 {name=lMbdG sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 1480 70 0 1 {name=lMbdS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 1 {name=lMbdB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=Ch1
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=lCh1c0 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 200 330 0 0 {name=lCh1c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 300 0 0 {name=Ch2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=lCh2c0 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 330 0 0 {name=lCh2c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 300 0 0 {name=Ch3
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 270 0 0 {name=lCh3c0 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 560 330 0 0 {name=lCh3c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 300 0 0 {name=Ch4
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=lCh4c0 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 740 330 0 0 {name=lCh4c1 sig_type=std_logic lab=vss}
