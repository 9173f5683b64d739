// ---------------------------------------------------------------- edge_jitter.hpp  every edge against the eight-phase grid

#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <vector>

namespace measure {

struct EdgeGridSettings {
    double threshold;
    double reference_period;
    int ratio;
    int cycles;
    double end;
};

struct PhaseEdgeError {
    std::size_t edges;
    std::size_t missing;
    double peak_to_peak;
    double worst;
};

struct EdgeJitter {
    double ring_period;
    double window_start;
    double window_end;
    double offset;
    std::size_t edges;
    std::size_t missing;
    double peak_to_peak;
    std::size_t worst_phase;
    double worst;
    std::vector<PhaseEdgeError> phases;
};

// Errors are measured minus ideal time, so a late edge is positive. Phase k of the
// grid lags phase 0 by k/8 of a ring period. A ring period slot without a rising
// crossing raises its phase's and the overall peak-to-peak to one ring period.
EdgeJitter edge_jitter(const std::vector<Waveform>& phases, const EdgeGridSettings& settings);

}  // namespace measure
