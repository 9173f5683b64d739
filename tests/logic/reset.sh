#!/usr/bin/env bash
# ---------------------------------------------------------------- reset.sh  Icarus reset test of the logic
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

sources=()
for module in peglock_integral peglock_regs peglock_reference peglock_counter peglock_lock \
              peglock_sequencer peglock_logic; do
  sources+=("$root/logic/$module.sv")
done

# ---------------------------------------------------------------- compile
if ! iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test "${sources[@]}" \
     "$root/tests/logic/reset_test.sv" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "reset test: compile failed"
  exit 1
fi

# ---------------------------------------------------------------- run
if ! vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1; then
  cat "$work/reset_test.log"
  echo "reset test: simulation failed"
  exit 1
fi
grep -v '\$finish called' "$work/reset_test.log"

grep -qx "reset test finished" "$work/reset_test.log" || { echo "reset test: simulation did not finish"; exit 1; }
grep -qE "^unknowns = [0-9]+$" "$work/reset_test.log" || { echo "reset test: no unknowns figure"; exit 1; }

# A register that reads back wrong after reset is a failed test, not a figure.
grep -qx "register_mismatches = 0" "$work/reset_test.log" || { echo "reset test: register read-back failed"; exit 1; }
