// ---------------------------------------------------------------- step_response.hpp  recovery from a reference phase step

#pragma once

#include <cstddef>
#include <vector>

namespace measure {

struct StepResponse {
    std::vector<double> errors;
    double initial;
    double settled;
    double residual;
    double residual_share;
};

// Divider-to-reference error at every reference edge from the first, which
// carries the step; the residual is read `after` edges later against the mean
// of the last `cycles` edges
StepResponse step_response(const std::vector<double>& reference_edges, const std::vector<double>& divider_edges,
                           double period, double step, std::size_t after, std::size_t cycles);

}  // namespace measure
