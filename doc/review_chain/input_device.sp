* input_device.sp  CSA input device, gm and Vgs at 420 and 256 uA

.lib "models/sky130.lib.spice" tt

vd  d 0 0.8
vg  g 0 0.8
xin d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20

.control
set noaskquit

* three temperatures, same sweep
foreach tc -40 27 85
  option temp=$tc
  dc vg 0.4 1.4 0.0005
  let id = -i(vd)
  let gm = deriv(id)
  meas dc vgs420 find v(g) when id=420u
  meas dc vgs256 find v(g) when id=256u
  meas dc gm420  find gm   when id=420u
  meas dc gm256  find gm   when id=256u
  echo "temp = $tc"
  print vgs420 vgs256 gm420 gm256
end
.endc
.end
