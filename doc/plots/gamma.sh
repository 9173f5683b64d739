#!/usr/bin/env bash
# ---------------------------------------------------------------- gamma.sh  phase response plot
# Generator of gamma.png from the gamma_N.txt files of one gamma bench run folder. The committed
# gamma.png comes from `make gamma CORNER=ss`, run folder build/signoff/peglock.sim.gamma/spec/gamma/ss.
# Usage: gamma.sh RUN_FOLDER OUTPUT.png
set -euo pipefail
run=$1 out=$2
for ratio in 16 18 20; do
  [ -s "$run/gamma_$ratio.txt" ] || { echo "no gamma_$ratio.txt in $run"; exit 1; }
done
corner=$(sed -n '1s/.*corner \([a-z]*\).*/\1/p' "$run/gamma_20.txt")
gnuplot -e "run='$run'; corner='$corner'; out='$out'" "$(dirname "$0")/gamma.gp"
