// ---------------------------------------------------------------- model_test.cpp  known-answer tests of the loop model

#include "deck.hpp"
#include "locked.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "ring.hpp"
#include "runs.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace model;

constexpr double ps = 1e-12;
constexpr double period = 8e-9;

struct Context {
    std::string name;
    std::string cases;
    std::string tool;
    int failures = 0;
};

// ---------------------------------------------------------------- checks

void check(Context& context, bool ok, const std::string& what)
{
    if (!ok) {
        std::fprintf(stderr, "FAIL %s: %s\n", context.name.c_str(), what.c_str());
        ++context.failures;
    }
}

void check_near(Context& context, double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text.precision(12);
    text << what << " = " << value << ", expected " << expected << " within " << tolerance;
    check(context, std::fabs(value - expected) <= tolerance, text.str());
}

void check_throws(Context& context, const std::function<void()>& action, const std::string& fragment,
                  const std::string& what)
{
    try {
        action();
    } catch (const Error& error) {
        std::string message = error.what();
        check(context, message.find(fragment) != std::string::npos,
              what + ": message '" + message + "' lacks '" + fragment + "'");
        return;
    }
    check(context, false, what + ": no error");
}

// ---------------------------------------------------------------- known parameters
// Ring frequency 2.4 GHz at code 0 in band 0, falling 4 MHz a code there and 2 MHz a code in the other bands,
// so K_I is exactly -2 MHz/uA in band 0 and -1 MHz/uA elsewhere.
constexpr double dac_step = 2e-6;
constexpr double dac_offset = 50e-6;

Parameters known_parameters()
{
    std::array<std::vector<double>, RingTune::bands> frequency;
    for (int band = 0; band < RingTune::bands; ++band)
        for (int code : RingTune::codes)
            frequency[band].push_back(2.4e9 - band * 0.1e9 - (band == 0 ? 4e6 : 2e6) * code);

    Parameters parameters;
    parameters.folder = "known";
    parameters.tune = RingTune(frequency, dac_offset, dac_step);

    Blocks& blocks = parameters.blocks;
    blocks.dac_step = dac_step;
    blocks.dac_offset = dac_offset;
    blocks.dac_pole = 30e-9;
    blocks.ctl_pole = 2e-9;
    blocks.pump_up = {-100e-6, -200e-6, -300e-6, -400e-6};
    blocks.pump_down = {100e-6, 150e-6, 300e-6, 400e-6};
    for (int k = 0; k < 8; ++k)
        blocks.divider_delay[k] = 100 * ps + 10 * ps * k;
    blocks.divider_period = 400 * ps;
    for (int k = 0; k < 16; ++k)
        blocks.pulse_delay[k] = 300 * ps + 5 * ps * k;
    blocks.pulse_width = {100 * ps, 130 * ps, 160 * ps, 190 * ps};
    blocks.pfd_reset = 150 * ps;
    blocks.early_offset = 0;

    // gamma = 0.1 + 0.05 * k at theta = k * pi / 4
    std::vector<double> theta;
    std::vector<double> gamma;
    for (int k = 0; k < 8; ++k) {
        theta.push_back(k * pi / 4);
        gamma.push_back(0.1 + 0.05 * k);
    }
    for (int ratio : {16, 18, 20})
        parameters.response[ratio] = PhaseResponse(theta, gamma, {});
    return parameters;
}

// ---------------------------------------------------------------- logic held by the test
class HeldLogic : public Logic {
public:
    LogicOutputs held;
    void evaluate(const LogicInputs& inputs) override { last = inputs; }
    LogicOutputs outputs() const override { return held; }
    LogicInputs last;
};

struct Bench {
    Parameters parameters = known_parameters();
    HeldLogic* logic = nullptr;
    std::unique_ptr<Loop> loop;

    Bench(int band, int code, bool pump, bool inject, int align = 0)
    {
        auto held = std::make_unique<HeldLogic>();
        held->held.band = band;
        held->held.code = code;
        held->held.pump_en = pump;
        held->held.gain = 1;
        held->held.inj_en = inject;
        held->held.align = align;
        held->held.rate = 2;
        logic = held.get();
        loop = std::make_unique<Loop>(parameters, std::move(held));
        loop->preset(band, code, 20);
    }
};

// ---------------------------------------------------------------- ring

void free_running(Context& context)
{
    Parameters parameters = known_parameters();
    Ring ring(parameters.tune, parameters.blocks);
    ring.preset(0, 40);
    double f = 2.4e9 - 4e6 * 40;
    ring.advance(period);
    check_near(context, ring.phase(), 2 * pi * f * period, 1e-9, "phase after one reference period");
    check_near(context, ring.frequency(), f, 1e-3, "frequency");

    Ring other(parameters.tune, parameters.blocks);
    other.preset(1, 40);
    other.advance(3 * period);
    check_near(context, other.phase(), 2 * pi * (2.3e9 - 2e6 * 40) * 3 * period, 1e-9, "phase in band 1");
}

void crossing_time(Context& context)
{
    Parameters parameters = known_parameters();
    Ring ring(parameters.tune, parameters.blocks);
    ring.preset(0, 100);
    double f = 2.4e9 - 4e6 * 100;
    double dt = ring.time_to(2 * pi * 7, 10e-9);
    check_near(context, dt, 7 / f, 1e-18, "time to the seventh crossing");
    check(context, ring.time_to(2 * pi * 100, 10e-9) < 0, "a crossing beyond the limit is not reported");
}

// A pump pulse of width dt moves the phase by 2*pi*K_I*Icp*dt once both poles have settled
void pump_pulse(Context& context)
{
    Parameters parameters = known_parameters();
    Ring pumped(parameters.tune, parameters.blocks);
    Ring idle(parameters.tune, parameters.blocks);
    pumped.preset(0, 64);
    idle.preset(0, 64);

    double current = -300e-6;
    double width = 200 * ps;
    pumped.set_pump(current);
    pumped.advance(width);
    pumped.set_pump(0);
    pumped.advance(100e-9 - width);
    idle.advance(100e-9);

    double gain = -4e6 / dac_step;
    check_near(context, parameters.tune.gain(0, pumped.control_current()), gain, 1e-3, "K_I");
    double expected = 2 * pi * gain * current * width;
    check_near(context, pumped.phase() - idle.phase(), expected, 1e-6 * std::fabs(expected), "phase moved by the pump");
    check(context, expected > 0, "a sinking pump current speeds the ring");
}

void dac_pole(Context& context)
{
    Parameters parameters = known_parameters();
    Ring ring(parameters.tune, parameters.blocks);
    ring.preset(0, 64);
    ring.set_code(65);
    ring.advance(30e-9);
    double expected = dac_offset + 64 * dac_step + dac_step * (1 - std::exp(-1.0));
    check_near(context, ring.dac_current(), expected, 1e-12, "DAC current one pole later");
}

