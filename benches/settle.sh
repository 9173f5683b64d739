#!/usr/bin/env bash
# ---------------------------------------------------------------- settle.sh  settling run with the behavioural ring
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
cosim=$root/build/logic/peglock_logic_cosim.so
for file in "$measure" "$cosim"; do
  [ -e "$file" ] || { echo "missing $file: run make build first"; exit 1; }
done
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- run parameters
ratio=20                # rate code 2, the register's reset value
fref=125e6
target=2.5e9
phase0=200e-12          # div late against ref at the first edge with the pump on
width=1                 # the register's reset value
codes="0 32 64 96 127"    # frequency fit; 32 and 96 come from the tune
code_time=6             # ns of each code's run
pulses=16               # gamma fit
spacing=10
settle=5
fit=4
seed=20
fine=8
ref_start=20.5          # ns
cycles=900              # reference cycles in the settling run
tmax=250e-12            # cnt must not lose an edge, so at least two points in each half cycle
tracked=32              # reference cycles run after the lock flag rises
half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')

# ---------------------------------------------------------------- operating point
tune_ring "$target" > tune.status || { cat tune.status; exit 1; }
echo "preset_band = $band"
echo "tune_code = $code"
divider_band=$(for (( b = 0; b < 8; b++ )); do echo "$b ${fband[b]}"; done |
  awk -v f="$target" -v band="$band" -v f32="$f32" -v f96="$f96" '
    { freq[$1] = $2 }
    END {
      ratio = (f32 + (f32 - f96) / 2) / freq[band]
      for (b = 0; b < 8; b++) {
        d = freq[b] * ratio - f / 1e9; d = d < 0 ? -d : d
        if (b == 0 || d < best) { best = d; pick = b }
      }
      print pick }')
echo "divider_fit_band = $divider_band"
band_sources="vb2 band2 0 $(level $(( band >> 2 & 1 )))
vb1 band1 0 $(level $(( band >> 1 & 1 )))
vb0 band0 0 $(level $(( band & 1 )))"

# ---------------------------------------------------------------- fit decks
# v(ctl) at each code from the operating point of the still ring
# The settling run's ring holds ctl with the still ring's devices, so its ctl
# at a code is this one. One deck serves every code, each from its own point.
control_points() {
  local bit code_now steps=""
  for code_now in $codes; do
    for (( bit = 6; bit >= 0; bit-- )); do
      steps+="alter vc$bit dc=$( (( code_now >> bit & 1 )) && echo "$SIGNOFF_VDIG" || echo 0)"$'\n'
    done
    steps+="op"$'\n'"echo \"ctl_point $code_now \$&v(ctl)\""$'\n'
  done
  awk -v bands="$band_sources" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v steps="$steps" '
    /^\.include "header.spice"/ { print ".include \"" header "\""; next }
    /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
    /^vb[0-2] / { if (!done_bands) print bands; done_bands = 1; next }
    /^vc[0-6] / { sub(/ 0 [^ ]*$/, " 0 dc 0"); print; next }
    /^\.ic / { next }
    /@CONTROL@/ { print steps; next }
    { print }' "$root/benches/decks/ring_tune.sp" > control_points.sp
  run_ngspice control_points.sp control_points.log || return 1
  awk '$1 == "ctl_point" { print $2, $3 }' control_points.log > control_points.txt
  (( $(wc -l < control_points.txt) == $(wc -w <<< "$codes") )) || { echo "control_points: a code has no operating point"; return 1; }
}

# ring frequency at each code of the band, v(ctl) from control_points
# Codes 32 and 96 are the tune's own runs. The others run from their own
# operating point, because the DAC's gate line and ctl take tens of ns to
# follow a code stepped within one deck.
control_fit() {
  local bit sources code_now frequency
  : > control.txt
  for code_now in $codes; do
    case $code_now in
      32) frequency=$f32 ;;
      96) frequency=$f96 ;;
      *)
        sources=""
        for (( bit = 6; bit >= 0; bit-- )); do
          sources+="vc$bit code$bit 0 $(level $(( code_now >> bit & 1 )))"$'\n'
        done
        awk -v bands="$band_sources" -v codes="$sources" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" \
            -v tstop="${code_time}n" -v name="control$code_now" '
          /^\.include "header.spice"/ { print ".include \"" header "\""; next }
          /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
          /^vb[0-2] / { if (!done_bands) print bands; done_bands = 1; next }
          /^vc[0-6] / { if (!done_codes) print codes; done_codes = 1; next }
          /^\.control/ { print ".save v(p0) v(n0)"; print ".tran 1p " tstop " 0 8p"; print; next }
          /@CONTROL@/ { print "set wr_singlescale"; print "set wr_vecnames"; print "run";
                        print "let dp0 = v(p0) - v(n0)"; print "wrdata " name ".dat dp0"; next }
          { print }' "$root/benches/decks/ring_tune.sp" > control$code_now.sp
        run_ngspice control$code_now.sp control$code_now.log || return 1
        frequency=$(ring_frequency control$code_now 3) || return 1 ;;
    esac
    awk -v band="$band" -v code="$code_now" -v f="$frequency" '
      $1 == code { printf "%d %d %.6e %.6f\n", band, code, f * 1e9, $2; found = 1 }
      END { if (!found) { print "control_fit: no v(ctl) at code " code > "/dev/stderr"; exit 1 } }' control_points.txt >> control.txt || return 1
  done
}

