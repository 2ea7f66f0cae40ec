v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 -320 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=Mip
W=8
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMipD sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMipG sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMipS sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMipB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -300 0 0 {name=Mim
W=8
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=lMimD sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 360 -300 0 0 {name=lMimG sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 -270 0 1 {name=lMimS sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -300 0 1 {name=lMimB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=Mpa
W=7
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 -270 0 1 {name=lMpaD sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 540 -300 0 0 {name=lMpaG sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 580 -330 0 1 {name=lMpaS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 1 {name=lMpaB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -300 0 0 {name=Mpb
W=7
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 -270 0 1 {name=lMpbD sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMpbG sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 760 -330 0 1 {name=lMpbS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -300 0 1 {name=lMpbB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=Mpc
W=7
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 -270 0 1 {name=lMpcD sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 900 -300 0 0 {name=lMpcG sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 940 -330 0 1 {name=lMpcS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 1 {name=lMpcB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=Mpd
W=7
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=lMpdD sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lMpdG sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=lMpdS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=lMpdB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -300 0 0 {name=Mna
W=4.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=lMnaD sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=lMnaG sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=lMnaS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=lMnaB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -300 0 0 {name=Mnb
W=4.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=lMnbD sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=lMnbG sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=lMnbS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=lMnbB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -300 0 0 {name=Mout
W=20
L=0.5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=lMoutD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=lMoutG sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1660 -270 0 1 {name=lMoutS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=lMoutB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -300 0 0 {name=Mld
W=90
L=2
nf=12
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -270 0 1 {name=lMldD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=lMldG sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=lMldS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -300 0 1 {name=lMldB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=Mbias
W=3.5
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lMbiasD sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMbiasG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lMbiasS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lMbiasB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -100 0 0 {name=Mtail
W=28
L=2
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=lMtailD sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 -100 0 0 {name=lMtailG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=lMtailS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=lMtailB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -100 0 0 {name=Mbn
W=3.5
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 1 {name=lMbnD sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=lMbnG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 580 -70 0 1 {name=lMbnS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 1 {name=lMbnB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -100 0 0 {name=Mbp
W=7.5
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 1 {name=lMbpD sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 -100 0 0 {name=lMbpG sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 760 -130 0 1 {name=lMbpS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -100 0 1 {name=lMbpB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 -100 0 0 {name=Rb
L=25.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lRbP sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -70 0 0 {name=lRbM sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 -100 0 0 {name=lRbB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=Ccb
model=cap_mim_m3_1
W=20.75
L=20.75
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lCcbc0 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lCcbc1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1280 -100 0 0 {name=Rz
L=1.92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=lRzP sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=lRzM sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=lRzB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -100 0 0 {name=Ccc
model=cap_mim_m3_1
W=12.43
L=12.43
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -130 0 0 {name=lCccc0 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=lCccc1 sig_type=std_logic lab=out}
