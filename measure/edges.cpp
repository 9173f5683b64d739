// ---------------------------------------------------------------- edges.cpp  threshold crossings

#include "edges.hpp"

#include <sstream>

namespace measure {

std::vector<double> crossings(const Waveform& wave, double threshold, Slope slope)
{
    std::vector<double> times;
    const auto& t = wave.time;
    const auto& v = wave.value;

    // A sample exactly on the threshold ends the segment that reaches it and is not counted again
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool crossed = slope == Slope::rising ? (v[i - 1] < threshold && v[i] >= threshold)
                                              : (v[i - 1] > threshold && v[i] <= threshold);
        if (!crossed)
            continue;
        double fraction = (threshold - v[i - 1]) / (v[i] - v[i - 1]);
        times.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
    }
    return times;
}

std::vector<double> require_crossings(const Waveform& wave, double threshold, Slope slope, std::size_t needed)
{
    std::vector<double> times = crossings(wave, threshold, slope);
    if (times.size() < needed) {
        std::ostringstream message;
        message << wave.name << ": " << times.size() << (slope == Slope::rising ? " rising" : " falling")
                << " crossings of " << threshold << " V, at least " << needed << " needed";
        throw Error(message.str());
    }
    return times;
}

}  // namespace measure