# the ring's response to pulses at random fractions of its period
gamma_fit() {
  local period edges last stop
  period=$(awk -v f="$target" 'BEGIN { print 1 / f }')
  edges=$(awk -v period="$period" -v count="$pulses" -v spacing="$spacing" -v seed="$seed" \
              -v high="$SIGNOFF_VDIG" 'BEGIN {
    srand(seed); t = 6e-9
    printf "0 0"
    for (k = 0; k <= count; k++) {
      printf " %.4e 0 %.4e %s %.4e %s %.4e 0", t - 25e-12, t + 25e-12, high, t + 1.5e-9 - 25e-12, high, t + 1.5e-9 + 25e-12
      last = t; t += (spacing + rand()) * period
    }
    printf "\n%.4e\n", last }')
  last=$(tail -1 <<< "$edges")
  stop=$(awk -v t="$last" -v p="$period" -v n="$spacing" 'BEGIN { printf "%.4e", t + (n + 1) * p }')
  registers band:3:$band code:7:$code width:2:$width fine:4:$fine
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
      -e "s|@TSTOP@|$stop|" -e "s|@TMAX@|12e-12|" -e "s|@INJ_ON@|6.3e-9|" -e "s|@INJ_RISE@|6.35e-9|" \
      -e "s|@REFERENCE@|$(head -1 <<< "$edges")|" "$root/benches/behavioural/gamma_fit.sp" |
    awk -v regs="$(sed 's/^vreg_/v/; s/ reg_/ /' <<< "$regsources")" '/@REGISTERS@/ { print regs; next } { print }' > gamma.sp
  run_ngspice gamma.sp gamma.log || return 1

  "$measure" edges gamma.dat dp0 --threshold 0 | awk '{ print "z", $3 }' > gamma.edges
  "$measure" edges gamma.dat 'v(injg)' --threshold 0.9 --falling | awk '{ print "f", $3 }' >> gamma.edges
  "$measure" edges gamma.dat 'v(injg)' --threshold 0.9 | awk '{ print "r", $3 }' >> gamma.edges
  awk -v settle="$settle" -v fit="$fit" '
    $1 == "z" { zero[zeros++] = $2 } $1 == "f" { fall[falls++] = $2 } $1 == "r" { rise[rises++] = $2 }
    function line_fit(first, count,   i, sx, sy, sxx, sxy) {
      sx = sy = sxx = sxy = 0
      for (i = first; i < first + count; i++) { sx += i; sy += zero[i]; sxx += i * i; sxy += i * zero[i] }
      slope = (count * sxy - sx * sy) / (count * sxx - sx * sx); offset = (sy - slope * sx) / count
    }
    END {
      pi = atan2(0, -1); r = 0; width_sum = 0
      for (p = 0; p < falls; p++) {
        while (r < rises && rise[r] <= fall[p]) r++
        if (r >= rises) break
        centre = (fall[p] + rise[r]) / 2; width_sum += rise[r] - fall[p]; widths++
        before = -1; after = -1
        for (i = 0; i < zeros; i++) { if (zero[i] < fall[p]) before = i; if (after < 0 && zero[i] > rise[r]) after = i }
        if (before < fit || after < 0 || after + settle + fit > zeros) continue
        if (p > 0 && zero[before - fit + 1] < rise[r - 1] + settle * (zero[before] - zero[before - 1])) continue
        line_fit(before - fit + 1, fit)
        phase = (centre - offset) / slope; theta = 2 * pi * (phase - int(phase))
        sum = 0
        for (i = after + settle; i < after + settle + fit; i++) {
          n = (zero[i] - offset) / slope; n = int(n + 0.5)
          sum += (offset + slope * n - zero[i]) / slope
        }
        printf "%.6f %.6f\n", theta, 2 * pi * sum / fit
      }
      if (widths == 0) { print "gamma_fit: no pulse on injg" > "/dev/stderr"; exit 1 }
      printf "%.6e\n", width_sum / widths > "pulse_width.txt"
    }' gamma.edges | sort -g > gamma_$ratio.txt
  (( $(wc -l < gamma_$ratio.txt) >= pulses / 2 )) || { echo "gamma_fit: too few pulses measured"; return 1; }
}