// ---------------------------------------------------------------- phase response

void gamma_points(Context& context)
{
    Parameters parameters = known_parameters();
    const PhaseResponse& response = parameters.phase_response(20);
    check_near(context, response.gamma(pi / 2), 0.2, 1e-12, "gamma at a point");
    check_near(context, response.gamma(pi / 8), 0.125, 1e-12, "gamma between points");
    check_near(context, response.gamma(7 * pi / 4 + pi / 8), 0.45 - 0.175, 1e-12, "gamma across the seam");
    check_near(context, response.gamma(2 * pi + pi / 2), 0.2, 1e-12, "gamma a period on");
    check_near(context, response.gamma(-pi / 2), 0.1 + 0.05 * 6, 1e-12, "gamma a period back");
}

// A pulse at a known theta moves the phase by exactly gamma(theta)
void pulse_kick(Context& context)
{
    Bench injected(0, 40, false, true);
    Bench free(0, 40, false, false);
    for (Bench* bench : {&injected, &free}) {
        bench->loop->start_reference(1e-9);
        bench->loop->run_until(1.5e-9 + 300 * ps);
    }
    const auto& pulses = injected.loop->pulses();
    check(context, pulses.size() == 1, "one pulse");
    if (pulses.size() != 1)
        return;
    check_near(context, pulses[0].time, 1e-9 + 300 * ps, 1e-18, "pulse centre at the fine code's delay");

    double f = 2.4e9 - 4e6 * 40;
    double theta = std::fmod(2 * pi * f * pulses[0].time, 2 * pi);
    check_near(context, pulses[0].theta, theta, 1e-9, "theta of the pulse");
    double expected = known_parameters().phase_response(20).gamma(theta);
    check_near(context, injected.loop->ring().phase() - free.loop->ring().phase(), expected, 1e-9, "phase moved");
}

// ---------------------------------------------------------------- lock on measured figures
// The ss inputs were measured by the blocks and model-inputs benches. The least of their phase
// response at 2.25 GHz, 0.08 rad, lies only 0.03 rad under the reset offset's target, and their fine
// range spans more than two coarse steps, which left alignment at align 111 and no lock at 2.25 and
// 2.5 GHz.
void measured_lock(Context& context)
{
    Parameters parameters = read_parameters(context.cases + "/ss", {16, 18, 20}, false);
    for (int rate = 0; rate < 3; ++rate) {
        std::string at = "ratio " + std::to_string(ratio_of_rate(rate));
        auto loop = make_chip_loop(parameters);
        ColdStart start = cold_start(*loop, rate, 40e-6);
        check(context, start.locked, at + ": no lock flag within 40 us");
        if (!start.locked)
            continue;
        check(context, start.lock_time < 10e-6,
              at + ": lock flag after " + std::to_string(start.lock_time * 1e6) + " us, 10 us allowed");
        check(context, start.injection && !loop->outputs().pump_en, at + ": injection off or pump on at the lock flag");

        std::size_t from = loop->references().size();
        loop->run_until(loop->time() + 4e-6);
        check(context, loop->outputs().lock, at + ": lock flag dropped within 4 us");
        check(context, count_slips(loop->references(), from, loop->references().size(), period) == 0,
              at + ": cycle slips after lock");
    }
}

// ---------------------------------------------------------------- divider, PFD and early flop

void divider_delay(Context& context)
{
    for (int coarse : {1, 6}) {
        Bench bench(0, 40, false, false, coarse << 4);
        bench.loop->start_reference(1e-9);
        bench.loop->run_until(30e-9);
        double f = 2.4e9 - 4e6 * 40;
        const auto& edges = bench.loop->divider_edges();
        check(context, edges.size() >= 2, "divider edges");
        if (edges.size() < 2)
            return;
        check_near(context, edges[0], 20 / f + (100 + 10 * coarse) * ps, 1e-15, "first divider edge");
        check_near(context, edges[1] - edges[0], 20 / f, 1e-15, "divider period");
    }

    // Phases 2 to 7 wrapped at 400 ps, 50 ps apart after a fixed 330 ps, taken to 500 ps and 444 ps
    Blocks blocks;
    blocks.divider_period = 400 * ps;
    for (int k = 0; k < 8; ++k)
        blocks.divider_delay[k] = std::fmod(330 * ps + 50 * ps * k, 400 * ps);
    for (int k = 0; k < 8; ++k) {
        check_near(context, blocks.divider_delay_at(k, 400 * ps), blocks.divider_delay[k], 1e-16, "same period");
        check_near(context, blocks.divider_delay_at(k, 500 * ps), std::fmod(330 * ps + 62.5 * ps * k, 500 * ps), 1e-16,
                   "phase " + std::to_string(k) + " at 2.0 GHz");
    }
    check_near(context, blocks.divider_delay_at(2, 4e-9 / 9), 330 * ps + 1e-9 / 9, 1e-16,
               "phase 2 at 2.25 GHz");
    blocks.divider_period = 0;
    check_throws(context, [&] { blocks.divider_delay_at(1, 400 * ps); }, "measured ring period", "no period");
}

// With the divider late by d, up is on for d plus the reset delay and dn for the reset delay
void pfd_charge(Context& context)
{
    for (double late : {120 * ps, -200 * ps}) {
        Bench bench(0, 40, true, false);
        bench.loop->preset(0, 40, 20);
        double f = 2.4e9 - 4e6 * 40;
        double first_divider = 20 / f + 100 * ps;
        bench.loop->start_reference(first_divider - late);
        bench.loop->run_until(first_divider + 2e-9);

        const auto& edges = bench.loop->divider_edges();
        check(context, edges.size() == 1, "one divider edge");
        if (edges.empty())
            return;
        double measured_late = edges[0] - (first_divider - late);
        double up = std::max(measured_late, 0.0) + 150 * ps;
        double down = std::max(-measured_late, 0.0) + 150 * ps;
        double expected = -200e-6 * up + 150e-6 * down;
        check_near(context, bench.loop->ring().pump_charge(), expected, 1e-20,
                   late > 0 ? "charge with the divider late" : "charge with the divider early");
    }
}

// early is the divider high at the reference edge, seen by the logic two edges later
void early_flop(Context& context)
{
    struct Case {
        double lead;
        double offset;
        bool early;
    };
    for (Case item : {Case{50 * ps, 0, true}, Case{-50 * ps, 0, false}, Case{-20 * ps, 30 * ps, true},
                      Case{20 * ps, -30 * ps, false}}) {
        Parameters parameters = known_parameters();
        parameters.blocks.early_offset = item.offset;
        double f = 2.4e9 - 4e6 * 40;
        auto held = std::make_unique<HeldLogic>();
        held->held.band = 0;
        held->held.code = 40;
        held->held.rate = 2;
        Loop loop(parameters, std::move(held), 20 / f);
        loop.preset(0, 40, 20);
        loop.start_reference(20 / f + 100 * ps + item.lead);
        loop.run_until(6 * 20 / f);

        const auto& records = loop.references();
        check(context, records.size() >= 5, "five reference edges");
        if (records.size() < 5)
            return;
        std::ostringstream what;
        what << "lead " << item.lead / ps << " ps, offset " << item.offset / ps << " ps";
        check(context, !records[0].early && !records[1].early, what.str() + ": nothing before two edges");
        for (std::size_t k = 2; k < records.size(); ++k)
            check(context, records[k].early == item.early, what.str() + ": early at edge " + std::to_string(k));
    }
}

