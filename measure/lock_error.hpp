// ---------------------------------------------------------------- lock_error.hpp  divider-to-reference edge error

#pragma once

#include <cstddef>
#include <vector>

namespace measure {

struct EdgePair {
    double reference;
    double divider;

    // Positive when the divider edge is late
    double error() const { return divider - reference; }
};

struct LockError {
    std::vector<EdgePair> pairs;
    double peak_to_peak;
    double mean;
};

// Nearest divider edge to one reference edge, which must be the only one within half a period
EdgePair pair_edge(double reference, const std::vector<double>& divider_edges, double period);

// Error over the last `cycles` reference edges
LockError lock_error(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                     double period, std::size_t cycles);

// Pair of the reference edge nearest `time`
EdgePair pair_near(double time, const std::vector<double>& reference_edges,
                   const std::vector<double>& divider_edges, double period);

}  // namespace measure
