// ---------------------------------------------------------------- edge_jitter.cpp  every edge against the eight-phase grid

#include "edge_jitter.hpp"

#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr std::size_t phase_count = 8;

struct Edge {
    std::size_t phase;
    double residual;
};

double wrap(double time, double period)
{
    return time - period * std::round(time / period);
}

double median(std::vector<double> values)
{
    std::size_t middle = values.size() / 2;
    std::nth_element(values.begin(), values.begin() + static_cast<std::ptrdiff_t>(middle), values.end());
    double upper = values[middle];
    if (values.size() % 2)
        return upper;
    double lower = *std::max_element(values.begin(), values.begin() + static_cast<std::ptrdiff_t>(middle));
    return 0.5 * (lower + upper);
}

void check_inside(const Waveform& wave, double start, double end, double tolerance)
{
    if (wave.time.empty() || start < wave.start() - tolerance || end > wave.end() + tolerance) {
        std::ostringstream message;
        message << "edge window " << start << " s to " << end << " s is not inside " << wave.name;
        if (!wave.time.empty())
            message << " (" << wave.start() << " s to " << wave.end() << " s)";
        throw Error(message.str());
    }
}

}  // namespace

EdgeJitter edge_jitter(const std::vector<Waveform>& phases, const EdgeGridSettings& settings)
{
    // Settings
    if (phases.size() != phase_count)
        throw Error("the grid needs exactly 8 phases, got " + std::to_string(phases.size()));
    if (!(settings.reference_period > 0.0) || !std::isfinite(settings.reference_period))
        throw Error("reference period must be a positive number");
    if (settings.ratio < 2)
        throw Error("ring ratio must be at least 2");
    if (settings.cycles < 1)
        throw Error("cycles must be at least 1");
    if (!std::isfinite(settings.end))
        throw Error("window end must be a number");

    // The period is taken from the reference, not fitted. Injection holds the ring's
    // mean period at T_REF/N in lock, and a fitted period would absorb the frequency
    // error of a ring that slips.
    EdgeJitter result{};
    const double period = settings.reference_period / settings.ratio;
    const double length = settings.cycles * settings.reference_period;
    result.ring_period = period;
    result.window_start = settings.end - length;
    result.window_end = settings.end;
    const double start = result.window_start;
    const double end = result.window_end;

    // Rising crossings in the window
    const std::size_t slots = static_cast<std::size_t>(settings.cycles) * static_cast<std::size_t>(settings.ratio);
    std::vector<Edge> edges;
    for (std::size_t k = 0; k < phase_count; ++k) {
        check_inside(phases[k], start, end, 1e-9 * length);
        std::size_t found = 0;
        for (double time : crossings(phases[k], settings.threshold, Slope::rising)) {
            if (time < start || time > end)
                continue;
            edges.push_back({k, time - start - static_cast<double>(k) * period / phase_count});
            ++found;
        }

        // Missing edges are counted below, but a phase with fewer than half is stopped or wrong
        if (2 * found < slots) {
            std::ostringstream message;
            message << phases[k].name << ": " << found << " rising crossings of " << settings.threshold << " V from "
                    << start << " s to " << end << " s, at least " << (slots + 1) / 2 << " of " << slots
                    << " needed";
            throw Error(message.str());
        }
    }

    // Grid offset
    // The circular mean finds the offset wherever it falls in the ring period, and the
    // median of the errors around it then sets it, so that a few displaced edges do
    // not move the grid and read their own displacement.
    double sine = 0.0;
    double cosine = 0.0;
    for (const auto& edge : edges) {
        sine += std::sin(2.0 * pi * edge.residual / period);
        cosine += std::cos(2.0 * pi * edge.residual / period);
    }
    double rough = std::atan2(sine, cosine) / (2.0 * pi) * period;
    std::vector<double> around;
    for (const auto& edge : edges)
        around.push_back(wrap(edge.residual - rough, period));
    result.offset = rough + median(around);

    // Errors and slots
    std::vector<std::set<long>> filled(phase_count);
    result.phases.assign(phase_count, PhaseEdgeError{});
    std::vector<double> lowest(phase_count, 0.0);
    std::vector<double> highest(phase_count, 0.0);
    double overall_low = 0.0;
    double overall_high = 0.0;
    for (const auto& edge : edges) {
        double from_grid = edge.residual - result.offset;
        double error = wrap(from_grid, period);
        filled[edge.phase].insert(std::lround(from_grid / period));

        auto& phase = result.phases[edge.phase];
        bool first = phase.edges == 0;
        lowest[edge.phase] = first ? error : std::min(lowest[edge.phase], error);
        highest[edge.phase] = first ? error : std::max(highest[edge.phase], error);
        if (first || std::fabs(error) > std::fabs(phase.worst))
            phase.worst = error;
        overall_low = result.edges == 0 ? error : std::min(overall_low, error);
        overall_high = result.edges == 0 ? error : std::max(overall_high, error);
        ++phase.edges;
        ++result.edges;
    }

    // Missing edges
    // Only slots whose ideal edge lies half a ring period inside the window are
    // expected, so an edge pushed just past either end is not counted as missing.
    for (std::size_t k = 0; k < phase_count; ++k) {
        double shift = result.offset + static_cast<double>(k) * period / phase_count;
        long first = static_cast<long>(std::ceil((0.5 * period - shift) / period));
        long last = static_cast<long>(std::floor((end - start - 0.5 * period - shift) / period));
        for (long slot = first; slot <= last; ++slot)
            if (!filled[k].count(slot))
                ++result.phases[k].missing;
        result.missing += result.phases[k].missing;
    }

    // Figures
    std::size_t farthest = 0;
    for (std::size_t k = 0; k < phase_count; ++k) {
        auto& phase = result.phases[k];
        phase.peak_to_peak = highest[k] - lowest[k];
        if (phase.missing)
            phase.peak_to_peak = std::max(phase.peak_to_peak, period);
        if (std::fabs(phase.worst) > std::fabs(result.phases[farthest].worst))
            farthest = k;
    }
    result.worst = result.phases[farthest].worst;
    result.worst_phase = farthest;
    result.peak_to_peak = overall_high - overall_low;
    if (result.missing) {
        result.peak_to_peak = std::max(result.peak_to_peak, period);
        std::size_t most = 0;
        for (std::size_t k = 1; k < phase_count; ++k)
            if (result.phases[k].missing > result.phases[most].missing)
                most = k;
        result.worst_phase = most;
    }
    return result;
}

}  // namespace measure