// With the reference a little slow for the ring, the pulses hold it where gamma makes up the difference,
// on the falling branch of the response: gamma = 2*pi*(N - f*T)
void injection_lock(Context& context)
{
    Parameters parameters = known_parameters();
    double f = 2.4e9 - 4e6 * 40;
    double gamma = 0.3;
    double reference = (20 - gamma / (2 * pi)) / f;
    auto held = std::make_unique<HeldLogic>();
    held->held.band = 0;
    held->held.code = 40;
    held->held.inj_en = true;
    held->held.rate = 2;
    Loop loop(parameters, std::move(held), reference);
    loop.preset(0, 40, 20);
    loop.start_reference(1e-9);
    loop.run_until(1e-9 + 600 * reference);

    const auto& pulses = loop.pulses();
    check(context, pulses.size() >= 500, "pulses");
    if (pulses.size() < 500)
        return;
    double theta = 7 * pi / 4 + (0.45 - gamma) / 0.35 * pi / 4;
    check_near(context, pulses.back().gamma, gamma, 1e-9, "gamma of the last pulse");
    check_near(context, pulses.back().theta, theta, 1e-7, "theta of the last pulse");
}

// A pause drops the edges inside it, and a step moves every later edge
void reference_edges(Context& context)
{
    Bench bench(0, 40, false, false);
    bench.loop->start_reference(1e-9);
    bench.loop->pause_reference(20e-9, 50e-9);
    bench.loop->step_reference(50e-9, 3e-9);
    bench.loop->run_until(80e-9);
    std::vector<double> expected = {1e-9, 9e-9, 17e-9, 60e-9, 68e-9, 76e-9};
    const auto& records = bench.loop->references();
    check(context, records.size() == expected.size(), std::to_string(records.size()) + " reference edges");
    for (std::size_t k = 0; k < std::min(records.size(), expected.size()); ++k)
        check_near(context, records[k].time, expected[k], 1e-18, "edge " + std::to_string(k));
}

// Temperature and supplies scale the ring's frequency and move the pulse by the measured slopes
void drift_slopes(Context& context)
{
    Bench hot(0, 40, false, true);
    Bench nominal(0, 40, false, true);
    Drift drift;
    drift.temperature = 27;
    drift.vdd = 1.8;
    drift.vdig = 1.2;
    drift.ring_per_kelvin = -170e-6;
    drift.ring_per_vdd = 0.04;
    drift.ring_per_vdig = 0.01;
    drift.pulse_per_kelvin = 0.1 * ps;
    drift.pulse_per_vdd = -100 * ps;
    drift.pulse_per_vdig = -50 * ps;
    hot.parameters.drift = drift;
    nominal.parameters.drift = drift;
    hot.loop->set_environment([](double) { return Environment{127, 1.9, 1.1}; });
    nominal.loop->set_environment([](double) { return Environment{27, 1.8, 1.2}; });

    for (Bench* bench : {&hot, &nominal}) {
        bench->loop->start_reference(1e-9);
        bench->loop->run_until(1e-9 + 600 * ps);
    }
    double scale = 1 - 170e-6 * 100 + 0.04 * 0.1 - 0.01 * 0.1;
    check_near(context, hot.loop->ring().frequency() / nominal.loop->ring().frequency(), scale, 1e-12,
               "frequency ratio hot against nominal");
    double shift = 0.1 * ps * 100 - 100 * ps * 0.1 + 50 * ps * 0.1;
    check(context, hot.loop->pulses().size() == 1 && nominal.loop->pulses().size() == 1, "one pulse each");
    if (hot.loop->pulses().size() == 1 && nominal.loop->pulses().size() == 1)
        check_near(context, hot.loop->pulses()[0].time - nominal.loop->pulses()[0].time, shift, 1e-18,
                   "pulse moved by the slopes");
}

void bandwidth(Context& context)
{
    Parameters parameters = known_parameters();
    ColdStart start;
    start.pump_seen = true;
    start.pump_band = 0;
    start.pump_gain = 1;
    start.pump_control = parameters.tune.current(40);
    double expected = 2e12 * 175e-6 / (2 * pi * 20);
    check_near(context, pump_bandwidth(parameters, start, 20), expected, 1e-3, "bandwidth at gain 1");

    start.pump_band = 1;
    check_near(context, pump_bandwidth(parameters, start, 16), 1e12 * 175e-6 / (2 * pi * 16), 1e-3, "band 1, N 16");

    std::swap(parameters.blocks.pump_up, parameters.blocks.pump_down);
    start.pump_band = 0;
    check(context, pump_bandwidth(parameters, start, 20) < 0, "a pump with swapped directions, negative bandwidth");

    start.pump_seen = false;
    check_throws(context, [&] { pump_bandwidth(parameters, start, 20); }, "no reference cycle", "no pump-lock cycle");
}

// ---------------------------------------------------------------- responses

void edge_pairs(Context& context)
{
    std::vector<double> reference = {8e-9, 16e-9, 24e-9};
    std::vector<double> divider = {7.99e-9, 16.03e-9, 23.5e-9, 27e-9};
    auto errors = edge_errors(reference, divider, period);
    check(context, errors.size() == 3, "three errors");
    if (errors.size() == 3) {
        check_near(context, errors[0], -10 * ps, 1e-16, "divider early");
        check_near(context, errors[1], 30 * ps, 1e-16, "divider late");
        check_near(context, errors[2], -500 * ps, 1e-16, "nearer of two edges");
    }
    check_throws(context, [] { edge_errors({8e-9}, {20e-9}, period); }, "no divider edge", "lone reference edge");
}

// Each response is taken against its own settled mean, so an offset between them does not count
void response_compare(Context& context)
{
    std::vector<double> first(30, 5 * ps);
    std::vector<double> second(30, -7 * ps);
    first[3] += 12 * ps;
    second[5] += 3 * ps;
    check_near(context, response_difference(first, second, 30 * ps), 0.4, 1e-12, "first larger");
    check_near(context, response_difference(second, first, 30 * ps), 0.4, 1e-12, "order swapped");
    second[8] -= 15 * ps;
    check_near(context, response_difference(first, second, -30 * ps), 0.5, 1e-12, "second larger, step negative");
    check_throws(context, [&] { response_difference(first, std::vector<double>(20, 0), 30 * ps); }, "26",
                 "short response");
}

