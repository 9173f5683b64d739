// ---------------------------------------------------------------- logic_bench.hpp  self-checking bench of the logic

#pragma once

#include "parameters.hpp"

namespace model {

// Runs every case and prints `failures = N` and the known misses. It returns 0 once every case has run.
int run_logic_bench(const Parameters& parameters);

}  // namespace model
