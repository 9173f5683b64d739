// ---------------------------------------------------------------- peglock_model.cpp  loop model command line

#include "deck.hpp"
#include "locked.hpp"
#include "logic_bench.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "runs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

using namespace model;

const char* const usage_text =
    "usage: peglock-model run DIR --rate 2.0G|2.25G|2.5G --step phase|frequency [--size X] [--cycles N]\n"
    "       peglock-model blocks DIR\n"
    "       peglock-model step DIR --phase-step S --band B --code C --align A [--rate R] [--width W]\n"
    "                          [--shift K] [--drop K] [--cycles N] [--compare FILE]\n"
    "       peglock-model compare MODEL_FILE TRANSISTOR_FILE --phase-step S\n"
    "       peglock-model bench DIR\n"
    "       peglock-model locked DIR [--compare FILE]\n"
    "       peglock-model deck DIR [--compare FILE]\n"
    "       peglock-model trace DIR --rate 2.0G|2.25G|2.5G --time US [--every US] [--write ADDRESS=DATA]\n"
    "                           [--scale X]\n"
    "\n"
    "DIR holds ring_tune.txt, gamma_16.txt, gamma_18.txt, gamma_20.txt, blocks.txt and drift.txt\n"
    "as the block benches write them. A phase step is in s, positive when the reference is later;\n"
    "a frequency step is in Hz at the ring. Responses are `cycle error_ps` lines, the divider edge\n"
    "minus the reference edge; figures are `name = number` lines. For locked and deck, DIR holds\n"
    "the loop bench's gamma_20.txt, state.txt and response.txt, whose cycles set the length of the\n"
    "run. deck runs the loop model from the deck's first edge and prints model_error_pct; locked is\n"
    "the one-line pulse map, whose figure is pulse_map_error_pct.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- arguments

class Arguments {
public:
    Arguments(int argc, char** argv, const std::set<std::string>& valued)
    {
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                positional_.push_back(word);
            } else if (valued.count(word)) {
                if (i + 1 >= argc)
                    throw UsageError(word + " needs a value");
                if (values_.count(word))
                    throw UsageError(word + " is given twice");
                values_[word] = argv[++i];
            } else {
                throw UsageError("unknown option " + word);
            }
        }
    }

    const std::vector<std::string>& positional(std::size_t count) const
    {
        if (positional_.size() != count)
            throw UsageError("expected " + std::to_string(count) + " positional arguments, got " +
                             std::to_string(positional_.size()));
        return positional_;
    }

    bool has(const std::string& option) const { return values_.count(option) > 0; }

    std::string text(const std::string& option) const
    {
        auto found = values_.find(option);
        if (found == values_.end())
            throw UsageError(option + " is required");
        return found->second;
    }

    double number(const std::string& option) const
    {
        std::string value = text(option);
        errno = 0;
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw UsageError(option + ": '" + value + "' is not a number");
        return result;
    }

    int integer(const std::string& option, int low, int high) const
    {
        double value = number(option);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError(option + " must be a whole number from " + std::to_string(low) + " to " +
                             std::to_string(high));
        return static_cast<int>(value);
    }

    int integer(const std::string& option, int low, int high, int otherwise) const
    {
        return has(option) ? integer(option, low, high) : otherwise;
    }

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
};

int rate_code(const std::string& text)
{
    static const std::map<std::string, int> names = {
        {"2G", 0}, {"2.0G", 0}, {"2.00G", 0}, {"2.25G", 1}, {"2.5G", 2}, {"2.50G", 2}};
    auto found = names.find(text);
    if (found == names.end())
        throw UsageError("rate '" + text + "' is not 2.0G, 2.25G or 2.5G");
    return found->second;
}

void print_response(const std::vector<double>& error)
{
    std::printf("# cycle error_ps\n");
    for (std::size_t k = 0; k < error.size(); ++k)
        std::printf("%zu %.3f\n", k, error[k] * 1e12);
}

