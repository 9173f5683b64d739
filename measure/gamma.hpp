// ---------------------------------------------------------------- gamma.hpp  ring phase response to injection pulses

#pragma once

#include <cstddef>
#include <vector>

namespace measure {

struct GammaSettings {
    std::size_t settle_cycles = 4;   // ring periods skipped after the pulse ends
    std::size_t fit_cycles = 4;      // rising crossings in each line fit
    double tolerance = 0.5e-12;      // largest residual of a settled fit
};

struct PulseResponse {
    double centre;        // midpoint of the gate's falling and rising crossings
    double theta;         // pulse centre after the last free-running rising crossing, rad in [0, 2 pi)
    double gamma;         // rad, positive when the ring was advanced
    double period;        // free-running period fitted before the pulse
    std::size_t recovery; // ring periods after the pulse until every crossing sits on the settled line
};

struct GammaResult {
    std::vector<PulseResponse> pulses;   // sorted by theta
    double gamma_min;
    double gamma_max;
    double period;                       // mean free-running period
    std::size_t recovery;                // worst over the pulses
};

// Pulses are gate falling and rising crossings in pairs; crossings are the rising zero
// crossings of the ring's differential output
GammaResult phase_response(const std::vector<double>& crossings, const std::vector<double>& gate_falling,
                           const std::vector<double>& gate_rising, const GammaSettings& settings);

// Two-sided lock range in Hz at a reference of `reference_frequency`
double lock_range(const GammaResult& result, double reference_frequency);

}  // namespace measure
