#!/usr/bin/env bash
# ---------------------------------------------------------------- blocks.sh  block measurements at one corner
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}" "${SIGNOFF_TEMP:?}"
measure=$root/build/cmake/measure/peglock-measure
[ -x "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"
rm -f blocks.txt figures.txt ring_tune.txt solver_swaps.txt ./*.cpu ./*.rc

# ---------------------------------------------------------------- run parameters
target=2.5e9
step_from=64            # DAC pole step, in codes
step_to=72
pulse_ns=1              # pump pulse for the current and the node pole
width_default=1
fine_default=8
deck_jobs=${BLOCKS_JOBS:-2}   # parallel ngspice runs

# ---------------------------------------------------------------- helpers
# make_deck TEMPLATE NAME [TSTOP]: header, netlist, stop time and the named .part files spliced in
make_deck() {
  local template=$1 name=$2 tstop=${3:-0}
  awk -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v top="$root/circuits/peglock.sp" \
      -v tstop="$tstop" '
    /^\.include "header.spice"/ { print ".include \"" header "\""; next }
    /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
    /^\.include "peglock.sp"/ { print ".include \"" top "\""; next }
    /^@[A-Z]+@$/ { file = substr($0, 2, length($0) - 2) ".part"; while ((getline line < file) > 0) print line; close(file); next }
    { gsub(/@TSTOP@/, tstop); print }' "$root/benches/decks/$template.sp" > "$name.sp"
}

bits() { # VALUE BITS: the sources' levels, highest bit first
  local value=$1 count=$2 bit
  for (( bit = count - 1; bit >= 0; bit-- )); do printf '%s ' "$(( value >> bit & 1 ))"; done
}

volts() { (( $1 )) && echo "$SIGNOFF_VDIG" || echo 0; }

# ---------------------------------------------------------------- ring tune decks
# Each run holds one code and walks the bands from 0 to 7, so that a code costs one
# operating point. The first whole period after a band switch still came out up to 0.2 %
# short at tt, so each band is timed over its second whole period or a later one, the
# last before the next switch. Code 127 gives every band its longest period, so its run
# goes first on a guess above the slow corner's periods and lays out the other walks.
guess_ps="510 560 620 670 730 790 850 910"
start_ns=2              # start-up from the kick, band 0

# walk PERIODS: one line a band, its start, end and settling time in s
walk() {
  awk -v periods="$1" -v start="${start_ns}e-9" 'BEGIN {
    n = split(periods, t, " "); at = 0
    for (b = 0; b < n; b++) {
      settle = b == 0 ? start : 1.2 * t[b + 1]
      printf "%d %.6e %.6e %.6e\n", b, at, at + settle + 2.1 * t[b + 1], settle
      at += settle + 2.1 * t[b + 1]
    }
  }'
}

# band_sources WALK: the three band bits stepping at the walk's starts, 20 ps edges
band_sources() {
  local bit
  for bit in 2 1 0; do
    awk -v bit="$bit" -v v="$SIGNOFF_VDIG" '
      function level(b) { return int(b / 2 ^ bit) % 2 ? v : 0 }
      { if ($1 == 0) text = "0 " level(0); else text = text sprintf(" %.6e %s %.6e %s", $2, level($1 - 1), $2 + 20e-12, level($1)) }
      END { printf "vb%d band%d 0 pwl(%s)\n", bit, bit, text }' "$1"
  done
}

# ring_run NAME WALK CODE: one deck a code, so that a failed operating point costs one rerun
ring_run() {
  local name=$1 schedule=$2 code=$3 bit
  band_sources "$schedule" > BANDS.part
  read -r -a c <<< "$(bits "$code" 7)"
  {
    for bit in 0 1 2 3 4 5 6; do echo "alter vc$(( 6 - bit )) dc=$(volts "${c[bit]}")"; done
    echo "tran 1p $(awk 'END { printf "%.6e", $3 }' "$schedule") 0 12p"
    echo "let dp0 = v(p0) - v(n0)"
    echo "wrdata $name.dat dp0"
    echo "let idac = @n.xdac.xmout.nsg13_hv_pmos[ids]"
    echo "let ioffset = @n.xring.xmpo.nsg13_hv_pmos[ids]"
    echo "echo \"current $code \$&idac \$&ioffset\""
  } > POINTS.part
  make_deck blocks_ring "$name"
  launch "$name"
}

# walk_frequencies NAME WALK CODE: band, code and frequency from the last period of each band
walk_frequencies() {
  "$measure" edges "$1.dat" dp0 --threshold 0 | awk '{ print $3 }' |
    awk -v code="$3" '
      NR == FNR { start[$1] = $2; end[$1] = $3; settle[$1] = $4; bands = $1 + 1; next }
      { t[n++] = $1 }
      END {
        for (b = 0; b < bands; b++) {
          k = 0
          for (i = 0; i < n; i++) if (t[i] > start[b] + settle[b] && t[i] < end[b]) at[k++] = t[i]
          if (k < 2) { printf "ring tune: code %d band %d crossed %d times in its window\n", code, b, k > "/dev/stderr"; exit 1 }
          printf "%d %d %.6e\n", b, code, 1 / (at[k - 1] - at[k - 2])
        }
      }' "$2" -
}

walk "$(awk -v p="$guess_ps" 'BEGIN { n = split(p, t, " "); for (i = 1; i <= n; i++) printf "%.6e ", t[i] * 1e-12 }')" > walk_slow.txt
ring_run ring_c127 walk_slow.txt 127

# ---------------------------------------------------------------- lv stress: the lv devices of the top
# A listing of the flattened top gives every sg13_lv device and its four terminals.
ramp=10e-9
pwl_vdd="0 0 10n {vdd} 80n {vdd} 90n 0 120n 0 130n {vdd}"
pwl_vdig="0 0 20n 0 30n {vdig} 80n {vdig} 90n 0 100n 0 110n {vdig}"
printf 'vdd    vdd    0  pwl(%s)\nvdig   vdig   0  pwl(%s)\nven    en     0  0\n' "$pwl_vdd" "$pwl_vdig" > SOURCES.part
: > SAVE.part
printf 'listing e\nquit 0\n' > WRITE.part
make_deck blocks_lv lv_list 1n
sed -i 's/^run$//' lv_list.sp
( TIMEFORMAT='%U %S'; { time run_ngspice lv_list.sp lv_list.log; } 2> lv_list.cpu )
awk '$2 == ":" && $3 ~ /^n\./ && $8 ~ /_lv_(n|p)mos_psp$/ { print $3, $4, $5, $6, $7 }' lv_list.log > lv_devices.txt
[ -s lv_devices.txt ] || { echo "lv stress: no sg13_lv device found in the listing"; exit 1; }
awk '{ for (i = 2; i <= 5; i++) if ($i != "0") print $i }' lv_devices.txt | sort -u > lv_nodes.txt
{ printf '.save'; awk '{ printf " v(%s)", $1 }' lv_nodes.txt; echo; } | fold -w 200 -s | sed '2,$s/^/+ /' > SAVE.part
{ printf 'wrdata lv.dat'; awk '{ printf " v(%s)", $1 }' lv_nodes.txt; echo; } > WRITE.part
make_deck blocks_lv lv 200n
launch lv

# ---------------------------------------------------------------- DAC, pump and control node
# pwl_sources NAME NODE BITS "TIME:VALUE ...": one source a bit, highest bit first, 50 ps edges
pwl_sources() {
  local name=$1 node=$2 count=$3 changes=$4 bit change time value level previous text
  for (( bit = count - 1; bit >= 0; bit-- )); do
    text="" previous=""
    for change in $changes; do
      time=${change%%:*} value=${change##*:}
      level=$(volts $(( value >> bit & 1 )))
      if [ -z "$previous" ]; then text="0 $level"
      else text+=" $time $previous $(awk -v t="$time" 'BEGIN { printf "%.6g", t + 50e-12 }') $level"; fi
      previous=$level
    done
    echo "v$name$bit $node$bit 0 pwl($text)"
  done
}

dac_step_at=20e-9
group_ns=60
{
  pwl_sources c code 7 "0:$step_from $dac_step_at:$step_to"
  changes="0:0" up="0:0" dn="0:0"
  for gain in 0 1 2 3; do
    start=$(( 220 + group_ns * gain ))
    changes+=" ${start}e-9:$gain"
    up+=" $(( start + 25 ))e-9:1 $(( start + 25 + pulse_ns ))e-9:0"
    dn+=" $(( start + 45 ))e-9:1 $(( start + 45 + pulse_ns ))e-9:0"
  done
  pwl_sources gain gain 2 "$changes"
  pwl_sources up up 1 "$up" | sed 's/^vup0 up0 /vup up /'
  pwl_sources dn dn 1 "$dn" | sed 's/^vdn0 dn0 /vdn dn /'
  echo "ven_pump pump_en 0 {vdig}"
} > SOURCES.part
make_deck blocks_control control $(( 220 + 4 * group_ns ))n
launch control

# ---------------------------------------------------------------- PFD
# Reference and div edges at the sources, div offset stepped by 4 ps from -40 ps. The
# decision flipped between -17 and -4 ps at tt, ss, ff and ff at 125 C.
pfd_offsets=$(seq -40 4 40)
ref_pwl="0 0" div_pwl="0 0" cycle=0
for offset in 0 0 $pfd_offsets; do
  t=$(( 2000 + 8000 * cycle ))
  ref_pwl+=" $(( t ))p 0 $(( t + 50 ))p {vdig} $(( t + 4000 ))p {vdig} $(( t + 4050 ))p 0"
  div_pwl+=" $(( t + offset ))p 0 $(( t + offset + 50 ))p {vdig} $(( t + offset + 4000 ))p {vdig} $(( t + offset + 4050 ))p 0"
  cycle=$(( cycle + 1 ))
done
make_deck blocks_pfd pfd $(( 2 + 8 * cycle ))n
sed -i -e "s|@REFPWL@|pwl($ref_pwl)|" -e "s|@DIVPWL@|pwl($div_pwl)|" pfd.sp
launch pfd

# ---------------------------------------------------------------- pulse generator
# Cycle j (reference edge at 2 + 8j ns) runs fine code j - 1 for j = 1..16, then the width codes.
# The codes change 2 ns into the reference pulse before, while ref_b is low, as the logic
# changes them. Changed while ref was low, a fine switch that closed met ref_b high, and
# the delays at tt came out up to 28 ps off the monotonic line they now follow.
fine_changes="0:$fine_default" width_changes="0:$width_default"
for (( j = 1; j <= 20; j++ )); do
  t="$(( 8 * j - 4 ))e-9"
  if (( j <= 16 )); then fine_changes+=" $t:$(( j - 1 ))"; else fine_changes+=" $t:$fine_default"; fi
  if (( j <= 16 )); then width_changes+=" $t:$width_default"; else width_changes+=" $t:$(( j - 17 ))"; fi
done
{ pwl_sources fine fine 4 "$fine_changes"; pwl_sources width width 2 "$width_changes"; } > SOURCES.part
make_deck blocks_pulse pulse $(( 2 + 8 * 21 ))n
launch pulse

# ---------------------------------------------------------------- ring tune, the other codes
ring_codes="0 16 32 48 64 80 96 112"
finish ring_c127 || { echo "ring tune: code 127 failed"; exit 1; }
walk_frequencies ring_c127 walk_slow.txt 127 > ring_slow.txt
walk "$(awk '{ printf "%.6e ", 1.03 / $3 }' ring_slow.txt)" > walk_fast.txt
for code in $ring_codes; do ring_run "ring_c$code" walk_fast.txt "$code"; done
finish $(printf 'ring_c%s ' $ring_codes) || { echo "ring tune: a code failed"; exit 1; }

# ---------------------------------------------------------------- ring tune results
{
  cat ring_slow.txt
  for code in $ring_codes; do walk_frequencies "ring_c$code" walk_fast.txt "$code"; done
} > ring_points.txt
grep -h '^current ' ring_c*.log > ring_currents.txt
awk 'NR == FNR { idac[$2] = $3; ioffset[$2] = $4; next }
     { if (!($2 in idac)) { print "ring tune: no currents for code " $2 > "/dev/stderr"; exit 1 }
       print "tune", $1, $2, $3, idac[$2], ioffset[$2] }' ring_currents.txt ring_points.txt |
  sort -k2,2n -k3,3n > tune_points.txt
[ "$(wc -l < tune_points.txt)" -eq $(( 8 * 9 )) ] || { echo "ring tune: $(wc -l < tune_points.txt) of 72 points measured"; exit 1; }
awk '{ printf "%d %d %.6e\n", $2, $3, $4 }' tune_points.txt > ring_tune.txt
read -r band code < <(awk -v f="$target" '{ d = $4 - f; d = d < 0 ? -d : d } NR == 1 || d < best { best = d; b = $2; c = $3 } END { print b, c }' tune_points.txt)

# ---------------------------------------------------------------- divider
# Rate 00 gives the shortest div period. A counter on div steps the coarse code at each
# div edge, and the run lasts the start-up and eight periods more.
period_div=$(awk -v b="$band" -v c="$code" '$2 == b && $3 == c { printf "%.6e", 16 / $4 }' tune_points.txt)
{
  read -r -a b <<< "$(bits "$band" 3)"
  for bit in 0 1 2; do echo "vb$(( 2 - bit )) band$(( 2 - bit )) 0 $(volts "${b[bit]}")"; done
  read -r -a c <<< "$(bits "$code" 7)"
  for bit in 0 1 2 3 4 5 6; do echo "vc$(( 6 - bit )) code$(( 6 - bit )) 0 $(volts "${c[bit]}")"; done
  echo "vr1 rate1 0 0"
  echo "vr0 rate0 0 0"
} > SOURCES.part
make_deck blocks_divider divider "$(awk -v p="$period_div" 'BEGIN { printf "%.6e", 4e-9 + 9.3 * p }')"
launch divider

# ---------------------------------------------------------------- DAC glitch and model decks
# Started behind the divider, so that the short runs fill the second job's gaps
source "$root/benches/model_inputs.sh"
model_inputs_launch "$SIGNOFF_DIR" || exit 1
source "$root/benches/dac_glitch.sh"
dac_glitch_launch || exit 1

finish lv control pfd pulse divider || { echo "a block simulation failed"; exit 1; }
half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')
edges() { "$measure" edges "$@" | awk '{ print $3 }'; }

# ---------------------------------------------------------------- ring figures
awk '
  { f[$2, $3] = $4; if (!($2 in low) || $4 < low[$2]) low[$2] = $4; if (!($2 in high) || $4 > high[$2]) high[$2] = $4 }
  END {
    fmin = 1e99; fmax = 0
    for (b = 0; b < 8; b++) { if (low[b] < fmin) fmin = low[b]; if (high[b] > fmax) fmax = high[b] }
    overlap = 1e99
    for (b = 0; b < 7; b++) {
      shared = (high[b + 1] < high[b] ? high[b + 1] : high[b]) - (low[b + 1] > low[b] ? low[b + 1] : low[b])
      wide = high[b] - low[b] > high[b + 1] - low[b + 1] ? high[b] - low[b] : high[b + 1] - low[b + 1]
      if (100 * shared / wide < overlap) overlap = 100 * shared / wide
    }
    printf "fmin_ghz = %.4f\nfmax_ghz = %.4f\nband_overlap_pct = %.2f\n", fmin / 1e9, fmax / 1e9, overlap
  }' tune_points.txt
echo "tune_band = $band"
echo "tune_code = $code"

# ---------------------------------------------------------------- DAC step and offset
# From the currents of each code's walk: the DAC's output device and the ring's fixed offset source
awk '$2 == 0 && $3 == 0 { i0 = ($5 < 0 ? -$5 : $5); offset = ($6 < 0 ? -$6 : $6) }
     $2 == 0 && $3 == 127 { i127 = ($5 < 0 ? -$5 : $5) }
     END {
       printf "dac_step_a = %.6e\ndac_offset_a = %.6e\n", (i127 - i0) / 127, i0 + offset
     }' tune_points.txt >> blocks.txt
awk '$2 == 0 { i[$3] = ($5 < 0 ? -$5 : $5) }
     END {
       bad = 0; last = -1
       for (c = 0; c <= 127; c++) if (c in i) { if (i[c] <= last) bad++; last = i[c] }
       printf "dac_nonmonotonic = %d\n", bad
     }' tune_points.txt >> figures.txt

# ---------------------------------------------------------------- DAC pole, pump and control node
# The pump's figures are the net current into ctl in its up and dn windows, signed, so a pump
# whose up and dn are exchanged reaches the model as it is. Both device columns read positive
# out of ctl: in the ff run at 125 C ctl fell 15.6 mV in the up window at gain 0 and rose
# 15.7 mV in the dn window, with +141 uA and -149 uA in them.
awk -v step="$dac_step_at" -v pulse="${pulse_ns}e-9" -v group="${group_ns}e-9" '
  NR == 1 { next }
  function abs(x) { return x < 0 ? -x : x }
  {
    t = $1; ctl = $2; idac = abs($3); into = -($4 + $5)
    if (t <= step) before = idac
    if (t <= step + 200e-9) after = idac
    time[NR] = t; dac[NR] = idac; node[NR] = ctl
    for (g = 0; g < 4; g++) {
      start = 220e-9 + g * group
      if (t > start + 25e-9 + 0.2e-9 && t <= start + 25e-9 + pulse) { up[g] += into; nup[g]++ }
      if (t > start + 45e-9 + 0.2e-9 && t <= start + 45e-9 + pulse) { dn[g] += into; ndn[g]++ }
    }
    if (t <= 220e-9 + 25e-9) rest = ctl
  }
  END {
    for (k = 2; k <= NR; k++) if (time[k] > step && abs(dac[k] - before) >= 0.632 * abs(after - before)) { pole = time[k] - step - 25e-12; break }
    if (!pole) { print "DAC pole: no 63% point after the code step" > "/dev/stderr"; exit 1 }
    pulse_end = 220e-9 + 25e-9 + pulse; peak = 0
    for (k = 2; k <= NR; k++) if (time[k] >= pulse_end && time[k] < pulse_end + 15e-9 && abs(node[k] - rest) > peak) { peak = abs(node[k] - rest); tpeak = time[k] }
    for (k = 2; k <= NR; k++) if (time[k] > tpeak && abs(node[k] - rest) <= peak / exp(1)) { settle = time[k] - tpeak; break }
    if (!settle) { print "control node: no 1/e point after the pump pulse" > "/dev/stderr"; exit 1 }
    printf "dac_pole_s = %.4e\nctl_pole_s = %.4e\n", pole, settle
    for (g = 0; g < 4; g++) {
      if (!nup[g] || !ndn[g]) { print "pump: no points in a pulse window" > "/dev/stderr"; exit 1 }
      printf "pump_current_a.g%d = %.4e\npump_dn_current_a.g%d = %.4e\n", g, up[g] / nup[g], g, dn[g] / ndn[g]
    }
  }' control.dat >> blocks.txt

# ---------------------------------------------------------------- divider delay and retime margin
edges divider.dat dp0 --threshold 0 > ring_edges.txt
edges divider.dat 'v(div)' --threshold 0.6 > div_edges.txt
for node in c4 held early; do
  { edges divider.dat "v(xdiv.$node)" --threshold "$half"; "$measure" edges divider.dat "v(xdiv.$node)" --threshold "$half" --falling 2> /dev/null | awk '{ print $3 }' || true; } | sort -g > "node_$node.txt"
done
# The first two div edges come from the start-up. Each later edge shows the code
# read from the counter 1 ns before it, and each code is measured on its last edge.
awk -v half="$half" '
  NR == FNR { edge[n++] = $1; next }
  FNR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  k < n && $1 >= edge[k] - 1e-9 {
    code = ($(column["v(phase2)"]) > half) * 4 + ($(column["v(phase1)"]) > half) * 2 + ($(column["v(phase0)"]) > half)
    print edge[k], code; k++
  }' div_edges.txt divider.dat | awk 'NR > 2' > div_codes.txt
awk '
  FILENAME == "ring_edges.txt" { ring[nring++] = $1; next }
  { last[$2] = $1 }
  END {
    for (k = 0; k < 8; k++) {
      if (!(k in last)) { printf "divider: no div edge for code %d\n", k > "/dev/stderr"; exit 1 }
      for (i = nring - 1; i > 0 && ring[i] > last[k]; i--) ;
      if (i < 1 || i + 1 >= nring) { printf "divider: no ring edges around code %d\n", k > "/dev/stderr"; exit 1 }
      period = ring[i + 1] - ring[i]
      delay = last[k] - ring[i]; while (delay >= period) delay -= period
      printf "divider_delay_s.a%d = %.4e\n", k, delay
    }
  }' ring_edges.txt div_codes.txt >> blocks.txt

# The model scales each delay's phase share from this ring period to the rate it runs
awk 'FILENAME == "div_codes.txt" { if (FNR == 1) from = $1; next }
     $1 >= from { t[n++] = $1 }
     END {
       if (n < 2) { print "divider: no ring edges after the first measured div edge" > "/dev/stderr"; exit 1 }
       printf "divider_period_s = %.6e\n", (t[n - 1] - t[0]) / (n - 1)
     }' div_codes.txt ring_edges.txt >> blocks.txt

# Margin of each retime flop: its data transitions against its clock's rising edges,
# in the second half of each code's div period
margin() { # DATA CLOCK CODES
  awk -v period="$period_div" -v codes="$3" '
    FILENAME == "div_codes.txt" { edge[ne] = $1; code[ne++] = $2; next }
    FILENAME == ARGV[2] { data[n++] = $1; next }
    { clock[m++] = $1 }
    END {
      split(codes, use, " "); for (u in use) wanted[use[u]] = 1
      worst = 1e99
      for (i = 0; i < n; i++) {
        for (e = 0; e < ne && edge[e] < data[i]; e++) ;
        if (e >= ne || !(code[e] in wanted) || edge[e] - data[i] > period / 2) continue
        for (j = 0; j < m; j++) { d = clock[j] - data[i]; d = d < 0 ? -d : d; if (d < worst) worst = d }
      }
      print worst
    }' div_codes.txt "node_$1.txt" "node_$2.txt"
}
edges divider.dat 'v(xdiv.clk)' --threshold "$half" > node_clkrise.txt
edges divider.dat 'v(xdiv.clkb)' --threshold "$half" > node_clkbrise.txt
edges divider.dat 'v(xdiv.c1)' --threshold "$half" > node_c1rise.txt
{
  margin held clkrise "2 3 4 5"
  margin early clkrise "0 1 6 7"
  margin held clkbrise "0 1 6 7"
  margin c4 c1rise "0 1 2 3 4 5 6 7"
} | awk 'NR == 1 || $1 < worst { worst = $1 } END { printf "divider_margin_s = %.4e\n", worst }' >> figures.txt

# ---------------------------------------------------------------- pulse delay and width
# Reference at the pin, pulse centre between injg's 0.9 V crossings
edges pulse.dat 'v(refin)' --threshold "$half" > pulse_ref.txt
edges pulse.dat 'v(injg)' --threshold 0.9 --falling > pulse_fall.txt
edges pulse.dat 'v(injg)' --threshold 0.9 > pulse_rise.txt
awk -v fine_default="$fine_default" '
  FILENAME == "pulse_ref.txt" { ref[nref++] = $1; next }
  FILENAME == "pulse_fall.txt" { fall[nfall++] = $1; next }
  { rise[nrise++] = $1 }
  END {
    for (j = 1; j <= 20; j++) {
      if (j >= nref) { printf "pulse: no reference edge for cycle %d\n", j > "/dev/stderr"; exit 1 }
      f = -1; for (i = 0; i < nfall; i++) if (fall[i] > ref[j] && (j + 1 >= nref || fall[i] < ref[j + 1])) { f = fall[i]; break }
      r = -1; for (i = 0; i < nrise; i++) if (rise[i] > f) { r = rise[i]; break }
      if (f < 0 || r < 0) { printf "pulse: no pulse in cycle %d\n", j > "/dev/stderr"; exit 1 }
      if (j <= 16) printf "pulse_delay_s.f%d = %.4e\n", j - 1, (f + r) / 2 - ref[j]
      else printf "pulse_width_s.w%d = %.4e\n", j - 17, r - f
    }
  }' pulse_ref.txt pulse_fall.txt pulse_rise.txt >> blocks.txt

# ---------------------------------------------------------------- PFD reset pulse and early offset
# early shows the decision of a reference edge after the next one
edges pfd.dat 'v(ref)' --threshold "$half" > pfd_ref.txt
edges pfd.dat 'v(div)' --threshold "$half" > pfd_div.txt
for signal in up dn; do
  paste <(edges pfd.dat "v($signal)" --threshold "$half") \
        <("$measure" edges pfd.dat "v($signal)" --threshold "$half" --falling | awk '{ print $3 }') > "pfd_$signal.txt"
done
awk '{ w = $2 - $1; if (NF == 2 && (!seen || w < least)) { least = w; seen = 1 } }
     END { if (!seen) { print "pfd: no up or dn pulse" > "/dev/stderr"; exit 1 } printf "pfd_reset_s = %.4e\n", least }' \
  pfd_up.txt pfd_dn.txt >> blocks.txt
awk '
  FILENAME == "pfd_ref.txt" { ref[n++] = $1; next }
  { div[m++] = $1 }
  END { for (j = 0; j < n && j < m; j++) print ref[j], div[j] - ref[j] }' pfd_ref.txt pfd_div.txt > pfd_offsets.txt
wrdata_value() { # FILE COLUMN TIME: the column's value at the first row at or after TIME
  awk -v column="$2" -v at="$3" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == column) c = i; next } $1 >= at { print $c; exit }' "$1"
}
while read -r tref offset; do
  echo "$offset $(wrdata_value pfd.dat 'v(early)' "$(awk -v t="$tref" 'BEGIN { print t + 10e-9 }')")"
done < pfd_offsets.txt | awk -v half="$half" 'NR > 2 && NF == 2 { print $1, ($2 > half) }' > pfd_decisions.txt
awk '
  { offset[n + 0] = $1; early[n + 0] = $2; n++ }
  END {
    for (i = 1; i < n; i++) if (early[i] != early[i - 1]) { flips++; at = (offset[i] + offset[i - 1]) / 2 }
    if (flips != 1) { printf "pfd: early flips %d times over the offset sweep\n", flips > "/dev/stderr"; exit 1 }
    printf "early_offset_s = %.4e\n", at
  }' pfd_decisions.txt >> blocks.txt

# ---------------------------------------------------------------- lv stress
awk '
  NR == FNR { for (i = 2; i <= 5; i++) term[FNR, i] = $i; devices = FNR; next }
  FNR == 1 { for (i = 1; i <= NF; i++) { name = $i; gsub(/^v\(|\)$/, "", name); column[name] = i }
             for (d = 1; d <= devices; d++) for (i = 2; i <= 5; i++)
               if (term[d, i] != "0" && !(term[d, i] in column)) { print "lv stress: no column for " term[d, i] > "/dev/stderr"; exit 1 }
             next }
  {
    for (d = 1; d <= devices; d++) {
      high = -1e9; low = 1e9
      for (i = 2; i <= 5; i++) { v = term[d, i] == "0" ? 0 : $(column[term[d, i]]); if (v > high) high = v; if (v < low) low = v }
      if (high - low > worst) worst = high - low
    }
  }
  END { printf "lv_stress_v = %.4f\n", worst }' lv_devices.txt lv.dat

# ---------------------------------------------------------------- figures
# blocks.txt holds the model's inputs under their dotted names, printed here with underscores
sed 's/^\([a-z_]*\)\.\([a-z0-9]*\) =/\1_\2 =/' blocks.txt
cat figures.txt

# ---------------------------------------------------------------- DAC glitch and the model
dac_glitch_figures || exit 1
model_inputs "$SIGNOFF_DIR" || exit 1
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- CPU time
total=$(cpu_seconds ./*.cpu)
echo "bench_cpu_s = $total"
