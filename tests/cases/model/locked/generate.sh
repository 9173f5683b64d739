#!/usr/bin/env bash
# ---------------------------------------------------------------- generate.sh  locked-loop test inputs from a loop run
# Usage: generate.sh LOOP_FOLDER MEASURE_TOOL
# Writes gamma_20.txt, state.txt and response.txt here from a loop bench folder, as the loop bench
# itself is to write them. The committed files came from the loop bench at tt run on main at commit
# edc06a2 (its folder build/signoff/peglock/spec/loop/tt): the phase response from probe.sweep, the
# ring period, correction and locked phase from loop.log, band and code from command.log, the ring's
# slope from tune.txt, the register words and the reference period from loop.sp, and the response
# from the reference and divider edges in loop.dat.
set -euo pipefail
run=${1:?loop bench folder}
measure=${2:?peglock-measure}
here=$(cd "$(dirname "$0")" && pwd)
for file in probe.sweep loop.log command.log tune.txt loop.sp loop.dat header.spice; do
  [ -s "$run/$file" ] || { echo "$run/$file is missing or empty"; exit 1; }
done

value() { # FILE NAME: the last `NAME = value` in FILE
  awk -v name="$2" '$1 == name && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$1" ||
    { echo "$1 has no $2" >&2; exit 1; }
}

# word NAME: a register word from the deck's sources, highest bit first
word() {
  awk -v name="$1" '$1 ~ "^vreg_" name "[0-9]+$" { bit = substr($1, length("vreg_" name) + 1); w += ($4 == "0" ? 0 : 2 ^ bit); n++ }
    END { if (!n) exit 1; print w }' "$run/loop.sp" || { echo "loop.sp has no register $1" >&2; exit 1; }
}

# ---------------------------------------------------------------- phase response
{
  echo "# loop probe, corner tt"
  echo "# Test input written by tests/cases/model/locked/generate.sh"
  sort -g -k3 "$run/probe.sweep" | awk '{ printf "%.6f %.6f\n", $3, $4 }'
} > "$here/gamma_20.txt"

# ---------------------------------------------------------------- locked state
ring=$(value "$run/loop.log" ring_period_s)
lock=$(value "$run/loop.log" loop_lock_phase_s)
reference=$(awk '$1 == "vref" { sub(/\)$/, "", $NF); print $NF }' "$run/loop.sp" | sed 's/n$/e-9/')
rate=$(word rate)
ratio=$(( rate == 0 ? 16 : rate == 1 ? 18 : 20 ))
read -r f32 f96 < <(awk '/^tune_f32_ghz/ { a = $3 } /^tune_f96_ghz/ { b = $3 } END { print a, b }' "$run/tune.txt")

# The loop bench's reference comes 30 ps early (its step=30e-12), hence the negative step
awk -v ring="$ring" -v lock="$lock" -v reference="$reference" -v ratio="$ratio" \
    -v band="$(value "$run/command.log" preset_band)" -v code="$(value "$run/command.log" preset_code)" \
    -v f32="$f32" -v f96="$f96" -v shift="$(word ishift)" -v drop="$(word idrop)" 'BEGIN {
  pi = 3.14159265358979
  print "# Test input written by tests/cases/model/locked/generate.sh from the loop bench at tt"
  printf "ring_period_s       = %.6e\n", ring
  printf "correction_s        = %.6e\n", ratio * ring - reference
  printf "lock_theta_rad      = %.6f\n", 2 * pi * lock / ring
  printf "reference_period_s  = %.6e\n", reference
  printf "ratio               = %d\n", ratio
  printf "code                = %d\n", code
  printf "band                = %d\n", band
  printf "hz_per_code         = %.6e\n", (f96 - f32) * 1e9 / 64
  printf "integral_shift      = %d\n", shift
  printf "integral_drop       = %d\n", drop
  printf "step_s              = %.6e\n", -30e-12
}' > "$here/state.txt"

# ---------------------------------------------------------------- response
half=$(awk -F= '/^\.param vdig=/ { print $2 / 2 }' "$run/header.spice")
[ -n "$half" ] || { echo "$run/header.spice gives no vdig"; exit 1; }
{
  echo "# Test input written by tests/cases/model/locked/generate.sh from the loop bench at tt"
  echo "# cycle error_ps, divider minus reference"
  awk 'FNR == NR { divider[n++] = $3; next }
    {
      best = 1
      for (k = 0; k < n; k++) { e = divider[k] - $3; if (e * e < best * best) best = e }
      if (best * best > 16e-18) { print "no divider edge within 4 ns of the reference edge at " $3 > "/dev/stderr"; exit 1 }
      printf "%d %.3f\n", FNR - 1, best * 1e12
    }' <("$measure" edges "$run/loop.dat" 'v(div)' --threshold "$half") \
       <("$measure" edges "$run/loop.dat" 'v(xtop.ref)' --threshold "$half")
} > "$here/response.txt"
echo "wrote gamma_20.txt, state.txt and response.txt in $here"
