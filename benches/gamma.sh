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
rm -f ./*.cpu ./*.rc solver_swaps.txt
deck_jobs=${GAMMA_JOBS:-2}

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
match_pct=0.2           # stand-in's control current against the whole DAC's

# band walks
codes="32 96"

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

# ---------------------------------------------------------------- decks
# deck NAME TSTOP TMAX: gamma.sp with the lines in regs, dac, inj_en and reference
deck() {
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NAME@|$1|" \
      -e "s|@TSTOP@|$2|" -e "s|@TMAX@|$3|" -e "s|@FROM@|$(awk -v t="$first_edge" 'BEGIN { print t + 1e-9 }')|" \
      -e "s|@VDD@|$SIGNOFF_VDD|" -e "s|@VDIG@|$SIGNOFF_VDIG|" \
      -e "s|@INJ_EN@|$inj_en|" -e "s|@REFERENCE@|$reference|" "$root/benches/decks/gamma.sp" |
    awk -v regs="$regs" -v dac="$dac" '/@REGISTERS@/ { print regs; next } /@DAC@/ { print dac; next } { print }'
}

# register_lines NAME:BITS:VALUE ...: register sources on the blocks' own nets
register_lines() {
  registers "$@" || return 1
  sed 's/^vreg_/v/; s/ reg_/ /' <<< "$regsources"
}

# The DAC's output device, and its reference diode and cap as the bias's load, are taken
# from the netlist, so that they keep the DAC's own sizes
dac_devices=$(awk '$1 == ".subckt" && $2 == "dac" { inside = 1; next }
  inside && $1 == ".ends" { exit }
  inside && ($1 == "xmout" || $1 == "xmref" || $1 == "xcref") {
    $1 = "xdac" substr($1, 2); found++
    for (i = 2; i <= 5; i++) if ($i == "iref") $i = "idac"
    print }
  END { if (found != 3) { print "dac_devices: " found + 0 " of 3 devices found in the dac" > "/dev/stderr"; exit 1 } }' \
  "$SIGNOFF_NETLIST")

# stand_in VOLTS: the DAC's output device with its gate line held at VOLTS
stand_in() {
  printf '%s\nvgline gline 0 %s' "$dac_devices" "$1"
}

# operating NAME BAND CODE...: the whole DAC's gate line and output current at each code,
# from the operating point of the gamma deck, as "code volts amperes" lines in NAME.txt
operating() {
  local name=$1 band=$2 code bit level
  shift 2
  regs=$(register_lines band:3:$band code:7:$1 width:2:$width fine:4:$fine) || return 1
  dac="xdac vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl dac"
  inj_en=0 reference="0 0 1e-9 0"
  {
    deck "$name" 1n 10p | awk '/^\.save/ { exit } { print }'
    echo ".control"
    for code in "$@"; do
      for (( bit = 6; bit >= 0; bit-- )); do
        (( code >> bit & 1 )) && level=$SIGNOFF_VDIG || level=0
        echo "alter vcode$bit dc=$level"
      done
      echo "op"
      echo "echo operating $code"
      echo "print v(xdac.gline) @n.xdac.xmout.nsg13_hv_pmos[ids]"
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  run_ngspice "$name.sp" "$name.log" || return 1
  awk -v want=$# '$1 == "operating" { code = $2; next }
    $1 == "v(xdac.gline)" { volts = $3; next }
    $1 ~ /^@n\.xdac\.xmout/ && code != "" { print code, volts, $3; code = ""; n++ }
    END { if (n != want) { print "operating: " n " of " want " operating points" > "/dev/stderr"; exit 1 } }' \
    "$name.log" > "$name.txt"
}

# ---------------------------------------------------------------- band walks
# All eight bands at codes 32 and 96, from the ring walks that the tune and stress benches run,
# with the DAC's output stage at the whole DAC's current. A rate takes the band whose mid code
# lies nearest its frequency and the code between 32 and 96 on a line.
band_sweep() {
  local code
  dac_points sweep_dac "$codes"
  finish sweep_dac && dac_points_read sweep_dac "$codes" || { echo "the DAC's operating points failed"; return 1; }
  walk "$(awk -v p="$walk_guess_ps" 'BEGIN { n = split(p, t, " "); for (i = 1; i <= n; i++) printf "%.6e ", t[i] * 1e-12 }')" > walk_slow.txt
  for code in $codes; do ring_run "sweep$code" walk_slow.txt "$code" sweep_dac || return 1; done
  finish $(printf 'sweep%s ' $codes) || { echo "a band walk failed"; return 1; }
  for code in $codes; do walk_frequencies "sweep$code" walk_slow.txt "$code" || return 1; done |
    awk '{ f[$1, $2] = $3 } END { for (b = 0; b < 8; b++) printf "%d %.4f %.4f\n", b, f[b, 32] / 1e9, f[b, 96] / 1e9 }' > bands.txt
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
  local ratio=$1 band=$2 code=$3 volts=$4 current=$5 target period tmax edges last stop
  target=$(awk -v n="$ratio" -v f="$fref" 'BEGIN { print n * f }')
  mkdir -p "rate$ratio" && cd "rate$ratio"
  period=$(awk -v f="$target" 'BEGIN { print 1 / f }')
  tmax=$(awk -v p="$period" -v n="$steps" 'BEGIN { printf "%.3e", p / n }')
  edges=$(reference_edges "$period")
  last=$(tail -1 <<< "$edges")
  stop=$(awk -v t="$last" -v p="$period" -v n="$spacing" 'BEGIN { printf "%.4e", t + (n + 1) * p }')

  regs=$(register_lines band:3:$band width:2:$width fine:4:$fine)
  dac=$(stand_in "$volts")
  inj_en="pwl(0 0 $(awk -v t="$first_edge" 'BEGIN { print t + 0.3e-9, 0, t + 0.35e-9 }') {vdig})"
  reference=$(head -1 <<< "$edges")
  deck gamma "$stop" "$tmax" > gamma.sp
  run_ngspice gamma.sp gamma.log

  # The stand-in must carry the whole DAC's current at this code
  local control
  control=$(awk '$1 == "control_ua" { print $3 }' gamma.log)
  [ -n "$control" ] || { echo "no control current in gamma.log"; return 1; }
  awk -v a="$control" -v b="$current" -v tolerance="$match_pct" 'BEGIN {
    d = 100 * (a - b * 1e6) / (b * 1e6); if (d < 0) d = -d
    if (d > tolerance) { printf "control current %.3f uA, the whole DAC gives %.3f uA\n", a, b * 1e6; exit 1 } }'

  {
    echo "rate_ratio = $ratio"
    echo "band = $band"
    echo "code = $code"
    echo "control_ua = $control"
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
# children_cpu FILE: children's CPU seconds from what times wrote
children_cpu() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f\n", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' "$1"
}

# The rates run one after another, because the sign-off runs every corner of every bench at once.
band_sweep || { echo "band sweep failed"; exit 1; }
: > picks.txt
for ratio in $ratios; do
  pick=$(pick_band "$ratio") || { echo "no band for rate $ratio"; exit 1; }
  echo "$ratio $pick" >> picks.txt
done
# The bank carries no DC current, so the first rate's band serves every code
operating rate_operating "$(awk 'NR == 1 { print $2 }' picks.txt)" $(awk '{ print $3 }' picks.txt) ||
  { echo "operating points of the rates failed"; exit 1; }
times > cpu_sweep.txt

failed=0
while read -r ratio band code; do
  read -r volts current < <(awk -v c="$code" '$1 == c { print $2, $3; exit }' rate_operating.txt)
  # Started apart and waited for at once, so that errexit still holds inside the rate
  ( gamma_rate "$ratio" "$band" "$code" "$volts" "$current" ) < /dev/null > "rate$ratio.log" 2>&1 &
  if ! wait $!; then
    echo "rate $ratio failed:"; tail -20 "rate$ratio.log"; failed=1
  fi
  times > "cpu_rate$ratio.txt"
done < picks.txt
(( failed == 0 )) || exit 1

# ---------------------------------------------------------------- figures
echo "sweep_cpu_s = $(children_cpu cpu_sweep.txt)"
before=$(children_cpu cpu_sweep.txt)
for ratio in $ratios; do
  cat "rate$ratio/figures.txt"
  after=$(children_cpu "cpu_rate$ratio.txt")
  awk -v a="$before" -v b="$after" 'BEGIN { printf "rate_cpu_s = %.1f\n", b - a }'
  grep -E '^Transient (timepoints|iterations) =' "rate$ratio/gamma.log" |
    awk '{ printf "rate_%s = %d\n", $2, $4 }'
  before=$after
done
echo "bench_cpu_s = $before"
