// ---------------------------------------------------------------- locked.hpp  pulse-by-pulse map of the locked ring

#pragma once

#include "parameters.hpp"

#include <string>
#include <vector>

namespace model {

// ---------------------------------------------------------------- locked state
// As the loop bench writes it in state.txt, SI units
struct LockedState {
    double ring_period = 0;
    double correction = 0;          // ratio * ring_period - reference_period
    double lock_theta = 0;          // rad
    double reference_period = 0;
    int ratio = 0;
    int code = 0;
    int band = 0;
    double hz_per_code = 0;
    int integral_shift = 0;
    int integral_drop = 0;
    double step = 0;                // positive when the reference is later
};

LockedState read_locked_state(const std::string& path);

// Divider-minus-reference error at each reference edge from the step on, s, taken against the
// locked position. The pulse lands at theta_k and moves the ring by gamma(theta_k), while the
// ring's lag a reference cycle takes back 2*pi*correction/T_ring.
std::vector<double> locked_response(const PhaseResponse& response, const LockedState& state, int cycles);

}  // namespace model
