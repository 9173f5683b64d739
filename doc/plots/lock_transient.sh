#!/usr/bin/env bash
# ---------------------------------------------------------------- lock_transient.sh  lock transient plot
# Generator of lock_transient.png: divider-to-reference error at every reference edge,
# and the DAC code, from a loop bench run folder.
set -euo pipefail
run=$1 measure=$2 out=$3
[ -f "$run/loop.dat" ] || { echo "no loop.dat in $run"; exit 1; }
half=$(awk '/^\.param vdig/ { split($2, a, "="); print a[2] / 2 }' "$run/header.spice")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$measure" edges "$run/loop.dat" 'v(xtop.ref)' --threshold "$half" | awk '{ print $3 }' > "$work/ref"
"$measure" edges "$run/loop.dat" 'v(div)' --threshold "$half" | awk '{ print $3 }' > "$work/div"
"$measure" edges "$run/loop.dat" 'v(inj_en)' --threshold "$half" | awk 'NR == 1 { print $3 }' > "$work/inj"

# pair each reference edge with the nearest div edge
awk 'FNR == NR { div[n++] = $1; next }
     { best = 1; for (i = 0; i < n; i++) { d = div[i] - $1; if (best == 1 || (d < 0 ? -d : d) < (b < 0 ? -b : b)) { b = d; best = 0 } }
       printf "%d %.3f\n", FNR - 1, b * 1e12 }' "$work/div" "$work/ref" > "$work/error"
handover=$(awk -v t="$(cat "$work/inj")" '$1 < t { k = NR } END { print k + 0 }' "$work/ref")

gnuplot -e "errors='$work/error'; handover=$handover; out='$out'" lock_transient.gp
