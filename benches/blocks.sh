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
rm -f blocks.txt figures.txt ring_tune.txt tune_points.txt solver_swaps.txt ./*.cpu ./*.rc

# ---------------------------------------------------------------- run parameters
target=2.5e9
step_from=64            # DAC pole step, in codes
step_to=72
pulse_ns=1              # pump pulse for the current and the node pole
width_default=1
fine_default=8
deck_jobs=${BLOCKS_JOBS:-2}   # parallel ngspice runs

# ---------------------------------------------------------------- ring tune
# The walks go first: the divider and the probes wait for their band and code. Every code
# of the tune is walked. Five walked codes, with the four between placed by the DAC's
# current, moved the model's bandwidth at tt by up to 5.9 %.
ring_walks_launch || exit 1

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

# The DAC settles from its step for 200 ns, then each pump gain gets an up and a dn pulse.
# The pump's current still settled from its gain step 10 ns after it: at tt gains 1 to 3 came
# out 3 to 4 % low there against 25 ns.
dac_step_at=20e-9
group_ns=60
up_ns=25
dn_ns=45
{
  pwl_sources c code 7 "0:$step_from $dac_step_at:$step_to"
  changes="0:0" up="0:0" dn="0:0"
  for gain in 0 1 2 3; do
    start=$(( 220 + group_ns * gain ))
    changes+=" ${start}e-9:$gain"
    up+=" $(( start + up_ns ))e-9:1 $(( start + up_ns + pulse_ns ))e-9:0"
    dn+=" $(( start + dn_ns ))e-9:1 $(( start + dn_ns + pulse_ns ))e-9:0"
  done
  pwl_sources gain gain 2 "$changes"
  pwl_sources up up 1 "$up" | sed 's/^vup0 up0 /vup up /'
  pwl_sources dn dn 1 "$dn" | sed 's/^vdn0 dn0 /vdn dn /'
  echo "ven_pump pump_en 0 {vdig}"
} > SOURCES.part
make_deck blocks_control control $(( 220 + 4 * group_ns ))n
launch control

# ---------------------------------------------------------------- PFD
# Reference and div edges at the sources, div offset stepped by 4 ps from -40 ps, 4 ns
# apart. The decision flipped between -17 and -4 ps at tt, ss, ff and ff at 125 C.
pfd_offsets=$(seq -40 4 40)
pfd_cycle=4000          # ps
ref_pwl="0 0" div_pwl="0 0" cycle=0
for offset in 0 0 $pfd_offsets; do
  t=$(( 2000 + pfd_cycle * cycle )) high=$(( pfd_cycle / 2 ))
  ref_pwl+=" $(( t ))p 0 $(( t + 50 ))p {vdig} $(( t + high ))p {vdig} $(( t + high + 50 ))p 0"
  div_pwl+=" $(( t + offset ))p 0 $(( t + offset + 50 ))p {vdig} $(( t + offset + high ))p {vdig} $(( t + offset + high + 50 ))p 0"
  cycle=$(( cycle + 1 ))
done
make_deck blocks_pfd pfd $(( 2000 + pfd_cycle * cycle ))p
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
ring_walks || exit 1
read -r band code < <(awk -v f="$target" '/^#/ { next } { d = $3 - f; d = d < 0 ? -d : d } !seen || d < best { best = d; b = $1; c = $2; seen = 1 } END { print b, c }' ring_tune.txt)

# ---------------------------------------------------------------- divider
# Rate 00 gives the shortest div period. A counter on div steps the coarse code at each
# div edge, and the run lasts the start-up and eight periods more.
period_div=$(awk -v b="$band" -v c="$code" '$1 == b && $2 == c { printf "%.6e", 16 / $3 }' ring_tune.txt)
{
  read -r -a b <<< "$(bits "$band" 3)"
  for bit in 0 1 2; do echo "vb$(( 2 - bit )) band$(( 2 - bit )) 0 $(volts "${b[bit]}")"; done
  echo "vr1 rate1 0 0"
  echo "vr0 rate0 0 0"
} > SOURCES.part
make_deck blocks_divider divider "$(awk -v p="$period_div" 'BEGIN { printf "%.6e", 4e-9 + 9.3 * p }')"
sed -i "s/@ITURN@/$(awk -v c="$code" '$1 == c { print $2 }' walk_dac.txt)/" divider.sp
launch divider

# ---------------------------------------------------------------- model decks
source "$root/benches/model_inputs.sh"
model_inputs_launch "$SIGNOFF_DIR" || exit 1

finish control pfd pulse divider || { echo "a block simulation failed"; exit 1; }
half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')
edges() { "$measure" edges "$@" | awk '{ print $3 }'; }

# ---------------------------------------------------------------- ring figures
band_figures | sed 's/^/tune_/'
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
awk -v step="$dac_step_at" -v pulse="${pulse_ns}e-9" -v group="${group_ns}e-9" -v up_at="${up_ns}e-9" -v dn_at="${dn_ns}e-9" '
  NR == 1 { next }
  function abs(x) { return x < 0 ? -x : x }
  {
    t = $1; ctl = $2; idac = abs($3); into = -($4 + $5)
    if (t <= step) before = idac
    if (t <= step + 200e-9) after = idac
    time[NR] = t; dac[NR] = idac; node[NR] = ctl
    for (g = 0; g < 4; g++) {
      start = 220e-9 + g * group
      if (t > start + up_at + 0.2e-9 && t <= start + up_at + pulse) { up[g] += into; nup[g]++ }
      if (t > start + dn_at + 0.2e-9 && t <= start + dn_at + pulse) { dn[g] += into; ndn[g]++ }
    }
    if (t <= 220e-9 + up_at) rest = ctl
  }
  END {
    for (k = 2; k <= NR; k++) if (time[k] > step && abs(dac[k] - before) >= 0.632 * abs(after - before)) { pole = time[k] - step - 25e-12; break }
    if (!pole) { print "DAC pole: no 63% point after the code step" > "/dev/stderr"; exit 1 }
    pulse_end = 220e-9 + up_at + pulse; peak = 0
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
  echo "$offset $(wrdata_value pfd.dat 'v(early)' "$(awk -v t="$tref" -v c="$pfd_cycle" 'BEGIN { print t + 1.25 * c * 1e-12 }')")"
done < pfd_offsets.txt | awk -v half="$half" 'NR > 2 && NF == 2 { print $1, ($2 > half) }' > pfd_decisions.txt
awk '
  { offset[n + 0] = $1; early[n + 0] = $2; n++ }
  END {
    for (i = 1; i < n; i++) if (early[i] != early[i - 1]) { flips++; at = (offset[i] + offset[i - 1]) / 2 }
    if (flips != 1) { printf "pfd: early flips %d times over the offset sweep\n", flips > "/dev/stderr"; exit 1 }
    printf "early_offset_s = %.4e\n", at
  }' pfd_decisions.txt >> blocks.txt

# ---------------------------------------------------------------- figures
# blocks.txt holds the model's inputs under their dotted names, printed here with underscores
sed 's/^\([a-z_]*\)\.\([a-z0-9]*\) =/\1_\2 =/' blocks.txt
cat figures.txt

# ---------------------------------------------------------------- the model
model_inputs "$SIGNOFF_DIR" || exit 1
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- CPU time
total=$(cpu_seconds ./*.cpu)
echo "bench_cpu_s = $total"
