// ---------------------------------------------------------------- gamma.cpp  ring phase response to injection pulses

#include "gamma.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

struct Line {
    double start;    // fitted time of the first crossing
    double period;
    double worst;    // largest residual
};

std::string at(double time)
{
    std::ostringstream text;
    text.precision(10);
    text << time << " s";
    return text.str();
}

double median_spacing(const std::vector<double>& crossings)
{
    std::vector<double> spacing;
    for (std::size_t i = 1; i < crossings.size(); ++i)
        spacing.push_back(crossings[i] - crossings[i - 1]);
    std::nth_element(spacing.begin(), spacing.begin() + spacing.size() / 2, spacing.end());
    return spacing[spacing.size() / 2];
}

// Least squares over consecutive crossings, each one ring period after the last
Line fit(std::vector<double>::const_iterator first, std::size_t count, double period, const std::string& where)
{
    for (std::size_t i = 1; i < count; ++i) {
        double spacing = first[i] - first[i - 1];
        if (std::fabs(spacing - period) > 0.25 * period)
            throw Error(where + ": crossings at " + at(first[i - 1]) + " and " + at(first[i]) +
                        " are not one ring period apart");
    }

    double n = static_cast<double>(count);
    double mean_index = 0.5 * (n - 1.0);
    double mean_time = 0.0;
    for (std::size_t i = 0; i < count; ++i)
        mean_time += first[i] / n;
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t i = 0; i < count; ++i) {
        double index = static_cast<double>(i) - mean_index;
        covariance += index * (first[i] - mean_time);
        variance += index * index;
    }

    Line line{0.0, covariance / variance, 0.0};
    line.start = mean_time - line.period * mean_index;
    for (std::size_t i = 0; i < count; ++i)
        line.worst = std::max(line.worst, std::fabs(first[i] - line.start - line.period * static_cast<double>(i)));
    return line;
}

// Crossings in (from, to), the last `count` of them
std::vector<double>::const_iterator window(const std::vector<double>& crossings, double from, double to,
                                           std::size_t count, const std::string& where)
{
    auto begin = std::upper_bound(crossings.begin(), crossings.end(), from);
    auto end = std::lower_bound(crossings.begin(), crossings.end(), to);
    std::size_t found = begin < end ? static_cast<std::size_t>(end - begin) : 0;
    if (found < count)
        throw Error(where + ": " + std::to_string(found) + " settled ring crossings between " + at(from) + " and " +
                    at(to) + ", " + std::to_string(count) + " needed");
    return end - static_cast<std::ptrdiff_t>(count);
}

double wrap(double cycles) { return cycles - std::round(cycles); }

}  // namespace

GammaResult phase_response(const std::vector<double>& crossings, const std::vector<double>& gate_falling,
                           const std::vector<double>& gate_rising, const GammaSettings& settings)
{
    if (settings.fit_cycles < 2)
        throw Error("a line fit needs at least 2 crossings");
    if (!(settings.tolerance > 0.0))
        throw Error("the settling tolerance must be positive");
    if (gate_falling.empty())
        throw Error("no injection pulse found on the gate");
    if (crossings.size() < 2 * settings.fit_cycles)
        throw Error(std::to_string(crossings.size()) + " ring crossings found, at least " +
                    std::to_string(2 * settings.fit_cycles) + " needed");

    if (gate_rising.size() != gate_falling.size() || gate_rising.front() < gate_falling.front())
        throw Error("the gate's rising and falling crossings do not pair up (a pulse cut off at either end)");

    // Crossings of one waveform alternate, so the pairs are in order
    std::vector<std::pair<double, double>> pulses;
    for (std::size_t j = 0; j < gate_falling.size(); ++j)
        pulses.emplace_back(gate_falling[j], gate_rising[j]);

    double period = median_spacing(crossings);
    double guard = 0.25 * period;
    double settle = static_cast<double>(settings.settle_cycles) * period;

    GammaResult result{{}, 0.0, 0.0, 0.0, 0};
    for (std::size_t j = 0; j < pulses.size(); ++j) {
        auto [falling, rising] = pulses[j];
        std::string where = "pulse at " + at(falling);

        // Free-running line before the pulse, and the settled line after it
        double before_from = j == 0 ? crossings.front() - period : pulses[j - 1].second + settle;
        auto before_first = window(crossings, before_from, falling - guard, settings.fit_cycles, where);
        Line before = fit(before_first, settings.fit_cycles, period, where);
        double after_to = j + 1 < pulses.size() ? pulses[j + 1].first - guard : crossings.back() + period;
        auto after_first = window(crossings, rising + settle, after_to, settings.fit_cycles, where);
        Line after = fit(after_first, settings.fit_cycles, period, where);
        for (const Line* line : {&before, &after})
            if (line->worst > settings.tolerance)
                throw Error(where + ": ring crossings stray " + std::to_string(line->worst * 1e12) +
                            " ps from a straight line, so the ring is not free-running there");

        PulseResponse response{};
        response.centre = 0.5 * (falling + rising);
        response.period = before.period;

        // theta from the last free-running crossing, extrapolated across the pulse
        double last = before.start + before.period * static_cast<double>(settings.fit_cycles - 1);
        double phase = (response.centre - last) / before.period;
        response.theta = 2 * pi * (phase - std::floor(phase));

        // Earlier crossings than the extrapolation mean an advanced ring
        response.gamma = -2 * pi * wrap((after.start - before.start) / before.period);

        // Last crossing off the settled line
        for (auto crossing = std::upper_bound(crossings.begin(), crossings.end(), rising);
             crossing != crossings.end() && *crossing < after_to; ++crossing) {
            double offset = (*crossing - after.start) / after.period;
            if (std::fabs(offset - std::round(offset)) * after.period > settings.tolerance)
                response.recovery = static_cast<std::size_t>(std::ceil((*crossing - rising) / period));
        }
        if (response.recovery > settings.settle_cycles)
            throw Error(where + ": the ring has not settled " + std::to_string(settings.settle_cycles) +
                        " periods after the pulse (" + std::to_string(response.recovery) + " needed)");
        result.pulses.push_back(response);
    }

    // Summary
    std::sort(result.pulses.begin(), result.pulses.end(),
              [](const PulseResponse& a, const PulseResponse& b) { return a.theta < b.theta; });
    result.gamma_min = result.pulses.front().gamma;
    result.gamma_max = result.pulses.front().gamma;
    for (const auto& response : result.pulses) {
        result.gamma_min = std::min(result.gamma_min, response.gamma);
        result.gamma_max = std::max(result.gamma_max, response.gamma);
        result.period += response.period / static_cast<double>(result.pulses.size());
        result.recovery = std::max(result.recovery, response.recovery);
    }
    return result;
}

double lock_range(const GammaResult& result, double reference_frequency)
{
    if (!(reference_frequency > 0.0) || !std::isfinite(reference_frequency))
        throw Error("reference frequency must be a positive number");
    return (result.gamma_max - result.gamma_min) * reference_frequency / (2 * pi);
}

}  // namespace measure
