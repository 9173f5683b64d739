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
pulses=20
spacing=7               # whole ring periods between pulses, plus a random fraction
settle=3                # ring periods after a pulse left out of the fits
fit=3
first_edge=4e-9         # no pulse on this edge, inj_en rises after it
seed=20
steps=50                # time steps a ring period, as 40 left crossings off the settled line

# band sweep
start=6                 # ns of start-up at band 0, as the ring's bias settles for 5 ns
slot_base=2.4           # ns at band 0, 0.5 ns and four periods of band 0 at ss with a tenth to spare
slot_step=0.2           # ns more a band, four times the period's growth a band at ss

# The fraction of a period added between pulses is random, not a fixed step. With a fixed step
# the ring locks to the reference wherever the response equals minus that step, and the sweep stalls.
# Six whole periods, with two to settle, read the response 0.013 rad low on average at ss and
# 2.5 GHz, as the ring still drifts back below the fits' tolerance there.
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
# switch_time B: ns at which band B starts, band 0 after the start-up and band 8 at the end
switch_time() {
  awk -v b="$1" -v start="$start" -v base="$slot_base" -v step="$slot_step" \
    'BEGIN { printf "%.2f", start + base * b + step * b * (b - 1) / 2 }'
}

# band_frequency NAME B: GHz over three periods of band B, from 0.5 ns after its switch. Fails when
# the band's slot holds fewer than four rising crossings, so that a slow ring never reads the next band.
band_frequency() {
  local name=$1 b=$2 from to
  from=$(awk -v t="$(switch_time "$b")" 'BEGIN { print t + 0.5 }')
  to=$(switch_time $(( b + 1 )))
  "$measure" edges "$name.dat" dp0 --threshold 0 |
    awk -v from="${from}e-9" -v to="${to}e-9" -v b="$b" '$3 >= from && $3 < to { t[n++] = $3 } END {
      if (n < 4) { print "band_frequency: " n " crossings of band " b " before its slot ends" > "/dev/stderr"; exit 1 }
      printf "%.4f\n", 3 / (t[3] - t[0]) / 1e9 }'
}

# All eight bands at codes 32 and 96, one deck a code, shared by the three rates. A rate takes
# the band whose mid code lies nearest its frequency and the code between 32 and 96 on a line.
# Bands switch in a few ps, so each one gets 0.5 ns to settle and three periods measured.
# A band measured before the bias has settled reads up to 0.1 % fast.
band_sweep() {
  local bit b on off sources=""
  for bit in 2 1 0; do
    sources+="vb$bit band$bit 0 pwl(0 0"
    for (( b = 1; b < 8; b++ )); do
      on=$(switch_time "$b")
      off=$(awk -v t="$on" 'BEGIN { printf "%.2f", t + 0.02 }')
      sources+=" ${on}n $(level $(( (b - 1) >> bit & 1 ))) ${off}n $(level $(( b >> bit & 1 )))"
    done
    sources+=")"$'\n'
  done
  local stop pid32 pid96
  # A stop at 27.80 ns ended both decks in a time step too small at the stop
  stop=$(awk -v t="$(switch_time 8)" 'BEGIN { printf "%dn", t + 1 }')
  ring_deck sweep32 "$sources" 32 "$stop" > sweep32.status 2>&1 &
  pid32=$!
  ring_deck sweep96 "$sources" 96 "$stop" > sweep96.status 2>&1 &
  pid96=$!
  wait $pid32 || { cat sweep32.status; return 1; }
  wait $pid96 || { cat sweep96.status; return 1; }

  local f32 f96
  : > bands.txt
  for (( b = 0; b < 8; b++ )); do
    f32=$(band_frequency sweep32 "$b") || return 1
    f96=$(band_frequency sweep96 "$b") || return 1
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
# cpu_seconds FILE: children's CPU seconds from what times wrote
cpu_seconds() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f\n", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' "$1"
}

# The rates run one after another, because the sign-off runs every corner of every bench at once.
band_sweep || { echo "band sweep failed"; exit 1; }
times > cpu_sweep.txt
failed=0
for ratio in $ratios; do
  # Started apart and waited for at once, so that errexit still holds inside the rate
  ( gamma_rate "$ratio" ) > "rate$ratio.log" 2>&1 &
  if ! wait $!; then
    echo "rate $ratio failed:"; tail -20 "rate$ratio.log"; failed=1
  fi
  times > "cpu_rate$ratio.txt"
done
(( failed == 0 )) || exit 1

# ---------------------------------------------------------------- figures
echo "sweep_cpu_s = $(cpu_seconds cpu_sweep.txt)"
before=$(cpu_seconds cpu_sweep.txt)
for ratio in $ratios; do
  cat "rate$ratio/figures.txt"
  after=$(cpu_seconds "cpu_rate$ratio.txt")
  awk -v a="$before" -v b="$after" 'BEGIN { printf "rate_cpu_s = %.1f\n", b - a }'
  grep -E '^Transient (timepoints|iterations) =' "rate$ratio/gamma.log" |
    awk '{ printf "rate_%s = %d\n", $2, $4 }'
  before=$after
done
echo "bench_cpu_s = $before"
