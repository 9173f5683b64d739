#!/usr/bin/env bash
# ---------------------------------------------------------------- model_inputs.sh  phase responses and drift slopes for the model
# The blocks bench sources this file, calls `model_inputs_launch DIR` once ring_tune.txt is
# in DIR and `model_inputs DIR` once blocks.txt is. `make model-inputs` runs it on its own.

model_inputs_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# ---------------------------------------------------------------- run parameters
model_fref=125e6
model_width=1                   # default width code, as the logic starts
model_fine=8                    # fine delay mid-scale
model_probes=12                 # pulses across one ring period
model_gap=3.6e-9                # least time between pulses, in whole ring periods
model_start=8e-9                # no pulse before the ring's start-up has settled
model_settle=4                  # ring periods after a pulse left out of the fits, 3 needed at tt
model_fit=3
model_tolerance=1e-12           # straight-line residual of a settled ring
model_steps=40                  # time steps a ring period
model_first_edge=2e-9           # no pulse on this edge, inj_en rises after it
model_drift_ratio=20            # rate whose band and code give the drift slopes
model_kelvin=10                 # half steps of the drift slopes
model_vdd_step=0.05
model_vdig_step=0.03

model_level() { (( $1 )) && echo '{vdig}' || echo 0; }

# model_sources NAME:BITS:VALUE ...: register nets driven straight, highest bit first
model_sources() {
  local field name bits value bit
  for field in "$@"; do
    IFS=: read -r name bits value <<< "$field"
    for (( bit = bits - 1; bit >= 0; bit-- )); do
      echo "v$name$bit $name$bit 0 $(model_level $(( value >> bit & 1 )))"
    done
  done
}

# model_tune RATIO: band, code and frequency nearest that rate, from ring_tune.txt. The band is the
# one whose code 64 lies nearest, and the code is interpolated between the tuned codes.
model_tune() {
  awk -v target="$(awk -v n="$1" -v f="$model_fref" 'BEGIN { print n * f }')" '
    /^#/ { next }
    { f[$1, $2] = $3; seen[$1] = 1; n++ }
    END {
      if (n != 72) { print "ring_tune.txt: " n " lines, 72 expected" > "/dev/stderr"; exit 1 }
      split("0 16 32 48 64 80 96 112 127", codes, " ")
      for (b = 0; b < 8; b++) {
        d = f[b, 64] - target; d = d < 0 ? -d : d
        if (b == 0 || d < best) { best = d; band = b }
      }
      pick = -1
      for (k = 1; k < 9; k++) {
        a = f[band, codes[k]]; z = f[band, codes[k + 1]]
        if ((a - target) * (z - target) <= 0 && a != z) { pick = codes[k] + (target - a) * (codes[k + 1] - codes[k]) / (z - a); break }
      }
      if (pick < 0) pick = (f[band, 0] - target) * (f[band, 0] - f[band, 127]) < 0 ? 0 : 127
      code = int(pick + 0.5)
      for (k = 1; k < 9; k++) if (codes[k] <= code && code <= codes[k + 1]) {
        hz = f[band, codes[k]] + (f[band, codes[k + 1]] - f[band, codes[k]]) * (code - codes[k]) / (codes[k + 1] - codes[k]); break
      }
      printf "%d %d %.6e\n", band, code, hz
    }' ring_tune.txt
}

# model_header NAME TEMPERATURE VDD VDIG: the corner's header with another temperature and supplies
model_header() {
  awk -v t="$2" -v vdd="$3" -v vdig="$4" '
    /^\.temp / { print ".temp " t; found++; next }
    /^\.param vdd=/ { print ".param vdd=" vdd; found++; next }
    /^\.param vdig=/ { print ".param vdig=" vdig; found++; next }
    { print }
    END { if (found != 3) { print "header: .temp, vdd or vdig not found" > "/dev/stderr"; exit 1 } }' \
    "$SIGNOFF_HEADER" > "$PWD/$1.header.spice"
}

