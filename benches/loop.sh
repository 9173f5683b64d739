#!/usr/bin/env bash
# ---------------------------------------------------------------- loop.sh  whole-loop bench on transistors
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
cosim=$root/build/logic/peglock_logic_cosim.so
for file in "$measure" "$cosim" "$root/build/cmake/model/peglock-model"; do
  [ -e "$file" ] || { echo "missing $file: run make build first"; exit 1; }
done
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- run parameters
rate=2                  # divide by 20, 2.5 GHz
ratio=20
target=2.5e9
period=8e-9
step=30e-12             # reference early against the locked position
# Two lock windows follow the restore: at ss the trimmed code pulls the loop in
# only during the first, so the flag rises from the second.
cycles=42               # reference cycles from the step on
tail=1.2e-9             # run on past the last reference edge for its pulse and a div edge up to a slip late
after=10                # the residual is read this many cycles after the step
window=16               # cycles of the lock, spur and power figures
margin=8e-12            # aimed correction above the response's least advance
floor=3e-12             # least clearance of either end of the response
gain=2
width=1
fraction=0              # restored with the code, as the front end ran it
window_code=0           # lock window of 16 cycles
shift=7                 # integral shift and tracking drop at their reset values:
drop=6                  # tracking step 2/256
trim_cycles=3           # the restore's fraction is trimmed after this many reference cycles
restore_edge=4          # the logic loads a restore on its fifth reference edge (make logic-reset)
probes=16               # pulses across the ring period, one for each fine code
spacing=$ratio          # ring periods between probe pulses: one reference period, the loop's own rhythm
snap_op=8e-9            # the front end's state is taken here after an operating point
snap_ramp=60e-9         # or after a supply ramp, once ctl has settled
first_stop=10e-9        # div has run by then
second_stop=19e-9       # one div period after the coarse retime is set
trial_stop=6e-9         # short whole-loop run for its ring period
tmax=8e-12
reltol=2e-3             # half the time points of 1e-3; the ring runs 0.08 % slower, the same in every deck here

half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')
gate_half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
TIMEFORMAT='%U %S'
(( trim_cycles < restore_edge )) || { echo "the trim must be written before the logic loads the restore"; exit 1; }

# The netlist with the ring's npn devices off self-heating, for every deck here. At
# ss the resume after the trim stop ended on a time step too small in a ring npn
# whose temperature node had gone to NaN; they dissipate well under 1 mW each, and
# the settling deck does the same for the bias (failure notes 67 and 70).
netlist=$SIGNOFF_DIR/loop_cells.spice
awk 'tolower($1) == ".subckt" { inside = $2 == "ring_stage" } tolower($1) == ".ends" { inside = 0 }
  inside && tolower($6) == "npn13g2" { $0 = $0 " selft=0"; changed++ } { print }
  END { if (!changed) { print "loop_cells: no npn in the ring stage" > "/dev/stderr"; exit 1 } }' "$SIGNOFF_NETLIST" > "$netlist" || exit 1

# timed NAME: runs one deck and keeps its CPU time in NAME.cpu
timed() {
  local name=$1
  { time run_ngspice "$name.sp" "$name.log" > "$name.status"; } 2> "$name.cpu" || { cat "$name.status"; exit 1; }
}

# sources NAME:BITS:VALUE ...: register nets driven straight, highest bit first
sources() {
  local field name bits value bit
  for field in "$@"; do
    IFS=: read -r name bits value <<< "$field"
    (( value >= 0 && value < (1 << bits) )) || { echo "register $name = $value does not fit $bits bits"; exit 1; }
    if (( bits == 1 )); then
      echo "v$name $name 0 $(level "$value")"
      continue
    fi
    for (( bit = bits - 1; bit >= 0; bit-- )); do
      echo "v$name$bit $name$bit 0 $(level $(( value >> bit & 1 )))"
    done
  done
}

# ---------------------------------------------------------------- ring tune at this corner
tune_ring "$target"
echo "preset_band = $band"
slope=$(awk -v a="$f32" -v b="$f96" 'BEGIN { printf "%.6e", (b - a) * 1e9 / 64 }')

# ---------------------------------------------------------------- front end: ring, injector, bias, dac and idle pump
# front NAME CODE TSTOP REFERENCE FINE_SOURCES: free-running until the snapshot, then the
# reference; the start follows $start, either from the operating point or from a supply ramp
front() {
  local name=$1 code=$2 tstop=$3 reference=$4 fine=$5 control registers vdd_from vdig_from kick option
  if [ "$start" = op ]; then
    vdd_from={vdd} vdig_from={vdig} kick=".ic v(xtop.p0)=1.7 v(xtop.n0)=1.4" option=""
  else
    vdd_from=0 vdig_from=0 kick="" option=uic
  fi
  control=$(cat <<CONTROL
stop when time = $snap
tran 1p $tstop 0 $tmax $option
write $name.snap.raw
resume
let dp0 = v(xtop.p0) - v(xtop.n0)
wrdata $name.dat dp0 v(xtop.injg) v(xtop.ref)
CONTROL
)
  registers=$(sources band:3:$band code:7:$code width:2:$width inj_en:1:1 pump_en:1:0 gain:2:$gain)
  registers+=$'\n'"$fine"
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$netlist|" -e "s|@REFERENCE@|$reference|" \
      -e "s|@FROM_VDD@|$vdd_from|" -e "s|@FROM_VDIG@|$vdig_from|" -e "s|@KICK@|$kick|" -e "s|@RELTOL@|$reltol|" \
      "$root/benches/decks/inject_lock.sp" |
    awk -v regs="$registers" -v ctl="$control" '/@REGISTERS@/ { print regs; next } /@CONTROL@/ { print ctl; next } { print }' \
    > "$name.sp"
  { time run_ngspice "$name.sp" "$name.log" > "$name.status"; } 2> "$name.cpu"
}

# ring period from the rising zero crossings of p0-n0 between two times
ring_period() {
  "$measure" edges "$1.dat" dp0 --threshold 0 |
    awk -v from="$2" -v to="$3" '$3 >= from && $3 <= to { t[n++] = $3 } END {
      if (n < 8) { print "ring_period: fewer than eight crossings" > "/dev/stderr"; exit 1 }
      printf "%.6e\n", (t[n - 1] - t[0]) / (n - 1) }'
}