void response_file(Context& context)
{
    auto folder = std::filesystem::temp_directory_path() / ("model_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    auto write = [&folder](const std::string& name, const std::string& text) {
        std::ofstream(folder / name) << text;
        return (folder / name).string();
    };
    auto values = read_response(write("good.txt", "# cycle error_ps\n0 1.5\n1 -2\n"));
    check(context, values.size() == 2, "two cycles");
    if (values.size() == 2)
        check_near(context, values[1], -2 * ps, 1e-18, "second cycle");
    check_throws(context, [&] { read_response(write("gap.txt", "0 1\n2 3\n")); }, "out of order", "gap");
    check_throws(context, [&] { read_response(write("word.txt", "0 1x\n")); }, "not a number", "garbled");
    check_throws(context, [&] { read_response((folder / "none.txt").string()); }, "cannot open", "missing file");
    std::filesystem::remove_all(folder);
}

void slips(Context& context)
{
    std::vector<ReferenceRecord> records;
    double phase = 0;
    for (int k = 0; k < 40; ++k) {
        if (k == 10)
            phase += 2 * pi;
        if (k == 30)
            phase -= 2 * pi * 0.6;
        records.push_back({k * period, phase, 0, 0, 0, 0, 0, 20, false, true, true, false});
        phase += 2 * pi * 20 + 0.01;
    }
    check(context, count_slips(records, 0, records.size(), period) == 1, "one slip ahead, a partial step back is none");
    check(context, count_slips(records, 0, 10, period) == 0, "none before the slip");
    for (std::size_t k = 35; k < records.size(); ++k)
        records[k].phase -= 2 * pi;
    check(context, count_slips(records, 0, records.size(), period) == 2, "a slip back counts as well");

    // with the flag low around the first slip, only the second counts
    for (std::size_t k = 8; k < 12; ++k)
        records[k].lock = false;
    check(context, count_locked_slips(records, 0, period) == 1, "slips while the flag is low are not counted");
}

// ---------------------------------------------------------------- parameter files

struct Folder {
    std::filesystem::path path;
    explicit Folder(const std::string& source)
        : path(std::filesystem::temp_directory_path() / ("model_files_" + std::to_string(getpid())))
    {
        std::filesystem::remove_all(path);
        std::filesystem::copy(source, path);
    }
    ~Folder() { std::filesystem::remove_all(path); }

    void replace(const std::string& file, const std::string& from, const std::string& to) const
    {
        std::ifstream in(path / file);
        std::stringstream text;
        text << in.rdbuf();
        std::string content = text.str();
        auto at = content.find(from);
        if (at == std::string::npos)
            throw std::runtime_error(file + " lacks '" + from + "'");
        content.replace(at, from.size(), to);
        std::ofstream(path / file) << content;
    }
};

void files_read(Context& context)
{
    Parameters parameters = read_parameters(context.cases + "/tt", {16, 18, 20}, true);
    check_near(context, parameters.blocks.pulse_delay[15], 410e-12, 1e-18, "pulse delay at fine code 15");
    check_near(context, parameters.tune.frequency_at_code(0, 64), 3.13e9, 1e3, "band 0 at code 64");
    check(context, parameters.phase_response(20).header().at("width") == "1", "width code from the header");

    Parameters slow = read_parameters(context.cases + "/ss", {16, 18, 20}, true);
    Parameters fast = read_parameters(context.cases + "/ff", {16, 18, 20}, true);
    check_near(context, slow.tune.frequency_at_code(0, 0), 2.755401e9, 1e3, "band 0 at code 0 at ss");
    check_near(context, slow.blocks.divider_period, 4.002945e-10, 1e-16, "divider measured at band 0 code 64 at ss");
    check_near(context, fast.tune.frequency_at_code(7, 127), 1.81e9, 5e6, "band 7 at code 127 at ff");
    check_near(context, slow.drift.temperature, 125, 0, "temperature at ss");

    // magnitudes of both pump currents, as the blocks bench writes them
    Folder folder(context.cases + "/tt");
    folder.replace("blocks.txt", "pump_current_a.g2     = -0.0003", "pump_current_a.g2     = 0.0003");
    Parameters magnitudes = read_parameters(folder.path.string(), {20}, false);
    check_near(context, magnitudes.blocks.pump_up[2], -300e-6, 1e-12, "up current from its magnitude");
    check_near(context, magnitudes.blocks.pump_down[2], 296e-6, 1e-12, "dn current from its magnitude");

    // a pump with up and dn exchanged, signed as measured
    folder.replace("blocks.txt", "pump_dn_current_a.g2  = 0.000296", "pump_dn_current_a.g2  = -0.000296");
    Parameters reversed = read_parameters(folder.path.string(), {20}, false);
    check_near(context, reversed.blocks.pump_up[2], 300e-6, 1e-12, "swapped up current kept as measured");
    check_near(context, reversed.blocks.pump_down[2], -296e-6, 1e-12, "swapped dn current kept as measured");
}

void files_garbled(Context& context)
{
    std::string source = context.cases + "/tt";
    struct Case {
        std::string file;
        std::string from;
        std::string to;
        std::string message;
    };
    std::vector<Case> cases = {
        {"blocks.txt", "dac_pole_s            = 3.2e-08", "dac_pole_s            = 3.2e-08x", "not a number"},
        {"blocks.txt", "pfd_reset_s           = 1.83e-10", "", "pfd_reset_s is missing"},
        {"blocks.txt", "early_offset_s        = 4e-12", "early_offset_s = 4e-12\nearly_offset_s = 4e-12", "twice"},
        {"blocks.txt", "early_offset_s        = 4e-12", "early_offset = 4e-12", "missing"},
        {"blocks.txt", "ctl_pole_s            = 3e-09", "ctl_pole_s 3e-09", "expected `name = value`"},
        {"blocks.txt", "pump_dn_current_a.g2  = 0.000296", "pump_dn_current_a.g2  = -0.000296", "opposite signs"},
        {"blocks.txt", "early_offset_s        = 4e-12", "early_offset_s = 4e-12\ndivider_slack_s = 1e-11", "unknown name"},
        {"ring_tune.txt", "3 96 ", "3 97 ", "not one of the tuned codes"},
        {"ring_tune.txt", "4 48 ", "8 48 ", "not 0 to 7"},
        {"ring_tune.txt", "5 16 2.004097e+09", "5 16", "expected `band code freq_hz`"},
        {"ring_tune.txt", "5 16 2.004097e+09", "5 16 nan", "not a number"},
        {"gamma_20.txt", "0.392699 ", "0.100000 ", "not above the line before"},
        {"gamma_20.txt", "0.392699 ", "7.000000 ", "outside [0, 2*pi)"},
        {"gamma_18.txt", "0.392699 ", "0.392699 0.1 ", "expected `theta_rad gamma_rad`"},
        {"drift.txt", "ring_per_vdd              = 0.039", "", "ring_per_vdd is missing"},
    };
    for (const Case& item : cases) {
        Folder folder(source);
        folder.replace(item.file, item.from, item.to);
        check_throws(context, [&] { read_parameters(folder.path.string(), {16, 18, 20}, true); }, item.message,
                     item.file + " with '" + item.to + "'");
    }
    check_throws(context, [&] { read_parameters(source + "/nokit", {20}, false); }, "cannot open", "missing folder");
    {
        Folder folder(source);
        std::filesystem::remove(folder.path / "gamma_18.txt");
        check_throws(context, [&] { read_parameters(folder.path.string(), {16, 18, 20}, false); }, "gamma_18.txt",
                     "missing phase response");
    }
}

