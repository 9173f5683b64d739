// ---------------------------------------------------------------- runs.cpp  cold start, steps, drift and comparison

#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace model {

namespace {

// ---------------------------------------------------------------- register map
constexpr std::uint8_t control_register = 0x00;
constexpr std::uint8_t status_register  = 0x10;
constexpr std::uint32_t injection_bit   = 1u << 4;
constexpr std::uint32_t default_width   = 1u << 8;
constexpr std::uint32_t window_64       = 2u << 12;

// ---------------------------------------------------------------- supplies
// The specification's nominal supplies, each within 5% either way
constexpr double vdd_nominal  = 1.8;
constexpr double vdig_nominal = 1.2;
constexpr double supply_span  = 0.05;
constexpr double cold         = -40;
constexpr double hot          = 125;

// ---------------------------------------------------------------- timing of the start
constexpr double reference_first = 3e-9;
constexpr double bus_release     = 40e-9;
constexpr double chip_release    = 200e-9;

// The pulses alone must hold the divider edge this still before the transistor run's step
constexpr double lock_spread     = 1e-12;

std::vector<double> times_from(const std::vector<ReferenceRecord>& records, std::size_t from)
{
    std::vector<double> times;
    for (std::size_t k = from; k < records.size(); ++k)
        times.push_back(records[k].time);
    return times;
}

}  // namespace

// ---------------------------------------------------------------- cold start

std::unique_ptr<Loop> make_chip_loop(const Parameters& parameters)
{
    auto loop = std::make_unique<Loop>(parameters, make_chip_logic());
    loop->set_bus_reset(true);
    loop->set_reset(true);
    loop->preset(loop->outputs().band, loop->outputs().code, loop->ratio());
    return loop;
}

Status read_status(Loop& loop)
{
    std::uint32_t word = loop.read(status_register);
    return {(word & 1) != 0,         (word >> 1 & 1) != 0,           (word >> 2 & 1) != 0,
            (word >> 3 & 1) != 0,    static_cast<int>(word >> 4 & 7), static_cast<int>(word >> 8 & 7),
            static_cast<int>(word >> 16 & 127), static_cast<int>(word >> 24 & 127)};
}

void release_reset(Loop& loop, int rate, const std::vector<RegisterWrite>& writes)
{
    loop.start_reference(reference_first);
    loop.run_until(bus_release);
    loop.set_bus_reset(false);
    loop.write(control_register, window_64 | default_width | injection_bit | static_cast<std::uint32_t>(rate));
    for (const RegisterWrite& write : writes)
        loop.write(write.address, write.data);
    loop.run_until(std::max(chip_release, loop.time() + 20e-9));
    loop.set_reset(false);
}

ColdStart cold_start(Loop& loop, int rate, double limit, const std::vector<RegisterWrite>& writes)
{
    ColdStart start;
    std::size_t first = loop.references().size();
    release_reset(loop, rate, writes);
    start.release = loop.time();
    start.locked = loop.run_until([&loop] { return loop.outputs().lock; }, start.release + limit);
    start.lock_time = loop.time() - start.release;
    start.injection = loop.outputs().inj_en;

    const auto& records = loop.references();
    for (std::size_t k = first; k < records.size(); ++k) {
        if (records[k].pump_en && !records[k].inj_en) {
            start.pump_seen = true;
            start.pump_band = records[k].band;
            start.pump_gain = records[k].gain;
            start.pump_control = records[k].control;
        }
    }
    return start;
}

// A pump pulse of width dt moves the divider edge by K_I*Icp*dt*T_ref/N, so the loop corrects
// g = K_I*Icp*T_ref/N of its error a cycle, a bandwidth of K_I*Icp/(2*pi*N). Icp is the mean of
// the up current and the reversed dn current, so a pump with swapped directions gives a negative figure.
double pump_bandwidth(const Parameters& parameters, const ColdStart& start, int ratio)
{
    if (!start.pump_seen)
        throw Error("no reference cycle ran with the pump on and injection off");
    double gain = parameters.tune.gain(start.pump_band, start.pump_control);
    int code = start.pump_gain & 3;
    double pump = 0.5 * (parameters.blocks.pump_up[code] - parameters.blocks.pump_down[code]);
    return gain * pump / (2 * pi * ratio);
}

// ---------------------------------------------------------------- responses after lock

Response step_from_lock(Loop& loop, StepKind kind, double size, int cycles)
{
    double period = loop.reference_period();
    loop.run_until(loop.time() + 256 * period);

    Response response;
    response.band = loop.outputs().band;
    response.code = loop.outputs().code;
    response.align = loop.outputs().align;

    std::size_t first = loop.references().size();
    double at = loop.time() + 0.25 * period;
    if (kind == StepKind::phase)
        loop.step_reference(at, size);
    else
        loop.set_frequency_offset(size * period / loop.ratio());
    loop.run_until(at + (cycles + 0.5) * period);

    auto errors = edge_errors(times_from(loop.references(), first), loop.divider_edges(), period);
    errors.resize(std::min<std::size_t>(errors.size(), cycles));
    response.error = errors;
    return response;
}

