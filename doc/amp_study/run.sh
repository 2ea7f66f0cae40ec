#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh   one A2 study deck at one corner, supply, temperature and rest
# ---------------------------------------------------------------------------
# usage: doc/amp_study/run.sh DECK CORNER VDD TEMP REST [bare|wired|heavy]
# NETLIST (default build/netlist/amp.spice) is the amp under test, RUN
# (default build/amp_study) the output folder. "wired" adds the sizing's
# wiring allowance to the internal nodes, "heavy" 1.5 times that.

set -e
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../.." && pwd)
deck=$1; corner=$2; vdd=$3; temp=$4; rest=$5; wired=${6:-bare}
netlist=${NETLIST:-$root/build/netlist/amp.spice}
run=${RUN:-$root/build/amp_study}
folder=$run/$(basename "$deck" .sp)_${corner}_${vdd}_${temp}_${rest}_$wired
kit=$PDK_ROOT/${PDK:-sky130A}/libs.tech/combined
mkdir -p "$folder"
ln -sfn "$kit" "$folder/models"

# transistor models cut from the kit's file, once a run folder
if [ ! -s "$run/fet5v.spice" ]; then
  awk '/^\.subckt[ \t]+sky130_fd_pr__[np]fet_g5v0d10v5[ \t]/{keep=1} keep{print} /^\.ends/{keep=0}' \
    "$kit/continuous/models_fet.spice" > "$run/fet5v.spice"
fi
cp "$run/fet5v.spice" "$folder/fet5v.spice"

# corner header: devices, xhigh_po and MIM together
case $corner in
  tt) fet=tt; res=nom;  cap=nom;  pair=typical__cap_typical ;;
  ss) fet=ss; res=high; cap=high; pair=high__cap_high ;;
  ff) fet=ff; res=low;  cap=low;  pair=low__cap_low ;;
  *)  echo "unknown corner $corner" >&2; exit 1 ;;
esac
cat > "$folder/corner.spice" <<END
* corner $corner
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models/continuous/parameters_fet_$fet.spice"
.include "models/continuous/parameters_res_$res.spice"
.include "models/continuous/parameters_cap_$cap.spice"
.include "models/continuous/models_global.spice"
.include "fet5v.spice"
.include "models/continuous/models_resistors.spice"
.include "models/continuous/models_capacitors.spice"
.include "models/rescap/res_$pair.spice"
.temp $temp
END

# operating point and the drawn Sallen-Key of the parameter file
tclsh "$study/network.tcl" "$root" "$vdd" "$rest" > "$folder/point.spice"

# amp under test, with the wiring allowance where asked
case $wired in
  wired) tclsh "$study/network.tcl" "$root" wiring 1.0 < "$netlist" > "$folder/amp.spice" ;;
  heavy) tclsh "$study/network.tcl" "$root" wiring 1.5 < "$netlist" > "$folder/amp.spice" ;;
  bare)  cp "$netlist" "$folder/amp.spice" ;;
  *)     echo "unknown wiring $wired" >&2; exit 1 ;;
esac

cp "$study/$deck" "$folder/deck.sp"
cd "$folder"
OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1
if grep -qiE '^ *error|fatal|aborted|failed!?$' deck.log; then
  echo "$folder: ngspice reported an error" >&2
  exit 1
fi
echo "$folder"