# probe: the front end with its probe pulses after the snapshot
probe() {
  # A pulse ahead of the snapshot leaves the pulse generator as a running loop
  # would, since after its operating point a slow node made the next pulse 18 ps
  # late at tt. Two pulses a reference period apart then give the delay after an
  # idle stretch and in the loop's rhythm, and probe pulses land a sixteenth of
  # a ring period later each time with the fine code stepping, which gives the
  # phase response and the delay of each fine code.
  estimate=$(awk -v g="$f32" -v s="$slope" -v c="$code" 'BEGIN { printf "%.6e", 1 / (g * 1e9 + s * (c - 32)) }')
  probe_period=$(awk -v t="$estimate" -v k="$spacing" 'BEGIN { printf "%.6e", (k + 1 / 16) * t }')
  probe_start=$(awk -v s="$snap" 'BEGIN { printf "%.6e", s + 1e-9 }')
  awk -v w="$snap" -v s="$probe_start" -v p="$probe_period" -v r="$period" -v n="$probes" 'BEGIN {
    printf "%.6e 8 warm\n%.6e 8 first\n%.6e 8 spaced\n", w - 7.5e-9, s, s + r
    for (k = 1; k <= n; k++) printf "%.6e %d sweep\n", s + r + k * p, k - 1 }' > probe.plan
  probe_stop=$(awk -v p="$probe_period" 'END { printf "%.6e", $1 + p + 0.2e-9 }' probe.plan)
  reference=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { printf "pwl(0 0" }
    { printf " %.6e 0 %.6e %s %.6e %s %.6e 0", $1, $1 + 50e-12, v, $1 + 1.25e-9, v, $1 + 1.3e-9 } END { print ")" }' probe.plan)
  fine_sources=""
  for bit in 3 2 1 0; do
    fine_sources+="vfine$bit align$bit 0 pwl(0 $(level $(( 8 >> bit & 1 )))"
    fine_sources+=$(awk -v bit="$bit" -v v="$SIGNOFF_VDIG" '
      NR > 1 { printf " %.6e %s %.6e %s", edge + 0.6e-9, level, edge + 0.62e-9, int($2 / 2 ^ bit) % 2 ? v : 0 }
      { edge = $1; level = int($2 / 2 ^ bit) % 2 ? v : 0 }' probe.plan)
    fine_sources+=")"$'\n'
  done
  front probe "$code" "$probe_stop" "$reference" "$fine_sources"
}

# The operating point of the front end does not converge at every corner; a
# supply ramp then stands in, with time for ctl and the DAC's gate line to settle.
start=op snap=$snap_op
if ! probe; then
  start=ramp snap=$snap_ramp
  probe || { cat probe.status; exit 1; }
fi
echo "front_ramp_start = $([ "$start" = ramp ] && echo 1 || echo 0)"

# ---------------------------------------------------------------- ring period, pulse delay and phase response
crossings() { "$measure" edges "$1.dat" dp0 --threshold 0 | awk '{ print $3 }'; }
# pulse_edges NAME FROM: falling and rising gate crossings of each pulse after FROM
pulse_edges() {
  paste <("$measure" edges "$1.dat" 'v(xtop.injg)' --threshold "$gate_half" --falling | awk -v t="$2" '$3 > t { print $3 }') \
        <("$measure" edges "$1.dat" 'v(xtop.injg)' --threshold "$gate_half" | awk -v t="$2" '$3 > t { print $3 }')
}
settled=$(awk -v s="$snap" 'BEGIN { printf "%.6e", s - 4e-9 }')
probe_ring=$(ring_period probe "$settled" "$snap")
pulse_edges probe "$(awk -v s="$snap" 'BEGIN { printf "%.6e", s - 7.6e-9 }')" > probe.pulses
crossings probe > probe.crossings
[ "$(wc -l < probe.pulses)" -eq "$(wc -l < probe.plan)" ] ||
  { echo "probe run gave $(wc -l < probe.pulses) pulses, expected $(wc -l < probe.plan)"; exit 1; }

# one line a pulse: fine code, pulse delay from the reference source's edge, theta and gamma in rad, kind
paste probe.pulses probe.plan | awk -v pi=3.14159265358979 -v t="$probe_ring" -v k="$spacing" '
  FNR == NR { x[n++] = $1; next }
  $5 == "warm" { next }
  {
    centre = ($1 + $2) / 2; i = FNR - 1

    # free-running grid from the crossings ahead of the pulse
    before = 0; sum = 0
    for (j = 0; j < n; j++)
      if (x[j] > centre - (k - 3) * t && x[j] <= centre - 0.5 * t) {
        if (before == 0) first = x[j]
        sum += x[j] - t * int((x[j] - first) / t + 0.5); before++
      }
    if (before < 2) { print "probe pulse " i ": too few crossings before it" > "/dev/stderr"; exit 1 }
    anchor = sum / before

    # the crossings after it, once the ring has recovered
    shift = 0; after = 0
    for (j = 0; j < n; j++)
      if (x[j] >= centre + 2.5 * t && x[j] <= centre + (k - 0.5) * t) {
        u = (x[j] - anchor) / t; shift += u - int(u + 0.5); after++
      }
    if (after < 2) { print "probe pulse " i ": too few crossings after it" > "/dev/stderr"; exit 1 }

    u = (centre - anchor) / t; u -= int(u)
    printf "%d %.6e %.6f %.6f %s\n", $4, centre - $3, 2 * pi * u, -2 * pi * shift / after, $5
  }' probe.crossings - > probe.response
awk '$5 == "sweep"' probe.response > probe.sweep
ref_delay=$("$measure" edges probe.dat 'v(xtop.ref)' --threshold "$half" |
  awk -v s="$probe_start" '$3 > s { printf "%.6e", $3 - s; exit }')
echo "probe_ring_ps = $(awk -v t="$probe_ring" 'BEGIN { printf "%.3f", t * 1e12 }')"
echo "reference_delay_ps = $(awk -v t="$ref_delay" 'BEGIN { printf "%.3f", t * 1e12 }')"
awk '{ printf "pulse_delay_ps = %.3f\n", $2 * 1e12 }' probe.sweep

# The sweep's delays are moved to the loop's rhythm by the spaced pulse at the
# same fine code, since the pulse generator remembers the last pulse for some ns.
rhythm=$(awk '$5 == "spaced" { s = $2 } $5 == "sweep" && $1 == 8 { w = $2 } END { printf "%.6e", s - w }' probe.response)
idle=$(awk '$5 == "first" { f = $2 } $5 == "spaced" { s = $2 } END { printf "%.6e", f - s }' probe.response)
echo "pulse_rhythm_shift_ps = $(awk -v v="$rhythm" 'BEGIN { printf "%.3f", v * 1e12 }')"
echo "first_pulse_extra_ps = $(awk -v v="$idle" 'BEGIN { printf "%.3f", v * 1e12 }')"