# delay from the ring to div at each retime code, whole cycles kept
# The deck starts from 0 V with ctl preset to its operating point at code 0,
# where the DAC carries no current. The DAC is therefore left at code 0, in the
# band whose code 0 lies nearest the target, and the delays are kept in ring
# cycles. The first code waits 36 ns, as at ss div gave no edge before 34 ns.
divider_fit() {
  local bit sources="" phase time start=36 window=10 preset
  preset=$(awk '$1 == 0 { print ".ic v(ctl)=" $2 }' control_points.txt)
  [ -n "$preset" ] || { echo "divider_fit: no v(ctl) at code 0"; return 1; }
  for (( bit = 2; bit >= 0; bit-- )); do
    sources+="vphase$bit phase$bit 0 pwl(0 0"
    for (( phase = 1; phase < 8; phase++ )); do
      time=$(( start + window * phase ))
      sources+=" ${time}n $(level $(( (phase - 1) >> bit & 1 ))) ${time}.05n $(level $(( phase >> bit & 1 )))"
    done
    sources+=")"$'\n'
  done
  registers band:3:$divider_band
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
      -e "s|@TSTOP@|$(( start + 8 * window ))n|" -e "s|@TMAX@|12e-12|" "$root/benches/behavioural/divider_fit.sp" |
    awk -v regs="$(sed 's/^vreg_/v/; s/ reg_/ /' <<< "$regsources")" -v phases="$sources" -v preset="$preset" \
      '/@REGISTERS@/ { print regs; next } /@PHASES@/ { print phases; print preset; next } { print }' > divider.sp
  run_ngspice divider.sp divider.log || return 1

  "$measure" edges divider.dat dp0 --threshold 0 | awk '{ print "z", $3 }' > divider.edges
  "$measure" edges divider.dat 'v(div)' --threshold 0.6 | awk '{ print "d", $3 }' >> divider.edges
  awk -v start="$start" -v window="$window" -v ratio="$ratio" '
    $1 == "z" { zero[zeros++] = $2 } $1 == "d" { div[divs++] = $2 }
    END {
      for (k = 0; k < 8; k++) {
        from = (start + window * k + 1.5) * 1e-9; found = -1
        for (i = 0; i < divs; i++) if (found < 0 && div[i] > from) found = i
        if (found < 0 || div[found] > from + (window - 1.5) * 1e-9) {
          print "divider_fit: no div edge for retime code " k > "/dev/stderr"; exit 1 }
        last = -1
        for (i = 0; i < zeros; i++) if (zero[i] < div[found]) last = i
        if (k == 0) { origin = last; first_div = div[found] }
        period = (zero[last] - zero[last - 4]) / 4
        cycles = int((div[found] - first_div) / (ratio * period) + 0.5)
        printf "%d %.6e %.6e %.6e\n", k, div[found] - zero[origin + ratio * cycles], div[found] - zero[last], period
      } }' divider.edges > divider.txt
}

# Two fit decks run side by side, or one after the other with SETTLE_JOBS=1
# when two corners run at once.
control_points > fit_points.log 2>&1 || { echo "operating points failed:"; tail -20 fit_points.log; exit 1; }
failed=0
if (( ${SETTLE_JOBS:-2} > 1 )); then
  { control_fit && gamma_fit; } > fit_a.log 2>&1 &
  job_a=$!
  divider_fit > fit_b.log 2>&1 &
  job_b=$!
  wait $job_a || { echo "ring and gamma fits failed:"; tail -20 fit_a.log; failed=1; }
  wait $job_b || { echo "divider fit failed:"; tail -20 fit_b.log; failed=1; }
