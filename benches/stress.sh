#!/usr/bin/env bash
# ---------------------------------------------------------------- stress.sh  lv device stress through ramps and in operation
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}" "${SIGNOFF_TEMP:?}"
measure=$root/build/cmake/measure/peglock-measure
[ -x "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"
rm -f ./*.cpu ./*.rc solver_swaps.txt lv_devices.txt
deck_jobs=${STRESS_JOBS:-2}

# ---------------------------------------------------------------- lv devices of the top
# A listing of the flattened top gives every sg13_lv device and its four terminals, the
# flops' inner nodes among them.
# registers NAME:BITS:VALUE ...: the logic's outputs, a set bit riding on vdig as the logic's
# own supply carries it
register_sources() {
  local field name bits value bit
  for field in "$@"; do
    IFS=: read -r name bits value <<< "$field"
    for (( bit = bits - 1; bit >= 0; bit-- )); do
      if (( value >> bit & 1 )); then echo "vr_$name$bit $name$bit vdig 0"; else echo "vr_$name$bit $name$bit 0 0"; fi
    done
  done | sed 's/^vr_\(pump_en\|inj_en\)0 \(pump_en\|inj_en\)0 /vr_\1 \2 /'
}

# The logic holds its reset values, band at 111 and the rest at 0.
pwl_vdd="0 0 10n {vdd} 80n {vdd} 90n 0 120n 0 130n {vdd}"
pwl_vdig="0 0 20n 0 30n {vdig} 80n {vdig} 90n 0 100n 0 110n {vdig}"
{
  printf 'vdd    vdd    0  pwl(%s)\nvdig   vdig   0  pwl(%s)\nven    en     0  0\n' "$pwl_vdd" "$pwl_vdig"
  register_sources band:3:7 code:7:0 pump_en:1:0 gain:2:0 inj_en:1:0 width:2:0 align:7:0 rate:2:0
} > SOURCES.part
: > SAVE.part
printf 'listing e\nquit 0\n' > WRITE.part
make_deck blocks_lv lv_list 1n
sed -i 's/^run$//' lv_list.sp
( TIMEFORMAT='%U %S'; { time run_ngspice lv_list.sp lv_list.log; } 2> lv_list.cpu )
awk '$2 == ":" && $3 ~ /^n\./ && $8 ~ /_lv_(n|p)mos_psp$/ { print $3, $4, $5, $6, $7 }' lv_list.log > lv_devices.txt
[ -s lv_devices.txt ] || { echo "lv stress: no sg13_lv device found in the listing"; exit 1; }
awk '{ for (i = 2; i <= 5; i++) if ($i != "0") print $i }' lv_devices.txt | sort -u > lv_nodes.txt
{ printf '.save'; awk '{ printf " v(%s)", $1 }' lv_nodes.txt; echo; } | fold -w 200 -s | sed '2,$s/^/+ /' > SAVE.part

# ---------------------------------------------------------------- supply ramps, bias off
# vdd first on the way up and down, then vdig first, and 70 ns more for slow leaks
{ printf 'wrdata lv_ramps.dat'; awk '{ printf " v(%s)", $1 }' lv_nodes.txt; echo; } > WRITE.part
make_deck blocks_lv lv_ramps 200n
launch lv_ramps

# ---------------------------------------------------------------- in operation at 2.5 GHz
# Band and code from walks at codes 32 and 96 with the DAC's output stage
target=2.5e9
dac_points stress_dac "32 96"
finish stress_dac && dac_points_read stress_dac "32 96" || { echo "stress: the DAC's operating points failed"; exit 1; }
walk "$(awk -v p="$walk_guess_ps" 'BEGIN { n = split(p, t, " "); for (i = 1; i <= n; i++) printf "%.6e ", t[i] * 1e-12 }')" > walk_slow.txt
ring_run ring_c32 walk_slow.txt 32 stress_dac
ring_run ring_c96 walk_slow.txt 96 stress_dac
finish ring_c32 ring_c96 || { echo "stress: a ring walk failed"; exit 1; }
{ walk_frequencies ring_c32 walk_slow.txt 32 && walk_frequencies ring_c96 walk_slow.txt 96; } > stress_tune.txt
read -r band code < <(awk -v f="$target" '{ hz[$1, $2] = $3 }
  END {
    for (b = 0; b < 8; b++) {
      a = hz[b, 32]; z = hz[b, 96]; mid = (a + z) / 2; d = mid - f; d = d < 0 ? -d : d
      if (b == 0 || d < best) { best = d; pick = b }
    }
    a = hz[pick, 32]; z = hz[pick, 96]
    c = int(32 + 64 * (f - a) / (z - a) + 0.5)
    print pick, (c < 0 ? 0 : c > 127 ? 127 : c)
  }' stress_tune.txt)
[ -n "$code" ] || { echo "stress: no band and code for $target Hz"; exit 1; }
echo "stress_band = $band"
echo "stress_code = $code"
register_sources band:3:"$band" code:7:"$code" pump_en:1:0 gain:2:0 inj_en:1:1 width:2:1 align:7:8 rate:2:2 > SOURCES.part
# div is among the lv nodes, as the divider's output buffer drives it
grep -qx div lv_nodes.txt || { echo "stress: div is not an lv node"; exit 1; }
{ echo "let dp0 = v(xtop.p0) - v(xtop.n0)"; printf 'wrdata lv_run.dat dp0'; awk '{ printf " v(%s)", $1 }' lv_nodes.txt; echo; } > WRITE.part
sed -i '1s/^\.save/.save v(xtop.p0) v(xtop.n0)/' SAVE.part
make_deck stress_run lv_run 40n
launch lv_run

finish lv_ramps lv_run || { echo "a stress simulation failed"; exit 1; }

# ---------------------------------------------------------------- operation check
# The run counts only if the divider divided. At ss the ring ran steadily only 18 ns in, and
# the 30 ns run gave one div edge, so the run lasts 40 ns. In this deck the ring runs 2 to 8 %
# above the tuned 2.5 GHz and was still drifting 30 ns in at tt, ss and ff.
ring_hz=$("$measure" edges lv_run.dat dp0 --threshold 0 | awk '$3 > 25e-9 { t[n++] = $3 }
  END { if (n < 3) exit 1; printf "%.6e\n", (n - 1) / (t[n - 1] - t[0]) }') ||
  { echo "stress: the ring did not run in the operation deck"; exit 1; }
div_edges=$("$measure" edges lv_run.dat 'v(div)' --threshold "$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')" | wc -l)
echo "stress_ring_ghz = $(awk -v f="$ring_hz" 'BEGIN { printf "%.4f", f / 1e9 }')"
echo "stress_div_edges = $div_edges"
(( div_edges >= 2 )) || { echo "stress: the divider gave $div_edges rising edges in the operation deck"; exit 1; }

# ---------------------------------------------------------------- stress
# stress FILE: the highest voltage between two terminals of any lv device, and where
stress() {
  awk '
    NR == FNR { name[FNR] = $1; for (i = 2; i <= 5; i++) term[FNR, i] = $i; devices = FNR; next }
    FNR == 1 { for (i = 1; i <= NF; i++) { node = $i; gsub(/^v\(|\)$/, "", node); column[node] = i }
               for (d = 1; d <= devices; d++) for (i = 2; i <= 5; i++)
                 if (term[d, i] != "0" && !(term[d, i] in column)) { print "lv stress: no column for " term[d, i] > "/dev/stderr"; exit 1 }
               next }
    {
      for (d = 1; d <= devices; d++) {
        high = -1e9; low = 1e9
        for (i = 2; i <= 5; i++) { v = term[d, i] == "0" ? 0 : $(column[term[d, i]]); if (v > high) high = v; if (v < low) low = v }
        if (high - low > worst) { worst = high - low; where = name[d]; at = $1 }
      }
    }
    END { if (!worst) { print "lv stress: no samples" > "/dev/stderr"; exit 1 } printf "%.4f %s %.4e\n", worst, where, at }' lv_devices.txt "$1"
}
read -r ramps ramps_device ramps_at < <(stress lv_ramps.dat)
read -r run run_device run_at < <(stress lv_run.dat)
[ -n "$ramps" ] && [ -n "$run" ] || { echo "lv stress: no figure"; exit 1; }
echo "lv_stress_ramps_v = $ramps"
echo "lv_stress_run_v = $run"
echo "# ramps: $ramps V on $ramps_device at $ramps_at s; operation: $run V on $run_device at $run_at s"
awk -v a="$ramps" -v b="$run" 'BEGIN { printf "lv_stress_v = %.4f\n", (a > b ? a : b) }'
echo "bench_cpu_s = $(cpu_seconds ./*.cpu)"
