#!/usr/bin/env bash
# ---------------------------------------------------------------- loop.sh  whole-loop bench on transistors
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
cosim=$root/build/logic/peglock_cosim.so
for file in "$measure" "$cosim"; do
  [ -e "$file" ] || { echo "missing $file: run make build first"; exit 1; }
done
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"

# ---------------------------------------------------------------- run parameters
rate=2                  # divide by 20, 2.5 GHz
target=2.5e9
phase0=200e-12          # div late against ref at the first edge
pump_cycles=40          # the logic's handover count
track_cycles=24
gain=2                  # pump 300 uA
width=1
shift=3                 # integral step 8/256 of a code in pump lock
drop=2                  # tracking step 2/256
align=8                 # retime on ph0, fine delay mid-scale
tstop=562e-9            # reference from 40.5 to 48.7 ns, then 64 cycles
tmax=8e-12

# ---------------------------------------------------------------- presets from the ring at this corner
tune_ring "$target"
echo "preset_band = $band"
echo "preset_code = $code"

# ---------------------------------------------------------------- whole-loop deck
registers band:3:$band code:7:$code align:7:$align rate:2:$rate gain:2:$gain width:2:$width \
          ishift:3:$shift idrop:3:$drop

half=$(awk -v v="$SIGNOFF_VDIG" 'BEGIN { print v / 2 }')
control=$(cat <<CONTROL
stop when time = 40n
run
meas tran tdiv1 when v(div)=$half rise=1 from=24n
meas tran tdiv2 when v(div)=$half rise=2 from=24n
let pdiv = tdiv2 - tdiv1
let kref = ceil((40.5n - tdiv1 + $phase0) / pdiv)
let tfirst = tdiv1 + kref * pdiv - $phase0
alter @vref[pulse] = [ 0 $SIGNOFF_VDIG \$&tfirst 50p 50p 3.95n 8n ]
resume
echo "ref_start_s = \$&tfirst"
let tend = $tstop
let tfrom = tend - 128n
meas tran ivdd avg i(vdd) from=\$&tfrom to=\$&tend
meas tran ivdig avg i(vdig) from=\$&tfrom to=\$&tend
let power = -(ivdd * $SIGNOFF_VDD + ivdig * $SIGNOFF_VDIG) * 1e3
echo "power_mw = \$&power"
let code = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / $SIGNOFF_VDIG
wrdata loop.dat v(xtop.ref) v(div) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xtop.injg) v(xtop.ctl) v(inj_en) v(pump_en) code v(early)
rusage
CONTROL
)
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
    -e "s|@COSIM@|$cosim|" -e "s|@TSTOP@|$tstop|" -e "s|@TMAX@|$tmax|" \
    -e "s|@REGBITS@|$regbits|" -e "s|@REGDIG@|$regdig|" "$root/benches/decks/loop.sp" |
  awk -v regs="$regsources" -v ctl="$control" '/@REGISTERS@/ { print regs; next } /@CONTROL@/ { print ctl; next } { print }' > loop.sp

start=$(date +%s.%N)
TIMEFORMAT='%U %S'
{ time run_ngspice loop.sp loop.log > loop.status; } 2> loop.cpu || { cat loop.status; exit 1; }
echo "loop_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' loop.cpu)"
echo "loop_wall_s = $(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')"

# ---------------------------------------------------------------- figures
grep -E '^(ref_start_s|power_mw) = ' loop.log
tfirst=$(sed -n 's/^ref_start_s = //p' loop.log)
thand=$(awk -v t="$tfirst" -v n="$pump_cycles" 'BEGIN { printf "%.6e", t + n * 8e-9 }')
"$measure" lockerror loop.dat --ref 'v(xtop.ref)' --div 'v(div)' --threshold "$half" --period 8e-9 \
  --cycles 16
"$measure" lockerror loop.dat --ref 'v(xtop.ref)' --div 'v(div)' --threshold "$half" --period 8e-9 \
  --cycles 16 --at "$tfirst" --name initial_error_ps | grep initial_error_ps
"$measure" lockerror loop.dat --ref 'v(xtop.ref)' --div 'v(div)' --threshold "$half" --period 8e-9 \
  --cycles 16 --at "$thand" --name handover_error_ps | grep handover_error_ps
for phase in 0 1 2 3 4 5 6 7; do
  "$measure" spur loop.dat --signal "v(ph$phase)" --fref 125e6 --n 20 --cycles 16
done

# injection must be on in the window that the rows measure
pulses=$("$measure" edges loop.dat 'v(xtop.injg)' --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" --falling |
  awk -v from="$(awk -v t="$tstop" 'BEGIN { print t - 128e-9 }')" '$3 >= from { n++ } END { print n + 0 }')
echo "injection_pulses = $pulses"
[ "$pulses" -eq 16 ] || { echo "injection was not on in the measured window"; exit 1; }
