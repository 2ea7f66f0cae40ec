#!/bin/sh
# ---------------------------------------------------------------------------
# mc_offset.sh   holder offset over mismatch samples with fixed seeds
# ---------------------------------------------------------------------------
corner=${1:-tt}
here=$(cd "$(dirname "$0")" && pwd)
for seed in 1 2 3 4 5 6 7 8 9 10; do
  folder=$here/out/mc_${corner}_$seed
  mkdir -p "$folder"
  sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' "$here/corners/$corner.spice" > "$folder/corner.spice"
  echo "set rndseed=$seed" > "$folder/.spiceinit"
  cp "$here/decks/op.sp" "$folder/deck.sp"
  ( cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1 ) &
  if [ $((seed % 3)) -eq 0 ]; then wait; fi
done
wait
for seed in 1 2 3 4 5 6 7 8 9 10; do
  f=$here/out/mc_${corner}_$seed/deck.log
  echo "seed $seed $(grep -E '^(offset_mv|v\(hold\)|v\(in\))' $f | awk '{print $1,$3}' | tr '\n' ' ') top=$(grep -c 'Transient op' $f)"
done
