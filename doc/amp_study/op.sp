* A2 study: branch currents of the follower at its rest
* ---------------------------------------------------------------------------
* op.sp   current of every branch and the internal levels
* ---------------------------------------------------------------------------

.include "corner.spice"
.include "point.spice"
.include "amp.spice"

vdd    vdd   0     {vdd}
vss    vss   0     0
ib     vdd   ib    {ibias}
vin    inp   0     {rest}
x1     inp   out   out  ib  vdd  vss amp
cl     out   0     {cload}

.control
set num_threads = 1
op
print v(out) v(x1.o1) v(x1.tail) v(x1.da) v(x1.db) v(x1.nd) v(x1.pb) v(x1.pg)
print @m.x1.xmbias.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmbn.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmip.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmim.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmpc.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.x1.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.x1.xmout.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.x1.xmld.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.x1.xmld.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print @m.x1.xmip.msky130_fd_pr__nfet_g5v0d10v5[gm]
print @m.x1.xmout.msky130_fd_pr__nfet_g5v0d10v5[gm]
let supply = -i(vdd)
print supply
.endc
.end
