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
# and 125 C, and without it 10 K below tt. The drift deck at 17 C and code 38 lost it with
# both solvers, on a NaN temperature in an npn, and converged with 1 Tohm from every node to
# ground (rshunt), which is then the last resort. A swap that worked is kept in solver_swaps.txt,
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
  if ! run_ngspice "$1.sp" "$1.log"; then
    grep -qE 'operating point could not be simulated|Transient op failed|initial timepoint' "$1.log" || return 1
    deck_options "$1.sp" "$swap rshunt=1e12"
    echo "$1: operating point failed with both solvers, run again with 1 Tohm from every node to ground"
    run_ngspice "$1.sp" "$1.log" || return 1
    swap="$swap rshunt=1e12"
  fi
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

# ---------------------------------------------------------------- decks from templates
# make_deck TEMPLATE NAME [TSTOP]: header, netlist, stop time and the named .part files spliced in
make_deck() {
  local template=$1 name=$2 tstop=${3:-0}
  awk -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v decks="$root/benches/decks" \
      -v top="$root/circuits/peglock.sp" -v tstop="$tstop" '
    /^\.include "header.spice"/ { print ".include \"" header "\""; next }
    /^\.include "cells.spice"/ { print ".include \"" netlist "\""; next }
    /^\.include "peglock.sp"/ { print ".include \"" top "\""; next }
    /^\.include "dac_held.sp"/ { print ".include \"" decks "/dac_held.sp\""; next }
    /^@[A-Z]+@$/ { file = substr($0, 2, length($0) - 2) ".part"; while ((getline line < file) > 0) print line; close(file); next }
    { gsub(/@TSTOP@/, tstop); print }' "$root/benches/decks/$template.sp" > "$name.sp"
}

# bits VALUE COUNT: the sources' levels, highest bit first
bits() {
  local value=$1 count=$2 bit
  for (( bit = count - 1; bit >= 0; bit-- )); do printf '%s ' "$(( value >> bit & 1 ))"; done
}

volts() { (( $1 )) && echo "$SIGNOFF_VDIG" || echo 0; }

# ---------------------------------------------------------------- ring tune over every band and code
# The DAC's currents come from operating points of the whole DAC, one a code, and each ring
# run holds its code with the DAC's output stage fed from a source at that current. Each run
# walks the bands from 0 to 7, so that a code costs one operating point. The first whole
# period after a band switch came out up to 0.2 % short at tt, so each band is timed over
# the last whole period that starts at least 1.2 periods after the switch. The walks are
# laid out on periods at least as long as the ring's, so a window of 2.1 periods always
# holds one, and the points are the same as those of the blocks bench before the split. Code 127 gives every band its longest period, so its run goes first on a guess above
# the slow corner's periods and lays out the other walks.
tune_codes="0 16 32 48 64 80 96 112 127"
walk_guess_ps="510 560 620 670 730 790 850 910"
walk_start=2e-9         # start-up from the kick, band 0
walk_settle=1.2         # periods after a band switch
walk_window=2.1         # periods timed after the settling

