#!/bin/sh
# ---------------------------------------------------------------------------
# matrix.sh   A2 study over the supply matrix, with a table of figures
# ---------------------------------------------------------------------------
# usage: doc/amp_study/matrix.sh REST [bare|wired|heavy]
# Two ngspice runs at a time. The table has one row a point: crossing,
# phase margin, gain at 1 kHz, loop gain at f0, supply rejection at 1 MHz,
# aggressor disturbance, supply current, and the follower's range.

study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../.." && pwd)
rest=${1:-1.95}
wired=${2:-bare}
run=${RUN:-$root/build/amp_study}
export RUN=$run

points="tt:3.3:27 tt:3.0:-40 tt:3.0:85 tt:3.6:-40 tt:3.6:85 ss:3.0:-40 ss:3.0:85 ss:3.6:-40 ss:3.6:85 ff:3.0:-40 ff:3.0:85 ff:3.6:-40 ff:3.6:85"
status=0
for point in $points; do
  set -- $(echo "$point" | tr : ' ')
  ( "$study/run.sh" loop.sp $1 $2 $3 $rest $wired >/dev/null &&
    "$study/run.sh" op.sp $1 $2 $3 $rest $wired >/dev/null &&
    "$study/run.sh" swing.sp $1 $2 $3 $rest $wired >/dev/null ) &
  "$study/run.sh" aggressor.sp $1 $2 $3 $rest $wired >/dev/null || status=1
  wait $! || status=1
done

printf "%-12s %9s %7s %7s %6s %7s %8s %8s %12s\n" point "f_u MHz" "PM deg" "A dB" "T(f0)" "PSRR dB" "aggr mV" "I uA" "range V"
for point in $points; do
  set -- $(echo "$point" | tr : ' ')
  tag=${1}_${2}_${3}_${rest}_$wired
  awk -v point="$1 $2 $3" '
    /^unity_hz |^dc_gain_db |^loop_gain |^disturbance_v |^lowest_in |^highest / {value[$1] = $3}
    /^margin = |^psrr_db = |^supply = / {value[$1] = $3}
    END {
      split("unity_hz margin dc_gain_db loop_gain psrr_db disturbance_v supply lowest_in highest", names)
      for (i in names) if (!(names[i] in value)) { printf "%-12s figure %s missing\n", point, names[i]; exit 1 }
      printf "%-12s %9.1f %7.1f %7.1f %6.2f %7.1f %8.2f %8.1f %5.2f-%5.2f\n", point,
        value["unity_hz"] / 1e6, value["margin"], value["dc_gain_db"], value["loop_gain"],
        value["psrr_db"], value["disturbance_v"] * 1e3, value["supply"] * 1e6,
        value["lowest_in"], value["highest"]
    }' "$run/loop_$tag/deck.log" "$run/op_$tag/deck.log" "$run/swing_$tag/deck.log" "$run/aggressor_$tag/deck.log" \
    || status=1
done
exit $status
