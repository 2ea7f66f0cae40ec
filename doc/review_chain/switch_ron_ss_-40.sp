* switch_ron.sp  trim switch in Rf, on-resistance and capacitance against level

.lib "models/sky130.lib.spice" ss
.option temp=-40

vgate g  0 3.0
vs    s  0 dc 1.2 ac 1
vd    d  s dc 10m
xsw   d  g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1

.control
set noaskquit
dc vs 0.8 2.0 0.05
let ron_w = 10m / abs(i(vd)) * 10
print v(s) ron_w
foreach level 0.85 1.3 1.9
  alter vs dc = $level
  ac lin 1 1meg 1meg
  let cap = abs(imag(i(vs))) / (2*pi*1e6)
  echo "level = $level"
  print cap
  destroy
end
.endc
.end