# ---------------------------------------------------------------- phase response probe
# Reference edges whole ring periods and a twelfth apart, so that the pulses land across one
# period. The pulse generator needs about 2 ns with ref low to recover: edges 2 ns apart
# gave pulses of 67 ps in place of 186 ps at ss, and 3.6 ns apart gave full pulses. The edges
# are also at least the settling, the fit and two periods apart.
# The fits allow the crossings 1 ps off a straight line. After a pulse the ring keeps a slow
# tail 0.5 to 1 ps off its settled line for up to nine periods at tt, where settled crossings
# scatter by 0.03 ps, and 1 ps is 0.016 rad at 2.5 GHz, under 3 % of the response's span.
# The first edge makes no pulse, and inj_en rises after it. The ring starts from a kick, and
# its period still crept up by 0.07 ps a period 7 ns in at tt, so the first pulse waits until
# model_start.
model_probe_deck() {
  local ratio=$1 band=$2 code=$3 hz=$4 iturn=$5 period spacing lead edges stop tmax
  period=$(awk -v f="$hz" 'BEGIN { printf "%.6e", 1 / f }')
  spacing=$(awk -v t="$period" -v g="$model_gap" -v n="$(( model_settle + model_fit + 2 ))" 'BEGIN {
    k = int(g / t); if (k * t < g) k++; print (k > n ? k : n) }')
  lead=$(awk -v t="$period" -v from="$model_first_edge" -v to="$model_start" -v k="$spacing" 'BEGIN {
    n = int((to - from) / t); if (n * t < to - from) n++; print (n > k ? n : k) }')
  edges=$(awk -v t="$period" -v first="$model_first_edge" -v count="$model_probes" -v k="$spacing" -v lead="$lead" \
              -v high="$SIGNOFF_VDIG" 'BEGIN {
    printf "0 0"
    for (j = 0; j <= count; j++) {
      e = first + (j == 0 ? 0 : (lead + (j - 1) * k + j / count) * t)
      printf " %.5e 0 %.5e %s %.5e %s %.5e 0", e - 25e-12, e + 25e-12, high, e + 1e-9 - 25e-12, high, e + 1e-9 + 25e-12
      last = e
    }
    printf "\n%.5e\n", last }')
  stop=$(awk -v e="$(tail -1 <<< "$edges")" -v t="$period" -v k="$spacing" 'BEGIN { printf "%.5e", e + (k + 1) * t }')
  tmax=$(awk -v t="$period" -v n="$model_steps" 'BEGIN { printf "%.3e", t / n }')
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NAME@|probe$ratio|" \
      -e "s|@DACHELD@|$model_inputs_root/benches/decks/dac_held.sp|" -e "s|@ITURN@|$iturn|" \
      -e "s|@TSTOP@|$stop|" -e "s|@TMAX@|$tmax|" -e "s|@REFERENCE@|$(head -1 <<< "$edges")|" \
      -e "s|@INJ_ON@|$(awk -v t="$model_first_edge" 'BEGIN { print t + 1.2e-9 }')|" \
      -e "s|@INJ_RISE@|$(awk -v t="$model_first_edge" 'BEGIN { print t + 1.25e-9 }')|" \
      "$model_inputs_root/benches/decks/model_probe.sp" |
    awk -v regs="$(model_sources band:3:"$band" width:2:$model_width fine:4:$model_fine)" \
      '/@REGISTERS@/ { print regs; next } { print }' > "probe$ratio.sp"
}

# ---------------------------------------------------------------- drift decks
# model_ring_dac NAME TEMPERATURE VDD VDIG: the whole DAC's operating point at the drift code,
# with that condition's temperature and supplies, started as NAME
model_ring_dac() {
  local name=$1
  model_header "$name" "$2" "$3" "$4"
  SIGNOFF_HEADER=$PWD/$name.header.spice dac_points "$name" "$drift_code"
}

