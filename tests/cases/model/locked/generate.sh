#!/usr/bin/env bash
# ---------------------------------------------------------------- generate.sh  locked-loop test inputs from a loop run
# Usage: generate.sh LOOP_FOLDER CORNER COMMIT
# Copies the model inputs that benches/loop.sh writes in LOOP_FOLDER/model (state.txt, gamma_20.txt
# and response.txt) here, each under a line naming the run, so that the tests read exactly what the
# loop bench hands the model. The committed files came from the loop bench at tt run at commit
# c857b4c, the first with the product logic and its trimmed restore.
set -euo pipefail
run=${1:?loop bench folder}
corner=${2:?corner of the run}
commit=${3:?commit of the run}
here=$(cd "$(dirname "$0")" && pwd)

for file in state.txt gamma_20.txt response.txt; do
  [ -s "$run/model/$file" ] || { echo "$run/model/$file is missing or empty"; exit 1; }
  {
    echo "# Test input copied by tests/cases/model/locked/generate.sh from the loop bench at $corner, commit $commit"
    cat "$run/model/$file"
  } > "$here/$file"
done
echo "wrote state.txt, gamma_20.txt and response.txt in $here"
