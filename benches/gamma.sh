#!/usr/bin/env bash
# ---------------------------------------------------------------- gamma.sh  injection phase response and lock range
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
[ -e "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- run parameters
ratios="16 18 20"
fref=125e6
width=1                 # default width code
fine=8                  # fine delay mid-scale
pulses=24
spacing=7               # whole ring periods between pulses, plus a random fraction
settle=3                # ring periods after a pulse left out of the fits
fit=3
first_edge=4e-9         # no pulse on this edge, inj_en rises after it
seed=20
steps=50                # time steps a ring period

# The fraction of a period added between pulses is random, not a fixed step. With a fixed step
# the ring locks to the reference wherever the response equals minus that step, and the sweep stalls.
reference_edges() {
  awk -v period="$1" -v count="$pulses" -v spacing="$spacing" -v first="$first_edge" -v seed="$seed" \
      -v high="$SIGNOFF_VDIG" 'BEGIN {
    srand(seed); t = first
    printf "0 0"
    for (k = 0; k <= count; k++) {
      printf " %.4e 0 %.4e %s %.4e %s %.4e 0", t - 25e-12, t + 25e-12, high, t + 1e-9 - 25e-12, high, t + 1e-9 + 25e-12
      last = t; t += (spacing + rand()) * period
    }
    printf "\n%.4e\n", last }'
}

# ---------------------------------------------------------------- one rate
gamma_rate() {
  local ratio=$1 target period tmax edges last stop
  target=$(awk -v n="$ratio" -v f="$fref" 'BEGIN { print n * f }')
  mkdir -p "rate$ratio" && cd "rate$ratio"

  # Called plainly, so that a failed tune run stops this rate at once
  tune_ring "$target" > tune.status 2>&1
  period=$(awk -v f="$target" 'BEGIN { print 1 / f }')
  tmax=$(awk -v p="$period" -v n="$steps" 'BEGIN { printf "%.3e", p / n }')
  edges=$(reference_edges "$period")
  last=$(tail -1 <<< "$edges")
  stop=$(awk -v t="$last" -v p="$period" -v n="$spacing" 'BEGIN { printf "%.4e", t + (n + 1) * p }')

  # register sources straight on the blocks' nets
  registers band:3:$band code:7:$code width:2:$width fine:4:$fine
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NAME@|gamma|" \
      -e "s|@TSTOP@|$stop|" -e "s|@TMAX@|$tmax|" -e "s|@FROM@|$(awk -v t="$first_edge" 'BEGIN { print t + 1e-9 }')|" \
      -e "s|@VDD@|$SIGNOFF_VDD|" -e "s|@VDIG@|$SIGNOFF_VDIG|" \
      -e "s|@INJ_ON@|$(awk -v t="$first_edge" 'BEGIN { print t + 0.3e-9 }')|" \
      -e "s|@INJ_RISE@|$(awk -v t="$first_edge" 'BEGIN { print t + 0.35e-9 }')|" \
      -e "s|@REFERENCE@|$(head -1 <<< "$edges")|" "$root/benches/decks/gamma.sp" |
    awk -v regs="$(sed 's/^vreg_/v/; s/ reg_/ /' <<< "$regsources")" '/@REGISTERS@/ { print regs; next } { print }' > gamma.sp
  run_ngspice gamma.sp gamma.log

  {
    echo "rate_ratio = $ratio"
    echo "band = $band"
    echo "code = $code"
    grep -E '^ring_power_mw = ' gamma.log

    # The deck fires a pulse every few ring periods, the clock once a reference cycle
    awk -v count="$pulses" -v window="$(awk -v a="$first_edge" -v b="$stop" 'BEGIN { print b - a - 1e-9 }')" \
        -v fref="$fref" '/^pulse_power_mw = / { printf "pulse_power_mw = %.4f\n", $3 * window / count * fref }' gamma.log
    "$measure" gamma gamma.dat --ring dp0 --gate 'v(injg)' --gate-threshold 0.9 --fref "$fref" \
      --settle "$settle" --fit "$fit" --out "$SIGNOFF_DIR/gamma_$ratio.txt" \
      --header "band $band code $code width $width corner $SIGNOFF_CORNER"
  } > figures.txt
}

# ---------------------------------------------------------------- rates side by side
declare -A job
for ratio in $ratios; do
  ( gamma_rate "$ratio" ) > "rate$ratio.log" 2>&1 &
  job[$ratio]=$!
done
failed=0
for ratio in $ratios; do
  if ! wait "${job[$ratio]}"; then
    echo "rate $ratio failed:"; tail -20 "rate$ratio.log" "rate$ratio/tune.status" 2>/dev/null; failed=1
  fi
done
(( failed == 0 )) || exit 1

# ---------------------------------------------------------------- figures
for ratio in $ratios; do
  cat "rate$ratio/figures.txt"
done
times > cpu.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "gamma_cpu_s = %.1f\n", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' cpu.txt
