// ---------------------------------------------------------------- parameters.cpp  block figures read from a bench

#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

double parse_number(const std::string& word, const std::string& context)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(context + "'" + word + "' is not a number");
    return value;
}

std::ifstream open(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    return in;
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

template <std::size_t count>
std::array<double, count> take_all(const std::map<std::string, double>& values, const std::string& stem,
                                   const std::string& suffix, const std::string& path)
{
    std::array<double, count> result{};
    for (std::size_t k = 0; k < count; ++k)
        result[k] = take(values, stem + "." + suffix + std::to_string(k), path);
    return result;
}

}  // namespace

// ---------------------------------------------------------------- ring tune

const std::vector<int> RingTune::codes = {0, 16, 32, 48, 64, 80, 96, 112, 127};

RingTune::RingTune(std::array<std::vector<double>, bands> frequency, double offset, double step)
    : frequency_(std::move(frequency)), offset_(offset), step_(step)
{
}

RingTune RingTune::scaled(double factor) const
{
    auto frequency = frequency_;
    for (auto& row : frequency)
        for (double& f : row)
            f *= factor;
    return RingTune(frequency, offset_, step_);
}

std::size_t RingTune::segment(double current) const
{
    double code = (current - offset_) / step_;
    std::size_t k = 0;
    while (k + 2 < codes.size() && code > codes[k + 1])
        ++k;
    return k;
}

double RingTune::frequency(int band, double current) const
{
    const auto& f = frequency_.at(band);
    std::size_t k = segment(current);
    double low = this->current(codes[k]);
    double high = this->current(codes[k + 1]);
    return f[k] + (f[k + 1] - f[k]) * (current - low) / (high - low);
}

double RingTune::gain(int band, double current) const
{
    const auto& f = frequency_.at(band);
    std::size_t k = segment(current);
    return (f[k + 1] - f[k]) / (this->current(codes[k + 1]) - this->current(codes[k]));
}

RingTune read_ring_tune(const std::string& path, double offset, double step)
{
    if (!(step != 0))
        throw Error(path + ": the DAC step is zero, so codes cannot be turned into current");
    std::ifstream in = open(path);
    std::array<std::vector<double>, RingTune::bands> frequency;
    for (auto& row : frequency)
        row.assign(RingTune::codes.size(), std::nan(""));

    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        text = trim(text);
        if (text.empty() || text[0] == '#')
            continue;
        auto fields = words(text);
        if (fields.size() != 3)
            throw Error(where(path, line) + "expected `band code freq_hz`");
        double band = parse_number(fields[0], where(path, line));
        double code = parse_number(fields[1], where(path, line));
        double hertz = parse_number(fields[2], where(path, line));
        if (band != std::floor(band) || band < 0 || band >= RingTune::bands)
            throw Error(where(path, line) + "band " + fields[0] + " is not 0 to 7");
        auto column = std::find(RingTune::codes.begin(), RingTune::codes.end(), static_cast<int>(code));
        if (code != std::floor(code) || column == RingTune::codes.end())
            throw Error(where(path, line) + "code " + fields[1] + " is not one of the tuned codes");
        if (!(hertz > 0))
            throw Error(where(path, line) + "frequency " + fields[2] + " is not positive");
        double& slot = frequency[static_cast<int>(band)][column - RingTune::codes.begin()];
        if (!std::isnan(slot))
            throw Error(where(path, line) + "band " + fields[0] + " code " + fields[1] + " is given twice");
        slot = hertz;
    }
    for (int band = 0; band < RingTune::bands; ++band)
        for (std::size_t k = 0; k < RingTune::codes.size(); ++k)
            if (std::isnan(frequency[band][k]))
                throw Error(path + ": band " + std::to_string(band) + " code " +
                            std::to_string(RingTune::codes[k]) + " is missing");
    return RingTune(frequency, offset, step);
}

// ---------------------------------------------------------------- phase response

PhaseResponse::PhaseResponse(std::vector<double> theta, std::vector<double> gamma,
                             std::map<std::string, std::string> header)
    : theta_(std::move(theta)), gamma_(std::move(gamma)), header_(std::move(header))
{
}

PhaseResponse PhaseResponse::shifted(double offset) const
{
    std::vector<double> gamma = gamma_;
    for (double& value : gamma)
        value += offset;
    return PhaseResponse(theta_, gamma, header_);
}

