// ---------------------------------------------------------------- edge_jitter_test.cpp  known-answer tests of the edge grid

#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace harness;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double reference_period = 8 * ns;
constexpr int ratio = 20;
constexpr double ring_period = reference_period / ratio;
constexpr int cycles = 4;
constexpr double first_edge = 1 * ns;
constexpr double grid_start = first_edge + 2 * ps;
constexpr double window_end = first_edge + 5 * reference_period;
constexpr double stop = window_end + 2 * ns;
constexpr double ramp = 30 * ps;
constexpr int slots = static_cast<int>((stop - first_edge - ring_period) / ring_period);

using ErrorOf = std::function<double(int phase, int slot)>;
using Slot = std::pair<int, int>;

const ErrorOf clean = [](int, int) { return 0.0; };

void expect_failure(Context& context, const Run& run, const std::string& message)
{
    check(context, run.status != 0, "exit status 0 on a bad input");
    check(context, run.out.empty(), "stdout is not empty: " + run.out);
    check(context, run.err.find(message) != std::string::npos, "stderr lacks '" + message + "': " + run.err);
}

// ---------------------------------------------------------------- writing inputs

// Phase k rises at grid_start + (slot + k/8) ring periods plus its error, 0 to 1.2 V
// with linear ramps, so a 0.6 V crossing falls exactly on the edge time. The grid
// starts 2 ps after the reference, so no clean edge falls on either end of the window.
std::vector<double> phase_edges(int phase, const ErrorOf& error, const std::set<Slot>& missing, double until)
{
    std::vector<double> edges;
    for (int slot = 0; slot < slots; ++slot) {
        double time = grid_start + (slot + phase / 8.0) * ring_period + error(phase, slot);
        if (!missing.count({phase, slot}) && time < until)
            edges.push_back(time);
    }
    return edges;
}

std::vector<std::pair<double, double>> square(const std::vector<double>& rising)
{
    std::vector<std::pair<double, double>> points{{0.0, 0.0}};
    for (double edge : rising) {
        double fall = std::min(edge + 0.4 * ring_period, stop - ramp);
        points.push_back({edge - 0.5 * ramp, 0.0});
        points.push_back({edge + 0.5 * ramp, 1.2});
        points.push_back({fall - 0.5 * ramp, 1.2});
        points.push_back({fall + 0.5 * ramp, 0.0});
    }
    points.push_back({stop, 0.0});
    return points;
}

// Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames, the reference first
// as in the loop bench's file
void write_case(const std::string& path, const ErrorOf& error, const std::set<Slot>& missing = {},
                std::map<int, double> stopped = {})
{
    std::vector<std::string> names{"v(xtop.ref)"};
    std::vector<std::vector<std::pair<double, double>>> waves;
    std::vector<double> reference;
    for (double t = first_edge; t < stop; t += reference_period)
        reference.push_back(t);
    waves.push_back(square(reference));
    for (int k = 0; k < 8; ++k) {
        names.push_back("v(ph" + std::to_string(k) + ")");
        double until = stopped.count(k) ? stopped[k] : stop;
        waves.push_back(square(phase_edges(k, error, missing, until)));
    }

    std::vector<double> time;
    for (const auto& wave : waves)
        for (const auto& point : wave)
            time.push_back(point.first);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " %-17s", "time");
    for (const auto& name : names)
        std::fprintf(file, " %-17s", name.c_str());
    std::fprintf(file, "\n");
    for (double t : time) {
        std::fprintf(file, "% .12e ", t);
        for (const auto& wave : waves)
            std::fprintf(file, "% .12e ", harness::wave_at(wave, t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

std::string phase_list(const std::vector<int>& order = {0, 1, 2, 3, 4, 5, 6, 7})
{
    std::string list;
    for (int k : order)
        list += (list.empty() ? "" : ",") + std::string("v(ph") + std::to_string(k) + ")";
    return list;
}

std::vector<std::string> arguments_for(const std::string& file, const std::string& phases = phase_list())
{
    char end[32];
    std::snprintf(end, sizeof end, "%.6e", window_end);
    return {"edgejitter", file,   "--phases", phases, "--threshold", "0.6",         "--period",
            "8e-9",       "--n",  "20",       "--cycles", std::to_string(cycles), "--end", end};
}

void replace_option(std::vector<std::string>& arguments, const std::string& option, const std::string& value)
{
    auto found = std::find(arguments.begin(), arguments.end(), option);
    if (found != arguments.end())
        *(found + 1) = value;
}

// ---------------------------------------------------------------- checking figures

struct Expected {
    double peak_to_peak;
    std::vector<double> phases;
    int missing = 0;
};

void check_figures(Context& context, const Run& run, const Expected& expected)
{
    check_near(context, figure(context, run, "edge_jitter_pp_ps"), expected.peak_to_peak, 0.01, "edge_jitter_pp_ps");
    for (int k = 0; k < 8; ++k) {
        std::string name = "ph" + std::to_string(k) + "_edge_pp_ps";
        check_near(context, figure(context, run, name), expected.phases[static_cast<std::size_t>(k)], 0.01, name);
    }
    check_near(context, figure(context, run, "edge_missing"), expected.missing, 0, "edge_missing");
}

// A case of displaced edges, each given as phase, slot and error in ps
using Displaced = std::map<Slot, double>;

ErrorOf displaced(const Displaced& edges)
{
    return [edges](int phase, int slot) {
        auto found = edges.find({phase, slot});
        return found == edges.end() ? 0.0 : found->second * ps;
    };
}

void check_displaced(Context& context, const Displaced& edges, double peak_to_peak, int worst_phase, double worst)
{
    std::string file = context.name + ".txt";
    write_case(file, displaced(edges));
    Run run = run_tool(context, arguments_for(file));
    Expected expected{peak_to_peak, std::vector<double>(8, 0.0)};
    for (const auto& [slot, error] : edges)
        expected.phases[static_cast<std::size_t>(slot.first)] = std::fabs(error);
    check_figures(context, run, expected);
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), worst_phase, 0, "edge_jitter_worst_phase");
    check_near(context, figure(context, run, "edge_worst_error_ps"), worst, 0.01, "edge_worst_error_ps");
}

// ---------------------------------------------------------------- cases

void clean_grid(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {0.0, std::vector<double>(8, 0.0)});
    check_near(context, figure(context, run, "edge_worst_error_ps"), 0.0, 0.01, "edge_worst_error_ps");
    check_near(context, figure(context, run, "edge_count"), 8 * cycles * ratio, 0, "edge_count");
}

// The grid's offset may sit anywhere in the ring period
void clean_offset(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, [](int, int) { return 173 * ps; });
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {0.0, std::vector<double>(8, 0.0)});
}

// The ramp of 10 ps over each reference cycle straddles the window's own start, so a
// grid fitted without regard to the wrap of the ring period shows
void sawtooth(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, [](int, int slot) { return 10 * ps * ((slot % ratio) / (ratio - 1.0) - 0.5); });
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {10.0, std::vector<double>(8, 10.0)});
}

// The same ramp half a ring period from the window's start, where the errors wrap
void sawtooth_half_period(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, [](int, int slot) { return 198 * ps + 10 * ps * ((slot % ratio) / (ratio - 1.0) - 0.5); });
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {10.0, std::vector<double>(8, 10.0)});
}

void sawtooth_unequal(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, [](int phase, int slot) {
        double amplitude = phase == 6 ? 14 * ps : 6 * ps;
        return amplitude * ((slot % ratio) / (ratio - 1.0) - 0.5);
    });
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {14.0, {6, 6, 6, 6, 6, 6, 14, 6}});
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), 6, 0, "edge_jitter_worst_phase");
}

void single_late(Context& context)
{
    check_displaced(context, {{{3, 40}, 9.0}}, 9.0, 3, 9.0);
}

void single_early(Context& context)
{
    check_displaced(context, {{{6, 52}, -9.0}}, 9.0, 6, -9.0);
}

void larger_late_first(Context& context)
{
    check_displaced(context, {{{1, 30}, 15.0}, {{6, 61}, -6.0}}, 21.0, 1, 15.0);
}