// ---------------------------------------------------------------- command line

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

Run run_tool(const Context& context, const std::string& arguments)
{
    auto base = std::filesystem::temp_directory_path() / ("model_run_" + std::to_string(getpid()));
    std::string command = context.tool + " " + arguments + " > " + base.string() + ".out 2> " + base.string() + ".err";
    int status = std::system(command.c_str());
    Run run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream out(base.string() + ".out");
    std::ifstream err(base.string() + ".err");
    std::stringstream out_text;
    std::stringstream err_text;
    out_text << out.rdbuf();
    err_text << err.rdbuf();
    run.out = out_text.str();
    run.err = err_text.str();
    std::filesystem::remove(base.string() + ".out");
    std::filesystem::remove(base.string() + ".err");
    return run;
}

void command_errors(Context& context)
{
    std::string folder = context.cases + "/tt";
    struct Case {
        std::string arguments;
        int status;
        std::string message;
    };
    std::vector<Case> cases = {
        {"", 2, "no command given"},
        {"fly " + folder, 2, "unknown command"},
        {"run " + folder + " --rate 3G --step phase", 2, "rate '3G'"},
        {"run " + folder + " --rate 2.5G --step sideways", 2, "phase or frequency"},
        {"run " + folder + "/nokit --rate 2.5G --step phase", 1, "cannot open"},
        {"step " + folder + " --phase-step 30e-12 --code 86 --align 8", 2, "--band is required"},
        {"step " + folder + " --phase-step 30e-12 --band 9 --code 86 --align 8", 2, "--band must be"},
        {"step " + folder + " --phase-step 3o-12 --band 2 --code 86 --align 8", 2, "not a number"},
        {"blocks " + folder + "/nokit", 1, "cannot open"},
        {"compare " + folder + "/none.txt " + folder + "/none.txt --phase-step 30e-12", 1, "cannot open"},
    };
    for (const Case& item : cases) {
        Run run = run_tool(context, item.arguments);
        check(context, run.status == item.status,
              "'" + item.arguments + "' exits " + std::to_string(run.status) + ", expected " +
                  std::to_string(item.status));
        check(context, run.err.find(item.message) != std::string::npos,
              "'" + item.arguments + "' says '" + run.err + "', expected '" + item.message + "'");
    }
}

void command_compare(Context& context)
{
    auto folder = std::filesystem::temp_directory_path() / ("model_compare_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::ofstream model_file(folder / "model.txt");
    std::ofstream transistor_file(folder / "transistor.txt");
    for (int k = 0; k < 30; ++k) {
        model_file << k << " " << (k == 2 ? 17.0 : 5.0) << "\n";
        transistor_file << k << " " << (k == 2 ? -4.0 : -7.0) << "\n";
    }
    model_file.close();
    transistor_file.close();
    std::string files = (folder / "model.txt").string() + " " + (folder / "transistor.txt").string();
    Run run = run_tool(context, "compare " + files + " --phase-step 30e-12");
    std::filesystem::remove_all(folder);
    check(context, run.status == 0, "compare exits " + std::to_string(run.status) + ": " + run.err);
    check(context, run.out.find("model_error_pct = 30.00") != std::string::npos, "compare prints '" + run.out + "'");
}

std::vector<double> response_of(Context& context, const std::string& step)
{
    Run run = run_tool(context, "step " + context.cases + "/tt --phase-step " + step +
                                    " --band 2 --code 86 --align 88 --cycles 40");
    check(context, run.status == 0, "step exits " + std::to_string(run.status) + ": " + run.err);
    std::vector<double> errors;
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int cycle = 0;
        double error = 0;
        fields >> cycle >> error;
        errors.push_back(error);
    }
    check(context, errors.size() == 40, std::to_string(errors.size()) + " cycles printed");
    errors.resize(40);
    return errors;
}

// A later reference lowers the first error by exactly the step, and the pulses then pull the ring after it
void command_step(Context& context)
{
    auto stepped = response_of(context, "30e-12");
    auto still = response_of(context, "0");
    check_near(context, stepped[0] - still[0], -30, 0.01, "first error against the run without a step, ps");
    check(context, stepped[20] - still[20] < -2 && stepped[20] - still[20] > -25,
          "difference 20 cycles on is " + std::to_string(stepped[20] - still[20]) + " ps");
}


// ---------------------------------------------------------------- locked map
// Ring of 400.5 ps at ratio 20 lags 10 ps a reference cycle. gamma is a line of slope `slope`
// through the lock at theta 3, cut half a turn away, so the map is exact between theta 0 and 5.9.
constexpr double locked_ring = 400.5e-12;
constexpr double locked_theta = 3.0;

LockedState locked_state(double step)
{
    LockedState state;
    state.ring_period = locked_ring;
    state.reference_period = period;
    state.ratio = 20;
    state.correction = 20 * locked_ring - period;
    state.lock_theta = locked_theta;
    state.code = 37;
    state.band = 2;
    state.hz_per_code = -3.4e6;
    state.integral_shift = 3;
    state.integral_drop = 3;
    state.step = step;
    return state;
}

PhaseResponse locked_line(double slope)
{
    double lag = 2 * pi * (20 * locked_ring - period) / locked_ring;
    std::vector<double> theta;
    std::vector<double> gamma;
    for (int k = 0; k < 16; ++k) {
        theta.push_back(k * pi / 8);
        double offset = theta.back() - locked_theta;
        if (offset >= pi)
            offset -= 2 * pi;
        gamma.push_back(lag + slope * offset);
    }
    return PhaseResponse(theta, gamma, {});
}

void locked_decay(Context& context)
{
    for (double step : {-30 * ps, 20 * ps}) {
        for (double slope : {-0.5, -0.3}) {
            auto error = locked_response(locked_line(slope), locked_state(step), 27);
            check(context, error.size() == 27, std::to_string(error.size()) + " cycles");
            for (std::size_t k = 0; k < error.size(); ++k)
                check_near(context, error[k], -step * std::pow(1 + slope, k), 1e-18,
                           "slope " + std::to_string(slope) + ", step " + std::to_string(step / ps) +
                               " ps, cycle " + std::to_string(k));
        }
    }
}

