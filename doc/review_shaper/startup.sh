#!/bin/sh
# ---------------------------------------------------------------------------
# startup.sh   start-up run: corner tag ramp stop
# ---------------------------------------------------------------------------
corner=$1; tag=$2; ramp=$3; stop=$4
here=$(cd "$(dirname "$0")" && pwd)
folder=$here/out/startup_${corner}_$tag
mkdir -p "$folder"
grep -v '^\.nodeset' "$here/corners/$corner.spice" > "$folder/corner.spice"
echo ".param tramp=$ramp" > "$folder/link.inc"
sed "s/@TSTOP@/$stop/g; s/@TRAMP@/$ramp/g" "$here/decks/startup.sp" > "$folder/deck.sp"
cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1
echo "$folder rc=$? $(grep -E '^(hold_end|err_end|t_cross|t_settle|hold_max|out_min)' deck.log | awk '{print $1,$3}' | tr '\n' ' ')"
