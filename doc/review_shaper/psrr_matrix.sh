#!/bin/sh
# ---------------------------------------------------------------------------
# psrr_matrix.sh   supply rejection over corner, supply and temperature
# ---------------------------------------------------------------------------
here=$(cd "$(dirname "$0")" && pwd)
deck=${1:-psrr.sp}
for corner in tt ss ff; do
  for vdd in 3.0 3.3 3.6; do
    for temp in -40 27 85; do
      name=${corner}_${vdd}_${temp}
      folder=$here/out/matrix_$(basename $deck .sp)_$name
      mkdir -p "$folder"
      ratio=$(grep -o 'ratio=[0-9.]*' "$here/corners/$corner.spice" | cut -d= -f2)
      case "$corner:$temp" in
        tt:-40) ratio=1.090 ;; tt:85) ratio=0.918 ;; ss:-40) ratio=0.967 ;; ff:85) ratio=1.060 ;;
      esac
      sed "s/^\.temp .*/.temp $temp/; s/vdd=[0-9.]* ratio=[0-9.]*/vdd=$vdd ratio=$ratio/" "$here/corners/$corner.spice" > "$folder/corner.spice"
      echo ".param acmain=1 acholder=1 acamp=1" > "$folder/link.inc"
      cp "$here/decks/$deck" "$folder/deck.sp"
      ( cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1 ) &
      n=$((n+1)); if [ $((n % 3)) -eq 0 ]; then wait; fi
    done
  done
done
wait
for f in $here/out/matrix_$(basename $deck .sp)_*; do
  echo "$(basename $f) $(grep -E '^psrr_db' $f/deck.log | awk '{print $3}') out=$(grep -E '^v\(out\)' $f/deck.log | awk '{print $3}') top=$(grep -c 'Transient op' $f/deck.log) o40m=$(grep -E '^out_40m' $f/deck.log | awk '{print $3}')"
done