// A response rising through the lock pushes the pulse further off at every cycle
void locked_divergence(Context& context)
{
    auto error = locked_response(locked_line(0.5), locked_state(-30 * ps), 27);
    for (std::size_t k = 0; k <= 4; ++k)
        check_near(context, error[k], 30 * ps * std::pow(1.5, k), 1e-18, "cycle " + std::to_string(k));
    double worst = 0;
    for (double value : error)
        worst = std::max(worst, std::fabs(value));
    check(context, worst > 200 * ps, "largest error " + std::to_string(worst / ps) + " ps, the ring slips");

    auto settled = locked_response(locked_line(-0.5), locked_state(-30 * ps), 27);
    check(context, response_difference(error, settled, -30 * ps) > 3, "a diverging model is far from a settling one");
}

// ---------------------------------------------------------------- locked command

struct LockedFolder {
    std::filesystem::path path;
    LockedFolder()
        : path(std::filesystem::temp_directory_path() / ("model_locked_" + std::to_string(getpid())))
    {
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
        LockedState state = locked_state(-30 * ps);
        std::ofstream file(path / "state.txt");
        file.precision(12);
        file << "# loop bench state\n"
             << "ring_period_s      = " << state.ring_period << "\n"
             << "correction_s       = " << state.correction << "\n"
             << "lock_theta_rad     = " << state.lock_theta << "\n"
             << "reference_period_s = " << state.reference_period << "\n"
             << "ratio              = 20\n"
             << "code               = 37\n"
             << "band               = 2\n"
             << "hz_per_code        = -3.4e6\n"
             << "integral_shift     = 3\n"
             << "integral_drop      = 3\n"
             << "step_s             = -30e-12\n";
        file.close();
        std::ofstream gamma(path / "gamma_20.txt");
        gamma.precision(12);
        gamma << "# loop probe, corner tt\n";
        PhaseResponse line = locked_line(-0.5);
        for (int k = 0; k < 16; ++k)
            gamma << k * pi / 8 << " " << line.gamma(k * pi / 8) << "\n";
        gamma.close();
        write_response("response.txt", {});
    }
    ~LockedFolder() { std::filesystem::remove_all(path); }

    // The geometric response with some cycles moved, in ps
    std::string write_response(const std::string& name, const std::map<int, double>& moved, int cycles = 27) const
    {
        std::ofstream file(path / name);
        file << "# cycle error_ps\n";
        for (int k = 0; k < cycles; ++k) {
            double error = 30 * std::pow(0.5, k) - 0.8;
            auto found = moved.find(k);
            if (found != moved.end())
                error += found->second;
            file << k << " " << error << "\n";
        }
        return (path / name).string();
    }

    void replace(const std::string& from, const std::string& to) const
    {
        std::ifstream in(path / "state.txt");
        std::stringstream text;
        text << in.rdbuf();
        std::string content = text.str();
        auto at = content.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("state.txt lacks '" + from + "'");
        content.replace(at, from.size(), to);
        std::ofstream(path / "state.txt") << content;
    }
};

double printed_figure(const std::string& out, const std::string& name)
{
    auto at = out.find(name + " = ");
    if (at == std::string::npos || out.find(name + " = ", at + 1) != std::string::npos)
        return std::nan("");
    return std::strtod(out.c_str() + at + name.size() + 3, nullptr);
}

void command_locked(Context& context)
{
    LockedFolder folder;
    std::string dir = folder.path.string();

    Run run = run_tool(context, "locked " + dir);
    check(context, run.status == 0, "locked exits " + std::to_string(run.status) + ": " + run.err);
    check(context, run.out.find("error_pct") == std::string::npos, "no figure without --compare");
    std::istringstream lines(run.out);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int cycle = -1;
        double error = 0;
        fields >> cycle >> error;
        check(context, cycle == count, "cycle " + std::to_string(cycle) + " printed in order");
        check_near(context, error, 30 * std::pow(0.5, count), 1e-3, "printed cycle " + std::to_string(count));
        ++count;
    }
    check(context, count == 27, std::to_string(count) + " cycles printed, as response.txt holds");

    // The transistor response differs by 6 ps at cycle 2 and by -4.5 ps at cycle 9
    std::string moved = folder.write_response("moved.txt", {{2, 6.0}, {9, -4.5}});
    run = run_tool(context, "locked " + dir + " --compare " + moved);
    check(context, run.status == 0, "compare exits " + std::to_string(run.status) + ": " + run.err);
    check_near(context, printed_figure(run.out, "pulse_map_error_pct"), 20, 0.01, "pulse_map_error_pct, cycle 2 worst");
    moved = folder.write_response("moved.txt", {{2, 3.0}, {9, -9.0}});
    run = run_tool(context, "locked " + dir + " --compare " + moved);
    check_near(context, printed_figure(run.out, "pulse_map_error_pct"), 30, 0.01, "pulse_map_error_pct, cycle 9 worst");
    run = run_tool(context, "locked " + dir + " --compare " + dir + "/response.txt");
    check_near(context, printed_figure(run.out, "pulse_map_error_pct"), 0, 0.01, "pulse_map_error_pct against itself");
}

void command_locked_errors(Context& context)
{
    struct Case {
        std::string from;
        std::string to;
        std::string message;
    };
    std::vector<Case> cases = {
        {"step_s             = -30e-12", "", "step_s is missing"},
        {"ratio              = 20", "ratio              = 2O", "not a number"},
        {"ratio              = 20", "ratio              = 19", "ratio must be 16, 18 or 20"},
        {"code               = 37", "code               = 37\ncode = 38", "twice"},
        {"band               = 2", "band               = 2\nwidth = 1", "unknown name width"},
        {"lock_theta_rad     = 3", "lock_theta_rad     = 7", "outside [0, 2*pi)"},
        {"correction_s       = 1", "correction_s       = 2", "correction_s is"},
        {"step_s             = -30e-12", "step_s             = 0", "step_s must be nonzero"},
    };
    for (const Case& item : cases) {
        LockedFolder folder;
        folder.replace(item.from, item.to);
        Run run = run_tool(context, "locked " + folder.path.string());
        check(context, run.status == 1, "'" + item.to + "' exits " + std::to_string(run.status));
        check(context, run.err.find(item.message) != std::string::npos,
              "'" + item.to + "' says '" + run.err + "', expected '" + item.message + "'");
    }

    LockedFolder folder;
    std::string dir = folder.path.string();
    std::string shorter = folder.write_response("short.txt", {}, 26);
    struct Missing {
        std::string arguments;
        std::string message;
    };
    std::vector<Missing> missing = {
        {"locked " + dir + " --compare " + shorter, "26 cycles, but response.txt holds 27"},
        {"locked " + dir + " --compare " + dir + "/none.txt", "none.txt: cannot open"},
        {"locked " + dir + "/nokit", "state.txt: cannot open"},
    };
    for (const Missing& item : missing) {
        Run run = run_tool(context, item.arguments);
        check(context, run.status == 1, "'" + item.arguments + "' exits " + std::to_string(run.status));
        check(context, run.err.find(item.message) != std::string::npos,
              "'" + item.arguments + "' says '" + run.err + "', expected '" + item.message + "'");
    }
    for (std::string file : {"gamma_20.txt", "response.txt"}) {
        LockedFolder bare;
        std::filesystem::remove(bare.path / file);
        Run run = run_tool(context, "locked " + bare.path.string());
        check(context, run.status == 1 && run.err.find(file + ": cannot open") != std::string::npos,
              "without " + file + ": '" + run.err + "'");
    }
    {
        LockedFolder garbled;
        std::ofstream(garbled.path / "response.txt") << "0 30\n1 1S.2\n";
        Run run = run_tool(context, "locked " + garbled.path.string());
        check(context, run.status == 1 && run.err.find("not a number") != std::string::npos,
              "garbled response: '" + run.err + "'");
    }
}