Response step_from_state(const Parameters& parameters, const TransistorState& state, double phase_step, int cycles)
{
    const TrackingSetting& setting = state.setting;
    Loop loop(parameters, make_tracking_logic(setting));
    int ratio = ratio_of_rate(setting.rate);
    loop.set_reset(true);
    loop.preset(setting.band, setting.code, ratio);
    loop.start_reference(reference_first);

    // The transistor run places its reference so that the divider edge lands near it, so the
    // divider's count is moved by whole ring cycles once the pulses hold the ring
    double period = loop.reference_period();
    loop.run_until(reference_first + (state.settle_cycles / 2 - 0.5) * period);
    {
        const auto& early = loop.references();
        auto errors = edge_errors(times_from(early, early.size() - 1), loop.divider_edges(), period);
        loop.shift_divider(static_cast<int>(std::lround(-errors.back() * loop.ring().frequency())));
    }
    loop.run_until(reference_first + (state.settle_cycles - 0.5) * period);

    // The integral path stays in reset while the pulses lock the ring, so the code is the preset's
    const auto& records = loop.references();
    auto settled = edge_errors(times_from(records, records.size() - 16), loop.divider_edges(), period);
    auto [low, high] = std::minmax_element(settled.begin(), settled.end());
    if (*high - *low > lock_spread)
        throw Error("the pulses did not lock the ring at band " + std::to_string(setting.band) + ", code " +
                    std::to_string(setting.code) + ", align " + std::to_string(setting.align) + ": " +
                    std::to_string((*high - *low) * 1e12) + " ps pp over the last 16 cycles");

    Response response;
    response.band = setting.band;
    response.code = setting.code;
    response.align = setting.align;

    std::size_t first = records.size();
    double at = loop.time() + 0.25 * period;
    loop.set_reset(false);
    loop.step_reference(at, phase_step);
    loop.run_until(at + (cycles + 0.5) * period);

    auto errors = edge_errors(times_from(loop.references(), first), loop.divider_edges(), period);
    errors.resize(std::min<std::size_t>(errors.size(), cycles));
    response.error = errors;
    return response;
}

// ---------------------------------------------------------------- drift

DriftResult drift_run(const Parameters& parameters, int rate, bool rising_temperature, double duration)
{
    if (!parameters.has_drift)
        throw Error(parameters.folder + ": the drift run needs drift.txt");
    const Drift& drift = parameters.drift;

    // supplies move the ring the same way as the temperature does
    double temperature_sign = rising_temperature ? 1 : -1;
    double supply_sign = temperature_sign * (drift.ring_per_kelvin < 0 ? -1 : 1) * (drift.ring_per_vdd < 0 ? -1 : 1);

    Environment start{rising_temperature ? cold : hot, vdd_nominal * (1 - supply_sign * supply_span),
                      vdig_nominal * (1 - supply_sign * supply_span)};
    Environment end{rising_temperature ? hot : cold, vdd_nominal * (1 + supply_sign * supply_span),
                    vdig_nominal * (1 + supply_sign * supply_span)};

    auto loop = make_chip_loop(parameters);
    auto ramp_start = std::make_shared<double>(1e9);
    loop->set_environment([start, end, ramp_start, duration](double time) {
        double x = std::clamp((time - *ramp_start) / duration, 0.0, 1.0);
        return Environment{start.temperature + x * (end.temperature - start.temperature),
                           start.vdd + x * (end.vdd - start.vdd), start.vdig + x * (end.vdig - start.vdig)};
    });

    DriftResult result;
    ColdStart lock = cold_start(*loop, rate, 40e-6);
    result.locked = lock.locked;
    if (!lock.locked)
        return result;

    loop->run_until(loop->time() + 1e-6);
    *ramp_start = loop->time();
    std::size_t from = loop->references().size();
    loop->run_until(*ramp_start + duration);

    result.slips = count_locked_slips(loop->references(), from, loop->reference_period());
    for (const auto& [time, lock_flag] : loop->lock_changes())
        if (time >= *ramp_start && !lock_flag)
            ++result.drops;
    return result;
}

int count_slips(const std::vector<ReferenceRecord>& records, std::size_t from, std::size_t to, double period)
{
    to = std::min(to, records.size());
    if (from >= to)
        return 0;
    const ReferenceRecord& first = records[from];
    int level = 0;
    int slips = 0;
    for (std::size_t k = from + 1; k < to; ++k) {
        double cycles = (records[k].phase - first.phase) / (2 * pi) -
                        records[k].ratio * (records[k].time - first.time) / period;
        while (cycles > level + 0.75) {
            ++level;
            ++slips;
        }
        while (cycles < level - 0.75) {
            --level;
            ++slips;
        }
    }
    return slips;
}

// A run of locked edges is counted on its own, so the ring's free running after a drop of
// the flag counts as that one drop and not as a slip every few cycles
int count_locked_slips(const std::vector<ReferenceRecord>& records, std::size_t from, double period)
{
    int slips = 0;
    std::size_t k = from;
    while (k < records.size()) {
        while (k < records.size() && !records[k].lock)
            ++k;
        std::size_t begin = k;
        while (k < records.size() && records[k].lock)
            ++k;
        slips += count_slips(records, begin, k, period);
    }
    return slips;
}

// ---------------------------------------------------------------- transistor response

std::vector<double> read_response(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<double> errors;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        std::string first;
        if (!(stream >> first))
            continue;
        std::string second;
        std::string extra;
        if (!(stream >> second) || (stream >> extra))
            throw Error(path + ":" + std::to_string(line) + ": expected `cycle error_ps`");
        char* end = nullptr;
        long cycle = std::strtol(first.c_str(), &end, 10);
        if (*end != '\0' || cycle != static_cast<long>(errors.size()))
            throw Error(path + ":" + std::to_string(line) + ": cycle " + first + " out of order, expected " +
                        std::to_string(errors.size()));
        double value = std::strtod(second.c_str(), &end);
        if (second.empty() || *end != '\0' || !std::isfinite(value))
            throw Error(path + ":" + std::to_string(line) + ": '" + second + "' is not a number");
        errors.push_back(value * 1e-12);
    }
    if (errors.empty())
        throw Error(path + ": no cycles");
    return errors;
}

}  // namespace model