else
  { control_fit && gamma_fit; } > fit_a.log 2>&1 || { echo "ring and gamma fits failed:"; tail -20 fit_a.log; failed=1; }
  divider_fit > fit_b.log 2>&1 || { echo "divider fit failed:"; tail -20 fit_b.log; failed=1; }
fi
(( failed == 0 )) || exit 1

# ---------------------------------------------------------------- fitted model
awk '{ print $1, $2, $3 }' control.txt > ring_tune.txt
{
  awk '{ printf "divider_delay_s.a%d = %.4e\n", $1, $3 }' divider.txt
  printf "pulse_width_s.w%d = %.4e\n" "$width" "$(cat pulse_width.txt)"
} > blocks.txt
pulse_width=$(awk '{ printf "%.5f", $1 * 1e9 }' pulse_width.txt)
nominal=$(awk -v f="$target" 'BEGIN { printf "%.6f", f / 1e9 }')
wrap_time=$(awk -v t="$ref_start" 'BEGIN { printf "%.3f", t + 4.5 }')
delay0=$(awk '$1 == 0 { printf "%.6f", $2 / $4 }' divider.txt)
awk -v corner="$SIGNOFF_CORNER" '
  BEGIN { n = 0; m = 0 }
  FILENAME == ARGV[1] { ctl[n] = $4; freq[n] = $3 / 1e9; n++; next }
  FILENAME == ARGV[2] { theta[m] = $1; gamma[m] = $2; m++; next }
  { cycles[$1] = $2 / $4 }
  END {
    pi = atan2(0, -1)
    print "* ---------------------------------------------------------------- fit.inc  behavioural ring fitted at " corner
    print "* Written by benches/settle.sh from the fit decks of the same run."
    # linear for 20 mV beyond the tune, then flat, for the start-up from 0 V
    printf ".func ring_frequency(v) {pwl(v"
    for (i = 0; i < n; i++) order[i] = i
    for (i = 0; i < n; i++) for (j = i + 1; j < n; j++) if (ctl[order[j]] < ctl[order[i]]) { t = order[i]; order[i] = order[j]; order[j] = t }
    low = order[0]; next_low = order[1]; high = order[n - 1]; next_high = order[n - 2]
    slope_low = (freq[next_low] - freq[low]) / (ctl[next_low] - ctl[low])
    slope_high = (freq[high] - freq[next_high]) / (ctl[high] - ctl[next_high])
    printf "\n+ , %.6f, %.6f", ctl[low] - 1, freq[low] - 0.02 * slope_low
    printf "\n+ , %.6f, %.6f", ctl[low] - 0.02, freq[low] - 0.02 * slope_low
    for (i = 0; i < n; i++) printf "\n+ , %.6f, %.6f", ctl[order[i]], freq[order[i]]
    printf "\n+ , %.6f, %.6f", ctl[high] + 0.02, freq[high] + 0.02 * slope_high
    printf "\n+ , %.6f, %.6f", ctl[high] + 1, freq[high] + 0.02 * slope_high
    print ")}"
    printf ".func ring_gamma(theta) {pwl(theta"
    for (i = m - 3; i < m; i++) printf "\n+ , %.6f, %.6f", theta[i] - 2 * pi, gamma[i]
    for (i = 0; i < m; i++) printf "\n+ , %.6f, %.6f", theta[i], gamma[i]
    for (i = 0; i < 3; i++) printf "\n+ , %.6f, %.6f", theta[i] + 2 * pi, gamma[i]
    print ")}"
    printf ".func divider_delay(k) {pwl(k"
    for (k = 0; k < 8; k++) printf ", %d, %.6f", k, cycles[k]
    print ")}"
  }' control.txt gamma_$ratio.txt divider.txt > fit.inc

