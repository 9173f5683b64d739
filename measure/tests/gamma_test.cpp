// ---------------------------------------------------------------- gamma_test.cpp  known-answer tests of the phase response

#include "gamma.hpp"
#include "harness.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace harness;

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double period = 400 * ps;
constexpr double pulse_width = 150 * ps;
constexpr int spacing = 12;             // ring periods between pulses
constexpr double fref = 125e6;

// ---------------------------------------------------------------- synthetic ring

// One pulse: its phase after the last free-running crossing, the jump it gives, and an
// extra error on the first crossings after it that dies out over `transient` periods
struct Kick {
    double theta;
    double gamma;
    int transient = 0;
};

struct Ring {
    std::vector<double> crossings;
    std::vector<double> falling;
    std::vector<double> rising;
};

Ring make_ring(const std::vector<Kick>& kicks)
{
    Ring ring;
    double shift = 0.0;
    double start = 1e-9;
    int index = 0;
    for (const auto& kick : kicks) {
        for (int k = 0; k < spacing; ++k)
            ring.crossings.push_back(start + (index++) * period + shift);
        double centre = ring.crossings.back() + kick.theta / (2 * pi) * period;
        ring.falling.push_back(centre - 0.5 * pulse_width);
        ring.rising.push_back(centre + 0.5 * pulse_width);

        // Advanced means earlier crossings
        shift -= kick.gamma / (2 * pi) * period;
        for (int k = 0; k < kick.transient; ++k)
            ring.crossings.push_back(start + (index++) * period + shift + 3 * ps * (kick.transient - k));
    }
    for (int k = 0; k < spacing; ++k)
        ring.crossings.push_back(start + (index++) * period + shift);
    return ring;
}

struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v)
    {
        time.push_back(t);
        value.push_back(v);
    }

    double at(double t) const
    {
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.begin())
            return value.front();
        if (upper == time.end())
            return value.back();
        std::size_t i = static_cast<std::size_t>(upper - time.begin());
        return value[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (value[i] - value[i - 1]);
    }
};

