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
W=16
L=0.5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMipD sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMipG sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMipS sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMipB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -300 0 0 {name=Mim
W=16
L=0.5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=lMimD sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 360 -300 0 0 {name=lMimG sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 -270 0 1 {name=lMimS sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -300 0 1 {name=lMimB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=Mlp
W=38
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 580 -270 0 1 {name=lMlpD sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 540 -300 0 0 {name=lMlpG sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -330 0 1 {name=lMlpS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 1 {name=lMlpB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -300 0 0 {name=Mlm
W=38
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 760 -270 0 1 {name=lMlmD sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMlmG sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 -330 0 1 {name=lMlmS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -300 0 1 {name=lMlmB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=Mout
W=171
L=0.5
nf=18
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 940 -270 0 1 {name=lMoutD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 -300 0 0 {name=lMoutG sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 940 -330 0 1 {name=lMoutS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 1 {name=lMoutB sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=Msink
W=80.5
L=2
nf=23
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=lMsinkD sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lMsinkG sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=lMsinkS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=lMsinkB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=Mtail
W=35
L=2
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lMtailD sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMtailG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lMtailS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lMtailB sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -100 0 0 {name=Mbias
W=3.5
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=lMbiasD sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 360 -100 0 0 {name=lMbiasG sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=lMbiasS sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=lMbiasB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=Ccc
model=cap_mim_m3_1
W=12.85
L=12.85
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 0 {name=lCccc0 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 560 -70 0 0 {name=lCccc1 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 740 -100 0 0 {name=Rz
L=0.97
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -130 0 0 {name=lRzP sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 740 -70 0 0 {name=lRzM sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 720 -100 0 0 {name=lRzB sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=Ccb
model=cap_mim_m3_1
W=21.94
L=21.94
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lCcbc0 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 920 -70 0 0 {name=lCcbc1 sig_type=std_logic lab=ng}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -100 0 0 {name=Rb
L=23.2
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lRbP sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lRbM sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=lRbB sig_type=std_logic lab=vss}