PhaseResponse PhaseResponse::resampled(int points) const
{
    std::size_t n = theta_.size();
    if (n < 3 || points < 3)
        throw Error("a resampled phase response needs three points");

    // measured points unwrapped one turn either side
    auto at = [&](std::ptrdiff_t k) {
        std::ptrdiff_t turns = k < 0 ? -1 : k >= static_cast<std::ptrdiff_t>(n) ? 1 : 0;
        std::size_t index = static_cast<std::size_t>(k - turns * static_cast<std::ptrdiff_t>(n));
        return std::pair<double, double>{theta_[index] + 2 * pi * turns, gamma_[index]};
    };
    auto slope = [&](std::ptrdiff_t k) {
        auto [before_theta, before_gamma] = at(k - 1);
        auto [after_theta, after_gamma] = at(k + 1);
        return (after_gamma - before_gamma) / (after_theta - before_theta);
    };

    std::vector<double> theta;
    std::vector<double> gamma;
    for (int point = 0; point < points; ++point) {
        double x = 2 * pi * point / points;
        std::ptrdiff_t low = (std::upper_bound(theta_.begin(), theta_.end(), x) - theta_.begin()) - 1;
        auto [x0, y0] = at(low);
        auto [x1, y1] = at(low + 1);
        double h = x1 - x0;
        double t = (x - x0) / h;
        double m0 = slope(low) * h;
        double m1 = slope(low + 1) * h;
        theta.push_back(x);
        gamma.push_back((2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * m0 +
                        (-2 * t * t * t + 3 * t * t) * y1 + (t * t * t - t * t) * m1);
    }
    return PhaseResponse(theta, gamma, header_);
}

double PhaseResponse::gamma(double theta) const
{
    theta = std::fmod(theta, 2 * pi);
    if (theta < 0)
        theta += 2 * pi;

    auto upper = std::upper_bound(theta_.begin(), theta_.end(), theta);
    std::size_t n = theta_.size();
    std::size_t high = (upper - theta_.begin()) % n;
    std::size_t low = (high + n - 1) % n;
    double from = theta_[low];
    double to = theta_[high];
    if (to <= from)
        to += 2 * pi;
    double at = theta < from ? theta + 2 * pi : theta;
    return gamma_[low] + (gamma_[high] - gamma_[low]) * (at - from) / (to - from);
}

double PhaseResponse::minimum() const
{
    return *std::min_element(gamma_.begin(), gamma_.end());
}

double PhaseResponse::maximum() const
{
    return *std::max_element(gamma_.begin(), gamma_.end());
}

PhaseResponse read_phase_response(const std::string& path)
{
    std::ifstream in = open(path);
    std::vector<double> theta;
    std::vector<double> gamma;
    std::map<std::string, std::string> header;

    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        text = trim(text);
        if (text.empty())
            continue;
        if (text[0] == '#') {
            // header words in pairs, such as `# band 2 code 85 width 1 corner tt`
            auto fields = words(text.substr(1));
            for (std::size_t k = 0; k + 1 < fields.size(); k += 2)
                header[fields[k]] = fields[k + 1];
            continue;
        }
        auto fields = words(text);
        if (fields.size() != 2)
            throw Error(where(path, line) + "expected `theta_rad gamma_rad`");
        double t = parse_number(fields[0], where(path, line));
        double g = parse_number(fields[1], where(path, line));
        if (t < 0 || t >= 2 * pi)
            throw Error(where(path, line) + "theta " + fields[0] + " is outside [0, 2*pi)");
        if (!theta.empty() && t <= theta.back())
            throw Error(where(path, line) + "theta " + fields[0] + " is not above the line before");
        if (std::fabs(g) >= pi)
            throw Error(where(path, line) + "gamma " + fields[1] + " is half a period or more");
        theta.push_back(t);
        gamma.push_back(g);
    }
    if (theta.size() < 4)
        throw Error(path + ": " + std::to_string(theta.size()) + " points, at least 4 needed");
    return PhaseResponse(theta, gamma, header);
}

// ---------------------------------------------------------------- block figures

