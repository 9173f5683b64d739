#!/usr/bin/env bash
# ---------------------------------------------------------------- dac_glitch.sh  DAC charge at code toggles

# dac_glitch [RUN_FOLDER]: toggles the code high, low and high again, one reference cycle
# apart, for each pair in dac_glitch_pairs, and prints the charge that the DAC's output
# carries into ctl beyond the ideal staircase, in code-cycles. It runs in RUN_FOLDER, or in
# $SIGNOFF_DIR without one. dac_glitch_launch starts the runs beside others, and
# dac_glitch_figures waits for them and measures; both work in the folder.
dac_glitch_pairs="64:63 32:31 37:36"
dac_glitch_cycle=8e-9
dac_glitch_first=20e-9
dac_glitch_edge=50e-12
dac_glitch_stop=250e-9
dac_glitch_fit_from=130e-9

dac_glitch() {
  local folder=${1:-${SIGNOFF_DIR:-}}
  declare -F launch > /dev/null || source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/common.sh"
  [ -n "$folder" ] || { echo "dac_glitch: no run folder and no SIGNOFF_DIR"; return 1; }
  mkdir -p "$folder" && cd "$folder" || return 1
  dac_glitch_launch && dac_glitch_figures
}

dac_glitch_names() {
  local pair
  for pair in $dac_glitch_pairs; do printf 'dac_glitch_c%s dac_glitch_c%s_still ' "${pair%%:*}" "${pair%%:*}"; done
}

# dac_glitch_launch: writes the decks in the current folder and starts them
dac_glitch_launch() {
  local name
  dac_glitch_decks || return 1
  for name in $(dac_glitch_names); do launch "$name"; done
}

dac_glitch_decks() (
  set -euo pipefail
  local root
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDIG:?}"
  rm -f dac_glitch_*.txt dac_glitch_*.cpu
  local first=$dac_glitch_first edge=$dac_glitch_edge second
  second=$(awk -v a="$first" -v b="$dac_glitch_cycle" 'BEGIN { printf "%.6g", a + b }')

  local pair high low name bit level_high level_low changed b h l
  for pair in $dac_glitch_pairs; do
    high=${pair%%:*} low=${pair##*:} name=c$high

    # code sources, each through two sg13g2 inverters as the logic drives them
    : > "$name.sources"
    changed=""
    for (( bit = 6; bit >= 0; bit-- )); do
      level_high=$(dac_glitch_level $(( high >> bit & 1 )))
      level_low=$(dac_glitch_level $(( low >> bit & 1 )))
      if [ "$level_high" = "$level_low" ]; then
        echo "vc$bit cin$bit 0 dc $level_high" >> "$name.sources"
      else
        awk -v bit="$bit" -v h="$level_high" -v l="$level_low" -v a="$first" -v b="$second" -v e="$edge" 'BEGIN {
          printf "vc%d cin%d 0 dc %s pwl(0 %s %.6g %s %.6g %s %.6g %s %.6g %s)\n", bit, bit, h, h, a, h, a + e, l, b, l, b + e, h }' >> "$name.sources"
        changed+="$bit:$level_high:$level_low "
      fi
      echo "xdrva$bit cmid$bit cin$bit vdig 0 sg13g2_inv_1" >> "$name.sources"
      echo "xdrvb$bit code$bit cmid$bit vdig 0 sg13g2_inv_1" >> "$name.sources"
    done
    [ -n "$changed" ] || { echo "dac_glitch: pair $pair changes no bit"; return 1; }

    # settled currents at both codes, then the toggle
    {
      echo "op"
      echo "let ihigh = @n.xdac.xmout.nsg13_hv_pmos[ids]"
      echo "echo \"dac_point high \$&ihigh\""
      for bit in $changed; do IFS=: read -r b h l <<< "$bit"; echo "alter vc$b dc=$l"; done
      echo "op"
      echo "let ilow = @n.xdac.xmout.nsg13_hv_pmos[ids]"
      echo "echo \"dac_point low \$&ilow\""
      for bit in $changed; do IFS=: read -r b h l <<< "$bit"; echo "alter vc$b dc=$h"; done
      dac_glitch_transient "dac_glitch_$name.dat" "$dac_glitch_stop"
    } > "$name.control"
    dac_glitch_deck "$root" "$name.sources" "$name.control" "dac_glitch_$name.sp"

    # The same run without the toggle. The transient drifts from the operating point by
    # about 6 % of a step over 300 ns at tt, so the toggle is measured against this run.
    sed 's/ pwl(.*)$//' "$name.sources" > "$name.still.sources"
    dac_glitch_transient "dac_glitch_${name}_still.dat" "$dac_glitch_stop" > "$name.still.control"
    dac_glitch_deck "$root" "$name.still.sources" "$name.still.control" "dac_glitch_${name}_still.sp"
  done
)

