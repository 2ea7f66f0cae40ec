* sink_gm.sp  offset sink of candidate 3, gm at 164 uA

.lib "models/sky130.lib.spice" tt

vd  d 0 0.83
vg  g 0 0.8
xsink d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=1

.control
set noaskquit
dc vg 0.4 2.0 0.0005
let id = -i(vd)
let gm = deriv(id)
meas dc vgs164 find v(g)  when id=163.5u
meas dc gm164  find gm    when id=163.5u
print vgs164 gm164
.endc
.end
