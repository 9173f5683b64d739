// ---------------------------------------------------------------- parameters.hpp  block figures read from a bench

#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr double pi = 3.14159265358979323846;

// ---------------------------------------------------------------- ring tune
class RingTune {
public:
    static constexpr int bands = 8;
    static const std::vector<int> codes;

    RingTune() = default;
    RingTune(std::array<std::vector<double>, bands> frequency, double offset, double step);

    // Frequency against control current, linear between measured codes and beyond the ends
    double frequency(int band, double current) const;

    // Slope df/dI at a control current, Hz/A
    double gain(int band, double current) const;

    double current(double code) const { return offset_ + step_ * code; }

    // The same tune with every frequency multiplied by factor
    RingTune scaled(double factor) const;
    double frequency_at_code(int band, double code) const { return frequency(band, current(code)); }

private:
    std::size_t segment(double current) const;

    std::array<std::vector<double>, bands> frequency_;
    double offset_ = 0;
    double step_ = 0;
};

// ---------------------------------------------------------------- phase response
class PhaseResponse {
public:
    PhaseResponse() = default;
    PhaseResponse(std::vector<double> theta, std::vector<double> gamma, std::map<std::string, std::string> header);

    // Linear between points, periodic in theta
    double gamma(double theta) const;

    double minimum() const;
    double maximum() const;

    // The same response with every gamma moved by offset, rad
    PhaseResponse shifted(double offset) const;

    // The response resampled at points evenly spaced in theta, cubic between the measured points
    // with each point's slope taken from its two neighbours
    PhaseResponse resampled(int points) const;
    const std::map<std::string, std::string>& header() const { return header_; }

private:
    std::vector<double> theta_;
    std::vector<double> gamma_;
    std::map<std::string, std::string> header_;
};

// ---------------------------------------------------------------- block figures
struct Blocks {
    double dac_step = 0;
    double dac_offset = 0;
    double dac_pole = 0;
    double ctl_pole = 0;
    std::array<double, 4> pump_up{};
    std::array<double, 4> pump_down{};
    std::array<double, 8> divider_delay{};   // at divider_period, from a ring crossing
    double divider_period = 0;                 // ring period at which the divider was measured
    std::array<double, 16> pulse_delay{};
    std::array<double, 4> pulse_width{};
    double pfd_reset = 0;
    double early_offset = 0;

    // Divider delay of a retime phase at another ring period
    double divider_delay_at(int phase, double period) const;
};

// ---------------------------------------------------------------- drift slopes
struct Drift {
    double temperature = 27;        // C at which the blocks were measured
    double vdd = 1.8;
    double vdig = 1.2;
    double ring_per_kelvin = 0;     // relative frequency change
    double ring_per_vdd = 0;        // relative frequency change a volt
    double ring_per_vdig = 0;
    double pulse_per_kelvin = 0;    // s
    double pulse_per_vdd = 0;       // s a volt
    double pulse_per_vdig = 0;
};

// ---------------------------------------------------------------- one corner
struct Parameters {
    std::string folder;
    RingTune tune;
    Blocks blocks;
    std::map<int, PhaseResponse> response;
    bool has_drift = false;
    Drift drift;

    const PhaseResponse& phase_response(int ratio) const;
};

// `name = value` lines, each name once
std::map<std::string, double> read_values(const std::string& path);

// the value of name, or an error naming the file
double take(const std::map<std::string, double>& values, const std::string& name, const std::string& path);

// the value of name as a whole number from low to high
int whole(const std::map<std::string, double>& values, const std::string& name, int low, int high,
          const std::string& path);

RingTune read_ring_tune(const std::string& path, double offset, double step);
PhaseResponse read_phase_response(const std::string& path);
Blocks read_blocks(const std::string& path);
Drift read_drift(const std::string& path);

// The blocks bench measures the divider at the tuned point nearest this frequency
constexpr double divider_measured_near = 2.5e9;

// Folder as a bench writes it, with the phase responses of the listed ratios and drift.txt if asked
Parameters read_parameters(const std::string& folder, const std::vector<int>& ratios, bool need_drift);

int ratio_of_rate(int rate);

}  // namespace model
