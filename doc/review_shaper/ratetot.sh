#!/bin/sh
# ---------------------------------------------------------------------------
# ratetot.sh   test-charge ToT after a train: corner tag charge period stop full
# ---------------------------------------------------------------------------
corner=$1; tag=$2; q=$3; period=$4; stop=$5; full=$6; base=$7
here=$(cd "$(dirname "$0")" && pwd)
folder=$here/out/ratetot_${corner}_$tag
mkdir -p "$folder"
cp "$here/corners/$corner.spice" "$folder/corner.spice"
ttest=$(python3 -c "print('%.9g' % ($stop - $period/2.0 - 0.2e-6))")
tpre=$(python3 -c "print('%.9g' % ($stop - $period/2.0 - 0.2e-6 - 1e-9))")
level=$(python3 -c "print('%.7f' % ($base - 0.05*$full))")
sed "s/@QIN@/$q/; s/@PERIOD@/$period/; s/@TSTOP@/$stop/; s/@TTEST@/$ttest/; s/@TPRE@/$tpre/g; s/@FULL@/$full/; s/@LEVEL@/$level/g" "$here/decks/ratetot.sp" > "$folder/deck.sp"
[ -f "$folder/link.inc" ] || echo "Vbrk holdc hold dc 0" > "$folder/link.inc"
cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1
echo "$folder rc=$? $(grep -E '^(tot_ns|shift_uv)' deck.log | tr '\n' ' ')"
