# ---------------------------------------------------------------- common.sh  shared steps of the command benches
# Sourced by the bench scripts, in the project's root, with the signoff variables set.

# run_ngspice DECK LOG: fails on any error line, and on a logic that did not load
run_ngspice() {
  local deck=$1 log=$2
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "ngspice failed on $deck"; tail -20 "$log"; return 1
  fi
  if grep -qiE '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|d_cosim failed|failed!' "$log"; then
    echo "ngspice reported errors on $deck:"
    grep -iE '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|d_cosim failed|failed!' "$log" | head -10
    return 1
  fi
}

# registers NAME:BITS:VALUE ...: the logic's preset word, highest bit first, as
# sources (regsources), their nodes (regbits) and the digital nets (regdig)
registers() {
  regsources="" regbits="" regdig=""
  local field name bits value bit
  for field in "$@"; do
    IFS=: read -r name bits value <<< "$field"
    (( value >= 0 && value < (1 << bits) )) || { echo "register $name = $value does not fit $bits bits"; return 1; }
    for (( bit = bits - 1; bit >= 0; bit-- )); do
      regsources+="vreg_$name$bit reg_$name$bit 0 $(level $(( value >> bit & 1 )))"$'\n'
      regbits+="reg_$name$bit "
      regdig+="p_$name$bit "
    done
  done
  regbits=${regbits% } regdig=${regdig% }
}

# tune_ring TARGET_HZ: sets band and code for the ring at this corner, and the
# frequencies f32 and f96 in GHz at codes 32 and 96 of that band
tune_ring() {
  local target=$1 b t

  # bands 0 to 7 at code 64, 5 ns each after 3 ns of start-up
  local bit sources=""
  for bit in 2 1 0; do
    sources+="vb$bit band$bit 0 pwl(0 0"
    for (( b = 1; b < 8; b++ )); do
      t=$(( 3 + 5 * b ))
      sources+=" ${t}n $(level $(( (b - 1) >> bit & 1 ))) ${t}.02n $(level $(( b >> bit & 1 )))"
    done
    sources+=")"$'\n'
  done
  ring_deck tune_bands "$sources" 64 43n
  for (( b = 0; b < 8; b++ )); do
    fband[b]=$(ring_frequency tune_bands $(( 3 + 5 * b )).4)
  done
  band=$(for (( b = 0; b < 8; b++ )); do echo "$b ${fband[b]}"; done |
    awk -v f="$target" '{ d = $2 - f / 1e9; d = d < 0 ? -d : d } NR == 1 || d < best { best = d; pick = $1 } END { print pick }')
  echo "tune_band_ghz = $(for (( b = 0; b < 8; b++ )); do printf '%s ' "${fband[b]}"; done)" > tune.txt

  # codes 32 and 96 in that band, each from its own operating point
  local held="vb2 band2 0 $(level $(( band >> 2 & 1 )))
vb1 band1 0 $(level $(( band >> 1 & 1 )))
vb0 band0 0 $(level $(( band & 1 )))"
  ring_deck tune_code32 "$held" 32 6n
  ring_deck tune_code96 "$held" 96 6n
  f32=$(ring_frequency tune_code32 3)
  f96=$(ring_frequency tune_code96 3)
  code=$(awk -v a="$f32" -v b="$f96" -v f="$target" 'BEGIN {
    if (a == b) { print "tune: no slope between codes 32 and 96" > "/dev/stderr"; exit 1 }
    c = 32 + (f / 1e9 - a) * 64 / (b - a); c = int(c + 0.5); if (c < 0) c = 0; if (c > 127) c = 127; print c }')
  echo "tune_f32_ghz = $f32" >> tune.txt
  echo "tune_f96_ghz = $f96" >> tune.txt
}

level() { (( $1 )) && echo '{vdig}' || echo 0; }

