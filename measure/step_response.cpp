// ---------------------------------------------------------------- step_response.cpp  recovery from a reference phase step

#include "step_response.hpp"

#include "lock_error.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace measure {

StepResponse step_response(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                           double period, double step, std::size_t after, std::size_t cycles)
{
    if (!(std::fabs(step) > 0.0) || !std::isfinite(step))
        throw Error("the step must be a number other than zero");
    if (cycles == 0)
        throw Error("cycles must be at least 1");
    std::size_t needed = std::max(after + 1, cycles);
    if (reference_edges.size() < needed) {
        std::ostringstream message;
        message << reference_edges.size() << " reference edges found, " << needed << " needed";
        throw Error(message.str());
    }

    // The lock error's own checks cover the spacing and the pairing
    LockError lock = lock_error(reference_edges, divider_edges, period, reference_edges.size());

    StepResponse result{{}, 0.0, 0.0, 0.0, 0.0};
    for (const auto& pair : lock.pairs)
        result.errors.push_back(pair.error());
    double sum = 0.0;
    for (std::size_t i = result.errors.size() - cycles; i < result.errors.size(); ++i)
        sum += result.errors[i];
    result.initial = result.errors.front();
    result.settled = sum / static_cast<double>(cycles);
    result.residual = result.errors[after] - result.settled;
    result.residual_share = std::fabs(result.residual) / std::fabs(step);
    return result;
}

}  // namespace measure