# ---------------------------------------------------------------- settling deck
# The bus writes BAND once after its reset, with the override on and the band of the tune.
bus_level() { (( $1 )) && echo "pwl(0 0 $2n 0 $2.05n {vdig} $3n {vdig} $3.05n 0)" || echo 0; }
bus="vpclk    pclk     0  pwl(0 0$(awk 'BEGIN { for (k = 0; k < 30; k++) printf " %dn 0 %d.05n {vdig} %dn {vdig} %d.05n 0", 5 + 10 * k, 5 + 10 * k, 10 + 10 * k, 10 + 10 * k }'))
vpsel    psel     0  $(bus_level 1 32 52)
vpenable penable  0  $(bus_level 1 42 52)
vpwrite  pwrite   0  $(bus_level 1 32 52)
vaddr2   addr2    0  $(bus_level 1 32 52)
vdata8   data8    0  $(bus_level 1 32 52)
vdata2   data2    0  $(bus_level $(( band >> 2 & 1 )) 32 52)
vdata1   data1    0  $(bus_level $(( band >> 1 & 1 )) 32 52)
vdata0   data0    0  $(bus_level $(( band & 1 )) 32 52)"
bus_analog="pclk presetn psel penable pwrite addr2 data8 data2 data1 data0"
bus_digital=$(sed 's/\([a-z0-9]*\)/d_\1/g' <<< "$bus_analog")
bus_word="d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_data8 d_zero d_zero d_zero d_zero d_zero"
bus_word+=" d_data2 d_data1 d_data0 d_zero d_zero d_addr2 d_pwrite d_penable d_psel d_presetn d_pclk"

tstop=$(awk -v t="$ref_start" -v n="$cycles" 'BEGIN { printf "%.4e", (t + 8 * n - 4) * 1e-9 }')
control=$(cat <<CONTROL
set xtrtol=7
stop when v(state1) > $half
run
delete all
meas tran tlast when v(ref)=$half rise=last
let last = length(time) - 1
let tnow = time[last]
let frequency = v(xring.freq)[last]
let tpump = tlast + 8n
let phase = v(xring.wrapped)[last] + $nominal * $wrap_time + frequency * (tpump + $phase0 - tnow) * 1e9 - $delay0
let shift = $ratio * ceil(phase / $ratio) - phase
alter @vshift[dc] = \$&shift
echo "pump_start_s = \$&tpump"
stop when v(state0) > $half
resume
delete all
stop when v(lock) > $half
stop when v(search) > $half
resume
delete all
let last = length(time) - 1
let locked = v(lock)[last] gt $half
if locked
  let tend = time[last] + $tracked * 8n
  stop when time > \$&tend
  resume
  delete all
end
let code = 64*(v(code6) gt $half) + 32*(v(code5) gt $half) + 16*(v(code4) gt $half) + 8*(v(code3) gt $half) + 4*(v(code2) gt $half) + 2*(v(code1) gt $half) + (v(code0) gt $half)
let band = 4*(v(band2) gt $half) + 2*(v(band1) gt $half) + (v(band0) gt $half)
let align = 64*(v(align6) gt $half) + 32*(v(align5) gt $half) + 16*(v(align4) gt $half) + 8*(v(align3) gt $half) + 4*(v(align2) gt $half) + 2*(v(align1) gt $half) + (v(align0) gt $half)
let state = 4*(v(state2) gt $half) + 2*(v(state1) gt $half) + (v(state0) gt $half)
rusage traniter tranpoints totiter
wrdata settle.dat v(ref) v(div) v(injg) v(ctl) v(inj_en) v(pump_en) v(early) code band align state v(lock) v(xring.freq) v(xring.theta) v(xring.kick)
CONTROL
)
# The netlist with the bias's npn devices off self-heating, for this deck only.
# At tt the deck stopped at 605.8 ns in the pump lock on a time step too small
# in the bias's npn xq1, where a step across a whole edge of the behavioural
# div left NaN in the device's temperature node (failure notes 66 and 67).
awk 'tolower($1) == ".subckt" { inside = $2 == "bias" } tolower($1) == ".ends" { inside = 0 }
  inside && tolower($6) == "npn13g2" { $0 = $0 " selft=0"; changed++ } { print }
  END { if (!changed) { print "settle_cells: no npn in the bias" > "/dev/stderr"; exit 1 } }' "$SIGNOFF_NETLIST" > settle_cells.spice || exit 1
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_DIR/settle_cells.spice|" -e "s|@ROOT@|$root|" \
    -e "s|@FIT@|$SIGNOFF_DIR/fit.inc|" -e "s|@COSIM@|$cosim|" -e "s|@TSTOP@|$tstop|" -e "s|@TMAX@|$tmax|" \
    -e "s|@REF_START@|${ref_start}n|" -e "s|@RESET_RELEASE@|$(awk -v t="$ref_start" 'BEGIN { print t + 20 }')n|" \
    -e "s|@RESET_RISE@|$(awk -v t="$ref_start" 'BEGIN { print t + 20.05 }')n|" -e "s|@NOMINAL@|$nominal|" -e "s|@RATIO@|$ratio|" \
    -e "s|@WRAP_TIME@|$wrap_time|" -e "s|@PULSE_WIDTH@|$pulse_width|" \
    -e "s|@BUS_ANALOG@|$bus_analog|" -e "s|@BUS_DIGITAL@|$bus_digital|" -e "s|@BUS_WORD@|$bus_word|" \
    "$root/benches/decks/settle.sp" |
  awk -v bus="$bus" -v ctl="$control" '/@BUS@/ { print bus; next } /@CONTROL@/ { print ctl; next } { print }' > settle.sp