// ---------------------------------------------------------------- run

int command_run(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    int rate = rate_code(arguments.text("--rate"));
    std::string kind = arguments.text("--step");
    if (kind != "phase" && kind != "frequency")
        throw UsageError("--step must be phase or frequency");
    StepKind step = kind == "phase" ? StepKind::phase : StepKind::frequency;
    double size = arguments.has("--size") ? arguments.number("--size") : (step == StepKind::phase ? 30e-12 : 2e6);
    int cycles = arguments.integer("--cycles", 26, 100000, 64);

    int ratio = ratio_of_rate(rate);
    Parameters parameters = read_parameters(folder, {ratio}, false);
    auto loop = make_chip_loop(parameters);
    ColdStart start = cold_start(*loop, rate, 40e-6);
    if (!start.locked)
        throw Error("no lock flag within 40 us of reset at ratio " + std::to_string(ratio));

    Response response = step_from_lock(*loop, step, size, cycles);
    std::printf("# %s step of %g %s at ratio %d, from lock\n", kind.c_str(), size,
                step == StepKind::phase ? "s" : "Hz", ratio);
    print_response(response.error);
    std::printf("lock_time_us = %.3f\n", start.lock_time * 1e6);
    std::printf("band = %d\n", response.band);
    std::printf("code = %d\n", response.code);
    std::printf("align = %d\n", response.align);
    return 0;
}

// ---------------------------------------------------------------- blocks

int command_blocks(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    Parameters parameters = read_parameters(folder, {16, 18, 20}, true);

    bool failed = false;
    for (int rate = 0; rate < 3; ++rate) {
        int ratio = ratio_of_rate(rate);
        auto loop = make_chip_loop(parameters);
        ColdStart start = cold_start(*loop, rate, 40e-6);
        // A rate that never locks prints the run's length, a lower bound that fails the row,
        // so that a missing rate can't leave the others to pass it.
        if (!start.locked || !start.injection) {
            std::fprintf(stderr, "ratio %d: %s\n", ratio,
                         start.locked ? "lock flag rose with injection off" : "no lock flag within 40 us of reset");
            std::printf("lock_time_us = %.3f\n", 40.0);
        } else {
            std::printf("lock_time_us = %.3f\n", start.lock_time * 1e6);
        }
        if (start.pump_seen) {
            std::printf("bandwidth_mhz = %.3f\n", pump_bandwidth(parameters, start, ratio) * 1e-6);
        } else {
            std::fprintf(stderr, "ratio %d: the pump never ran with injection off\n", ratio);
            failed = true;
        }
    }

    int losses = 0;
    for (int rate = 0; rate < 3; ++rate) {
        for (bool rising : {true, false}) {
            DriftResult drift = drift_run(parameters, rate, rising, 100e-6);
            // A sweep that never locked counts as one loss.
            if (!drift.locked) {
                std::fprintf(stderr, "ratio %d: no lock before the %s drift sweep\n", ratio_of_rate(rate),
                             rising ? "rising" : "falling");
                ++losses;
            } else {
                std::fprintf(stderr, "ratio %d, %s sweep: %d slips, %d drops of the lock flag\n",
                             ratio_of_rate(rate), rising ? "rising" : "falling", drift.slips, drift.drops);
            }
            losses += drift.slips + drift.drops;
        }
    }
    std::printf("drift_losses = %d\n", losses);
    return failed ? 1 : 0;
}

// ---------------------------------------------------------------- step