void larger_late_last(Context& context)
{
    check_displaced(context, {{{1, 30}, -6.0}, {{6, 61}, 15.0}}, 21.0, 6, 15.0);
}

void larger_early_first(Context& context)
{
    check_displaced(context, {{{2, 70}, -15.0}, {{5, 35}, 6.0}}, 21.0, 2, -15.0);
}

void larger_early_last(Context& context)
{
    check_displaced(context, {{{2, 70}, 6.0}, {{5, 35}, -15.0}}, 21.0, 5, -15.0);
}

// One edge gone, with a displaced edge on another phase that must not take the worst phase
void missing_edge(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, displaced({{{1, 50}, 20.0}}), {{4, 45}});
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {400.0, {0, 20, 0, 0, 400, 0, 0, 0}, 1});
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), 4, 0, "edge_jitter_worst_phase");
    check_near(context, figure(context, run, "edge_count"), 8 * cycles * ratio - 1, 0, "edge_count");
}

// ph4 loses the edge after each pulse
void missing_each_cycle(Context& context)
{
    std::string file = context.name + ".txt";
    std::set<Slot> missing;
    for (int slot = 1; slot < slots; slot += ratio)
        missing.insert({4, slot});
    write_case(file, clean, missing);
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {400.0, {0, 0, 0, 0, 400, 0, 0, 0}, cycles});
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), 4, 0, "edge_jitter_worst_phase");
}

void missing_more_first(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean, {{2, 30}, {2, 44}, {2, 58}, {5, 66}});
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {400.0, {0, 0, 400, 0, 0, 400, 0, 0}, 4});
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), 2, 0, "edge_jitter_worst_phase");
}

void missing_more_last(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean, {{2, 30}, {5, 44}, {5, 58}, {5, 66}});
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {400.0, {0, 0, 400, 0, 0, 400, 0, 0}, 4});
    check_near(context, figure(context, run, "edge_jitter_worst_phase"), 5, 0, "edge_jitter_worst_phase");
}

// ph2 and ph3 given in each other's place sit an eighth of a ring period off either way
void swapped_phases(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    Run run = run_tool(context, arguments_for(file, phase_list({0, 1, 3, 2, 4, 5, 6, 7})));
    check_figures(context, run, {100.0, std::vector<double>(8, 0.0)});
    double worst = figure(context, run, "edge_jitter_worst_phase");
    check(context, worst == 2 || worst == 3, "edge_jitter_worst_phase = " + std::to_string(worst) + ", expected 2 or 3");
    check_near(context, std::fabs(figure(context, run, "edge_worst_error_ps")), 50.0, 0.01, "|edge_worst_error_ps|");
}

// An edge pushed past the window's end is neither measured nor missing, while its
// neighbour, late but still inside, is measured
void window_end_edge(Context& context)
{
    std::string file = context.name + ".txt";
    int last = static_cast<int>(std::round((window_end - first_edge) / ring_period)) - 1;
    write_case(file, displaced({{{7, last}, 60.0}, {{6, last}, 5.0}}));
    Run run = run_tool(context, arguments_for(file));
    check_figures(context, run, {5.0, {0, 0, 0, 0, 0, 0, 5, 0}});
    check_near(context, figure(context, run, "edge_count"), 8 * cycles * ratio - 1, 0, "edge_count");
}

// ---------------------------------------------------------------- failures

void fail_missing_file(Context& context)
{
    expect_failure(context, run_tool(context, arguments_for(context.name + ".absent")), ".absent");
}

void fail_missing_column(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto list = phase_list();
    list.replace(list.find("v(ph5)"), 6, "v(ph9)");
    expect_failure(context, run_tool(context, arguments_for(file, list)), "no column 'v(ph9)'");
}

void fail_garbled(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    std::string text = slurp(file);
    std::size_t line = text.find('\n', text.size() / 2) + 1;
    text.replace(line + 3, 1, "x");
    std::FILE* out = std::fopen(file.c_str(), "w");
    std::fputs(text.c_str(), out);
    std::fclose(out);
    expect_failure(context, run_tool(context, arguments_for(file)), "is not a number");
}