# ---------------------------------------------------------------- whole-loop deck writer
# Every node of the front end's instance is held at its value at the snapshot
# while the operating point solves the rest; the ring then runs on from there,
# and the slow nodes (ctl, gate lines, bias) need no settling.
snapshot_ic() {
  awk '
    /^Variables:/ { names = 1; next }
    /^Values:/ { names = 0; values = 1; next }
    names { name[$1] = $2; kind[$1] = $3; count = $1 + 1; next }
    values && NF {
      if (NF == 2) { index_ = 0; last[0] = $2; next }
      last[++index_] = $1
    }
    END {
      if (!values || index_ != count - 1) { print "snapshot: no complete point in the raw file" > "/dev/stderr"; exit 1 }
      for (i = 1; i < count; i++)
        if (kind[i] == "voltage" && name[i] ~ /^v\(xtop\./) { printf ".ic %s=%s\n", name[i], last[i]; n++ }
      if (n < 100) { print "snapshot: only " n " front-end nodes" > "/dev/stderr"; exit 1 }
    }' "$1"
}

# ---------------------------------------------------------------- register bus
# bus_plan CODE TSTOP [STOP...]: the bus sources of the whole-loop deck in $bus.
# The first pclk edge resets the registers while presetn is low; a burst of
# edges 40 ps apart then writes CONTROL, RESTORE_CODE and RESTORE, so that
# the restored codes reach the blocks within 0.4 ns of the start. At each
# stop RESTORE is written again with the align that the control section set
# on the sources valign6..0, which add to data6..0. The restore is still
# waiting for the reference then, so only its fields change. The reference
# domain loads the restored level on its fifth edge, straight from the bus
# registers, so the trim stop after the fourth edge writes RESTORE_CODE once
# more: valign6..0 carry the code there and vtrim7..0 the fraction, and vclock
# and vstrobe, placed by the control section, give pclk from then on and the
# one penable of the write.
bus_plan() {
  local code=$1 tstop=$2 stops="${*:3}" control_word restore_code_word restore_word bit
  control_word=$(( rate | 1 << 4 | width << 8 | window_code << 12 ))
  restore_code_word=$(( code | fraction << 8 ))
  restore_word=$(( 8 | band << 8 | gain << 12 | 1 << 15 ))
  restore_high=$(( restore_word & ~127 ))
  bus=$(awk -v vdig="$SIGNOFF_VDIG" -v tstop="$tstop" -v stops="$stops" \
      -v control="$control_word" -v restore_code="$restore_code_word" -v restore="$restore_word" \
      -v high="$restore_high" '
    function event(t, name, value) { times[n] = t; names[n] = name; values[n] = value; n++ }
    function word(t, address, data,   b) {
      for (b = 0; b < 3; b++) event(t, "addr" (b + 2), int(address / 2 ^ b) % 2)
      for (b = 0; b < 16; b++) event(t, "data" b, int(data / 2 ^ b) % 2)
    }
    function idle(t) { event(t, "psel", 0); event(t, "penable", 0); event(t, "pwrite", 0); word(t, 0, 0) }
    function transfer(t, address, data) {
      event(t - 20e-12, "psel", 1); event(t - 20e-12, "pwrite", 1); event(t - 20e-12, "penable", 0)
      word(t - 20e-12, address, data); event(t + 20e-12, "penable", 1)
      edges[e++] = t; edges[e++] = t + 40e-12
    }
    BEGIN {
      n = 0; e = 0
      event(0, "pclk", 0); event(0, "presetn", 0); idle(0)

      # reset edge, then the three writes
      edges[e++] = 20e-12; event(40e-12, "presetn", 1)
      transfer(60e-12, 0, control)
      transfer(140e-12, 6, restore_code)
      transfer(220e-12, 7, restore)
      idle(280e-12)

      count = split(stops, stop, " ")
      for (k = 1; k <= count; k++) { transfer(stop[k] + 80e-12, 7, high); idle(stop[k] + 140e-12) }

      # RESTORE_CODE set up for the trim write, which vclock and vstrobe make
      if (count) {
        t = stop[count] + 200e-12
        event(t, "psel", 1); event(t, "pwrite", 1); event(t, "addr3", 1); event(t, "addr4", 1)
      }
      for (k = 0; k < e; k++) { event(edges[k], "pclk", 1); event(edges[k] + 20e-12, "pclk", 0) }

      # one pwl a signal, 5 ps edges
      for (k = 0; k < n; k++) order[k] = k
      for (i = 1; i < n; i++) {
        j = i; key = order[i]
        while (j > 0 && (times[order[j - 1]] > times[key] || (times[order[j - 1]] == times[key] && order[j - 1] > key))) { order[j] = order[j - 1]; j-- }
        order[j] = key
      }
      for (k = 0; k < n; k++) {
        i = order[k]; name = names[i]; v = values[i] * vdig
        if (!(name in level)) { level[name] = v; line[name] = sprintf("0 %s", v); list[m++] = name; continue }
        if (v == level[name]) continue
        line[name] = line[name] sprintf(" %.4e %s %.4e %s", times[i], level[name], times[i] + 5e-12, v)
        level[name] = v
      }
      for (k = 0; k < m; k++) {
        name = list[k]; node = name
        if (name ~ /^(data([0-6]|8|9|1[0-5])|pclk|penable)$/) node = name "m"
        if (line[name] ~ / .* /) printf "v%-8s %-8s 0  pwl(%s)\n", name, node, line[name]
        else printf "v%-8s %-8s 0  %s\n", name, node, level[name]
      }
      for (b = 6; b >= 0; b--) printf "valign%d  data%d    data%dm  0\n", b, b, b
      for (b = 7; b >= 0; b--) printf "vtrim%d   data%d    data%dm  0\n", b, b + 8, b + 8
      printf "vclock   pclk     pclkm    pulse(0 %s 1 20p 20p 980p 2n)\n", vdig
      printf "vstrobe  penable  penablem pulse(0 %s 1 20p 20p 2n 1)\n", vdig
    }')
  bus_analog="pclk presetn psel penable pwrite addr2 addr3 addr4"
  bus_word=""
  for (( bit = 15; bit >= 0; bit-- )); do bus_analog+=" data$bit"; bus_word+="d_data$bit "; done
  bus_word+="d_addr4 d_addr3 d_addr2 d_pwrite d_penable d_psel d_presetn d_pclk"
  bus_digital=$(sed 's/\([a-z0-9]*\)/d_\1/g' <<< "$bus_analog")
}

# loop_deck NAME TSTOP PRESET CONTROL: the whole-loop deck with the last bus_plan's sources
loop_deck() {
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$netlist|" -e "s|@ROOT@|$root|" \
      -e "s|@COSIM@|$cosim|" -e "s|@TSTOP@|$2|" -e "s|@TMAX@|$tmax|" -e "s|@RELTOL@|$reltol|" \
      -e "s|@PRESET@|$SIGNOFF_DIR/$3|" -e "s|@BUS_ANALOG@|$bus_analog|" -e "s|@BUS_DIGITAL@|$bus_digital|" \
      -e "s|@BUS_WORD@|$bus_word|" "$root/benches/decks/loop.sp" |
    awk -v bus="$bus" -v ctl="$4" '/@BUS@/ { print bus; next } /@CONTROL@/ { print ctl; next } { print }' > "$1.sp"
}

# ---------------------------------------------------------------- ring of the whole-loop deck
# At the same code the whole-loop deck runs its ring faster or slower than the
# front end (4 ps a reference cycle faster at tt, 13 ps faster at ff and 2 ps
# slower at ss in the clean-clone run), as much as twice what the pulse can
# retard at ff. A short run of the deck at the probe's code gives that offset,
# and the code is chosen from the deck's ring.
bus_plan "$code" "$trial_stop"
snapshot_ic probe.snap.raw > trial.ic
loop_deck trial "$trial_stop" trial.ic "$(printf 'run\nlet dp0 = v(xtop.p0) - v(xtop.n0)\nwrdata trial.dat dp0\n')"

# The divider's dynamic nodes defeat the operating point, so every node of
# the top that the front end does not have is held at 0 V for it, as at power-up.
awk '/^\.control/ { print ".control"; print "listing expand"; skip = 1; next } /^\.endc/ { skip = 0 } !skip' trial.sp > listing.sp
ngspice -b listing.sp > listing.log 2>&1 || true
awk 'FNR == NR { sub(/^\.ic v\(/, ""); sub(/\)=.*/, ""); known[$0] = 1; next }
  / : [a-z]/ { for (i = 4; i <= NF; i++) if ($i ~ /^xtop\.[a-z0-9_.]+$/ && !($i in known)) { known[$i] = 1; print ".ic v(" $i ")=0" } }' \
  trial.ic listing.log > pinned.ic
[ -s pinned.ic ] || { echo "listing gave no nodes outside the front end"; exit 1; }
cat pinned.ic >> trial.ic
echo "pinned_nodes = $(wc -l < pinned.ic)"
timed trial
trial_ring=$(ring_period trial 2e-9 "$trial_stop")
offset=$(awk -v d="$trial_ring" -v f="$probe_ring" 'BEGIN { printf "%.6e", d - f }')
echo "deck_ring_ps = $(awk -v t="$trial_ring" 'BEGIN { printf "%.3f", t * 1e12 }')"
echo "deck_ring_offset_ps = $(awk -v t="$offset" 'BEGIN { printf "%.3f", t * 1e12 }')"

# ---------------------------------------------------------------- operating code and locked phase
# The response is nearly one-sided, so the ring locks running slow by the
# correction c, counted on the deck's ring. c is aimed at the margin above the
# least advance, or a third of the response where that is narrower, and the
# code nearest that aim is taken.
probe_code=$code
read -r code least most < <(awk -v t="$trial_ring" -v c0="$code" -v s="$slope" -v n="$ratio" -v p="$period" \
    -v m="$margin" -v f="$floor" -v pi=3.14159265358979 '
  NR == 1 || $4 < low { low = $4 } NR == 1 || $4 > high { high = $4 }
  END {
    low = low / (2 * pi) * t; high = high / (2 * pi) * t; best = -1
    aim = low + ((high - low) / 3 < m ? (high - low) / 3 : m)
    for (k = 0; k < 128; k++) {
      c = n / (1 / t + (k - c0) * s) - p; d = c - aim; d = d < 0 ? -d : d
      if (c >= low + f && c <= high - f && (best < 0 || d < miss)) { best = k; pick = c; miss = d }
    }
    if (best < 0) { printf "no code puts the correction inside %.2f to %.2f ps\n", low * 1e12, high * 1e12 > "/dev/stderr"; exit 1 }
    printf "%d %.6e %.6e\n", best, low, high
  }' probe.sweep)
[ -n "${most:-}" ] || exit 1
echo "response_least_ps = $(awk -v v="$least" 'BEGIN { printf "%.3f", v * 1e12 }')"
echo "response_most_ps = $(awk -v v="$most" 'BEGIN { printf "%.3f", v * 1e12 }')"

held=probe
if [ "$code" -ne "$probe_code" ]; then
  held=hold
  front hold "$code" "$(awk -v s="$snap" 'BEGIN { printf "%.6e", s + 0.2e-9 }')" 0 "$(sources align:4:0)" ||
    { cat hold.status; exit 1; }
fi
front_ring=$(ring_period "$held" "$settled" "$snap")
ring=$(awk -v r="$front_ring" -v o="$offset" 'BEGIN { printf "%.6e", r + o }')
correction=$(awk -v t="$ring" -v n="$ratio" -v p="$period" 'BEGIN { printf "%.6e", n * t - p }')
echo "preset_code = $code"
echo "correction_ps = $(awk -v c="$correction" 'BEGIN { printf "%.3f", c * 1e12 }')"

# lock_phase C [NEAR]: restoring crossing of gamma = C, the steepest where there
# are several, or the one nearest the phase NEAR
lock_phase() {
  sort -g -k3 probe.sweep | awk -v need="$1" -v near="${2:--1}" -v t="$ring" -v pi=3.14159265358979 '
    BEGIN { n = 0 }
    { theta[n] = $3; gamma[n] = $4; n++ }
    END {
      g = need / t * 2 * pi; best = 0; found = 0
      for (i = 0; i < n; i++) {
        j = (i + 1) % n; a = theta[i]; b = theta[j] + (j == 0 ? 2 * pi : 0)
        if (gamma[i] >= g && gamma[j] < g && b > a) {
          slope = (gamma[j] - gamma[i]) / (b - a)
          phase = a + (gamma[i] - g) / (gamma[i] - gamma[j]) * (b - a)
          if (phase >= 2 * pi) phase -= 2 * pi
          d = phase - near; d -= 2 * pi * int(d / (2 * pi) + (d < 0 ? -0.5 : 0.5)); d = d < 0 ? -d : d
          if (!found || (near < 0 ? slope < best : d < distance)) { best = slope; pick = phase; distance = d }
          found = 1
        }
      }
      if (!found) { print "the response never falls through the correction" > "/dev/stderr"; exit 1 }
      printf "%.6f %.6f\n", pick, best
    }'
}
read -r theta descent < <(lock_phase "$correction")
[ -n "${descent:-}" ] || exit 1
echo "locked_theta_rad = $theta"
echo "response_slope = $descent"

# The offset was taken at the probe's code, and a tenth of a ps a period moves
# the correction by 2 ps, so the deck looks its locked phase up again from its
# own ring period in this table.
awk -v low="$least" -v high="$most" 'BEGIN { for (c = low; c <= high; c += 0.2e-12) printf "%.4e\n", c }' |
  while read -r need; do
    read -r phase _ < <(lock_phase "$need" "$theta" 2> /dev/null) && echo "$need $phase"
  done > lock_table.txt
[ -s lock_table.txt ] || { echo "no correction inside the response has a restoring crossing"; exit 1; }

# ---------------------------------------------------------------- preset of the whole-loop deck
snapshot_ic "$held.snap.raw" > preset.ic
cat pinned.ic >> preset.ic
echo "preset_nodes = $(wc -l < preset.ic)"

# ---------------------------------------------------------------- whole-loop deck
theta_s=$(awk -v a="$theta" -v t="$ring" 'BEGIN { printf "%.6e", a / (2 * 3.14159265358979) * t }')

# The fine code is aimed one step below the phase detector's balance, so the
# run settles with div early, and the fraction trimmed in at the trim stop
# moves it to the balance with the code raised. The lock flag needs early and
# late in one window, and the tracking steps alone move the lock by some
# 0.2 ps a cycle.
below=$(sort -n -k1 probe.sweep | awk 'NR == 1 { first = $2 } { last = $2; n = NR } END { printf "%.6e", (last - first) / (n - 1) }')
tstop=$(awk -v s="$second_stop" -v p="$period" -v n="$cycles" 'BEGIN { printf "%.6e", s + (n + 1.5) * p }')
bus_plan "$code" "$tstop" "$first_stop" "$second_stop"

# At the first stop the coarse retime moves div to within an eighth of a ring
# period of its locked place; at the second the fine delay trims the rest and
# the reference is placed. Both use this deck's own div and ring edges.
control=$(
  cat <<CONTROL
stop when time = $first_stop
stop when time = $second_stop
run
let dp0 = v(xtop.p0) - v(xtop.n0)
meas tran div_first when v(div)=$half rise=last
meas tran ring_first when dp0=0 rise=last
let base = div_first - ring_first - $theta_s + $(awk -v r="$rhythm" '$1 == 8 { printf "%.6e", $2 + r }' probe.sweep) - $ref_delay
let wrapped = base - $ring * floor(base / $ring + 0.5)
let coarse = 0 - floor(wrapped / ($ring / 8) + 0.5)
let coarse = coarse - 8 * floor(coarse / 8)
let bit6 = floor(coarse / 4) * $SIGNOFF_VDIG
let bit5 = (floor(coarse / 2) - 2 * floor(coarse / 4)) * $SIGNOFF_VDIG
let bit4 = (coarse - 2 * floor(coarse / 2)) * $SIGNOFF_VDIG
alter valign6 = \$&bit6
alter valign5 = \$&bit5
alter valign4 = \$&bit4
alter valign3 = $SIGNOFF_VDIG
echo "coarse_code = \$&coarse"
resume
let dp0 = v(xtop.p0) - v(xtop.n0)
meas tran div_second when v(div)=$half rise=last
meas tran ring_second when dp0=0 rise=last
meas tran ring_early when dp0=0 rise=1 td=$first_stop
let periods = floor((ring_second - ring_early) / $ring + 0.5)
let tring = (ring_second - ring_early) / periods
let need = $ratio * tring - $period
let closest = 1
CONTROL
  while read -r need phase; do
    cat <<CONTROL
if abs(need - $need) < closest
  let closest = abs(need - $need)
  let lock_time = $phase / (2 * 3.14159265358979) * tring
end
CONTROL
  done < lock_table.txt
  cat <<CONTROL
let base = div_second - ring_second - lock_time - $ref_delay
let best = 1
CONTROL
  while read -r fine delay; do
    cat <<CONTROL
let error = base + $delay
let error = error - tring * floor(error / tring + 0.5)
if abs(error + $below) < best
  let best = abs(error + $below)
  let fine = $fine
  let delay = $delay
  let expected = error
end
CONTROL
  done < <(awk -v r="$rhythm" '{ printf "%d %.6e\n", $1, $2 + r }' probe.sweep)
  cat <<CONTROL
let bit3 = floor(fine / 8) * $SIGNOFF_VDIG
let bit2 = (floor(fine / 4) - 2 * floor(fine / 8)) * $SIGNOFF_VDIG
let bit1 = (floor(fine / 2) - 2 * floor(fine / 4)) * $SIGNOFF_VDIG
let bit0 = (fine - 2 * floor(fine / 2)) * $SIGNOFF_VDIG
alter valign3 = \$&bit3
alter valign2 = \$&bit2
alter valign1 = \$&bit1
alter valign0 = \$&bit0
let div_next = div_second + $ratio * tring
if div_next < $second_stop + 1n
  let div_next = div_next + $ratio * tring
end
let cycles = floor((div_next - $ref_delay - ring_second - lock_time + delay) / tring + 0.5)
let tlock = ring_second + cycles * tring + lock_time - delay
let tfirst = tlock - $step
alter @vref[pulse] = [ 0 $SIGNOFF_VDIG \$&tfirst 50p 50p 3.95n 8n ]
let tlast = tfirst + $cycles * $period
let tend = tlast + $tail
* The trim stop comes 2 ns after its reference edge, clear of the pulse.
let tcheck = tfirst + $trim_cycles * $period + 2n
stop when time = \$&tcheck
stop when time = \$&tend
echo "fine_code = \$&fine"
echo "loop_correction_s = \$&need"
echo "loop_lock_phase_s = \$&lock_time"
echo "ring_period_s = \$&tring"
echo "ref_start_s = \$&tfirst"
echo "expected_error_s = \$&expected"
resume
CONTROL
  # error at the phase detector after three reference edges, and where it settles
  for (( edge = trim_cycles - 2; edge <= trim_cycles; edge++ )); do
    cat <<CONTROL
let tref = tfirst + $edge * $period - 0.5n
meas tran ref$edge when v(xtop.ref)=$half rise=1 td=\$&tref
let tdiv = ref$edge - 1n
meas tran div$edge when v(div)=$half rise=1 td=\$&tdiv
let error$edge = div$edge - ref$edge
CONTROL
  done
  cat <<CONTROL
let first = error$(( trim_cycles - 2 ))
let second = error$(( trim_cycles - 1 ))
let third = error$trim_cycles
let settled = third
let curve = (third - second) - (second - first)
if abs(curve) > 0.05p
  let settled = third - (third - second) * (third - second) / curve
end
* The deck's own decay over the three edges gives the slope that the trim moves
* the lock along. At ss it read 0.26 against the probe's 0.37, and the probe's
* slope overshot the trim by a third.
let descent = $descent
if abs(second - first) > 1p
  let decay = (third - second) / (second - first)
  if decay > 0
    if decay < 1
      let descent = decay - 1
    end
  end
end
let trim = floor(256 * descent * settled / ($ratio * $(awk -v s="$slope" 'BEGIN { printf "%.6e", -s }') * tring * tring) + 0.5)
if trim < 0
  let trim = 0
end
if trim > 255
  let trim = 255
end
CONTROL
  for bit in 6 5 4 3 2 1 0; do
    echo "alter valign$bit = $( (( code >> bit & 1 )) && echo "$SIGNOFF_VDIG" || echo 0 )"
  done
  for bit in 7 6 5 4 3 2 1 0; do
    echo "let level = (floor(trim / $(( 1 << bit ))) - 2 * floor(trim / $(( 2 << bit )))) * $SIGNOFF_VDIG"
    echo "alter vtrim$bit = \$&level"
  done
  cat <<CONTROL
let tclock = tcheck + 0.5n
let tstrobe = tcheck + 1.5n
alter @vclock[pulse] = [ 0 $SIGNOFF_VDIG \$&tclock 20p 20p 980p 2n ]
alter @vstrobe[pulse] = [ 0 $SIGNOFF_VDIG \$&tstrobe 20p 20p 2n 1 ]
echo "trim_settled_error_s = \$&settled"
echo "trim_slope = \$&descent"
echo "trim_fraction = \$&trim"
resume
let tfrom = tlast - $window * $period
let tto = tlast
meas tran ivdd avg i(vdd) from=\$&tfrom to=\$&tto
meas tran ivdig avg i(vdig) from=\$&tfrom to=\$&tto
let power = -(ivdd * $SIGNOFF_VDD + ivdig * $SIGNOFF_VDIG) * 1e3
echo "power_mw = \$&power"
echo "spur_end_s = \$&tto"
let code = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / $SIGNOFF_VDIG
let dp0 = v(xtop.p0) - v(xtop.n0)
let align = (64*v(align6) + 32*v(align5) + 16*v(align4) + 8*v(align3) + 4*v(align2) + 2*v(align1) + v(align0)) / $SIGNOFF_VDIG
wrdata loop.dat v(xtop.ref) v(div) v(cnt) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xtop.injg) v(xtop.ctl) v(inj_en) v(pump_en) code align v(early) v(lock) dp0
rusage
CONTROL
)
loop_deck loop "$tstop" preset.ic "$control"
timed loop
echo "loop_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' loop.cpu)"
times > times.txt
echo "bench_cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, k, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + k[1] * 60 + k[2] }' times.txt)"

# ---------------------------------------------------------------- the model's inputs for the same step
# The model runs this step from this state, so the ring period and the aimed
# phase are the whole-loop deck's own, and the step is signed as the model
# reads it (positive for a later reference).
mkdir -p model
{
  echo "# loop probe, corner $SIGNOFF_CORNER"
  awk '{ printf "%.6f %.6f\n", $3, $4 }' probe.sweep | sort -g -k1
} > model/gamma_$ratio.txt

# sample COLUMN: the deck's COLUMN at each time on stdin, times rising
sample() {
  awk -v name="$1" 'BEGIN { k = 0 } FNR == NR { want[n++] = $1; next }
    FNR == 1 { for (i = 1; i <= NF; i++) if ($i == name) c = i; if (!c) { bad = "loop.dat has no " name; exit } next }
    { while (k < n && $1 >= want[k]) { print want[k], (FNR == 2 ? $c : last + ($c - last) * (want[k] - before) / ($1 - before)); k++ }
      before = $1; last = $c }
    END { if (bad == "" && k < n) bad = "loop.dat ends before " want[k]; if (bad != "") { print bad > "/dev/stderr"; exit 1 } }' - loop.dat
}

# The deck's first edge: its error, the ring's free-running period over the
# twelve crossings before the first pulse, and that pulse's phase on the
# free-running grid and its advance, read on the crossings just before the
# second pulse, where the loop meets it.
deck_ring=$(sed -n 's/^ring_period_s = //p' loop.log)
"$measure" edges loop.dat 'v(xtop.ref)' --threshold "$half" | awk '{ print $3 }' > model/reference.edges
"$measure" edges loop.dat 'v(div)' --threshold "$half" | awk '{ print $3 }' > model/divider.edges
crossings loop > model/ring.crossings
start_error=$(awk 'FNR == NR { divider[n++] = $1; next } {
    best = 1; for (k = 0; k < n; k++) if ((divider[k] - $1) ^ 2 < best ^ 2) best = divider[k] - $1
    if (best ^ 2 > 4e-18) { print "no divider edge within 2 ns of the first reference edge" > "/dev/stderr"; exit 1 }
    printf "%.6e\n", best; exit }' model/divider.edges model/reference.edges)
read -r free_period first_theta first_gamma < <(pulse_edges loop "$(head -n 1 model/reference.edges)" | head -n 1 |
  awk -v t="$deck_ring" -v n="$ratio" -v pi=3.14159265358979 'FNR == NR { x[m++] = $1; next } {
    centre = ($1 + $2) / 2
    for (j = 0; j < m; j++)
      if (x[j] > centre - 12.5 * t && x[j] <= centre - 0.5 * t) {
        if (!count) first = x[j]
        k = int((x[j] - first) / t + 0.5); sk += k; sx += x[j]; skk += k * k; skx += k * x[j]; count++
      }
    if (count < 8) { print "too few ring crossings before the first pulse" > "/dev/stderr"; exit 1 }
    period = (count * skx - sk * sx) / (count * skk - sk * sk); anchor = (sx - period * sk) / count
    for (j = 0; j < m; j++)
      if (x[j] >= centre + (n - 9) * period && x[j] <= centre + (n - 1) * period) {
        u = (x[j] - anchor) / period; shift += u - int(u + 0.5); after++
      }
    if (after < 4) { print "too few ring crossings after the first pulse" > "/dev/stderr"; exit 1 }
    u = (centre - anchor) / period; u -= int(u)
    printf "%.6e %.6f %.6f\n", period, 2 * pi * u, -2 * pi * shift / after }' model/ring.crossings -)
[ -n "${first_gamma:-}" ] || exit 1

# The DAC path's pole, from ctl following the deck's own code steps: ctl in the
# middle of each reference cycle is fitted as a line plus the code through one
# pole, and the pole with the least residue is taken.
awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "code") column = i
    if (!column) { print "loop.dat has no code" > "/dev/stderr"; exit 1 }; next }
  { c = int($column + 0.5); if ($1 > from && c != last) printf "%.6e %d\n", $1, c - last; last = c }' \
  from="$(awk -v p="$period" 'NR == 1 { printf "%.6e", $1 - p }' model/reference.edges)" loop.dat > model/code.steps