# model_ring_deck NAME DAC: the free-running ring at the drift band and code, under the DAC
# run's header, its code held by the DAC's output stage at the current that run gave. With the
# whole DAC the deck cost about twice as much at tt.
model_ring_deck() {
  local name=$1 iturn
  dac_points_read "$2" "$drift_code" || return 1
  iturn=$(awk -v c="$drift_code" '$1 == c { print $2 }' "$2.txt")
  [ -n "$iturn" ] || { echo "$name: no DAC current"; return 1; }
  cp "$2.header.spice" "$name.header.spice"
  {
    echo "vb2 band2 0 $(model_level $(( drift_band >> 2 & 1 )))"
    echo "vb1 band1 0 $(model_level $(( drift_band >> 1 & 1 )))"
    echo "vb0 band0 0 $(model_level $(( drift_band & 1 )))"
  } > BANDS.part
  {
    echo "tran 1p 4.5n 0 8p"
    echo "let dp0 = v(p0) - v(n0)"
    echo "wrdata $name.dat dp0"
  } > POINTS.part
  SIGNOFF_HEADER=$PWD/$name.header.spice make_deck blocks_ring "$name"
  sed -i "s/@ITURN@/$iturn/" "$name.sp"
}

# model_pulse_deck NAME TEMPERATURE VDD VDIG
model_pulse_deck() {
  local name=$1
  model_header "$name" "$2" "$3" "$4"
  sed -e "s|@HEADER@|$PWD/$name.header.spice|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NAME@|$name|" \
      "$model_inputs_root/benches/decks/model_pulse.sp" |
    awk -v regs="$(model_sources width:2:$model_width fine:4:$model_fine)" \
      '/@REGISTERS@/ { print regs; next } { print }' > "$name.sp"
}

# model_ring_hz NAME: free-running frequency over the crossings after 1.5 ns
model_ring_hz() {
  "$measure" edges "$1.dat" dp0 --threshold 0 |
    awk '$3 >= 1.5e-9 { t[n++] = $3 } END {
      if (n < 5) { print "'"$1"': fewer than five ring crossings" > "/dev/stderr"; exit 1 }
      printf "%.9e\n", (n - 1) / (t[n - 1] - t[0]) }'
}

# model_pulse_delay NAME: the second reference edge at the pin, 8 ns after the first as in the
# loop's rhythm, to the centre of its pulse
model_pulse_delay() {
  local half
  half=$(awk -F= '/^\.param vdig=/ { print $2 / 2 }' "$1.header.spice")
  awk -v name="$1" '
    FILENAME == ARGV[1] { if (FNR == 2) ref = $3; next }
    FILENAME == ARGV[2] { if (ref != "" && fall == "" && $3 > ref) fall = $3; next }
    fall != "" && rise == "" && $3 > fall { rise = $3 }
    END {
      if (rise == "") { print name ": no whole pulse after the second reference edge" > "/dev/stderr"; exit 1 }
      printf "%.6e\n", (fall + rise) / 2 - ref
    }' <("$measure" edges "$1.dat" 'v(refin)' --threshold "$half") \
       <("$measure" edges "$1.dat" 'v(injg)' --threshold 0.9 --falling) \
       <("$measure" edges "$1.dat" 'v(injg)' --threshold 0.9)
}

# ---------------------------------------------------------------- decks
model_conditions="kelvin_up kelvin_down vdd_up vdd_down vdig_up vdig_down"
model_names() {
  local condition
  printf '%s ' probe_dac probe16 probe18 probe20
  for condition in $model_conditions; do printf '%s ' "dac_$condition" "ring_$condition" "pulse_$condition"; done
}

