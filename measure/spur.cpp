// ---------------------------------------------------------------- spur.cpp  reference spur by exact-bin DFT

#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <sstream>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

// A clean synthetic carrier can have a sideband of exactly zero, so levels are floored at -300 dBc
constexpr double floor_ratio = 1e-15;

double to_dbc(double amplitude, double carrier)
{
    return 20.0 * std::log10(std::max(amplitude / carrier, floor_ratio));
}

void check_inside(const Waveform& wave, double start, double end, double tolerance)
{
    if (start < wave.start() - tolerance || end > wave.end() + tolerance) {
        std::ostringstream message;
        message << "spur window " << start << " s to " << end << " s is not inside " << wave.name << " ("
                << wave.start() << " s to " << wave.end() << " s)";
        throw Error(message.str());
    }
}

}  // namespace

double bin_amplitude(const std::vector<double>& samples, std::size_t bin)
{
    const std::size_t count = samples.size();
    if (count == 0 || 2 * bin >= count)
        throw Error("DFT bin " + std::to_string(bin) + " is beyond the Nyquist limit of " +
                    std::to_string(count) + " samples");

    // Reduce the phase index modulo the length to keep the angle small and exact
    std::complex<double> sum = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        std::size_t index = static_cast<std::size_t>((static_cast<unsigned long long>(bin) * k) % count);
        double angle = -2.0 * pi * static_cast<double>(index) / static_cast<double>(count);
        sum += samples[k] * std::complex<double>(std::cos(angle), std::sin(angle));
    }
    return 2.0 * std::abs(sum) / static_cast<double>(count);
}

Spur reference_spur(const Waveform& signal, const Waveform* minus, const SpurSettings& settings, double end)
{
    // Settings
    if (!(settings.reference_frequency > 0.0) || !std::isfinite(settings.reference_frequency))
        throw Error("reference frequency must be a positive number");
    if (settings.ratio < 2)
        throw Error("carrier ratio must be at least 2");
    if (settings.cycles < 1)
        throw Error("cycles must be at least 1");
    if (settings.points_per_cycle < 64)
        throw Error("at least 64 points per carrier cycle are needed");

    // Window
    double length = settings.cycles / settings.reference_frequency;
    double start = end - length;
    double tolerance = 1e-9 * length;
    check_inside(signal, start, end, tolerance);
    if (minus)
        check_inside(*minus, start, end, tolerance);

    // Uniform resampling
    const std::size_t carrier_bin = static_cast<std::size_t>(settings.cycles) * settings.ratio;
    const std::size_t offset_bin = static_cast<std::size_t>(settings.cycles);
    const std::size_t count = carrier_bin * static_cast<std::size_t>(settings.points_per_cycle);
    double low = std::max(signal.start(), minus ? minus->start() : signal.start());
    double high = std::min(signal.end(), minus ? minus->end() : signal.end());

    std::vector<double> samples(count);
    double lowest = 0.0;
    double highest = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        double t = std::clamp(start + length * static_cast<double>(k) / static_cast<double>(count), low, high);
        samples[k] = signal.at(t) - (minus ? minus->at(t) : 0.0);
        lowest = k == 0 ? samples[k] : std::min(lowest, samples[k]);
        highest = k == 0 ? samples[k] : std::max(highest, samples[k]);
    }

    // Levels
    Spur result{};
    result.window_start = start;
    result.window_end = end;
    result.carrier = bin_amplitude(samples, carrier_bin);
    result.lower = bin_amplitude(samples, carrier_bin - offset_bin);
    result.upper = bin_amplitude(samples, carrier_bin + offset_bin);

    // A wrong ratio or a stopped ring leaves almost nothing in the carrier bin
    double swing = 0.5 * (highest - lowest);
    if (!(result.carrier > 0.1 * swing)) {
        std::ostringstream message;
        message << "carrier at " << settings.ratio << " x " << settings.reference_frequency << " Hz has amplitude "
                << result.carrier << ", under a tenth of the signal's half swing " << swing;
        throw Error(message.str());
    }

    result.lower_dbc = to_dbc(result.lower, result.carrier);
    result.upper_dbc = to_dbc(result.upper, result.carrier);
    result.worst_dbc = std::max(result.lower_dbc, result.upper_dbc);
    return result;
}

}  // namespace measure
