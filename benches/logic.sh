#!/usr/bin/env bash
# ---------------------------------------------------------------- logic.sh  logic bench around the loop model
set -euo pipefail

root=$(pwd)
model=$root/build/cmake/model/peglock-model
parameters=${1:-$root/tests/cases/model/tt}
[ -x "$model" ] || { echo "missing $model: run make build first"; exit 1; }

# ---------------------------------------------------------------- cases around the model
# The loop cases run on the model's test inputs, since the logic's sequences do not
# depend on the corner.
"$model" bench "$parameters"

# ---------------------------------------------------------------- reset test
if grep -q '^logic-reset:' "$root/Makefile"; then
  make -s -C "$root" logic-reset
else
  echo "logic-reset target missing, so unknowns is not printed"
  exit 1
fi