// Retime phase k lags phase 0 by k/8 of a ring period, and the flops and gates after it take
// a fixed time. The bench wraps each delay into one period at the ring it ran, so the fixed
// part is taken near phase 0's and the phase's share is scaled to the period asked for. Used
// as measured, the delays of phases 2 to 7 at ss were a 2.5 GHz period too short, which is
// 33 to 75 ps of div phase at 2.25 and 2.0 GHz.
double Blocks::divider_delay_at(int phase, double period) const
{
    if (!(divider_period > 0))
        throw Error("the divider's measured ring period is not known");
    auto wrap = [](double value, double span, double low) { return value - span * std::floor((value - low) / span); };
    double reference = divider_delay[0];
    double fixed = wrap(divider_delay[phase] - phase * divider_period / 8, divider_period,
                        reference - 0.5 * divider_period);
    return wrap(fixed + phase * period / 8, period, 0.0);
}

double take(const std::map<std::string, double>& values, const std::string& name, const std::string& path)
{
    auto found = values.find(name);
    if (found == values.end())
        throw Error(path + ": " + name + " is missing");
    return found->second;
}

int whole(const std::map<std::string, double>& values, const std::string& name, int low, int high,
          const std::string& path)
{
    double value = take(values, name, path);
    if (value != std::floor(value) || value < low || value > high)
        throw Error(path + ": " + name + " must be a whole number from " + std::to_string(low) + " to " +
                    std::to_string(high));
    return static_cast<int>(value);
}

std::map<std::string, double> read_values(const std::string& path)
{
    std::ifstream in = open(path);
    std::map<std::string, double> values;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        text = trim(text);
        if (text.empty() || text[0] == '#')
            continue;
        auto equals = text.find('=');
        if (equals == std::string::npos)
            throw Error(where(path, line) + "expected `name = value`");
        std::string name = trim(text.substr(0, equals));
        std::string value = trim(text.substr(equals + 1));
        if (name.empty() || words(name).size() != 1)
            throw Error(where(path, line) + "expected one name before `=`");
        if (values.count(name))
            throw Error(where(path, line) + name + " is given twice");
        values[name] = parse_number(value, where(path, line) + name + ": ");
    }
    if (values.empty())
        throw Error(path + ": no values");
    return values;
}

Blocks read_blocks(const std::string& path)
{
    auto values = read_values(path);
    Blocks blocks;
    blocks.dac_step = take(values, "dac_step_a", path);
    blocks.dac_offset = take(values, "dac_offset_a", path);
    blocks.dac_pole = take(values, "dac_pole_s", path);
    blocks.ctl_pole = take(values, "ctl_pole_s", path);
    blocks.pump_up = take_all<4>(values, "pump_current_a", "g", path);
    blocks.pump_down = take_all<4>(values, "pump_dn_current_a", "g", path);
    blocks.divider_delay = take_all<8>(values, "divider_delay_s", "a", path);
    blocks.pulse_delay = take_all<16>(values, "pulse_delay_s", "f", path);
    blocks.pulse_width = take_all<4>(values, "pulse_width_s", "w", path);
    blocks.pfd_reset = take(values, "pfd_reset_s", path);
    blocks.early_offset = take(values, "early_offset_s", path);
    if (values.count("divider_period_s"))
        blocks.divider_period = values.at("divider_period_s");

    if (blocks.dac_step == 0)
        throw Error(path + ": dac_step_a is zero");
    if (!(blocks.dac_pole > 0) || !(blocks.ctl_pole > 0))
        throw Error(path + ": dac_pole_s and ctl_pole_s must be positive");
    if (blocks.pfd_reset < 0)
        throw Error(path + ": pfd_reset_s is negative");
    // Pump currents are signed into the control node, so a pump whose up and dn push the same
    // way is refused here rather than left to a loop that cannot lock. A pump with up and dn
    // exchanged is read as measured, and the loop that it drives runs away. A pair of positive
    // figures, as the blocks bench wrote them before it measured the net current into the node,
    // is read as up sinking from the node and dn sourcing into it.
    for (std::size_t k = 0; k < blocks.pump_up.size(); ++k) {
        if (blocks.pump_up[k] > 0 && blocks.pump_down[k] > 0)
            blocks.pump_up[k] = -blocks.pump_up[k];
        if (!(blocks.pump_up[k] * blocks.pump_down[k] < 0))
            throw Error(path + ": pump_current_a.g" + std::to_string(k) + " and pump_dn_current_a.g" +
                        std::to_string(k) + " must have opposite signs, as currents into the control node, " +
                        "or both be magnitudes, dn sourcing");
    }
    for (double width : blocks.pulse_width)
        if (!(width > 0))
            throw Error(path + ": a pulse_width_s is not positive");
    for (double delay : blocks.divider_delay)
        if (delay < 0)
            throw Error(path + ": a divider_delay_s is negative");
    if (values.count("divider_period_s") && !(blocks.divider_period > 0))
        throw Error(path + ": divider_period_s is not positive");

    // The bench's checks on the DAC and the divider's retime margin ride along unread
    std::set<std::string> known = {"dac_step_a",     "dac_offset_a",     "dac_pole_s",       "ctl_pole_s",
                                   "pfd_reset_s",    "early_offset_s",   "dac_nonmonotonic", "divider_margin_s",
                                   "divider_period_s"};
    for (const auto& [name, value] : values) {
        auto dot = name.find('.');
        std::string stem = dot == std::string::npos ? name : name.substr(0, dot);
        bool indexed = stem == "pump_current_a" || stem == "pump_dn_current_a" || stem == "divider_delay_s" ||
                       stem == "pulse_delay_s" || stem == "pulse_width_s";
        if (!known.count(name) && !indexed)
            throw Error(path + ": unknown name " + name);
    }
    return blocks;
}