# model_inputs_launch DIR: writes the decks and starts them, once ring_tune.txt is in DIR. The
# probes hold their codes with the DAC's output stage, so the whole DAC's operating points at
# those codes come first, and so do the whole DAC's at the drift code under each drift condition.
model_inputs_launch() {
  local dir=$1 ratio band code hz drift_band drift_code codes="" iturn
  cd "$dir" || return 1
  [ -s ring_tune.txt ] || { echo "model_inputs: $dir/ring_tune.txt is missing"; return 1; }
  rm -f gamma_16.txt gamma_18.txt gamma_20.txt drift.txt

  # each rate's band and code
  for ratio in 16 18 20; do
    read -r band code hz < <(model_tune "$ratio") && [ -n "$hz" ] || { echo "no band for ratio $ratio"; return 1; }
    echo "$band $code $hz" > "probe$ratio.tune"
    codes+="$code "
  done
  codes=$(tr ' ' '\n' <<< "$codes" | sort -nu | xargs)
  dac_points probe_dac "$codes"

  # drift decks a small step either side of the corner in each of temperature and supplies
  read -r drift_band drift_code hz < "probe$model_drift_ratio.tune"
  local t=$SIGNOFF_TEMP vdd=$SIGNOFF_VDD vdig=$SIGNOFF_VDIG condition temperature supply digital
  while read -r condition temperature supply digital; do
    model_ring_dac "dac_$condition" "$temperature" "$supply" "$digital"
    model_pulse_deck "pulse_$condition" "$temperature" "$supply" "$digital"
    launch "pulse_$condition"
  done <<< "kelvin_up   $(awk -v a="$t" -v d="$model_kelvin" 'BEGIN { print a + d }') $vdd $vdig
kelvin_down $(awk -v a="$t" -v d="$model_kelvin" 'BEGIN { print a - d }') $vdd $vdig
vdd_up      $t $(awk -v a="$vdd" -v d="$model_vdd_step" 'BEGIN { print a + d }') $vdig
vdd_down    $t $(awk -v a="$vdd" -v d="$model_vdd_step" 'BEGIN { print a - d }') $vdig
vdig_up     $t $vdd $(awk -v a="$vdig" -v d="$model_vdig_step" 'BEGIN { print a + d }')
vdig_down   $t $vdd $(awk -v a="$vdig" -v d="$model_vdig_step" 'BEGIN { print a - d }')"

  # probes at each rate's band and code
  finish probe_dac && dac_points_read probe_dac "$codes" || { echo "model_inputs: the DAC's operating points failed"; return 1; }
  for ratio in 16 18 20; do
    read -r band code hz < "probe$ratio.tune"
    iturn=$(awk -v c="$code" '$1 == c { print $2 }' probe_dac.txt)
    model_probe_deck "$ratio" "$band" "$code" "$hz" "$iturn"
    launch "probe$ratio"
  done

  # drift ring decks
  for condition in $model_conditions; do
    finish "dac_$condition" && model_ring_deck "ring_$condition" "dac_$condition" ||
      { echo "model_inputs: the DAC's operating point at $condition failed"; return 1; }
    launch "ring_$condition"
  done
}

