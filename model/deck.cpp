// ---------------------------------------------------------------- deck.cpp  the loop deck's step on the event-driven model

#include "deck.hpp"

#include "logic.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

int rate_of_ratio(int ratio)
{
    return ratio == 16 ? 0 : ratio == 18 ? 1 : 2;
}

// The deck's reference starts once the divider has run this many of its periods
constexpr int divider_lead = 2;

constexpr int resampled_points = 1024;

}  // namespace

// ---------------------------------------------------------------- state file

DeckState read_deck_state(const std::string& path)
{
    DeckState state;
    state.locked = read_locked_state(path);
    auto values = read_values(path);
    state.free_period = take(values, "free_period_s", path);
    state.start_error = take(values, "start_error_s", path);
    state.first_theta = take(values, "first_theta_rad", path);
    state.first_gamma = take(values, "first_gamma_rad", path);
    state.first_pulse_shift = take(values, "first_pulse_shift_s", path);
    state.dac_pole = take(values, "dac_pole_s", path);
    state.early_offset = take(values, "early_offset_s", path);
    state.fraction = whole(values, "fraction", 0, 255, path);
    state.restore_edge = whole(values, "restore_edge", 0, 64, path);

    double ring = state.locked.ring_period;
    if (!(std::fabs(state.free_period - ring) < 0.01 * ring))
        throw Error(path + ": free_period_s is not within 1% of ring_period_s");
    if (std::fabs(state.start_error) >= 0.5 * ring)
        throw Error(path + ": start_error_s is half a ring period or more");
    if (state.first_theta < 0 || state.first_theta >= 2 * pi)
        throw Error(path + ": first_theta_rad is outside [0, 2*pi)");
    if (std::fabs(state.first_gamma) >= pi)
        throw Error(path + ": first_gamma_rad is half a turn or more");
    if (std::fabs(state.first_pulse_shift) >= ring)
        throw Error(path + ": first_pulse_shift_s is a ring period or more");
    if (!(state.dac_pole > 0) || state.dac_pole > 1e-6)
        throw Error(path + ": dac_pole_s must be positive and under 1 us");
    if (std::fabs(state.early_offset) >= 0.5 * ring)
        throw Error(path + ": early_offset_s is half a ring period or more");
    return state;
}

// ---------------------------------------------------------------- run
// The ring is linear in the code about the preset and runs the deck's free-running period
// there. The divider rises on the ring's crossing and the pulse lands a fixed delay after
// the reference, chosen so that the first pulse meets the phase the deck's first pulse met;
// only their sum reaches the edges. The logic is the integral path in tracking.
DeckResponse deck_response(const PhaseResponse& probe, const DeckState& state, int cycles)
{
    const LockedState& locked = state.locked;
    if (cycles < 1)
        throw Error("the deck run needs at least one cycle");
    double ring = state.free_period;
    double frequency = 1 / ring;

    Parameters parameters;
    parameters.folder = "deck";
    std::array<std::vector<double>, RingTune::bands> tune;
    for (auto& row : tune)
        for (int code : RingTune::codes)
            row.push_back(frequency + locked.hz_per_code * (code - locked.code));
    constexpr double ampere_per_code = 1e-6;
    parameters.tune = RingTune(tune, 0, ampere_per_code);

    // phase response at the loop's rhythm
    DeckResponse result;
    // A chord across the probe's gaps (up to 0.6 rad) reads a convex response high near its
    // foot, where the loop locks, so the probe is read as a cubic through its points.
    PhaseResponse smooth = probe.resampled(resampled_points);
    result.gamma_offset = state.first_gamma - smooth.gamma(state.first_theta);
    parameters.response[locked.ratio] = smooth.shifted(result.gamma_offset);

    Blocks& blocks = parameters.blocks;
    blocks.dac_step = ampere_per_code;
    blocks.dac_pole = state.dac_pole;
    blocks.ctl_pole = 0;
    blocks.divider_period = ring;
    blocks.early_offset = state.early_offset;

    double first_delay = state.start_error + state.first_theta / (2 * pi) * ring;
    first_delay -= ring * std::floor(first_delay / ring);
    while (first_delay - state.first_pulse_shift <= 0)
        first_delay += ring;
    blocks.pulse_delay.fill(first_delay - state.first_pulse_shift);

    TrackingSetting setting;
    setting.band = locked.band;
    setting.code = locked.code;
    setting.align = 0;
    setting.rate = rate_of_ratio(locked.ratio);
    setting.width = 1;
    setting.shift = locked.integral_shift;
    setting.drop = locked.integral_drop;
    setting.fraction = state.fraction;
    setting.restore_edge = state.restore_edge;

    Loop loop(parameters, make_tracking_logic(setting), locked.reference_period);
    loop.set_reset(true);
    loop.preset(locked.band, locked.code, locked.ratio);
    loop.set_first_pulse_shift(state.first_pulse_shift);
    loop.set_reset(false);

    double start = divider_lead * locked.ratio * ring - state.start_error;
    loop.start_reference(start);
    loop.run_until(start + (cycles - 0.5) * locked.reference_period);

    std::vector<double> times;
    for (const ReferenceRecord& record : loop.references())
        times.push_back(record.time);
    times.resize(std::min<std::size_t>(times.size(), cycles));
    if (static_cast<int>(times.size()) != cycles)
        throw Error("the deck run made " + std::to_string(times.size()) + " reference edges, not " +
                    std::to_string(cycles));
    result.error = edge_errors(times, loop.divider_edges(), locked.reference_period);
    const auto& records = loop.references();
    for (int k = 0; k < cycles; ++k)
        result.code.push_back(k + 1 < static_cast<int>(records.size()) ? records[k + 1].code : loop.outputs().code);
    for (const PulseRecord& pulse : loop.pulses()) {
        result.theta.push_back(pulse.theta);
        result.gamma.push_back(pulse.gamma);
    }
    return result;
}

double largest_difference(const std::vector<double>& model, const std::vector<double>& transistor, double step)
{
    if (model.size() != transistor.size() || model.empty())
        throw Error("the responses hold " + std::to_string(model.size()) + " and " +
                    std::to_string(transistor.size()) + " cycles");
    if (!(std::fabs(step) > 0))
        throw Error("the step is zero");
    double worst = 0;
    for (std::size_t k = 0; k < model.size(); ++k)
        worst = std::max(worst, std::fabs(model[k] - transistor[k]));
    return worst / std::fabs(step);
}

}  // namespace model
