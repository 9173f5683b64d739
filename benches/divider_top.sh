#!/usr/bin/env bash
# ---------------------------------------------------------------- divider_top.sh  counting clock at the top frequency
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
[ -x "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

tstop=30e-9
from=8e-9               # start-up of the ring and the divider's supply
half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')

sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@TSTOP@|$tstop|" -e "s|@TMAX@|8e-12|" \
  "$root/benches/decks/divider_top.sp" > divider_top.sp
TIMEFORMAT='%U %S'
{ time run_ngspice divider_top.sp divider_top.log > divider_top.status; } 2> divider_top.cpu || { cat divider_top.status; exit 1; }

# rising edges after the start-up
rising() { "$measure" edges divider_top.dat "$1" --threshold "$2" | awk -v t="$from" '$3 > t { print $3 }'; }
rising dp0 0 > ring.edges
rising 'v(cnt)' "$half" > cnt.edges
rising 'v(div)' "$half" > div.edges

# ring periods between consecutive edges of an output, which must all be the same whole number
ratio() {
  awk -v name="$2" 'FNR == NR { ring[n++] = $1; next }
    { if (k++) { count = 0; for (i = 0; i < n; i++) if (ring[i] > last && ring[i] <= $1) count++
                 if (lo == "" || count < lo) lo = count; if (hi == "" || count > hi) hi = count }
      last = $1 }
    END { printf "%s_edges = %d\n", name, k
          if (k < 3) { print name ": fewer than three edges" > "/dev/stderr"; exit 1 }
          printf "%s_ring_periods_min = %d\n%s_ring_periods_max = %d\n", name, lo, name, hi }' ring.edges "$1"
}

awk 'NR == 1 { first = $1 } { last = $1; n++ } END {
  if (n < 20) { print "ring: too few edges" > "/dev/stderr"; exit 1 }
  printf "ring_ghz = %.4f\n", (n - 1) / (last - first) / 1e9 }' ring.edges
echo "divider_top_cpu_s = $(cpu_seconds divider_top.cpu)"
status=0
ratio cnt.edges cnt || status=1
ratio div.edges div || status=1
exit $status
