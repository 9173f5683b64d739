// ---------------------------------------------------------------- lock_error.cpp  divider-to-reference edge error

#include "lock_error.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace measure {

namespace {

void check_period(double period)
{
    if (!(period > 0.0) || !std::isfinite(period))
        throw Error("period must be a positive number");
}

}  // namespace

EdgePair pair_edge(double reference, const std::vector<double>& divider_edges, double period)
{
    check_period(period);
    double half = 0.5 * period;
    auto first = std::lower_bound(divider_edges.begin(), divider_edges.end(), reference - half);
    auto last = std::upper_bound(divider_edges.begin(), divider_edges.end(), reference + half);

    std::ostringstream message;
    message.precision(10);
    if (first == last) {
        message << "no divider edge within half a period (" << half << " s) of the reference edge at " << reference
                << " s";
        throw Error(message.str());
    }

    // Two rising divider edges inside one period mean a glitch or the wrong period
    if (last - first > 1) {
        message << "divider edges at " << *first << " s and " << *(first + 1)
                << " s both lie within half a period of the reference edge at " << reference << " s";
        throw Error(message.str());
    }
    return EdgePair{reference, *first};
}

LockError lock_error(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                     double period, std::size_t cycles)
{
    check_period(period);
    if (cycles == 0)
        throw Error("cycles must be at least 1");
    if (reference_edges.size() < cycles) {
        std::ostringstream message;
        message << reference_edges.size() << " reference edges found, " << cycles << " needed";
        throw Error(message.str());
    }

    LockError result{{}, 0.0, 0.0};
    std::size_t begin = reference_edges.size() - cycles;
    for (std::size_t i = begin; i < reference_edges.size(); ++i) {
        if (i > begin) {
            double spacing = reference_edges[i] - reference_edges[i - 1];
            if (std::fabs(spacing - period) > 0.25 * period) {
                std::ostringstream message;
                message.precision(10);
                message << "reference edges at " << reference_edges[i - 1] << " s and " << reference_edges[i]
                        << " s are " << spacing << " s apart, expected a period of " << period << " s";
                throw Error(message.str());
            }
        }
        result.pairs.push_back(pair_edge(reference_edges[i], divider_edges, period));
    }

    // Statistics
    double lowest = result.pairs.front().error();
    double highest = lowest;
    double sum = 0.0;
    for (const auto& pair : result.pairs) {
        lowest = std::min(lowest, pair.error());
        highest = std::max(highest, pair.error());
        sum += pair.error();
    }
    result.peak_to_peak = highest - lowest;
    result.mean = sum / static_cast<double>(result.pairs.size());
    return result;
}

EdgePair pair_near(double time, const std::vector<double>& reference_edges,
                   const std::vector<double>& divider_edges, double period)
{
    check_period(period);
    if (reference_edges.empty())
        throw Error("no reference edges found");

    auto nearest = std::min_element(reference_edges.begin(), reference_edges.end(),
                                    [time](double a, double b) { return std::fabs(a - time) < std::fabs(b - time); });
    if (std::fabs(*nearest - time) > 0.5 * period) {
        std::ostringstream message;
        message.precision(10);
        message << "no reference edge within half a period of " << time << " s (nearest at " << *nearest << " s)";
        throw Error(message.str());
    }
    return pair_edge(*nearest, divider_edges, period);
}

}  // namespace measure