int command_step(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    TransistorState state;
    state.setting.band = arguments.integer("--band", 0, 7);
    state.setting.code = arguments.integer("--code", 0, 127);
    state.setting.align = arguments.integer("--align", 0, 127);
    state.setting.rate = arguments.integer("--rate", 0, 3, 2);
    state.setting.width = arguments.integer("--width", 0, 3, 1);
    state.setting.shift = arguments.integer("--shift", 0, 7, 3);
    state.setting.drop = arguments.integer("--drop", 0, 7, 2);
    double phase_step = arguments.number("--phase-step");
    int cycles = arguments.integer("--cycles", 26, 100000, 32);

    Parameters parameters = read_parameters(folder, {ratio_of_rate(state.setting.rate)}, false);
    std::vector<double> transistor;
    if (arguments.has("--compare"))
        transistor = read_response(arguments.text("--compare"));

    Response response = step_from_state(parameters, state, phase_step, cycles);
    print_response(response.error);
    if (arguments.has("--compare"))
        std::printf("model_error_pct = %.2f\n", 100 * response_difference(response.error, transistor, phase_step));
    return 0;
}

int command_compare(const Arguments& arguments)
{
    const auto& files = arguments.positional(2);
    double phase_step = arguments.number("--phase-step");
    auto first = read_response(files[0]);
    auto second = read_response(files[1]);
    std::printf("model_error_pct = %.2f\n", 100 * response_difference(first, second, phase_step));
    return 0;
}

// ---------------------------------------------------------------- trace

int command_trace(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    int rate = rate_code(arguments.text("--rate"));
    double duration = arguments.number("--time") * 1e-6;
    double every = arguments.has("--every") ? arguments.number("--every") * 1e-6 : 0.25e-6;
    Parameters parameters = read_parameters(folder, {ratio_of_rate(rate)}, false);
    if (arguments.has("--scale"))
        parameters.tune = parameters.tune.scaled(arguments.number("--scale"));
    std::vector<RegisterWrite> writes;
    if (arguments.has("--write")) {
        std::string text = arguments.text("--write");
        auto equals = text.find('=');
        char* end = nullptr;
        unsigned long address = std::strtoul(text.substr(0, equals).c_str(), &end, 0);
        unsigned long data = equals == std::string::npos ? 0 : std::strtoul(text.substr(equals + 1).c_str(), &end, 0);
        if (equals == std::string::npos || *end != '\0' || address > 255)
            throw UsageError("--write takes ADDRESS=DATA");
        writes.push_back({static_cast<std::uint8_t>(address), static_cast<std::uint32_t>(data)});
    }
    auto loop = make_chip_loop(parameters);
    release_reset(*loop, rate, writes);
    double release = loop->time();

    std::printf("# time_us state band code align pump inj lock failure lost control_ua frequency_mhz error_ps\n");
    while (loop->time() < release + duration) {
        loop->run_until(loop->time() + every);
        Status status = read_status(*loop);
        const auto& records = loop->references();
        double error = 0;
        // the edge before the last, whose divider edge has surely come
        if (records.size() > 1 && !loop->divider_edges().empty()) {
            try {
                error = edge_errors({records[records.size() - 2].time}, loop->divider_edges(),
                                    loop->reference_period())[0];
            } catch (const Error&) {
                error = std::nan("");
            }
        }
        const LogicOutputs& out = loop->outputs();
        std::printf("%8.3f %d %d %3d %3d %d %d %d %d %d %8.2f %9.3f %8.1f\n", (loop->time() - release) * 1e6,
                    status.state, out.band, out.code, out.align, out.pump_en, out.inj_en, out.lock, status.failure,
                    status.reference_lost, loop->ring().control_current() * 1e6, loop->ring().frequency() * 1e-6,
                    error * 1e12);
    }
    return 0;
}

int command_bench(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    Parameters parameters = read_parameters(folder, {16, 18, 20}, false);
    return run_logic_bench(parameters);
}


// ---------------------------------------------------------------- transistor response of --compare
// Empty without --compare; otherwise exactly as many cycles as the run's response.txt
std::vector<double> compared_response(const Arguments& arguments, std::size_t cycles)
{
    if (!arguments.has("--compare"))
        return {};
    std::vector<double> transistor = read_response(arguments.text("--compare"));
    if (transistor.size() != cycles)
        throw Error(arguments.text("--compare") + ": " + std::to_string(transistor.size()) +
                    " cycles, but response.txt holds " + std::to_string(cycles));
    return transistor;
}

