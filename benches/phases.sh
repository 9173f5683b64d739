#!/usr/bin/env bash
# ---------------------------------------------------------------- phases.sh  phase and div edges against the ring
# usage: benches/phases.sh BAND CODE RATE ALIGN
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDIG:?}"
(( $# == 4 )) || { echo "usage: benches/phases.sh BAND CODE RATE ALIGN"; exit 2; }
band=$1 code=$2 rate=$3 align=$4
measure=$root/build/cmake/measure/peglock-measure
[ -x "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

case $rate in 0) ratio=16;; 1) ratio=18;; 2|3) ratio=20;; *) echo "rate code $rate is not 0 to 3"; exit 2;; esac
tstart=24e-9            # supplies, ring and divider started
tstop=56e-9
half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')

# ---------------------------------------------------------------- register bits through kit buffers
registers band:3:"$band" code:7:"$code" pump_en:1:0 gain:2:0 inj_en:1:0 width:2:0 align:7:"$align" rate:2:"$rate"
cells=""
for bit in $regbits; do
  cells+="x${bit#reg_} ${bit#reg_} $bit vdig 0  sg13g2_buf_2"$'\n'
done
printf '%s%s' "$regsources" "$cells" > registers.inc

sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
    -e "s|@TSTART@|$tstart|" -e "s|@TSTOP@|$tstop|" -e "s|@TMAX@|8e-12|" -e "s|@HALF@|$half|" \
    -e "/@REGISTERS@/{r registers.inc" -e "d}" "$root/benches/decks/phases.sp" > phases.sp
TIMEFORMAT='%U %S'
{ time run_ngspice phases.sp phases.log > phases.status; } 2> phases.cpu || { cat phases.status; exit 1; }

# ---------------------------------------------------------------- figures
# The ring's cycles come from its own differential crossing at stage 0, shifted by
# half of vdig so that one threshold serves every column.
# A clock with no crossing gives an empty list; any other failure stops the bench.
edges() {
  local list
  if list=$("$measure" edges phases.dat "$1" --threshold "$half" 2> edges.err); then
    awk '{ print $3 }' <<< "$list"
  else
    grep -q ' 0 rising crossings of ' edges.err || { cat edges.err >&2; return 1; }
  fi
}
edges ring > ring.edges
(( $(wc -l < ring.edges) >= 20 )) || { echo "ring: fewer than 20 rising crossings after $tstart s"; exit 1; }
for k in 0 1 2 3 4 5 6 7; do edges "v(ph$k)" > "ph$k.edges"; done
edges 'v(div)' > div.edges

# Gaps between a clock's rising edges, rounded to ring cycles: a phase must
# give one period, div exactly N. A lost edge doubles a gap and a spare one splits
# it. The window's start and end count as edges, so a clock that stops or never
# starts misses every N periods there.
gaps() {
  awk -v n="$1" '
    # position of time t in ring cycles, interpolated between ring edges
    function cycles(t,   j) {
      for (j = 1; j < m - 1 && ring[j] < t; j++) ;
      return j - 1 + (t - ring[j - 1]) / (ring[j] - ring[j - 1])
    }
    function missed(c,   r) {
      r = int(c + 0.5)
      if (r == n) return 0
      if (r < n) return 1
      return int(r / n + 0.5) > 1 ? int(r / n + 0.5) - 1 : 1
    }
    FNR == NR { ring[m++] = $1; next } { e[k++] = $1 }
    END {
      if (k == 0) { print int((m - 1) / n); exit }
      errors = int(cycles(e[0]) / n) + int((m - 1 - cycles(e[k - 1])) / n)
      for (i = 1; i < k; i++) errors += missed(cycles(e[i]) - cycles(e[i - 1]))
      print errors
    }' ring.edges "$2"
}

awk 'NR == 1 { first = $1 } { last = $1; n++ } END { printf "ring_ghz = %.4f\n", (n - 1) / (last - first) / 1e9 }' ring.edges
errors=0
for k in 0 1 2 3 4 5 6 7; do
  e=$(gaps 1 "ph$k.edges")
  echo "ph${k}_edge_errors = $e"
  errors=$(( errors + e ))
done
echo "phase_edge_errors = $errors"
echo "div_edges = $(wc -l < div.edges)"
echo "div_interval_errors = $(gaps "$ratio" div.edges)"

echo "bench_cpu_s = $(cpu_seconds phases.cpu)"
grep -E '^Transient (timepoints|iterations) =' phases.log | awk '{ printf "transient_%s = %d\n", $2, $4 }' || true