awk -v p="$period" 'NR == 1 { print $1 - p + 4e-9 } { print $1 + 4e-9 }' model/reference.edges |
  awk -v last="$(tail -n 1 loop.dat | awk '{ print $1 }')" '$1 < last' | sample 'v(xtop.ctl)' > model/ctl.samples
dac_pole=$(awk 'FNR == NR { at[m++] = $1; size[m - 1] = $2; next } { s[n++] = $1; v[n - 1] = $2 } END {
    if (!m) { print "the deck held its code, so its ctl shows no DAC pole" > "/dev/stderr"; exit 1 }
    for (step = 0; step <= 180; step++) {
      tau = 1e-9 * 1000 ^ (step / 180)
      for (i = 0; i < 3; i++) { r[i] = 0; for (j = 0; j < 3; j++) a[i, j] = 0 }
      for (k = 0; k < n; k++) {
        f = 0; for (e = 0; e < m; e++) if (at[e] < s[k]) f += size[e] * (1 - exp((at[e] - s[k]) / tau))
        x[0] = 1; x[1] = (s[k] - s[0]) * 1e6; x[2] = f
        for (i = 0; i < 3; i++) { r[i] += x[i] * v[k]; for (j = 0; j < 3; j++) a[i, j] += x[i] * x[j] }
      }
      det = a[0,0] * (a[1,1] * a[2,2] - a[1,2] * a[2,1]) - a[0,1] * (a[1,0] * a[2,2] - a[1,2] * a[2,0]) + a[0,2] * (a[1,0] * a[2,1] - a[1,1] * a[2,0])
      if (det == 0) continue
      b0 = (r[0] * (a[1,1] * a[2,2] - a[1,2] * a[2,1]) - a[0,1] * (r[1] * a[2,2] - a[1,2] * r[2]) + a[0,2] * (r[1] * a[2,1] - a[1,1] * r[2])) / det
      b1 = (a[0,0] * (r[1] * a[2,2] - a[1,2] * r[2]) - r[0] * (a[1,0] * a[2,2] - a[1,2] * a[2,0]) + a[0,2] * (a[1,0] * r[2] - r[1] * a[2,0])) / det
      b2 = (a[0,0] * (a[1,1] * r[2] - r[1] * a[2,1]) - a[0,1] * (a[1,0] * r[2] - r[1] * a[2,0]) + r[0] * (a[1,0] * a[2,1] - a[1,1] * a[2,0])) / det
      residue = 0
      for (k = 0; k < n; k++) {
        f = 0; for (e = 0; e < m; e++) if (at[e] < s[k]) f += size[e] * (1 - exp((at[e] - s[k]) / tau))
        residue += (v[k] - b0 - b1 * (s[k] - s[0]) * 1e6 - b2 * f) ^ 2
      }
      if (!found || residue < least) { least = residue; best = tau; edge = step == 0 || step == 180; found = 1 }
    }
    if (!found || edge) { print "the fit of ctl to the code found no pole between 1 ns and 1 us" > "/dev/stderr"; exit 1 }
    printf "%.4e\n", best }' model/code.steps model/ctl.samples)