// Trapezoids through zero at each crossing, and a 1.8 V gate that dips to 0 V for each pulse.
// Every corner is a sample, so the crossings are exact under linear interpolation.
void write_ring(const std::string& path, const Ring& ring, bool gate_column = true)
{
    const double ramp = 20 * ps;
    Pwl difference;
    difference.add(0.0, -0.2);
    for (double crossing : ring.crossings) {
        difference.add(crossing - ramp, -0.2);
        difference.add(crossing + ramp, 0.2);
        difference.add(crossing + 0.5 * period - ramp, 0.2);
        difference.add(crossing + 0.5 * period + ramp, -0.2);
    }
    double stop = ring.crossings.back() + period;
    difference.add(stop, -0.2);

    // A gate with a falling edge more than rising edges ends low
    Pwl gate;
    gate.add(0.0, 1.8);
    for (std::size_t j = 0; j < ring.falling.size(); ++j) {
        gate.add(ring.falling[j] - 0.5 * ramp, 1.8);
        gate.add(ring.falling[j] + 0.5 * ramp, 0.0);
        if (j < ring.rising.size()) {
            gate.add(ring.rising[j] - 0.5 * ramp, 0.0);
            gate.add(ring.rising[j] + 0.5 * ramp, 1.8);
        }
    }
    gate.add(stop, ring.rising.size() < ring.falling.size() ? 0.0 : 1.8);

    std::vector<double> time = difference.time;
    time.insert(time.end(), gate.time.begin(), gate.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    std::ofstream out(path);
    out << " time              dp0               " << (gate_column ? "v(injg)" : "v(other)") << "\n";
    char line[96];
    for (double t : time) {
        std::snprintf(line, sizeof line, " % .12e % .12e % .12e\n", t, difference.at(t), gate.at(t));
        out << line;
    }
}

void expect_failure(Context& context, const Run& run, int status, const std::string& message)
{
    check(context, run.status == status,
          "exit status " + std::to_string(run.status) + ", expected " + std::to_string(status));
    check(context, run.out.empty(), "stdout is not empty: " + run.out);
    check(context, run.err.find(message) != std::string::npos, "stderr lacks '" + message + "': " + run.err);
}

std::vector<std::string> arguments(const std::string& file)
{
    return {"gamma", file, "--ring", "dp0", "--gate", "v(injg)", "--gate-threshold", "0.9",
            "--fref", "125e6", "--settle", "4", "--fit", "4"};
}

// theta from 0.1 to 6.1 rad, gamma a lopsided sine with its minimum and maximum inside the sweep
std::vector<Kick> sweep(double sign)
{
    std::vector<Kick> kicks;
    for (int j = 0; j < 24; ++j) {
        double theta = 0.1 + 0.25 * j;
        kicks.push_back({theta, sign * (0.15 + 0.35 * std::sin(theta))});
    }
    return kicks;
}

void check_sweep(Context& context, double sign)
{
    auto kicks = sweep(sign);
    std::string file = context.name + ".txt";
    std::string table = context.name + "_gamma.txt";
    write_ring(file, make_ring(kicks));
    auto command = arguments(file);
    command.insert(command.end(), {"--out", table, "--header", "band 0 code 51 width 1 corner tt"});
    Run run = run_tool(context, command);

    auto [lowest, highest] = std::minmax_element(kicks.begin(), kicks.end(),
                                                 [](const Kick& a, const Kick& b) { return a.gamma < b.gamma; });
    double low = lowest->gamma;
    double high = highest->gamma;
    check_near(context, figure(context, run, "gamma_min_rad"), low, 1e-3, "gamma_min_rad");
    check_near(context, figure(context, run, "gamma_max_rad"), high, 1e-3, "gamma_max_rad");
    check_near(context, figure(context, run, "lock_range_mhz"), (high - low) * fref / (2 * pi) * 1e-6, 0.02,
               "lock_range_mhz");
    check_near(context, figure(context, run, "gamma_pulses"), 24, 0, "gamma_pulses");
    check_near(context, figure(context, run, "ring_ghz"), 2.5, 1e-4, "ring_ghz");
    check_near(context, figure(context, run, "recovery_cycles"), 0, 0, "recovery_cycles");

    // Every pulse in the table, in theta order
    std::ifstream in(table);
    std::string header;
    std::getline(in, header);
    check(context, header == "# band 0 code 51 width 1 corner tt", "header line '" + header + "'");
    double theta = 0.0;
    double gamma = 0.0;
    std::size_t row = 0;
    while (in >> theta >> gamma) {
        if (row < kicks.size()) {
            check_near(context, theta, kicks[row].theta, 1e-3, "theta of row " + std::to_string(row));
            check_near(context, gamma, kicks[row].gamma, 1e-3, "gamma of row " + std::to_string(row));
        }
        ++row;
    }
    check(context, row == kicks.size(), std::to_string(row) + " rows in " + table);
}

// ---------------------------------------------------------------- cases

void advance(Context& context) { check_sweep(context, +1); }
void delay(Context& context) { check_sweep(context, -1); }

// The extremes first, then last, so a worst taken from one end shows up
void order(Context& context)
{
    std::vector<Kick> rising{{1.0, -0.10}, {2.0, 0.05}, {3.0, 0.20}, {4.0, 0.40}};
    std::vector<Kick> falling(rising.rbegin(), rising.rend());
    for (const auto& kicks : {rising, falling}) {
        Ring ring = make_ring(kicks);
        auto result = measure::phase_response(ring.crossings, ring.falling, ring.rising, measure::GammaSettings{});
        check_near(context, result.gamma_min, -0.10, 1e-6, "gamma_min");
        check_near(context, result.gamma_max, 0.40, 1e-6, "gamma_max");
        check_near(context, measure::lock_range(result, fref), 0.5 * fref / (2 * pi), 1.0, "lock range");
        check(context, result.pulses.front().theta < result.pulses.back().theta, "sorted by theta");
    }
}

// A pulse late in the period whose centre lies past the next nominal crossing
void wrap_theta(Context& context)
{
    Ring ring = make_ring({{6.2, 0.3}, {0.05, -0.2}});
    auto result = measure::phase_response(ring.crossings, ring.falling, ring.rising, measure::GammaSettings{});
    check_near(context, result.pulses.front().theta, 0.05, 1e-6, "theta near 0");
    check_near(context, result.pulses.back().theta, 6.2, 1e-6, "theta near 2 pi");
    check_near(context, result.pulses.front().gamma, -0.2, 1e-6, "gamma near 0");
    check_near(context, result.pulses.back().gamma, 0.3, 1e-6, "gamma near 2 pi");
}

void recovery(Context& context)
{
    std::vector<Kick> kicks{{1.0, 0.2, 3}, {3.0, 0.1, 3}};
    std::string file = context.name + ".txt";
    write_ring(file, make_ring(kicks));
    Run run = run_tool(context, arguments(file));
    check_near(context, figure(context, run, "recovery_cycles"), 3, 0, "recovery_cycles");
    check_near(context, figure(context, run, "gamma_max_rad"), 0.2, 1e-3, "gamma_max_rad");
}

// ---------------------------------------------------------------- malformed input

void fail_unsettled(Context& context)
{
    std::string file = context.name + ".txt";
    write_ring(file, make_ring({{1.0, 0.2, 6}, {3.0, 0.1}}));
    expect_failure(context, run_tool(context, arguments(file)), 1, "has not settled");
}

void fail_no_pulse(Context& context)
{
    std::string file = context.name + ".txt";
    Ring ring = make_ring({{1.0, 0.2}});
    ring.falling.clear();
    ring.rising.clear();
    write_ring(file, ring);
    expect_failure(context, run_tool(context, arguments(file)), 1, "no injection pulse");
}

void fail_gate_stuck(Context& context)
{
    std::string file = context.name + ".txt";
    Ring ring = make_ring({{1.0, 0.2}, {2.0, 0.1}});
    ring.rising.pop_back();
    write_ring(file, ring);
    expect_failure(context, run_tool(context, arguments(file)), 1, "do not pair up");
}

void fail_close_pulses(Context& context)
{
    std::string file = context.name + ".txt";
    Ring ring = make_ring({{1.0, 0.2}, {2.0, 0.1}});
    ring.falling.insert(ring.falling.begin() + 1, ring.rising.front() + 2 * period);
    ring.rising.insert(ring.rising.begin() + 1, ring.rising.front() + 2 * period + pulse_width);
    write_ring(file, ring);
    expect_failure(context, run_tool(context, arguments(file)), 1, "settled ring crossings");
}

void fail_missing_crossing(Context& context)
{
    std::string file = context.name + ".txt";
    Ring ring = make_ring({{1.0, 0.2}, {2.0, 0.1}});
    ring.crossings.erase(ring.crossings.begin() + spacing - 3);
    write_ring(file, ring);
    expect_failure(context, run_tool(context, arguments(file)), 1, "not one ring period apart");
}

void fail_missing_column(Context& context)
{
    std::string file = context.name + ".txt";
    write_ring(file, make_ring({{1.0, 0.2}}), false);
    expect_failure(context, run_tool(context, arguments(file)), 1, "no column 'v(injg)'");
}

void fail_garbled(Context& context)
{
    std::string file = context.name + ".txt";
    write_ring(file, make_ring({{1.0, 0.2}}));
    std::string text = slurp(file);
    text.replace(text.find('\n', text.size() / 2) + 1, 3, " 1x");
    std::ofstream(file) << text;
    expect_failure(context, run_tool(context, arguments(file)), 1, "is not a number");
}

void fail_missing_file(Context& context)
{
    std::remove("absent.txt");
    expect_failure(context, run_tool(context, arguments("absent.txt")), 1, "cannot open");
}

void fail_missing_option(Context& context)
{
    std::string file = context.name + ".txt";
    write_ring(file, make_ring({{1.0, 0.2}}));
    auto command = arguments(file);
    command.erase(command.begin() + 8, command.begin() + 10);
    expect_failure(context, run_tool(context, command), 2, "--fref is required");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: gamma_test CASE TOOL\n");
        return 2;
    }
    const std::map<std::string, void (*)(Context&)> cases{
        {"advance", advance},
        {"delay", delay},
        {"order", order},
        {"wrap_theta", wrap_theta},
        {"recovery", recovery},
        {"fail_unsettled", fail_unsettled},
        {"fail_no_pulse", fail_no_pulse},
        {"fail_gate_stuck", fail_gate_stuck},
        {"fail_close_pulses", fail_close_pulses},
        {"fail_missing_crossing", fail_missing_crossing},
        {"fail_missing_column", fail_missing_column},
        {"fail_garbled", fail_garbled},
        {"fail_missing_file", fail_missing_file},
        {"fail_missing_option", fail_missing_option},
    };
    auto found = cases.find(argv[1]);
    if (found == cases.end()) {
        std::fprintf(stderr, "gamma_test: unknown case '%s'\n", argv[1]);
        return 2;
    }
    Context context{argv[1], argv[2]};
    try {
        found->second(context);
    } catch (const std::exception& error) {
        check(context, false, std::string("exception: ") + error.what());
    }
    return context.failures == 0 ? 0 : 1;
}