// ---------------------------------------------------------------- locked
// The code is held at its value. The tracking step toggles it by one code at most within the
// run, and the DAC path's pole of several reference cycles spreads that over the whole run.
int command_locked(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    LockedState state = read_locked_state(folder + "/state.txt");
    PhaseResponse response = read_phase_response(folder + "/gamma_" + std::to_string(state.ratio) + ".txt");
    std::size_t cycles = read_response(folder + "/response.txt").size();
    std::vector<double> transistor = compared_response(arguments, cycles);

    auto error = locked_response(response, state, static_cast<int>(cycles));
    std::printf("# locked at theta %.6f rad, correction %.3f ps, step %.3f ps, ratio %d, code %d held\n",
                state.lock_theta, state.correction * 1e12, state.step * 1e12, state.ratio, state.code);
    print_response(error);
    if (arguments.has("--compare"))
        std::printf("pulse_map_error_pct = %.2f\n", 100 * response_difference(error, transistor, state.step));
    return 0;
}

// ---------------------------------------------------------------- deck
int command_deck(const Arguments& arguments)
{
    std::string folder = arguments.positional(1)[0];
    DeckState state = read_deck_state(folder + "/state.txt");
    const LockedState& locked = state.locked;
    PhaseResponse probe = read_phase_response(folder + "/gamma_" + std::to_string(locked.ratio) + ".txt");
    std::size_t cycles = read_response(folder + "/response.txt").size();
    std::vector<double> transistor = compared_response(arguments, cycles);

    DeckResponse response = deck_response(probe, state, static_cast<int>(cycles));
    std::printf("# from the deck's first edge: error %.3f ps, pulse at theta %.6f rad with gamma %.6f rad\n",
                state.start_error * 1e12, state.first_theta, state.first_gamma);
    std::printf("# ring %.4f ps, ratio %d, band %d, code %d, DAC pole %.2f ns, probe response moved %+.6f rad\n",
                state.free_period * 1e12, locked.ratio, locked.band, locked.code, state.dac_pole * 1e9,
                response.gamma_offset);
    std::printf("# cycle error_ps code theta_rad gamma_rad\n");
    for (std::size_t k = 0; k < response.error.size(); ++k) {
        std::printf("%zu %.3f %d", k, response.error[k] * 1e12, response.code[k]);
        if (k < response.theta.size())
            std::printf(" %.6f %.6f", response.theta[k], response.gamma[k]);
        std::printf("\n");
    }
    if (arguments.has("--compare"))
        std::printf("model_error_pct = %.2f\n", 100 * largest_difference(response.error, transistor, locked.step));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw UsageError("no command given");
        std::string command = argv[1];
        if (command == "run")
            return command_run(Arguments(argc, argv, {"--rate", "--step", "--size", "--cycles"}));
        if (command == "blocks")
            return command_blocks(Arguments(argc, argv, {}));
        if (command == "step")
            return command_step(Arguments(argc, argv, {"--phase-step", "--band", "--code", "--align", "--rate",
                                                       "--width", "--shift", "--drop", "--cycles", "--compare"}));
        if (command == "compare")
            return command_compare(Arguments(argc, argv, {"--phase-step"}));
        if (command == "trace")
            return command_trace(Arguments(argc, argv, {"--rate", "--time", "--every", "--write", "--scale"}));
        if (command == "locked")
            return command_locked(Arguments(argc, argv, {"--compare"}));
        if (command == "deck")
            return command_deck(Arguments(argc, argv, {"--compare"}));
        if (command == "bench")
            return command_bench(Arguments(argc, argv, {}));
        if (command == "-h" || command == "--help") {
            std::fputs(usage_text, stdout);
            return 0;
        }
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "peglock-model: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "peglock-model: %s\n", error.what());
        return 1;
    }
}