void fail_short_row(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    std::string text = slurp(file);
    std::size_t line = text.find('\n', text.size() / 3) + 1;
    std::size_t next = text.find('\n', line);
    text.erase(text.rfind(' ', next - 2), next - text.rfind(' ', next - 2));
    std::FILE* out = std::fopen(file.c_str(), "w");
    std::fputs(text.c_str(), out);
    std::fclose(out);
    expect_failure(context, run_tool(context, arguments_for(file)), "fields, expected 10");
}

void fail_too_few_edges(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean, {}, {{6, 20 * ns}});
    expect_failure(context, run_tool(context, arguments_for(file)), "v(ph6): ");
}

void fail_window_late(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    replace_option(arguments, "--end", "60e-9");
    expect_failure(context, run_tool(context, arguments), "is not inside");
}

void fail_window_early(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    replace_option(arguments, "--cycles", "8");
    expect_failure(context, run_tool(context, arguments), "is not inside");
}

void fail_seven_phases(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    expect_failure(context, run_tool(context, arguments_for(file, phase_list({0, 1, 2, 3, 4, 5, 6}))),
                   "needs 8 columns");
}

void fail_repeated_phase(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    expect_failure(context, run_tool(context, arguments_for(file, phase_list({0, 1, 2, 3, 4, 5, 6, 6}))),
                   "v(ph6) twice");
}

void fail_bad_cycles(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    replace_option(arguments, "--cycles", "0");
    expect_failure(context, run_tool(context, arguments), "--cycles '0' is not a positive whole number");
}

void fail_bad_period(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    replace_option(arguments, "--period", "8ns");
    expect_failure(context, run_tool(context, arguments), "--period '8ns' is not a number");
}

void fail_missing_option(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    arguments.resize(arguments.size() - 2);
    expect_failure(context, run_tool(context, arguments), "--end is required");
}

void fail_unknown_option(Context& context)
{
    std::string file = context.name + ".txt";
    write_case(file, clean);
    auto arguments = arguments_for(file);
    arguments.push_back("--fref");
    arguments.push_back("125e6");
    expect_failure(context, run_tool(context, arguments), "unknown option --fref");
}

}  // namespace

// ---------------------------------------------------------------- main

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)(Context&)> cases = {
        {"clean_grid", clean_grid},
        {"clean_offset", clean_offset},
        {"sawtooth", sawtooth},
        {"sawtooth_half_period", sawtooth_half_period},
        {"sawtooth_unequal", sawtooth_unequal},
        {"single_late", single_late},
        {"single_early", single_early},
        {"larger_late_first", larger_late_first},
        {"larger_late_last", larger_late_last},
        {"larger_early_first", larger_early_first},
        {"larger_early_last", larger_early_last},
        {"missing_edge", missing_edge},
        {"missing_each_cycle", missing_each_cycle},
        {"missing_more_first", missing_more_first},
        {"missing_more_last", missing_more_last},
        {"swapped_phases", swapped_phases},
        {"window_end_edge", window_end_edge},
        {"fail_missing_file", fail_missing_file},
        {"fail_missing_column", fail_missing_column},
        {"fail_garbled", fail_garbled},
        {"fail_short_row", fail_short_row},
        {"fail_too_few_edges", fail_too_few_edges},
        {"fail_window_late", fail_window_late},
        {"fail_window_early", fail_window_early},
        {"fail_seven_phases", fail_seven_phases},
        {"fail_repeated_phase", fail_repeated_phase},
        {"fail_bad_cycles", fail_bad_cycles},
        {"fail_bad_period", fail_bad_period},
        {"fail_missing_option", fail_missing_option},
        {"fail_unknown_option", fail_unknown_option},
    };
    if (argc != 3 || !cases.count(argv[1])) {
        std::fprintf(stderr, "usage: edge_jitter_test CASE TOOL\n");
        return 2;
    }
    Context context{argv[1], argv[2]};
    cases.at(context.name)(context);
    if (context.failures == 0)
        std::printf("PASS %s\n", context.name.c_str());
    return context.failures == 0 ? 0 : 1;
}
