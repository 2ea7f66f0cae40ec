#!/bin/sh
# ---------------------------------------------------------------------------
# bins.sh   finger widths against the kit's model bins
# ---------------------------------------------------------------------------
# usage: doc/amp_study/bins.sh
# Prints, for each geometry, the drain current per finger at |Vgs| =
# |Vds| = 1.3 V (1 V for the nfets) at tt, or the ngspice error.

study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../.." && pwd)
run=${RUN:-$root/build/amp_study}/bins
kit=$PDK_ROOT/${PDK:-sky130A}/libs.tech/combined
mkdir -p "$run"
ln -sfn "$kit" "$run/models"
cd "$run"

# type W L nf
while read type width length fingers; do
  sign=1; bias=1.0
  [ "$type" = pfet ] && { sign=-1; bias=1.3; }
  cat > bin.sp <<END
* one device against the model bins
.lib "models/sky130.lib.spice" tt
vd d 0 $(echo "$sign * $bias" | bc)
vg g 0 $(echo "$sign * $bias" | bc)
x1 d g 0 0 sky130_fd_pr__${type}_g5v0d10v5 W=$width L=$length nf=$fingers
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.control
op
let finger = abs(i(vd)) / $fingers
print finger
.endc
.end
END
  OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b bin.sp > bin.log 2>&1
  result=$(grep -m1 -E '^Fatal: ' bin.log || grep -m1 '^finger' bin.log | awk '{print $3 " A a finger"}')
  echo "$type W=$width L=$length nf=$fingers: $result"
done <<LIST
pfet 2.5 1 1
pfet 40 1 16
pfet 7.5 2 1
pfet 90 2 12
nfet 8 0.5 2
nfet 16 0.5 4
nfet 20 0.5 2
nfet 20 0.5 4
nfet 5 1 2
nfet 6 1 2
nfet 4.5 1 1
LIST
