// ---------------------------------------------------------------- spur.hpp  reference spur by exact-bin DFT

#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <vector>

namespace measure {

struct SpurSettings {
    double reference_frequency;
    int ratio;
    int cycles;
    int points_per_cycle = 128;
};

struct Spur {
    double window_start;
    double window_end;
    double carrier;
    double lower;
    double upper;
    double lower_dbc;
    double upper_dbc;
    double worst_dbc;
};

// Peak amplitude at one bin of a window that holds a whole number of its cycles
double bin_amplitude(const std::vector<double>& samples, std::size_t bin);

// Sidebands fref either side of the carrier (ratio x fref), over `cycles` reference periods ending
// at `end`. A null `minus` means a single-ended signal.
Spur reference_spur(const Waveform& signal, const Waveform* minus, const SpurSettings& settings, double end);

}  // namespace measure
