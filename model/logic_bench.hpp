// ---------------------------------------------------------------- logic_bench.hpp  self-checking bench of the logic

#pragma once

#include "parameters.hpp"

namespace model {

// Runs every case, prints `failures = N` and the known misses; the exit status is 0 when it ran
int run_logic_bench(const Parameters& parameters);

}  // namespace model