# Where early flips, from the deck's own decisions: the retimed flop shows the
# decision at an edge through the cycle after the next edge. The cut between
# two neighbouring errors that the most decisions agree with is taken; with
# decisions of one kind only, the cut goes at the last error of that kind.
awk 'FNR == NR { divider[n++] = $1; next } {
    best = 1; for (k = 0; k < n; k++) if ((divider[k] - $1) ^ 2 < best ^ 2) best = divider[k] - $1
    error[m++] = best; edge[m - 1] = $1 }
  END { for (k = 0; k + 1 < m; k++) printf "%.6e %.6e\n", edge[k + 1] + 4e-9, error[k] }' model/divider.edges model/reference.edges |
  awk -v last="$(tail -n 1 loop.dat | awk '{ print $1 }')" '$1 < last' > model/decisions.txt
early_offset=$(paste <(awk '{ print $1 }' model/decisions.txt | sample 'v(early)') model/decisions.txt |
  awk -v half="$half" 'NF != 4 { print "unpaired early decision" > "/dev/stderr"; exit 1 } { print $4, ($2 > half) }' |
  sort -g | awk '{ e[n++] = $1; early[n - 1] = $2; late += !$2 }
    END {
      if (!n) { print "no early decisions in the deck" > "/dev/stderr"; exit 1 }
      if (!late) { printf "%.4e\n", e[n - 1]; exit }
      if (late == n) { printf "%.4e\n", e[0]; exit }
      agree = late; most = -1
      for (k = 0; k < n - 1; k++) {
        agree += early[k] ? 1 : -1
        if (e[k + 1] > e[k] && agree > most) { most = agree; cut = (e[k] + e[k + 1]) / 2 }
      }
      printf "%.4e\n", cut }')

# The first pulse's delay after the idle stretch, less one in the loop's
# rhythm, is the probe's (first_pulse_extra_ps).
awk -v ring="$(sed -n 's/^ring_period_s = //p' loop.log)" -v need="$(sed -n 's/^loop_correction_s = //p' loop.log)" \
    -v phase="$(sed -n 's/^loop_lock_phase_s = //p' loop.log)" -v period="$period" -v ratio="$ratio" -v code="$code" \
    -v band="$band" -v slope="$slope" -v shift="$shift" -v drop="$drop" -v step="$step" -v free="$free_period" \
    -v start="$start_error" -v theta="$first_theta" -v gamma="$first_gamma" -v idle="$idle" -v pole="$dac_pole" \
    -v early="$early_offset" -v fraction="$(sed -n 's/^trim_fraction = //p' loop.log)" -v restore="$restore_edge" \
    -v pi=3.14159265358979 'BEGIN {
  if (ring == "" || need == "" || phase == "") { print "loop.log lacks the ring period or the lock phase of the deck" > "/dev/stderr"; exit 1 }
  if (fraction == "") { print "loop.log lacks the trimmed fraction" > "/dev/stderr"; exit 1 }
  printf "ring_period_s       = %.6e\n", ring
  printf "correction_s        = %.6e\n", need
  printf "lock_theta_rad      = %.6f\n", 2 * pi * phase / ring
  printf "reference_period_s  = %g\n", period
  printf "ratio               = %d\n", ratio
  printf "code                = %d\n", code
  printf "band                = %d\n", band
  printf "hz_per_code         = %.6e\n", slope
  printf "integral_shift      = %d\n", shift
  printf "integral_drop       = %d\n", drop
  printf "step_s              = %g\n", -step
  printf "free_period_s       = %.6e\n", free
  printf "start_error_s       = %.6e\n", start
  printf "first_theta_rad     = %.6f\n", theta
  printf "first_gamma_rad     = %.6f\n", gamma
  printf "first_pulse_shift_s = %.6e\n", idle
  printf "dac_pole_s          = %.4e\n", pole
  printf "early_offset_s      = %.4e\n", early
  printf "fraction            = %d\n", fraction
  printf "restore_edge        = %d\n", restore }' > model/state.txt