# dac_glitch_figures: waits for the runs, then the charge of each pair and the figures
dac_glitch_figures() {
  finish $(dac_glitch_names) || { echo "dac_glitch: a run failed"; return 1; }
  dac_glitch_measure
}

dac_glitch_measure() (
  set -euo pipefail
  local pair name cycle=$dac_glitch_cycle fit_from=$dac_glitch_fit_from
  for pair in $dac_glitch_pairs; do
    name=c${pair%%:*}

    # Charge beyond the staircase, trapezoids over each run's own points. The path pole is
    # slow at low codes (280 ns at code 32 and 170 ns at code 37, tt), so the difference
    # of the two runs is carried on past the stop time as an exponential fitted from fit_from.
    awk -v name="$name" -v cycle="$cycle" -v fit_from="$fit_from" '
      function at(r, t,   k) { for (k = 2; k <= n[r]; k++) if (time[r, k] >= t) return value[r, k - 1] + (value[r, k] - value[r, k - 1]) * (t - time[r, k - 1]) / (time[r, k] - time[r, k - 1]); return value[r, n[r]] }
      FILENAME ~ /\.log$/ { if ($1 == "dac_point") point[$2] = $3 < 0 ? -$3 : $3; next }
      FNR == 1 {
        if (!("high" in point) || !("low" in point)) { print "dac_glitch: no settled currents in the log of " name > "/dev/stderr"; exit 1 }
        high = point["high"]; step = high - point["low"]; run++; next
      }
      {
        k = ++n[run]; time[run, k] = $1; value[run, k] = ($2 < 0 ? -$2 : $2) - high
        if (k > 1) charge[run] += (time[run, k] - time[run, k - 1]) * (value[run, k] + value[run, k - 1]) / 2
      }
      END {
        if (run != 2 || n[1] < 2 || n[2] < 2 || time[1, n[1]] != time[2, n[2]]) { print "dac_glitch: the runs of " name " are missing or end apart" > "/dev/stderr"; exit 1 }
        if (step <= 0) { printf "dac_glitch: %s steps by %g A, not up\n", name, step > "/dev/stderr"; exit 1 }
        stop = time[1, n[1]]; early = at(1, fit_from) - at(2, fit_from); late = value[1, n[1]] - value[2, n[2]]
        tail = 0                    # a difference under a thousandth of a step is left out
        if (late / step > 1e-3 || late / step < -1e-3) {
          if (early / late <= 1) { printf "dac_glitch: %s does not settle, %.4f steps at %g s and %.4f at the stop\n", name, early / step, fit_from, late / step > "/dev/stderr"; exit 1 }
          tail = late * (stop - fit_from) / log(early / late)
        }
        glitch = (charge[1] - charge[2] + tail + step * cycle) / (step * cycle)
        printf "%s %.6e %.6e %.6e %.6e\n", name, high, step, glitch, tail / (step * cycle)
      }' "dac_glitch_$name.log" "dac_glitch_$name.dat" "dac_glitch_${name}_still.dat" > "dac_glitch_$name.txt" || return 1
  done

  # figures
  cat dac_glitch_c*.txt | awk '
    { high[$1] = $2; printf "dac_glitch_codes_%s = %.4f\n", $1, $4
      if (NR == 1 || ($4 < 0 ? -$4 : $4) > worst) { worst = $4 < 0 ? -$4 : $4; signed = $4 } }
    END {
      if (!("c64" in high) || !("c32" in high)) { print "dac_glitch: codes 64 and 32 are both needed for the step" > "/dev/stderr"; exit 1 }
      printf "dac_glitch_codes = %.4f\ndac_step_ua = %.4f\n", signed, (high["c64"] - high["c32"]) / 32 * 1e6 }'
  local cpu
  cpu=$(cpu_seconds dac_glitch_*.cpu)
  echo "dac_glitch_cpu_s = $cpu"
)

# dac_glitch_transient DATA STOP: the transient and its output current
dac_glitch_transient() {
  echo "tran 0.1n $2 0 0.5n"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "let idac = @n.xdac.xmout.nsg13_hv_pmos[ids]"
  echo "wrdata $1 idac"
}

# dac_glitch_deck ROOT SOURCES CONTROL DECK: the template with the corner and the parts spliced in
dac_glitch_deck() {
  awk -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v sources="$2" -v control="$3" '
    /^\.include "header.spice"/ { print ".include \"" header "\""; next }
    /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
    /^@SOURCES@$/ { while ((getline line < sources) > 0) print line; next }
    /^@CONTROL@$/ { while ((getline line < control) > 0) print line; next }
    { print }' "$1/benches/decks/dac_glitch.sp" > "$4"
}

dac_glitch_level() { (( $1 )) && echo "$SIGNOFF_VDIG" || echo 0; }

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  set -euo pipefail
  dac_glitch "$@"
fi