// The loop bench's run at tt: the first error is the step, and only the map's own figure is printed
void command_locked_loop(Context& context)
{
    Run run = run_tool(context, "locked " + context.cases + "/locked --compare " + context.cases + "/locked/response.txt");
    check(context, run.status == 0, "locked exits " + std::to_string(run.status) + ": " + run.err);
    check(context, run.out.find("\n0 30.000\n") != std::string::npos, "first cycle is the 30 ps step");
    double figure = printed_figure(run.out, "pulse_map_error_pct");
    check(context, figure >= 0 && figure < 100, "pulse_map_error_pct = " + std::to_string(figure));
    check(context, run.out.find("model_error_pct") == std::string::npos, "the map prints no model_error_pct");
}

// A cubic through a sine's 16 points misses it by far less than the chords do, and keeps a line
void gamma_cubic(Context& context)
{
    std::vector<double> theta;
    std::vector<double> gamma;
    for (int k = 0; k < 16; ++k) {
        theta.push_back(k * pi / 8 + 0.1);
        gamma.push_back(0.3 + 0.3 * std::sin(theta.back()));
    }
    PhaseResponse chords(theta, gamma, {});
    PhaseResponse cubic = chords.resampled(1024);
    double chord_miss = 0;
    double cubic_miss = 0;
    for (int k = 0; k < 1000; ++k) {
        double x = 2 * pi * k / 1000;
        double exact = 0.3 + 0.3 * std::sin(x);
        chord_miss = std::max(chord_miss, std::fabs(chords.gamma(x) - exact));
        cubic_miss = std::max(cubic_miss, std::fabs(cubic.gamma(x) - exact));
    }
    check(context, chord_miss > 0.005, "chords miss the sine by " + std::to_string(chord_miss));
    check(context, cubic_miss < 0.2 * chord_miss, "the cubic misses it by " + std::to_string(cubic_miss));

    PhaseResponse line = locked_line(-0.5);
    PhaseResponse resampled = line.resampled(1024);
    for (double x : {1.0, 2.5, 3.0, 4.4})
        check_near(context, resampled.gamma(x), line.gamma(x), 1e-9, "line at theta " + std::to_string(x));
}

// ---------------------------------------------------------------- deck run
// The locked map's ring and line, started 30 ps late at the divider. The ring's gain is a
// hundredth of a hertz a code, so the integral path's dither cannot move the edges.
DeckState deck_state(double slope, double probe_offset)
{
    DeckState state;
    state.locked = locked_state(-30 * ps);
    state.locked.hz_per_code = -0.01;
    state.free_period = locked_ring;
    state.start_error = 30 * ps;
    state.first_theta = locked_theta - 2 * pi * 30 * ps / locked_ring;
    state.first_gamma = locked_line(slope).gamma(state.first_theta) + probe_offset;
    state.first_pulse_shift = 0;
    state.dac_pole = 30e-9;
    state.early_offset = 0;
    return state;
}

// The pulses alone pull the step back by (1 + slope) a cycle, whatever the probe's offset
void deck_decay(Context& context)
{
    for (double slope : {-0.5, -0.3}) {
        for (double offset : {0.0, 0.02}) {
            PhaseResponse probe = locked_line(slope).shifted(-offset);
            DeckResponse response = deck_response(probe, deck_state(slope, 0), 27);
            check(context, response.error.size() == 27, std::to_string(response.error.size()) + " cycles");
            check_near(context, response.gamma_offset, offset, 1e-12, "offset onto the deck's first pulse");
            for (std::size_t k = 0; k < response.error.size(); ++k)
                check_near(context, response.error[k], 30 * ps * std::pow(1 + slope, k), 0.01 * ps,
                           "slope " + std::to_string(slope) + ", offset " + std::to_string(offset) + ", cycle " +
                               std::to_string(k));
        }
    }
}

// The first pulse lands late by the shift, so the second is early against the line by as much
void deck_first_pulse(Context& context)
{
    DeckState state = deck_state(-0.5, 0);
    double shift = 5 * ps;
    state.first_pulse_shift = shift;
    DeckResponse response = deck_response(locked_line(-0.5), state, 27);
    check_near(context, response.theta[0], state.first_theta, 1e-9, "first pulse phase, rad");
    double after = state.first_theta + locked_line(-0.5).gamma(state.first_theta) -
                   2 * pi * state.locked.correction / locked_ring;
    check_near(context, response.theta[1], after - 2 * pi * shift / locked_ring, 1e-6, "second pulse phase, rad");
}

// The tracking code follows early: a ring held 30 ps late with a slope of zero gets the code lowered
void deck_integral(Context& context)
{
    DeckState state = deck_state(-1e-6, 0);
    state.locked.hz_per_code = -3.4e6;
    DeckResponse response = deck_response(locked_line(-1e-6), state, 27);
    int lowest = *std::min_element(response.code.begin(), response.code.end());
    int highest = *std::max_element(response.code.begin(), response.code.end());
    check(context, lowest == state.locked.code - 1 && highest == state.locked.code,
          "codes " + std::to_string(lowest) + " to " + std::to_string(highest) + " about preset " +
              std::to_string(state.locked.code));
    check(context, response.error.back() < response.error.front(), "a lower code speeds the ring");
}

struct DeckFolder : LockedFolder {
    explicit DeckFolder(double slope = -0.5)
    {
        DeckState state = deck_state(slope, 0);
        std::ofstream file(path / "state.txt", std::ios::app);
        file.precision(12);
        file << "free_period_s       = " << state.free_period << "\n"
             << "start_error_s       = " << state.start_error << "\n"
             << "first_theta_rad     = " << state.first_theta << "\n"
             << "first_gamma_rad     = " << state.first_gamma << "\n"
             << "first_pulse_shift_s = 0\n"
             << "dac_pole_s          = 30e-9\n"
             << "early_offset_s      = 0\n"
             << "fraction            = 0\n"
             << "restore_edge        = 4\n";
        file.close();
        replace("hz_per_code        = -3.4e6", "hz_per_code        = -0.01");
    }
};