# ---------------------------------------------------------------- figures
grep -E '^(coarse_code|fine_code|ring_period_s|loop_correction_s|loop_lock_phase_s|ref_start_s|expected_error_s|power_mw) = ' loop.log
tfirst=$(sed -n 's/^ref_start_s = //p' loop.log)
expected=$(sed -n 's/^expected_error_s = //p' loop.log)
spur_end=$(sed -n 's/^spur_end_s = //p' loop.log)
"$measure" lockerror loop.dat --ref 'v(xtop.ref)' --div 'v(div)' --threshold "$half" --period "$period" \
  --cycles "$window"
"$measure" step loop.dat --ref 'v(xtop.ref)' --div 'v(div)' --threshold "$half" --period "$period" \
  --step "$step" --after "$after" --cycles "$window" --out model/response.txt | tee step.txt
"$measure" count loop.dat --ref 'v(xtop.ref)' --clock 'v(ph2)' --threshold "$half" --n "$ratio"

# ---------------------------------------------------------------- lock flag
# A restore never sets the flag, so it rises only from a counted window of
# cnt. The cycle is counted from the first reference edge, which is cycle 0.
lock_rise=$("$measure" edges loop.dat 'v(lock)' --threshold "$half" 2> /dev/null | awk 'NR == 1 { print $3 }' || true)
lock_fall=$("$measure" edges loop.dat 'v(lock)' --threshold "$half" --falling 2> /dev/null | awk -v r="${lock_rise:-0}" '$3 > r { print $3; exit }' || true)
if [ -n "$lock_rise" ]; then
  lock_cycle=$("$measure" edges loop.dat 'v(xtop.ref)' --threshold "$half" | awk -v t="$lock_rise" '$3 < t { k++ } END { print k - 1 }')
  echo "lock_flag_cycle = $lock_cycle"