# ---------------------------------------------------------------- measurement and model
# model_inputs DIR: waits for the decks, then the phase responses, drift slopes and the model
model_inputs() {
  local dir=$1 ratio band code hz name drift_band drift_code condition pair step label
  local measure=$model_inputs_root/build/cmake/measure/peglock-measure
  local tool=$model_inputs_root/build/cmake/model/peglock-model
  local t=$SIGNOFF_TEMP vdd=$SIGNOFF_VDD vdig=$SIGNOFF_VDIG
  [ -x "$measure" ] && [ -x "$tool" ] || { echo "missing $measure or $tool: run make build first"; return 1; }
  cd "$dir" || return 1
  [ -s blocks.txt ] || { echo "model_inputs: $dir/blocks.txt is missing"; return 1; }
  finish $(model_names) || { echo "a model input simulation failed"; return 1; }
  read -r drift_band drift_code hz < "probe$model_drift_ratio.tune"

  # phase responses
  for ratio in 16 18 20; do
    read -r band code hz < "probe$ratio.tune"
    "$measure" gamma "probe$ratio.dat" --ring dp0 --gate 'v(injg)' --gate-threshold 0.9 --fref "$model_fref" \
      --settle "$model_settle" --fit "$model_fit" --tolerance "$model_tolerance" --out "gamma_$ratio.txt" \
      --header "band $band code $code width $model_width corner $SIGNOFF_CORNER" > "probe$ratio.figures" ||
      { echo "phase response at ratio $ratio:"; cat "probe$ratio.figures"; return 1; }
    awk -v n="$ratio" '$1 == "gamma_min_rad" || $1 == "gamma_max_rad" || $1 == "gamma_pulses" {
      printf "model_%s_%d = %s\n", $1, n, $3 }' "probe$ratio.figures"
  done

  # drift slopes, each a difference across its two steps
  local up down
  {
    echo "# Measured by benches/model_inputs.sh at corner $SIGNOFF_CORNER, band $drift_band code $drift_code"
    echo "temperature_c            = $t"
    echo "vdd_v                    = $vdd"
    echo "vdig_v                   = $vdig"
    for pair in kelvin:$model_kelvin:kelvin vdd:$model_vdd_step:vdd vdig:$model_vdig_step:vdig; do
      IFS=: read -r condition step label <<< "$pair"
      up=$(model_ring_hz "ring_${condition}_up") && down=$(model_ring_hz "ring_${condition}_down") || return 1
      awk -v u="$up" -v d="$down" -v s="$step" -v l="$label" \
        'BEGIN { printf "%-24s = %.4e\n", "ring_per_" l, (u - d) / (2 * s) / ((u + d) / 2) }'
    done
    for pair in kelvin:$model_kelvin:kelvin vdd:$model_vdd_step:vdd vdig:$model_vdig_step:vdig; do
      IFS=: read -r condition step label <<< "$pair"
      up=$(model_pulse_delay "pulse_${condition}_up") && down=$(model_pulse_delay "pulse_${condition}_down") || return 1
      awk -v u="$up" -v d="$down" -v s="$step" -v l="$label" \
        'BEGIN { printf "%-24s = %.4e\n", "pulse_delay_s_per_" l, (u - d) / (2 * s) }'
    done
  } > drift.txt || { echo "drift slopes failed"; return 1; }
  awk '$1 ~ /^(ring|pulse)_/ { printf "model_drift_%s = %s\n", $1, $3 }' drift.txt

  local cpu
  cpu=$(cpu_seconds $(for name in $(model_names); do echo "$name.cpu"; done)) || return 1
  echo "model_inputs_cpu_s = $cpu"
  local status=0
  "$tool" blocks "$dir" > model.txt 2> model.log || status=$?
  cat model.txt
  if (( status != 0 )); then
    echo "peglock-model blocks failed:"; cat model.log; return 1
  fi
}

# ---------------------------------------------------------------- on its own
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  set -euo pipefail
  dir=$(cd "${1:?usage: model_inputs.sh DIR CORNER}" && pwd)
  for file in header.spice cells.spice; do
    [ -s "$dir/$file" ] || { echo "$dir/$file is missing: copy it from a blocks run at the corner"; exit 1; }
  done
  export SIGNOFF_DIR=$dir SIGNOFF_CORNER=${2:?usage: model_inputs.sh DIR CORNER}
  export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice
  SIGNOFF_TEMP=$(awk '/^\.temp / { print $2 }' "$SIGNOFF_HEADER")
  SIGNOFF_VDD=$(awk -F= '/^\.param vdd=/ { print $2 }' "$SIGNOFF_HEADER")
  SIGNOFF_VDIG=$(awk -F= '/^\.param vdig=/ { print $2 }' "$SIGNOFF_HEADER")
  export SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VDIG
  [ -n "$SIGNOFF_TEMP" ] && [ -n "$SIGNOFF_VDD" ] && [ -n "$SIGNOFF_VDIG" ] ||
    { echo "$SIGNOFF_HEADER gives no temperature or supplies"; exit 1; }
  # ngspice's start-up file, as the sign-off writes it for a bench: one thread and the kit's models
  if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
    mkdir -p "$dir/spice"
    { echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; echo "set numdgt=10"
      for model in "${PDK_ROOT:?}"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $model"; done
    } > "$dir/spice/.spiceinit"
    export SPICE_USERINIT_DIR=$dir/spice
  fi
  root=$model_inputs_root
  source "$model_inputs_root/benches/common.sh"
  deck_jobs=${BLOCKS_JOBS:-2}
  model_inputs_launch "$dir"
  model_inputs "$dir"
fi
