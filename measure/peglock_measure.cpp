// ---------------------------------------------------------------- peglock_measure.cpp  measurement command line

#include "cycle_count.hpp"
#include "edge_jitter.hpp"
#include "edges.hpp"
#include "gamma.hpp"
#include "lock_error.hpp"
#include "spur.hpp"
#include "step_response.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const char* const usage_text =
    "usage: peglock-measure edges FILE COLUMN --threshold V [--falling]\n"
    "       peglock-measure lockerror FILE --ref COLUMN --div COLUMN --threshold V --period S --cycles N\n"
    "                                 [--at T [--name NAME]]\n"
    "       peglock-measure spur FILE --signal COLUMN [--minus COLUMN] --fref HZ --n N --cycles N [--end T]\n"
    "       peglock-measure gamma FILE --ring COLUMN --gate COLUMN --gate-threshold V --fref HZ\n"
    "                             [--settle N] [--fit N] [--tolerance S] [--out FILE [--header TEXT]]\n"
    "       peglock-measure count FILE --ref COLUMN --clock COLUMN --threshold V --n N\n"
    "       peglock-measure step FILE --ref COLUMN --div COLUMN --threshold V --period S --step S --after N\n"
    "                            --cycles N [--out FILE]\n"
    "       peglock-measure edgejitter FILE --phases COLUMN,...,COLUMN --threshold V --period S --n N\n"
    "                                  --cycles N --end T\n"
    "\n"
    "FILE is ngspice output of `wrdata` with wr_singlescale and wr_vecnames set.\n"
    "Results are printed as `name = number` lines: edge times in s, edge errors in ps\n"
    "and spur levels in dBc. gamma writes `theta_rad gamma_rad` lines, sorted by theta, to --out,\n"
    "and step writes `cycle error_ps` lines, one for each reference edge from the step on.\n"
    "edgejitter takes the eight phases in order, ph0 first, and prints errors as measured minus\n"
    "ideal edge time, so a late edge is positive.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- arguments

class Arguments {
public:
    Arguments(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags)
    {
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                positional_.push_back(word);
            } else if (flags.count(word)) {
                flags_.insert(word);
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

    bool has(const std::string& option) const { return values_.count(option) || flags_.count(option); }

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
        char* stop = nullptr;
        double result = std::strtod(value.c_str(), &stop);
        if (stop == value.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(result))
            throw UsageError(option + " '" + value + "' is not a number");
        return result;
    }

