#!/usr/bin/env bash
# ---------------------------------------------------------------- inputs_test.sh  loop bench's model inputs on a known deck
# Usage: inputs_test.sh ROOT MEASURE_TOOL
set -euo pipefail
root=${1:?project root}
measure=${2:?peglock-measure}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

# ---------------------------------------------------------------- known deck
# Ring of 400 ps from time zero; the first pulse at 20.451 ns moves it on by 0.3 rad. The
# reference rises every 8 ns from 20.001 ns, the divider 30 ps after it and then 4 ps
# earlier each cycle. The code drops by one for the second cycle and ctl follows it through
# a 40 ns pole, and early is decided where the divider leads the reference. Edges fall
# on odd ps and rows on even ones, so every threshold crossing is exact.
ring=400e-12
first_edge=20.001e-9
pulse=20.451e-9
advance=0.3
pole=40e-9
cycles=12
awk -v t="$ring" -v r0="$first_edge" -v c0="$pulse" -v g="$advance" -v tau="$pole" -v n="$cycles" 'BEGIN {
  pi = 3.14159265358979
  print " time v(xtop.ref) v(div) v(xtop.injg) v(xtop.ctl) code v(early) dp0"
  rows = int((n * 8e-9 + r0 + 1.2e-9) / 2e-12)
  for (i = 0; i <= rows; i++) {
    time = i * 2e-12
    ref = 0; div = 0; gate = 1.8; early = 0
    for (k = 0; k < n; k++) {
      edge = r0 + k * 8e-9; lag = 30e-12 - 4e-12 * k
      if (time >= edge && time < edge + 4e-9) ref = 1.2
      if (time >= edge + lag && time < edge + lag + 4e-9) div = 1.2
      if (time > c0 + k * 8e-9 - 60e-12 && time < c0 + k * 8e-9 + 60e-12) gate = 0
      if (k >= 1 && time >= edge && time < edge + 8e-9 && 30e-12 - 4e-12 * (k - 1) < 1e-12) early = 1.2
    }
    code = time >= r0 + 8.15e-9 && time < r0 + 16.15e-9 ? 40 : 41
    drop = 0
    if (time >= r0 + 8.15e-9) drop = 1 - exp((r0 + 8.15e-9 - time) / tau)
    if (time >= r0 + 16.15e-9) drop -= 1 - exp((r0 + 16.15e-9 - time) / tau)
    phase = time / t + (time >= c0 ? g / (2 * pi) : 0)
    printf " %.9e %g %g %g %.9f %d %g %.9f\n", time, ref, div, gate, 0.7 - 2e-4 * drop, code, early, sin(2 * pi * phase)
  } }' > loop.dat

cat > loop.log <<LOG
ring_period_s = 4.00000E-10
loop_correction_s = 0.00000E-12
loop_lock_phase_s = 2.00000E-10
trim_fraction = 37
LOG
for k in $(seq 0 15); do echo "$k 5e-10 $(awk -v k="$k" 'BEGIN { printf "%.6f %.6f", k * 0.392699, 0.2 }') sweep"; done > probe.sweep

# ---------------------------------------------------------------- the bench's own lines
# They run in a shell of their own, since errexit is off inside a condition
block=$(sed -n '/^# -* the model.s inputs for the same step/,/^# -* figures/p' "$root/benches/loop.sh")
[ -n "$block" ] || { echo "FAIL loop.sh has no model-input block"; exit 1; }
{
  echo 'set -euo pipefail'
  echo "measure=$measure SIGNOFF_CORNER=tt half=0.6 gate_half=0.9 period=8e-9 ratio=20 code=41 band=2"
  echo "slope=-3.4e6 shift=3 drop=3 step=30e-12 idle=0 restore_edge=4"
  sed -n '/^crossings() /p; /^pulse_edges() {/,/^}/p' "$root/benches/loop.sh"
  echo "$block"
} > inputs.sh
bash inputs.sh

# ---------------------------------------------------------------- checks
failures=0
expect() { # NAME VALUE TOLERANCE
  local value
  value=$(awk -v name="$1" '$1 == name { print $3 }' model/state.txt)
  if [ -z "$value" ] || ! awk -v v="$value" -v e="$2" -v d="$3" 'BEGIN { exit !((v - e) ^ 2 <= d ^ 2) }'; then
    echo "FAIL $1 = ${value:-missing}, expected $2 within $3"; failures=$((failures + 1))
  fi
}
expect free_period_s   4.0e-10  1e-15
expect start_error_s   30e-12   0.01e-12
expect first_theta_rad "$(awk -v c="$pulse" -v t="$ring" 'BEGIN { u = c / t; print 2 * 3.14159265358979 * (u - int(u)) }')" 1e-3
expect first_gamma_rad "$advance" 1e-3
expect dac_pole_s      "$pole"  2e-9
expect early_offset_s  0        0.01e-12
expect fraction        37       0
expect restore_edge    4        0
# a deck without its code column, or with a row short of a value, fails the block
for broken in '1s/ code / kode /' '2000s/ [^ ]* \([^ ]*\)$/ x\1/'; do
  cp loop.dat whole.dat
  sed -i "$broken" loop.dat
  if bash inputs.sh > /dev/null 2>&1; then
    echo "FAIL the block took a loop.dat edited by '$broken'"; failures=$((failures + 1))
  fi
  mv whole.dat loop.dat
done
exit $(( failures > 0 ))
