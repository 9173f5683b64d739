// ---------------------------------------------------------------- edges.hpp  threshold crossings

#pragma once

#include "waveform.hpp"

#include <vector>

namespace measure {

enum class Slope { rising, falling };

// Crossing times by linear interpolation between samples
std::vector<double> crossings(const Waveform& wave, double threshold, Slope slope);

// As crossings(), but throws when fewer than `needed` are found
std::vector<double> require_crossings(const Waveform& wave, double threshold, Slope slope, std::size_t needed);

}  // namespace measure
