// ---------------------------------------------------------------- cycle_count.hpp  clock edges in each reference cycle

#pragma once

#include <cstddef>
#include <vector>

namespace measure {

struct CycleCount {
    std::vector<std::size_t> counts;
    std::size_t errors;
};

// Rising clock edges from each reference edge up to, not including, the next
CycleCount count_cycles(const std::vector<double>& reference_edges, const std::vector<double>& clock_edges,
                        std::size_t ratio);

}  // namespace measure