# walk PERIODS: one line a band, its start, end and settling time in s
walk() {
  awk -v periods="$1" -v start="$walk_start" -v settling="$walk_settle" -v window="$walk_window" 'BEGIN {
    n = split(periods, t, " "); at = 0
    for (b = 0; b < n; b++) {
      settle = b == 0 ? start : settling * t[b + 1]
      printf "%d %.6e %.6e %.6e\n", b, at, at + settle + window * t[b + 1], settle
      at += settle + window * t[b + 1]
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

# dac_points NAME CODES: the turning mirror's and the output's current at each code, from
# operating points of the whole DAC in the ring deck, one line "code iturn idac" a code in NAME.txt
dac_points() {
  local name=$1 codes=$2 code bit
  local -a c
  {
    for code in $codes; do
      read -r -a c <<< "$(bits "$code" 7)"
      for bit in 0 1 2 3 4 5 6; do echo "alter vc$(( 6 - bit )) dc=$(volts "${c[bit]}")"; done
      echo "op"
      echo "let iturn = @n.xdac.xmturn.nsg13_hv_nmos[ids]"
      echo "let idac = @n.xdac.xmout.nsg13_hv_pmos[ids]"
      echo "echo \"point $code \$&iturn \$&idac\""
    done
  } > POINTS.part
  make_deck blocks_dac "$name"
  launch "$name"
}

# dac_points_read NAME: checks the points and writes NAME.txt
dac_points_read() {
  grep -h '^point ' "$1.log" | awk '{ print $2, ($3 < 0 ? -$3 : $3), ($4 < 0 ? -$4 : $4) }' > "$1.txt"
  [ "$(wc -l < "$1.txt")" -eq "$(wc -w <<< "$2")" ] || { echo "$1: $(wc -l < "$1.txt") of $(wc -w <<< "$2") operating points"; return 1; }
}

# ring_run NAME WALK CODE POINTS: one deck a code, so that a failed operating point costs one rerun
ring_run() {
  local name=$1 schedule=$2 code=$3 iturn
  iturn=$(awk -v c="$code" '$1 == c { print $2 }' "$4.txt")
  [ -n "$iturn" ] || { echo "ring tune: no DAC current for code $code"; return 1; }
  band_sources "$schedule" > BANDS.part
  {
    echo "tran 1p $(awk 'END { printf "%.6e", $3 }' "$schedule") 0 12p"
    echo "let dp0 = v(p0) - v(n0)"
    echo "wrdata $name.dat dp0"
    echo "let idac = @n.xdac.xmout.nsg13_hv_pmos[ids]"
    echo "let ioffset = @n.xring.xmpo.nsg13_hv_pmos[ids]"
    echo "echo \"current $code \$&idac \$&ioffset\""
  } > POINTS.part
  make_deck blocks_ring "$name"
  sed -i "s/@ITURN@/$iturn/" "$name.sp"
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

# ring_walks_launch: the DAC's points at every tuned code and the walk of code 127, started
ring_walks_launch() {
  dac_points walk_dac "$tune_codes"
  finish walk_dac && dac_points_read walk_dac "$tune_codes" || { echo "ring tune: the DAC's operating points failed"; return 1; }
  walk "$(awk -v p="$walk_guess_ps" 'BEGIN { n = split(p, t, " "); for (i = 1; i <= n; i++) printf "%.6e ", t[i] * 1e-12 }')" > walk_slow.txt
  ring_run ring_c127 walk_slow.txt 127 walk_dac
}

# ring_walks: the other codes laid out from code 127, then tune_points.txt with one line
# "tune band code hz idac ioffset" a point, and ring_tune.txt
ring_walks() {
  local code others
  others=$(sed 's/ *127$//' <<< "$tune_codes")
  finish ring_c127 || { echo "ring tune: code 127 failed"; return 1; }
  walk_frequencies ring_c127 walk_slow.txt 127 > ring_slow.txt || return 1
  walk "$(awk '{ printf "%.6e ", 1.03 / $3 }' ring_slow.txt)" > walk_fast.txt
  for code in $others; do ring_run "ring_c$code" walk_fast.txt "$code" walk_dac || return 1; done
  finish $(printf 'ring_c%s ' $others) || { echo "ring tune: a code failed"; return 1; }
  {
    cat ring_slow.txt
    for code in $others; do walk_frequencies "ring_c$code" walk_fast.txt "$code" || return 1; done
  } > ring_points.txt
  grep -h '^current ' ring_c*.log > ring_currents.txt
  awk 'NR == FNR { idac[$2] = $3; ioffset[$2] = $4; next }
       { if (!($2 in idac)) { print "ring tune: no currents for code " $2 > "/dev/stderr"; exit 1 }
         print "tune", $1, $2, $3, idac[$2], ioffset[$2] }' ring_currents.txt ring_points.txt |
    sort -k2,2n -k3,3n > tune_points.txt
  [ "$(wc -l < tune_points.txt)" -eq $(( 8 * $(wc -w <<< "$tune_codes") )) ] ||
    { echo "ring tune: $(wc -l < tune_points.txt) points measured"; return 1; }
  awk '{ printf "%d %d %.6e\n", $2, $3, $4 }' tune_points.txt > ring_tune.txt
}

# band_figures: lowest and highest frequency and the least overlap of adjacent bands
band_figures() {
  awk '
    { if (!($2 in low) || $4 < low[$2]) low[$2] = $4; if (!($2 in high) || $4 > high[$2]) high[$2] = $4 }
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
}