void command_deck(Context& context)
{
    DeckFolder folder;
    std::string dir = folder.path.string();
    Run run = run_tool(context, "deck " + dir + " --compare " + dir + "/response.txt");
    check(context, run.status == 0, "deck exits " + std::to_string(run.status) + ": " + run.err);
    std::istringstream lines(run.out);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#' || line.find('=') != std::string::npos)
            continue;
        std::istringstream fields(line);
        int cycle = -1;
        double error = 0;
        fields >> cycle >> error;
        check(context, cycle == count, "cycle " + std::to_string(cycle) + " printed in order");
        check_near(context, error, 30 * std::pow(0.5, count), 0.01, "printed cycle " + std::to_string(count));
        ++count;
    }
    check(context, count == 27, std::to_string(count) + " cycles printed, as response.txt holds");

    // response.txt settles at -0.8 ps and the model at zero, so the worst is at the end
    double figure = printed_figure(run.out, "model_error_pct");
    double last = 30 * std::pow(0.5, 26);
    check_near(context, figure, 100 * (0.8 + last) / 30, 0.02, "model_error_pct");
    std::string moved = folder.write_response("moved.txt", {{3, 6.0}});
    run = run_tool(context, "deck " + dir + " --compare " + moved);
    check_near(context, printed_figure(run.out, "model_error_pct"), 100 * (6.0 - 0.8) / 30, 0.02,
               "model_error_pct with cycle 3 moved");
}

void command_deck_errors(Context& context)
{
    struct Case {
        std::string from;
        std::string to;
        std::string message;
    };
    std::vector<Case> cases = {
        {"dac_pole_s          = 30e-9", "", "dac_pole_s is missing"},
        {"dac_pole_s          = 30e-9", "dac_pole_s          = -30e-9", "dac_pole_s must be positive"},
        {"early_offset_s      = 0", "early_offset_s      = O", "not a number"},
        {"first_pulse_shift_s = 0", "first_pulse_shift_s = 1e-9", "first_pulse_shift_s is a ring period"},
        {"start_error_s", "start_errors_s", "unknown name start_errors_s"},
        {"free_period_s       = ", "free_period_s       = 4", "free_period_s is not within 1%"},
        {"first_theta_rad     = ", "first_theta_rad     = 7", "outside [0, 2*pi)"},
    };
    for (const Case& item : cases) {
        DeckFolder folder;
        folder.replace(item.from, item.to);
        Run run = run_tool(context, "deck " + folder.path.string());
        check(context, run.status == 1, "'" + item.to + "' exits " + std::to_string(run.status));
        check(context, run.err.find(item.message) != std::string::npos,
              "'" + item.to + "' says '" + run.err + "', expected '" + item.message + "'");
    }

    // a state without the deck's fields serves the map but not the deck run
    LockedFolder bare;
    Run run = run_tool(context, "deck " + bare.path.string());
    check(context, run.status == 1 && run.err.find("free_period_s is missing") != std::string::npos,
          "state without the deck's fields: '" + run.err + "'");
    DeckFolder folder;
    std::string dir = folder.path.string();
    std::string shorter = folder.write_response("short.txt", {}, 26);
    run = run_tool(context, "deck " + dir + " --compare " + shorter);
    check(context, run.status == 1 && run.err.find("26 cycles, but response.txt holds 27") != std::string::npos,
          "short response: '" + run.err + "'");
    std::ofstream(folder.path / "garbled.txt") << "0 30\n1 1S.2\n";
    run = run_tool(context, "deck " + dir + " --compare " + dir + "/garbled.txt");
    check(context, run.status == 1 && run.err.find("not a number") != std::string::npos,
          "garbled response: '" + run.err + "'");
    std::filesystem::remove(folder.path / "gamma_20.txt");
    run = run_tool(context, "deck " + dir);
    check(context, run.status == 1 && run.err.find("gamma_20.txt: cannot open") != std::string::npos,
          "without gamma_20.txt: '" + run.err + "'");
}

// The loop bench's run at tt, from the deck's own first edge
void command_deck_loop(Context& context)
{
    std::string dir = context.cases + "/locked";
    Run run = run_tool(context, "deck " + dir + " --compare " + dir + "/response.txt");
    check(context, run.status == 0, "deck exits " + std::to_string(run.status) + ": " + run.err);
    auto transistor = read_response(dir + "/response.txt");
    std::ostringstream first;
    first.setf(std::ios::fixed);
    first.precision(3);
    first << "\n0 " << transistor[0] * 1e12 << " ";
    check(context, run.out.find(first.str()) != std::string::npos, "first cycle is the deck's start error");
    double figure = printed_figure(run.out, "model_error_pct");
    check(context, figure >= 0 && figure <= 20, "model_error_pct = " + std::to_string(figure) + ", limit 20");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)(Context&)> cases = {
        {"free_running", free_running},
        {"crossing_time", crossing_time},
        {"pump_pulse", pump_pulse},
        {"dac_pole", dac_pole},
        {"gamma_points", gamma_points},
        {"pulse_kick", pulse_kick},
        {"divider_delay", divider_delay},
        {"pfd_charge", pfd_charge},
        {"early_flop", early_flop},
        {"injection_lock", injection_lock},
        {"reference_edges", reference_edges},
        {"drift_slopes", drift_slopes},
        {"bandwidth", bandwidth},
        {"edge_pairs", edge_pairs},
        {"response_compare", response_compare},
        {"response_file", response_file},
        {"slips", slips},
        {"files_read", files_read},
        {"files_garbled", files_garbled},
        {"command_errors", command_errors},
        {"command_compare", command_compare},
        {"command_step", command_step},
        {"locked_decay", locked_decay},
        {"locked_divergence", locked_divergence},
        {"command_locked", command_locked},
        {"command_locked_errors", command_locked_errors},
        {"command_locked_loop", command_locked_loop},
        {"gamma_cubic", gamma_cubic},
        {"deck_decay", deck_decay},
        {"deck_first_pulse", deck_first_pulse},
        {"deck_integral", deck_integral},
        {"command_deck", command_deck},
        {"command_deck_errors", command_deck_errors},
        {"command_deck_loop", command_deck_loop},
        {"measured_lock", measured_lock},
    };
    if (argc < 4 || !cases.count(argv[1])) {
        std::fprintf(stderr, "usage: model_test CASE CASES_FOLDER TOOL\n");
        return 2;
    }
    Context context{argv[1], argv[2], argv[3]};
    try {
        cases.at(argv[1])(context);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "FAIL %s: %s\n", argv[1], error.what());
        return 1;
    }
    return context.failures == 0 ? 0 : 1;
}
