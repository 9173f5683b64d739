#!/usr/bin/env bash
# ---------------------------------------------------------------- tune.sh  ring tune over every band and code
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDIG:?}"
measure=$root/build/cmake/measure/peglock-measure
[ -x "$measure" ] || { echo "missing $measure: run make build first"; exit 1; }
source "$root/benches/common.sh"
cd "$SIGNOFF_DIR"
rm -f ./*.cpu ./*.rc solver_swaps.txt tune_points.txt ring_tune.txt
deck_jobs=${TUNE_JOBS:-2}

# ---------------------------------------------------------------- walks
ring_walks_launch || exit 1
ring_walks || exit 1

# ---------------------------------------------------------------- figures
band_figures
awk '{ printf "tune_ghz_b%d_c%d = %.5f\n", $2, $3, $4 / 1e9 }' tune_points.txt
echo "bench_cpu_s = $(cpu_seconds ./*.cpu)"