    int count(const std::string& option) const
    {
        std::string value = text(option);
        errno = 0;
        char* stop = nullptr;
        long result = std::strtol(value.c_str(), &stop, 10);
        if (stop == value.c_str() || *stop != '\0' || errno == ERANGE || result < 1 || result > 1000000)
            throw UsageError(option + " '" + value + "' is not a positive whole number");
        return static_cast<int>(result);
    }

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

void print(const std::string& name, double value, const char* format)
{
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

// ---------------------------------------------------------------- edges

int run_edges(const Arguments& arguments)
{
    const auto& files = arguments.positional(2);
    double threshold = arguments.number("--threshold");
    auto slope = arguments.has("--falling") ? measure::Slope::falling : measure::Slope::rising;

    measure::Table table = measure::read_wrdata(files[0]);
    auto times = measure::require_crossings(table.waveform(files[1]), threshold, slope, 1);
    for (double time : times)
        print("edge_s", time, "%.9e");
    return 0;
}

// ---------------------------------------------------------------- lock error

int run_lock_error(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    std::string reference = arguments.text("--ref");
    std::string divider = arguments.text("--div");
    double threshold = arguments.number("--threshold");
    double period = arguments.number("--period");
    int cycles = arguments.count("--cycles");
    if (arguments.has("--name") && !arguments.has("--at"))
        throw UsageError("--name is given without --at");
    std::string name = arguments.has("--name") ? arguments.text("--name") : "lock_error_at_ps";

    measure::Table table = measure::read_wrdata(files[0]);
    auto reference_edges = measure::crossings(table.waveform(reference), threshold, measure::Slope::rising);
    auto divider_edges = measure::require_crossings(table.waveform(divider), threshold, measure::Slope::rising, 1);

    // Everything is measured before anything is printed
    auto result = measure::lock_error(reference_edges, divider_edges, period, static_cast<std::size_t>(cycles));
    double at_error = 0.0;
    if (arguments.has("--at"))
        at_error = measure::pair_near(arguments.number("--at"), reference_edges, divider_edges, period).error();

    print("lock_error_pp_ps", result.peak_to_peak * 1e12, "%.4f");
    print("lock_error_mean_ps", result.mean * 1e12, "%.4f");
    if (arguments.has("--at"))
        print(name, at_error * 1e12, "%.4f");
    return 0;
}

// ---------------------------------------------------------------- spur

int run_spur(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    std::string signal = arguments.text("--signal");
    measure::SpurSettings settings;
    settings.reference_frequency = arguments.number("--fref");
    settings.ratio = arguments.count("--n");
    settings.cycles = arguments.count("--cycles");

    measure::Table table = measure::read_wrdata(files[0]);
    measure::Waveform positive = table.waveform(signal);
    measure::Waveform negative;
    if (arguments.has("--minus"))
        negative = table.waveform(arguments.text("--minus"));
    double end = arguments.has("--end") ? arguments.number("--end") : table.time().back();

    auto result = measure::reference_spur(positive, arguments.has("--minus") ? &negative : nullptr, settings, end);
    print("spur_dbc", result.worst_dbc, "%.4f");
    print("spur_lower_dbc", result.lower_dbc, "%.4f");
    print("spur_upper_dbc", result.upper_dbc, "%.4f");
    return 0;
}

// ---------------------------------------------------------------- gamma

int run_gamma(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    std::string ring = arguments.text("--ring");
    std::string gate = arguments.text("--gate");
    double threshold = arguments.number("--gate-threshold");
    double reference_frequency = arguments.number("--fref");
    measure::GammaSettings settings;
    if (arguments.has("--settle"))
        settings.settle_cycles = static_cast<std::size_t>(arguments.count("--settle"));
    if (arguments.has("--fit"))
        settings.fit_cycles = static_cast<std::size_t>(arguments.count("--fit"));
    if (arguments.has("--tolerance"))
        settings.tolerance = arguments.number("--tolerance");
    if (arguments.has("--header") && !arguments.has("--out"))
        throw UsageError("--header is given without --out");

    measure::Table table = measure::read_wrdata(files[0]);
    auto crossings = measure::crossings(table.waveform(ring), 0.0, measure::Slope::rising);
    measure::Waveform gate_wave = table.waveform(gate);
    auto falling = measure::crossings(gate_wave, threshold, measure::Slope::falling);
    auto rising = measure::crossings(gate_wave, threshold, measure::Slope::rising);
    auto result = measure::phase_response(crossings, falling, rising, settings);
    double range = measure::lock_range(result, reference_frequency);

    if (arguments.has("--out")) {
        std::string path = arguments.text("--out");
        std::ofstream out(path);
        if (arguments.has("--header"))
            out << "# " << arguments.text("--header") << "\n";
        char line[64];
        for (const auto& pulse : result.pulses) {
            std::snprintf(line, sizeof line, "%.6f %.6f\n", pulse.theta, pulse.gamma);
            out << line;
        }
        if (!out.flush())
            throw measure::Error(path + ": cannot write");
    }

    print("gamma_pulses", static_cast<double>(result.pulses.size()), "%.0f");
    print("gamma_min_rad", result.gamma_min, "%.4f");
    print("gamma_max_rad", result.gamma_max, "%.4f");
    print("lock_range_mhz", range * 1e-6, "%.3f");
    print("ring_ghz", 1e-9 / result.period, "%.4f");
    print("recovery_cycles", static_cast<double>(result.recovery), "%.0f");
    return 0;
}

// ---------------------------------------------------------------- clock edges a reference cycle

int run_count(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    double threshold = arguments.number("--threshold");
    int ratio = arguments.count("--n");

    measure::Table table = measure::read_wrdata(files[0]);
    auto reference_edges = measure::crossings(table.waveform(arguments.text("--ref")), threshold, measure::Slope::rising);
    auto clock_edges = measure::crossings(table.waveform(arguments.text("--clock")), threshold, measure::Slope::rising);
    auto result = measure::count_cycles(reference_edges, clock_edges, static_cast<std::size_t>(ratio));

    auto [lowest, highest] = std::minmax_element(result.counts.begin(), result.counts.end());
    print("count_errors", static_cast<double>(result.errors), "%.0f");
    print("count_cycles", static_cast<double>(result.counts.size()), "%.0f");
    print("count_min", static_cast<double>(*lowest), "%.0f");
    print("count_max", static_cast<double>(*highest), "%.0f");
    return 0;
}

// ---------------------------------------------------------------- phase step

int run_step(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    double threshold = arguments.number("--threshold");
    double period = arguments.number("--period");
    double step = arguments.number("--step");
    int after = arguments.count("--after");
    int cycles = arguments.count("--cycles");

    measure::Table table = measure::read_wrdata(files[0]);
    auto reference_edges = measure::crossings(table.waveform(arguments.text("--ref")), threshold, measure::Slope::rising);
    auto divider_edges =
        measure::require_crossings(table.waveform(arguments.text("--div")), threshold, measure::Slope::rising, 1);
    auto result = measure::step_response(reference_edges, divider_edges, period, step, static_cast<std::size_t>(after),
                                         static_cast<std::size_t>(cycles));

    if (arguments.has("--out")) {
        std::string path = arguments.text("--out");
        std::ofstream out(path);
        out << "# cycle error_ps\n";
        char line[64];
        for (std::size_t k = 0; k < result.errors.size(); ++k) {
            std::snprintf(line, sizeof line, "%zu %.4f\n", k, result.errors[k] * 1e12);
            out << line;
        }
        if (!out.flush())
            throw measure::Error(path + ": cannot write");
    }

    print("step_residual_pct", result.residual_share * 100.0, "%.2f");
    print("initial_error_ps", result.initial * 1e12, "%.4f");
    print("settled_error_ps", result.settled * 1e12, "%.4f");
    print("step_start_ps", (result.initial - result.settled) * 1e12, "%.4f");
    return 0;
}

// ---------------------------------------------------------------- every edge against the grid

std::vector<std::string> split_names(const std::string& list)
{
    std::vector<std::string> names;
    std::size_t from = 0;
    while (true) {
        std::size_t comma = list.find(',', from);
        std::string name = list.substr(from, comma == std::string::npos ? std::string::npos : comma - from);
        if (name.empty())
            throw UsageError("--phases '" + list + "' holds an empty column name");
        if (std::find(names.begin(), names.end(), name) != names.end())
            throw UsageError("--phases names " + name + " twice");
        names.push_back(name);
        if (comma == std::string::npos)
            return names;
        from = comma + 1;
    }
}

int run_edge_jitter(const Arguments& arguments)
{
    const auto& files = arguments.positional(1);
    auto names = split_names(arguments.text("--phases"));
    if (names.size() != 8)
        throw UsageError("--phases needs 8 columns, ph0 to ph7, got " + std::to_string(names.size()));
    measure::EdgeGridSettings settings;
    settings.threshold = arguments.number("--threshold");
    settings.reference_period = arguments.number("--period");
    settings.ratio = arguments.count("--n");
    settings.cycles = arguments.count("--cycles");
    settings.end = arguments.number("--end");
    if (!(settings.reference_period > 0.0))
        throw UsageError("--period must be positive");
    if (settings.ratio < 2)
        throw UsageError("--n must be at least 2");

    measure::Table table = measure::read_wrdata(files[0]);
    std::vector<measure::Waveform> phases;
    for (const auto& name : names)
        phases.push_back(table.waveform(name));
    auto result = measure::edge_jitter(phases, settings);

    print("edge_jitter_pp_ps", result.peak_to_peak * 1e12, "%.4f");
    print("edge_jitter_worst_phase", static_cast<double>(result.worst_phase), "%.0f");
    print("edge_worst_error_ps", result.worst * 1e12, "%.4f");
    for (std::size_t k = 0; k < result.phases.size(); ++k)
        print("ph" + std::to_string(k) + "_edge_pp_ps", result.phases[k].peak_to_peak * 1e12, "%.4f");
    print("edge_count", static_cast<double>(result.edges), "%.0f");
    print("edge_missing", static_cast<double>(result.missing), "%.0f");
    return 0;
}

}  // namespace

// ---------------------------------------------------------------- main

int main(int argc, char** argv)
{
    std::string command = argc > 1 ? argv[1] : "";
    try {
        if (command == "edges")
            return run_edges(Arguments(argc, argv, {"--threshold"}, {"--falling"}));
        if (command == "lockerror")
            return run_lock_error(Arguments(
                argc, argv, {"--ref", "--div", "--threshold", "--period", "--cycles", "--at", "--name"}, {}));
        if (command == "spur")
            return run_spur(
                Arguments(argc, argv, {"--signal", "--minus", "--fref", "--n", "--cycles", "--end"}, {}));
        if (command == "gamma")
            return run_gamma(Arguments(argc, argv,
                                       {"--ring", "--gate", "--gate-threshold", "--fref", "--settle", "--fit",
                                        "--tolerance", "--out", "--header"},
                                       {}));
        if (command == "count")
            return run_count(Arguments(argc, argv, {"--ref", "--clock", "--threshold", "--n"}, {}));
        if (command == "step")
            return run_step(Arguments(
                argc, argv, {"--ref", "--div", "--threshold", "--period", "--step", "--after", "--cycles", "--out"},
                {}));
        if (command == "edgejitter")
            return run_edge_jitter(Arguments(
                argc, argv, {"--phases", "--threshold", "--period", "--n", "--cycles", "--end"}, {}));
        if (command == "-h" || command == "--help" || command == "help") {
            std::fputs(usage_text, stdout);
            return 0;
        }
        throw UsageError(command.empty() ? "no subcommand given" : "unknown subcommand '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "peglock-measure: %s\n\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "peglock-measure %s: error: %s\n", command.c_str(), error.what());
        return 1;
    }
}