# ring_deck NAME BAND_SOURCES CODES TSTOP: ring, dac, bias and buffers; CODES is one code
# or two codes A:B, stepped at 8 ns
ring_deck() {
  local name=$1 bands=$2 codes=$3 tstop=$4 first second bit sources=""
  first=${codes%%:*} second=${codes##*:}
  for (( bit = 6; bit >= 0; bit-- )); do
    if (( (first >> bit & 1) == (second >> bit & 1) )); then
      sources+="vc$bit code$bit 0 $(level $(( first >> bit & 1 )))"$'\n'
    else
      sources+="vc$bit code$bit 0 pwl(0 $(level $(( first >> bit & 1 ))) 8n $(level $(( first >> bit & 1 ))) 8.05n $(level $(( second >> bit & 1 ))))"$'\n'
    fi
  done
  awk -v bands="$bands" -v codes="$sources" -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" \
      -v tstop="$tstop" -v name="$name" '
    /^\.include "header.spice"/ { print ".include \"" header "\""; next }
    /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
    /^vb[0-2] / { if (!done_bands) print bands; done_bands = 1; next }
    /^vc[0-6] / { if (!done_codes) print codes; done_codes = 1; next }
    /^\.control/ { print ".tran 1p " tstop " 0 8p"; print; next }
    /@CONTROL@/ { print "set wr_singlescale"; print "set wr_vecnames"; print "run";
                  print "let dp0 = v(p0) - v(n0)"; print "wrdata " name ".dat dp0"; next }
    { print }' "$root/benches/decks/ring_tune.sp" > "$name.sp"
  run_ngspice "$name.sp" "$name.log"
}

# ring_frequency NAME FROM_NS: GHz over five periods of the differential output from FROM_NS on
ring_frequency() {
  local name=$1 from=$2
  "$measure" edges "$name.dat" dp0 --threshold 0 |
    awk -v from="${from}e-9" '$3 >= from { t[n++] = $3 } END {
      if (n < 6) { print "ring_frequency: fewer than six edges" > "/dev/stderr"; exit 1 }
      printf "%.4f\n", 5 / (t[5] - t[0]) / 1e9 }'
}

# ---------------------------------------------------------------- parallel deck runs
# run_deck NAME: runs NAME.sp, and once more with the other linear solver if its operating
# point failed. The bias's npn lost the operating point of the ring with KLU at ss and at ff
# and 125 C, and without it 10 K below tt. A swap that worked is kept in solver_swaps.txt,
# and later decks with the same options line start on the solver that worked.
run_deck() {
  local options swap
  options=$(grep -m1 '^\.options' "$1.sp" || true)
  swap=$(awk -F'|' -v options="$options" '$1 == options { line = $2 } END { print line }' solver_swaps.txt 2> /dev/null || true)
  [ -n "$swap" ] && deck_options "$1.sp" "$swap"
  run_ngspice "$1.sp" "$1.log" && return 0
  grep -qE 'operating point could not be simulated|Transient op failed|initial timepoint' "$1.log" || return 1
  if grep -q '^\.options.* klu' "$1.sp"; then
    swap=$(grep -m1 '^\.options' "$1.sp" | sed 's/ klu//')
  else
    swap="$(grep -m1 '^\.options' "$1.sp") klu"
  fi
  deck_options "$1.sp" "$swap"
  echo "$1: operating point failed, run again with the other solver"
  run_ngspice "$1.sp" "$1.log" || return 1
  [ -z "$options" ] || echo "$options|$swap" >> solver_swaps.txt
}

# deck_options DECK LINE: puts LINE in place of the deck's first .options line
deck_options() {
  awk -v line="$2" '!done && /^\.options/ { print line; done = 1; next } { print }' "$1" > "$1.swap" && mv "$1.swap" "$1"
}

# launch NAME: runs NAME.sp in the background, at most deck_jobs at once, its CPU time in NAME.cpu
# Each run writes its exit status to NAME.rc, because a status that `wait -n` collected is lost
# to a later `wait PID`, which then returns 0.
declare -gA launched=()
launch() {
  rm -f "$1.rc"
  while (( $(jobs -rp | wc -l) >= ${deck_jobs:-2} )); do wait -n || true; done
  ( TIMEFORMAT='%U %S'
    if { time run_deck "$1" > "$1.status"; } 2> "$1.cpu"; then echo 0 > "$1.rc"; else echo 1 > "$1.rc"; fi ) &
  launched[$1]=$!
}

# finish NAME...: waits for the runs, and fails if one of them failed
finish() {
  local name failed=0
  for name in "$@"; do wait "${launched[$name]}" || true; done
  for name in "$@"; do
    if [ "$(cat "$name.rc" 2> /dev/null)" != 0 ]; then echo "$name:"; cat "$name.status"; failed=1; fi
  done
  (( failed == 0 ))
}

# cpu_seconds FILE...: user and system time summed over the runs' .cpu files
cpu_seconds() {
  cat "$@" | awk 'NF == 2 { total += $1 + $2; n++ } END { if (n == 0) exit 1; printf "%.1f\n", total }'
}
