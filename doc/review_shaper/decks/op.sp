* channel operating point with the real baseline holder
.include "corner.spice"
.include "decks/bench.inc"
Vbrk holdc hold dc 0

.control
op
let i_off  = @m.xcsa.xmos.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_in   = @m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5[id]
let vds_in = v(xcsa.n1)
let vdsat_in = @m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let gm_os  = @m.xcsa.xmos.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_in  = @m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let i_bp2  = @m.xsh.xmbp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_bp1  = @m.xsh.xmbp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm_bp2 = @m.xsh.xmbp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let v_bs   = v(xsh.bs)
let v_bd   = v(xsh.bd)
let offset_mv = 1e3*(v(out)-v(vref))
let idd_ua = -1e6*i(vdd)
let p1 = v(xcsa.p1)
print v(in) v(cout) v(out) v(vref) v(hold) offset_mv
print i_off i_in vds_in vdsat_in gm_os gm_in
print i_bp1 i_bp2 gm_bp2 v_bs v_bd p1 idd_ua
.endc
.end
