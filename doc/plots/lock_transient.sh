#!/usr/bin/env bash
# ---------------------------------------------------------------- lock_transient.sh  lock transient plot
# Generator of lock_transient.png: divider-to-reference error at every reference
# edge of a loop bench run, from the 30 ps step on.
set -euo pipefail
run=$1 measure=$2 out=$3
[ -f "$run/loop.dat" ] || { echo "no loop.dat in $run"; exit 1; }
half=$(awk '/^\.param vdig/ { split($2, a, "="); print a[2] / 2 }' "$run/header.spice")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$measure" edges "$run/loop.dat" 'v(xtop.ref)' --threshold "$half" | awk '{ print $3 }' > "$work/ref"
"$measure" edges "$run/loop.dat" 'v(div)' --threshold "$half" | awk '{ print $3 }' > "$work/div"

# pair each reference edge with the nearest div edge
awk 'FNR == NR { div[n++] = $1; next }
     { b = 1; for (i = 0; i < n; i++) { d = div[i] - $1; if (b == 1 || (d < 0 ? -d : d) < (b < 0 ? -b : b)) b = d }
       printf "%d %.3f\n", FNR - 1, b * 1e12 }' "$work/div" "$work/ref" > "$work/error"
settled=$(tail -16 "$work/error" | awk '{ s += $2 } END { printf "%.3f", s / NR }')

gnuplot -e "errors='$work/error'; settled=$settled; out='$out'" lock_transient.gp
