// ---------------------------------------------------------------- cycle_count.cpp  clock edges in each reference cycle

#include "cycle_count.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <sstream>

namespace measure {

CycleCount count_cycles(const std::vector<double>& reference_edges, const std::vector<double>& clock_edges,
                        std::size_t ratio)
{
    if (ratio == 0)
        throw Error("the division ratio must be at least 1");
    if (reference_edges.size() < 2) {
        std::ostringstream message;
        message << reference_edges.size() << " reference edges found, at least 2 needed for one cycle";
        throw Error(message.str());
    }
    if (clock_edges.empty())
        throw Error("no clock edges found");

    CycleCount result{{}, 0};
    for (std::size_t i = 0; i + 1 < reference_edges.size(); ++i) {
        auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), reference_edges[i]);
        auto last = std::lower_bound(clock_edges.begin(), clock_edges.end(), reference_edges[i + 1]);
        auto count = static_cast<std::size_t>(last - first);
        result.counts.push_back(count);
        if (count != ratio)
            ++result.errors;
    }
    return result;
}

}  // namespace measure