else
  echo "the lock flag never rose"
fi
if [ -n "$lock_fall" ]; then
  echo "the lock flag fell at $lock_fall s after rising"
fi
echo "lock_flag_risen = $([ -n "$lock_rise" ] && [ -z "$lock_fall" ] && echo 1 || echo 0)"

# the model on the same step from the same state, and the pulse map beside it
"$root/build/cmake/model/peglock-model" deck model --compare model/response.txt > model/deck.txt
grep '^model_error_pct = ' model/deck.txt
"$root/build/cmake/model/peglock-model" locked model --compare model/response.txt > model/locked.txt
grep '^pulse_map_error_pct = ' model/locked.txt

# The pulse shrinks stage 0's swing for half a ring period, and the buffer of
# the phase whose crossing falls inside it can miss that edge (ph4 lost one
# each reference cycle at tt in the clean-clone run). Gaps of more than one and
# a half ring periods after the first reference edge count the missing edges.
missing_total=0
for phase in 0 1 2 3 4 5 6 7; do
  missing=$("$measure" edges loop.dat "v(ph$phase)" --threshold "$half" |
    awk -v from="$tfirst" -v t="$(awk -v p="$period" -v n="$ratio" 'BEGIN { print p / n }')" '
      $3 > from { if (n++ && $3 - last > 1.5 * t) gaps += int(($3 - last) / t + 0.5) - 1; last = $3 }
      END { if (n < 2) { print "too few edges" > "/dev/stderr"; exit 1 } print gaps + 0 }')
  echo "ph${phase}_missing_edges = $missing"
  missing_total=$(( missing_total + missing ))
done
echo "phase_missing_edges = $missing_total"
awk -v e="$expected" -v s="$step" '/^initial_error_ps/ { printf "start_error_ps = %.3f\n", $3 - (e + s) * 1e12 }' step.txt
for phase in 0 1 2 3 4 5 6 7; do
  "$measure" spur loop.dat --signal "v(ph$phase)" --fref 125e6 --n "$ratio" --cycles "$window" --end "$spur_end"
done

# every rising edge of every phase against one fitted eight-phase grid
"$measure" edgejitter loop.dat --phases 'v(ph0),v(ph1),v(ph2),v(ph3),v(ph4),v(ph5),v(ph6),v(ph7)' \
  --threshold "$half" --period "$period" --n "$ratio" --cycles "$window" --end "$spur_end"

# every reference edge must have made a pulse, and the pump must have stayed off
edges=$("$measure" edges loop.dat 'v(xtop.ref)' --threshold "$half" | wc -l)
pulses=$("$measure" edges loop.dat 'v(xtop.injg)' --threshold "$gate_half" --falling | wc -l)
echo "injection_pulses = $pulses"
[ "$pulses" -eq "$edges" ] || { echo "$edges reference edges made $pulses pulses"; exit 1; }
if "$measure" edges loop.dat 'v(pump_en)' --threshold "$half" > /dev/null 2>&1; then
  echo "the pump was enabled during the run"; exit 1
fi