TIMEFORMAT='%U %S'
{ time run_ngspice settle.sp settle.log > settle.status; } 2> settle.cpu || { cat settle.status; exit 1; }
echo "settle_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' settle.cpu)"
# times runs in this shell, since in a pipeline it would report the pipeline's own subshell
times > times.txt
awk '{ for (i = 1; i <= NF; i++) { split($i, f, "m"); total += f[1] * 60 + f[2] } }
  END { if (total <= 0) { print "bench CPU time not read" > "/dev/stderr"; exit 1 } printf "bench_cpu_s = %.1f\n", total }' times.txt

# ---------------------------------------------------------------- fitted figures
echo "fit_band = $band"
awk 'NR == 1 { printf "fit_freq_code%d_hz = %.4e\nfit_ctl_code%d_v = %.4f\n", $2, $3, $2, $4 }
     { last = $0 } END { split(last, f, " "); printf "fit_freq_code%d_hz = %.4e\nfit_ctl_code%d_v = %.4f\n", f[2], f[3], f[2], f[4] }' control.txt
awk 'NR == 1 || $2 < low { low = $2 } NR == 1 || $2 > high { high = $2 } END {
  printf "fit_gamma_pulses = %d\nfit_gamma_min_rad = %.4f\nfit_gamma_max_rad = %.4f\n", NR, low, high }' gamma_$ratio.txt
cat blocks.txt

# ---------------------------------------------------------------- figures
tpump=$(sed -n 's/^pump_start_s = //p' settle.log)
[ -n "$tpump" ] || { echo "the logic never left its bias wait"; exit 1; }
"$measure" lockerror settle.dat --ref 'v(ref)' --div 'v(div)' --threshold "$half" --period 8e-9 --cycles 16 \
  --at "$tpump" --name pump_start_error_ps

# the logic's states with the time each was entered
awk -v vdig="$SIGNOFF_VDIG" 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  { state = int($column["state"] + 0.5); if (state != previous || NR == 2) { printf "state%d_entry_s = %.4e\n", state, $1; previous = state } }
  END { printf "final_state = %d\nfinal_code = %d\nfinal_align = %d\n", state, int($column["code"] + 0.5), int($column["align"] + 0.5) }' settle.dat |
  tee states.txt | awk -F' = ' '/_entry_s/ && seen[$1]++ { next } { print }'

# time the lock flag rose
awk -v half="$half" 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  $column["v(lock)"] > half { printf "lock_time_s = %.4e\n", $1; found = 1; exit }
  END { if (!found) print "the lock flag never rose" }' settle.dat

# injection on and the pump off over the measured window
window=$(tail -1 settle.dat | awk '{ print $1 - 128e-9 }')
pulses_seen=$("$measure" edges settle.dat 'v(injg)' --threshold 0.9 --falling |
  awk -v from="$window" '$3 >= from { n++ } END { print n + 0 }')
pump_on=$(awk -v from="$window" -v half="$half" 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  $1 >= from && $column["v(pump_en)"] > half { n++ } END { print n + 0 }' settle.dat)
echo "injection_pulses = $pulses_seen"
[ "$pulses_seen" -eq 16 ] || { echo "injection was not on in the measured window"; exit 1; }
[ "$pump_on" -eq 0 ] || { echo "the pump was on in the measured window"; exit 1; }
