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
slot=5.5                # ns a band, six periods of band 7 at ss after 0.5 ns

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

# ---------------------------------------------------------------- band sweep
# All eight bands at codes 32 and 96, one deck a code, shared by the three rates. A rate takes
# the band whose mid code lies nearest its frequency and the code between 32 and 96 on a line.
band_sweep() {
  local bit b on off sources=""
  for bit in 2 1 0; do
    sources+="vb$bit band$bit 0 pwl(0 0"
    for (( b = 1; b < 8; b++ )); do
      on=$(awk -v b="$b" -v s="$slot" 'BEGIN { printf "%.2fn", 3 + s * b }')
      off=$(awk -v b="$b" -v s="$slot" 'BEGIN { printf "%.2fn", 3.02 + s * b }')
      sources+=" $on $(level $(( (b - 1) >> bit & 1 ))) $off $(level $(( b >> bit & 1 )))"
    done
    sources+=")"$'\n'
  done
  local stop pid32 pid96
  stop=$(awk -v s="$slot" 'BEGIN { printf "%.2fn", 3 + 8 * s }')
  ring_deck sweep32 "$sources" 32 "$stop" > sweep32.status 2>&1 &
  pid32=$!
  ring_deck sweep96 "$sources" 96 "$stop" > sweep96.status 2>&1 &
  pid96=$!
  wait $pid32 || { cat sweep32.status; return 1; }
  wait $pid96 || { cat sweep96.status; return 1; }

  local from f32 f96
  : > bands.txt
  for (( b = 0; b < 8; b++ )); do
    from=$(awk -v b="$b" -v s="$slot" 'BEGIN { print 3.5 + s * b }')
    f32=$(ring_frequency sweep32 "$from") || return 1
    f96=$(ring_frequency sweep96 "$from") || return 1
    echo "$b $f32 $f96" >> bands.txt
  done
}

# pick_band RATIO: band and code for that rate from bands.txt
pick_band() {
  awk -v f="$(awk -v n="$1" -v f="$fref" 'BEGIN { print n * f / 1e9 }')" '
    { d = ($2 + $3) / 2 - f; d = d < 0 ? -d : d }
    NR == 1 || d < best { best = d; band = $1; a = $2; b = $3 }
    END {
      if (NR != 8) { print "pick_band: " NR " bands in the sweep" > "/dev/stderr"; exit 1 }
      if (a == b) { print "pick_band: no slope between codes 32 and 96 in band " band > "/dev/stderr"; exit 1 }
      c = int(32 + (f - a) * 64 / (b - a) + 0.5); if (c < 0) c = 0; if (c > 127) c = 127
      print band, c }' bands.txt
}

# ---------------------------------------------------------------- one rate
gamma_rate() {
  local ratio=$1 target period tmax edges last stop
  target=$(awk -v n="$ratio" -v f="$fref" 'BEGIN { print n * f }')
  read -r band code < <(pick_band "$ratio")
  [ -n "$code" ] || { echo "no band for rate $ratio"; return 1; }
  mkdir -p "rate$ratio" && cd "rate$ratio"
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

# ---------------------------------------------------------------- rates in turn
# The rates run one after another, because the sign-off runs every corner of every bench at once.
band_sweep || { echo "band sweep failed"; exit 1; }
failed=0
for ratio in $ratios; do
  # Started apart and waited for at once, so that errexit still holds inside the rate
  ( gamma_rate "$ratio" ) > "rate$ratio.log" 2>&1 &
  if ! wait $!; then
    echo "rate $ratio failed:"; tail -20 "rate$ratio.log"; failed=1
  fi
done
(( failed == 0 )) || exit 1

# ---------------------------------------------------------------- figures
for ratio in $ratios; do
  cat "rate$ratio/figures.txt"
done
times > cpu.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "gamma_cpu_s = %.1f\n", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' cpu.txt