Drift read_drift(const std::string& path)
{
    auto values = read_values(path);
    Drift drift;
    drift.temperature = take(values, "temperature_c", path);
    drift.vdd = take(values, "vdd_v", path);
    drift.vdig = take(values, "vdig_v", path);
    drift.ring_per_kelvin = take(values, "ring_per_kelvin", path);
    drift.ring_per_vdd = take(values, "ring_per_vdd", path);
    drift.ring_per_vdig = take(values, "ring_per_vdig", path);
    drift.pulse_per_kelvin = take(values, "pulse_delay_s_per_kelvin", path);
    drift.pulse_per_vdd = take(values, "pulse_delay_s_per_vdd", path);
    drift.pulse_per_vdig = take(values, "pulse_delay_s_per_vdig", path);
    if (!(drift.vdd > 0) || !(drift.vdig > 0))
        throw Error(path + ": supplies must be positive");
    if (values.size() != 9)
        throw Error(path + ": " + std::to_string(values.size()) + " names, expected exactly 9");
    return drift;
}

// ---------------------------------------------------------------- one corner

const PhaseResponse& Parameters::phase_response(int ratio) const
{
    auto found = response.find(ratio);
    if (found == response.end())
        throw Error(folder + ": no phase response for ratio " + std::to_string(ratio) + " was read");
    return found->second;
}

Parameters read_parameters(const std::string& folder, const std::vector<int>& ratios, bool need_drift)
{
    Parameters parameters;
    parameters.folder = folder;
    parameters.blocks = read_blocks(folder + "/blocks.txt");
    parameters.tune = read_ring_tune(folder + "/ring_tune.txt", parameters.blocks.dac_offset,
                                     parameters.blocks.dac_step);

    // Without its own figure the divider's ring is the tuned point nearest 2.5 GHz, as the bench chose it
    if (!(parameters.blocks.divider_period > 0)) {
        double nearest = 0;
        for (int band = 0; band < RingTune::bands; ++band)
            for (int code : RingTune::codes) {
                double f = parameters.tune.frequency_at_code(band, code);
                if (nearest == 0 || std::fabs(f - divider_measured_near) < std::fabs(nearest - divider_measured_near))
                    nearest = f;
            }
        parameters.blocks.divider_period = 1 / nearest;
    }
    for (int ratio : ratios)
        parameters.response[ratio] = read_phase_response(folder + "/gamma_" + std::to_string(ratio) + ".txt");
    if (need_drift) {
        parameters.drift = read_drift(folder + "/drift.txt");
        parameters.has_drift = true;
    }
    return parameters;
}

int ratio_of_rate(int rate)
{
    switch (rate) {
    case 0:
        return 16;
    case 1:
        return 18;
    default:
        return 20;
    }
}

}  // namespace model
