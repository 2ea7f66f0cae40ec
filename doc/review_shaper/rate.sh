#!/bin/sh
# ---------------------------------------------------------------------------
# rate.sh   periodic-charge run: corner tag charge period stop
# ---------------------------------------------------------------------------
corner=$1; tag=$2; q=$3; period=$4; stop=$5
here=$(cd "$(dirname "$0")" && pwd)
folder=$here/out/rate_${corner}_$tag
mkdir -p "$folder"
cp "$here/corners/$corner.spice" "$folder/corner.spice"
last=$(python3 -c "print('%.9g' % ($stop - $period + 4e-9))")
sed "s/@QIN@/$q/; s/@PERIOD@/$period/; s/@TSTOP@/$stop/; s/@TLAST@/$last/" "$here/decks/rate.sp" > "$folder/deck.sp"
[ -f "$folder/link.inc" ] || echo "Vbrk holdc hold dc 0" > "$folder/link.inc"
cd "$folder" && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp > deck.log 2>&1
echo "$folder rc=$? $(grep -E '^shift_uv' deck.log)"
