// ---------------------------------------------------------------- locked.cpp  pulse-by-pulse map of the locked ring

#include "locked.hpp"

#include <cmath>
#include <set>

namespace model {

// ---------------------------------------------------------------- state file

LockedState read_locked_state(const std::string& path)
{
    auto values = read_values(path);
    const std::set<std::string> names = {"ring_period_s", "correction_s", "lock_theta_rad", "reference_period_s",
                                         "ratio", "code", "band", "hz_per_code", "integral_shift",
                                         "integral_drop", "step_s",
                                         // read by the deck run
                                         "free_period_s", "start_error_s", "first_theta_rad", "first_gamma_rad",
                                         "first_pulse_shift_s", "dac_pole_s", "early_offset_s", "fraction",
                                         "restore_edge"};
    for (const auto& [name, value] : values)
        if (!names.count(name))
            throw Error(path + ": unknown name " + name);

    LockedState state;
    state.ring_period = take(values, "ring_period_s", path);
    state.correction = take(values, "correction_s", path);
    state.lock_theta = take(values, "lock_theta_rad", path);
    state.reference_period = take(values, "reference_period_s", path);
    state.ratio = whole(values, "ratio", 16, 20, path);
    state.code = whole(values, "code", 0, 127, path);
    state.band = whole(values, "band", 0, 7, path);
    state.hz_per_code = take(values, "hz_per_code", path);
    state.integral_shift = whole(values, "integral_shift", 0, 7, path);
    state.integral_drop = whole(values, "integral_drop", 0, 7, path);
    state.step = take(values, "step_s", path);

    if (state.ratio != 16 && state.ratio != 18 && state.ratio != 20)
        throw Error(path + ": ratio must be 16, 18 or 20");
    if (!(state.ring_period > 0) || !(state.reference_period > 0))
        throw Error(path + ": ring_period_s and reference_period_s must be positive");
    if (state.lock_theta < 0 || state.lock_theta >= 2 * pi)
        throw Error(path + ": lock_theta_rad is outside [0, 2*pi)");
    if (!(std::fabs(state.step) > 0) || std::fabs(state.step) >= 0.5 * state.ring_period)
        throw Error(path + ": step_s must be nonzero and under half a ring period");
    if (state.hz_per_code == 0)
        throw Error(path + ": hz_per_code is zero");

    // The figures are printed to about six digits, so the correction may miss by a few fs
    double expected = state.ratio * state.ring_period - state.reference_period;
    if (std::fabs(state.correction - expected) > 0.1e-12)
        throw Error(path + ": correction_s is " + std::to_string(state.correction * 1e12) + " ps but ratio * " +
                    "ring_period_s - reference_period_s is " + std::to_string(expected * 1e12) + " ps");
    return state;
}

// ---------------------------------------------------------------- map
// theta is kept unwrapped, so a slip of the ring shows as a whole ring period of error.
std::vector<double> locked_response(const PhaseResponse& response, const LockedState& state, int cycles)
{
    if (cycles < 1)
        throw Error("the locked run needs at least one cycle");
    double to_time = state.ring_period / (2 * pi);
    double lag = state.correction / to_time;

    std::vector<double> error;
    double theta = state.lock_theta + state.step / to_time;
    for (int k = 0; k < cycles; ++k) {
        error.push_back(-(theta - state.lock_theta) * to_time);
        theta += response.gamma(theta) - lag;
    }
    return error;
}

}  // namespace model
