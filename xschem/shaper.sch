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
W=11.96
L=11.96
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=lCc1c0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 200 130 0 0 {name=lCc1c1 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 100 0 0 {name=Cc2
model=cap_mim_m3_1
W=9.65
L=9.65
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=lCc2c0 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 130 0 0 {name=lCc2c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 100 0 0 {name=Mbd
W=50
L=4
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 130 0 1 {name=lMbdD sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 540 100 0 0 {name=lMbdG sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 580 70 0 1 {name=lMbdS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 100 0 1 {name=lMbdB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 100 0 0 {name=Mbr
W=5
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 130 0 1 {name=lMbrD sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 720 100 0 0 {name=lMbrG sig_type=std_logic lab=iblh}
C {devices/lab_pin.sym} 760 70 0 1 {name=lMbrS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 100 0 1 {name=lMbrB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 100 0 0 {name=Mbn
W=4
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 1 {name=lMbnD sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 900 100 0 0 {name=lMbnG sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 940 130 0 1 {name=lMbnS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 100 0 1 {name=lMbnB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=Mbt
W=4
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=lMbtD sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1080 100 0 0 {name=lMbtG sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1120 130 0 1 {name=lMbtS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=lMbtB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 100 0 0 {name=Mbs
W=4
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lMbsD sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 1260 100 0 0 {name=lMbsG sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lMbsS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 100 0 1 {name=lMbsB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 100 0 0 {name=Mbv1
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 1 {name=lMbv1D sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 1440 100 0 0 {name=lMbv1G sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 1480 70 0 1 {name=lMbv1S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 1 {name=lMbv1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=Mbv2
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=lMbv2D sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 180 500 0 0 {name=lMbv2G sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 220 470 0 1 {name=lMbv2S sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 220 500 0 1 {name=lMbv2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 500 0 0 {name=Mbi1
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=lMbi1D sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 360 500 0 0 {name=lMbi1G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 530 0 1 {name=lMbi1S sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 400 500 0 1 {name=lMbi1B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 500 0 0 {name=Mbi2
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 1 {name=lMbi2D sig_type=std_logic lab=bw}
C {devices/lab_pin.sym} 540 500 0 0 {name=lMbi2G sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 530 0 1 {name=lMbi2S sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 580 500 0 1 {name=lMbi2B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 500 0 0 {name=Mbu1
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 530 0 1 {name=lMbu1D sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 720 500 0 0 {name=lMbu1G sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 760 470 0 1 {name=lMbu1S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 500 0 1 {name=lMbu1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 500 0 0 {name=Mbu2
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 530 0 1 {name=lMbu2D sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 900 500 0 0 {name=lMbu2G sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 940 470 0 1 {name=lMbu2S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 500 0 1 {name=lMbu2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 500 0 0 {name=Mbk1
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=lMbk1D sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1080 500 0 0 {name=lMbk1G sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 1120 470 0 1 {name=lMbk1S sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 1120 500 0 1 {name=lMbk1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 500 0 0 {name=Mbw1
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 1 {name=lMbw1D sig_type=std_logic lab=bw}
C {devices/lab_pin.sym} 1260 500 0 0 {name=lMbw1G sig_type=std_logic lab=bw}
C {devices/lab_pin.sym} 1300 470 0 1 {name=lMbw1S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 500 0 1 {name=lMbw1B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 500 0 0 {name=Mbw2
W=4
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1480 530 0 1 {name=lMbw2D sig_type=std_logic lab=kw}
C {devices/lab_pin.sym} 1440 500 0 0 {name=lMbw2G sig_type=std_logic lab=bw}
C {devices/lab_pin.sym} 1480 470 0 1 {name=lMbw2S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 1 {name=lMbw2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 500 0 0 {name=Mbk2
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1660 530 0 1 {name=lMbk2D sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1620 500 0 0 {name=lMbk2G sig_type=std_logic lab=bv}
C {devices/lab_pin.sym} 1660 470 0 1 {name=lMbk2S sig_type=std_logic lab=kw}
C {devices/lab_pin.sym} 1660 500 0 1 {name=lMbk2B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 500 0 0 {name=Mbl1
W=4
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1840 470 0 1 {name=lMbl1D sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1800 500 0 0 {name=lMbl1G sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1840 530 0 1 {name=lMbl1S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 500 0 1 {name=lMbl1B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 500 0 0 {name=Mbl2
W=4
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=lMbl2D sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1980 500 0 0 {name=lMbl2G sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2020 530 0 1 {name=lMbl2S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=lMbl2B sig_type=std_logic lab=vss}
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
