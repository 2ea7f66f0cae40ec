#!/bin/sh
# ---------------------------------------------------------------------------
# run2.sh   one review deck with a prepared link.inc in its folder
# ---------------------------------------------------------------------------
deck=$1; corner=$2; tag=$3
here=$(cd "$(dirname "$0")" && pwd)
folder=$here/out/$(basename "$deck" .sp)_$corner$tag
mkdir -p "$folder"
cp "$here/corners/$corner.spice" "$folder/corner.spice"
cp "$here/decks/$deck" "$folder/deck.sp"
cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1
echo "$folder rc=$?"
