// ---------------------------------------------------------------- measure_test.cpp  known-answer tests of peglock-measure

#include "edges.hpp"
#include "lock_error.hpp"
#include "spur.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double period = 8e-9;
constexpr double fref = 125e6;
constexpr int ratio = 20;
constexpr double fc = ratio * fref;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Context {
    std::string name;
    std::string tool;
    std::string cases;
    std::string ngspice;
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

void check_below(Context& context, double value, double limit, const std::string& what)
{
    std::ostringstream text;
    text << what << " = " << value << ", expected below " << limit;
    check(context, value < limit, text.str());
}

// ---------------------------------------------------------------- running the tool

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, std::vector<double>> figures;
    bool clean = true;
};

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    return buffer.str();
}

Run run_command(Context& context, const std::string& command)
{
    std::string out = context.name + ".out";
    std::string err = context.name + ".err";
    int raw = std::system((command + " >" + out + " 2>" + err).c_str());

    Run run;
    run.status = raw != -1 && WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    run.out = slurp(out);
    run.err = slurp(err);

    // Every line on stdout must read `name = number`
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        std::string number;
        std::string rest;
        fields >> name >> equals >> number;
        char* stop = nullptr;
        double value = std::strtod(number.c_str(), &stop);
        if (equals != "=" || number.empty() || *stop != '\0' || !std::isfinite(value) || (fields >> rest)) {
            run.clean = false;
            continue;
        }
        run.figures[name].push_back(value);
    }
    return run;
}

Run run_tool(Context& context, const std::vector<std::string>& arguments)
{
    std::string command = quote(context.tool);
    for (const auto& argument : arguments)
        command += " " + quote(argument);
    return run_command(context, command);
}

double figure(Context& context, const Run& run, const std::string& name)
{
    check(context, run.status == 0, "exit status " + std::to_string(run.status) + ": " + run.err);
    check(context, run.clean, "stdout holds a line that is not `name = number`: " + run.out);
    auto found = run.figures.find(name);
    if (found == run.figures.end() || found->second.size() != 1) {
        check(context, false, "figure " + name + " is not printed exactly once: " + run.out);
        return std::nan("");
    }
    return found->second.front();
}

void expect_failure(Context& context, const Run& run, int status, const std::string& message)
{
    check(context, run.status == status,
          "exit status " + std::to_string(run.status) + ", expected " + std::to_string(status));
    check(context, run.out.empty(), "stdout is not empty: " + run.out);
    check(context, run.err.find(message) != std::string::npos,
          "stderr lacks '" + message + "': " + run.err);
}

// ---------------------------------------------------------------- writing inputs

// Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    for (const auto& name : names)
        std::fprintf(file, " %-17s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, "% .10e ", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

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

// Clock of 0 to 1.2 V with 50 ps ramps centred on the given edge times
Pwl clock_wave(std::vector<double> rising, std::vector<double> falling, double stop)
{
    const double ramp = 50 * ps;
    std::vector<std::pair<double, bool>> events;
    for (double t : rising)
        events.emplace_back(t, true);
    for (double t : falling)
        events.emplace_back(t, false);
    std::sort(events.begin(), events.end());

    Pwl wave;
    wave.time.push_back(0.0);
    wave.value.push_back(0.0);
    for (const auto& [t, up] : events) {
        wave.time.push_back(t - 0.5 * ramp);
        wave.value.push_back(up ? 0.0 : 1.2);
        wave.time.push_back(t + 0.5 * ramp);
        wave.value.push_back(up ? 1.2 : 0.0);
    }
    wave.time.push_back(stop);
    wave.value.push_back(wave.value.back());
    return wave;
}

// Samples on every corner of both clocks plus a coarse grid, so interpolation is exact
void write_clocks(const std::string& path, const Pwl& reference, const Pwl& divider, double stop)
{
    std::vector<double> time;
    for (double t = 0.0; t < stop; t += 0.1 * ns)
        time.push_back(t);
    time.insert(time.end(), reference.time.begin(), reference.time.end());
    time.insert(time.end(), divider.time.begin(), divider.time.end());
    time.push_back(stop);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    std::vector<std::vector<double>> columns(3);
    for (double t : time) {
        columns[0].push_back(t);
        columns[1].push_back(reference.at(t));
        columns[2].push_back(divider.at(t));
    }
    write_table(path, {"time", "v(ref)", "v(div)"}, columns);
}

double reference_edge(int k) { return 1 * ns + k * period; }

// Divider rising edges late by errors[k]; its falling edges sit 100 ps earlier in the cycle than
// the reference's, so measuring on the wrong edge shows up
void write_lock_case(const std::string& path, const std::vector<double>& errors)
{
    std::vector<double> reference_rising, reference_falling, divider_rising, divider_falling;
    for (int k = 0; k < static_cast<int>(errors.size()); ++k) {
        reference_rising.push_back(reference_edge(k));
        reference_falling.push_back(reference_edge(k) + 4 * ns);
        divider_rising.push_back(reference_edge(k) + errors[k]);
        divider_falling.push_back(reference_edge(k) + errors[k] + 3.9 * ns);
    }
    double stop = errors.size() * period + 0.5 * ns;
    write_clocks(path, clock_wave(reference_rising, reference_falling, stop),
                 clock_wave(divider_rising, divider_falling, stop), stop);
}

// 20 cycles: four settling cycles 40 ps off, then a sawtooth of +-5 ps around 3 ps
std::vector<double> sawtooth_errors(double sign)
{
    std::vector<double> errors;
    for (int k = 0; k < 20; ++k)
        errors.push_back(sign * (k < 4 ? 40 * ps : (3.0 - 5.0 + 10.0 * (k - 4) / 15.0) * ps));
    return errors;
}

using Signal = std::function<double(double)>;

// 160 ns at 100 points a carrier cycle
void write_signal(const std::string& path, const Signal& positive, const Signal& negative)
{
    const int count = 160 * ns * fc * 100;
    std::vector<std::vector<double>> columns(3);
    for (int i = 0; i <= count; ++i) {
        double t = 160 * ns * i / count;
        columns[0].push_back(t);
        columns[1].push_back(positive(t));
        columns[2].push_back(negative(t));
    }
    write_table(path, {"time", "v(outp)", "v(outn)"}, columns);
}

Signal tones(double lower, double upper)
{
    return [lower, upper](double t) {
        return 0.9 + 0.3 * std::cos(2 * pi * fc * t) + lower * std::cos(2 * pi * (fc - fref) * t + 2.1) +
               upper * std::cos(2 * pi * (fc + fref) * t + 0.7);
    };
}

Signal constant(double level)
{
    return [level](double) { return level; };
}

std::vector<std::string> spur_arguments(const std::string& file)
{
    return {"spur", file, "--signal", "v(outp)", "--fref", "125e6", "--n", "20", "--cycles", "16"};
}

std::vector<std::string> lock_arguments(const std::string& file)
{
    return {"lockerror", file,       "--ref",    "v(ref)", "--div",    "v(div)",
            "--threshold", "0.6", "--period", "8e-9",   "--cycles", "16"};
}

std::vector<std::string> with(std::vector<std::string> arguments, const std::vector<std::string>& more)
{
    arguments.insert(arguments.end(), more.begin(), more.end());
    return arguments;
}

void check_tones(Context& context, double lower, double upper)
{
    std::string file = context.name + ".txt";
    write_signal(file, tones(lower, upper), constant(0.9));
    Run run = run_tool(context, spur_arguments(file));

    // Tone amplitudes are relative to the 0.3 V carrier
    auto level = [](double amplitude) { return amplitude > 0 ? 20 * std::log10(amplitude / 0.3) : -300.0; };
    double lower_dbc = figure(context, run, "spur_lower_dbc");
    double upper_dbc = figure(context, run, "spur_upper_dbc");
    double worst_dbc = figure(context, run, "spur_dbc");
    if (lower > 0)
        check_near(context, lower_dbc, level(lower), 0.2, "spur_lower_dbc");
    else
        check_below(context, lower_dbc, -80, "spur_lower_dbc");
    if (upper > 0)
        check_near(context, upper_dbc, level(upper), 0.2, "spur_upper_dbc");
    else
        check_below(context, upper_dbc, -80, "spur_upper_dbc");
    if (std::max(lower, upper) > 0)
        check_near(context, worst_dbc, level(std::max(lower, upper)), 0.2, "spur_dbc");
    else
        check_below(context, worst_dbc, -80, "spur_dbc");
}

// A small valid table for the malformed-input cases
const char* const good_rows =
    " 0.0000000000e+00  0.0000000000e+00 \n"
    " 1.0000000000e-10  6.0000000000e-01 \n"
    " 2.0000000000e-10  1.2000000000e+00 \n";

// ---------------------------------------------------------------- library cases

void parse_text(Context& context)
{
    // Lines as ngspice 45 writes them, trailing blanks included
    std::istringstream text(
        " time              v(A)              B                 v(a)-v(b)        \n"
        " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n"
        " 3.4280000000e-10  8.3477099351e-01  8.3927600787e-01 -4.5050143580e-03 \n"
        " 3.5280000000e-10  7.9855147303e-01  8.3990567038e-01 -4.1354197345e-02 \n");
    measure::Table table = measure::parse_wrdata(text, "inline");
    check(context, table.names().size() == 4, "four columns");
    check(context, table.rows() == 3, "three rows");
    check_near(context, table.column("V(a)")[1], 8.3477099351e-01, 1e-15, "v(A) row 2");
    check_near(context, table.column("v(a)-v(b)")[2], -4.1354197345e-02, 1e-15, "v(a)-v(b) row 3");
    check_near(context, table.waveform("b").at(3.4780e-10), 0.5 * (8.3927600787e-01 + 8.3990567038e-01), 1e-12,
               "interpolated B");
}

void crossings(Context& context)
{
    measure::Waveform wave{"w", {0, 1, 2, 3, 4, 5, 6, 6, 7}, {0, 1, 0.5, 0.5, 0, 1, 1, 0, 0}};
    auto rising = measure::crossings(wave, 0.5, measure::Slope::rising);
    auto falling = measure::crossings(wave, 0.5, measure::Slope::falling);
    check(context, rising.size() == 2, "two rising crossings");
    check(context, falling.size() == 2, "two falling crossings");
    if (rising.size() == 2) {
        check_near(context, rising[0], 0.5, 1e-15, "first rising");
        check_near(context, rising[1], 4.5, 1e-15, "second rising");
    }
    if (falling.size() == 2) {
        check_near(context, falling[0], 2.0, 1e-15, "falling onto a sample");
        check_near(context, falling[1], 6.0, 1e-15, "falling step");
    }
    auto low = measure::crossings(wave, 0.25, measure::Slope::falling);
    check(context, low.size() == 2 && std::fabs(low[0] - 3.5) < 1e-15, "falling through 0.25 at 3.5");
}

void bin_amplitude(Context& context)
{
    std::vector<double> samples(64);
    for (int k = 0; k < 64; ++k)
        samples[k] = 0.2 + 0.7 * std::cos(2 * pi * 5 * k / 64 + 0.3) + 0.1 * std::sin(2 * pi * 7 * k / 64);
    check_near(context, measure::bin_amplitude(samples, 5), 0.7, 1e-12, "bin 5");
    check_near(context, measure::bin_amplitude(samples, 7), 0.1, 1e-12, "bin 7");
    check_near(context, measure::bin_amplitude(samples, 6), 0.0, 1e-12, "bin 6");
    bool thrown = false;
    try {
        measure::bin_amplitude(samples, 32);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(context, thrown, "bin at the Nyquist limit is refused");
}

// ---------------------------------------------------------------- ngspice output

void ngspice_format(Context& context)
{
    std::string init = context.name + ".init";
    std::filesystem::create_directories(init);
    write_text(init + "/.spiceinit", "set num_threads=1\n");
    std::remove("wrdata_pulse.txt");
    Run simulation = run_command(context, "SPICE_USERINIT_DIR=" + quote(init) + " " + quote(context.ngspice) +
                                              " -b " + quote(context.cases + "/wrdata_pulse.sp"));
    check(context, simulation.status == 0, "ngspice exit status " + std::to_string(simulation.status));

    // Ramp midpoints of the two pulse sources
    struct Expected {
        std::string column;
        bool falling;
        double first;
        std::size_t count;
    };
    for (const auto& expected :
         {Expected{"v(ref)", false, 1.05 * ns, 18}, Expected{"v(ref)", true, 5.05 * ns, 17},
          Expected{"v(div)", false, 1.053 * ns, 18}, Expected{"v(div)", true, 4.953 * ns, 17}}) {
        auto arguments = std::vector<std::string>{"edges", "wrdata_pulse.txt", expected.column, "--threshold", "0.6"};
        if (expected.falling)
            arguments.push_back("--falling");
        Run run = run_tool(context, arguments);
        std::string what = expected.column + (expected.falling ? " falling" : " rising");
        check(context, run.status == 0 && run.clean, what + ": " + run.err);
        const auto& edges = run.figures["edge_s"];
        check(context, edges.size() == expected.count,
              what + ": " + std::to_string(edges.size()) + " edges, expected " + std::to_string(expected.count));
        for (std::size_t k = 0; k < edges.size(); ++k)
            check_near(context, edges[k], expected.first + k * period, 1e-15, what + " edge " + std::to_string(k));
    }

    Run run = run_tool(context, lock_arguments("wrdata_pulse.txt"));
    check_near(context, figure(context, run, "lock_error_pp_ps"), 0.0, 0.01, "lock_error_pp_ps");
    check_near(context, figure(context, run, "lock_error_mean_ps"), 3.0, 0.01, "lock_error_mean_ps");
}

// ---------------------------------------------------------------- lock error

void lock_late(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, sawtooth_errors(+1));
    Run run = run_tool(context, lock_arguments(file));
    check_near(context, figure(context, run, "lock_error_pp_ps"), 10.0, 0.1, "lock_error_pp_ps");
    check_near(context, figure(context, run, "lock_error_mean_ps"), 3.0, 0.1, "lock_error_mean_ps");
}

void lock_early(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, sawtooth_errors(-1));
    Run run = run_tool(context, lock_arguments(file));
    check_near(context, figure(context, run, "lock_error_pp_ps"), 10.0, 0.1, "lock_error_pp_ps");
    check_near(context, figure(context, run, "lock_error_mean_ps"), -3.0, 0.1, "lock_error_mean_ps");
}

void lock_at(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, sawtooth_errors(+1));

    // Cycle 1 is a settling cycle, cycle 10 is on the sawtooth
    Run early = run_tool(context, with(lock_arguments(file), {"--at", "9.3e-9", "--name", "phase_step_ps"}));
    check_near(context, figure(context, early, "phase_step_ps"), 40.0, 0.1, "phase_step_ps");
    check_near(context, figure(context, early, "lock_error_pp_ps"), 10.0, 0.1, "lock_error_pp_ps");

    Run late = run_tool(context, with(lock_arguments(file), {"--at", "83e-9"}));
    check_near(context, figure(context, late, "lock_error_at_ps"), 2.0, 0.1, "lock_error_at_ps");

    Run outside = run_tool(context, with(lock_arguments(file), {"--at", "300e-9"}));
    expect_failure(context, outside, 1, "no reference edge within half a period");
}

// ---------------------------------------------------------------- spur

void spur_bessel(Context& context)
{
    // Differential, with a common-mode tone on the upper sideband that must cancel
    double beta = 0.3;
    auto carrier = [&beta](double t) { return std::cos(2 * pi * fc * t + beta * std::sin(2 * pi * fref * t + 0.4)); };
    auto common = [](double t) { return 0.05 * std::cos(2 * pi * (fc + fref) * t + 1.1); };
    std::string file = context.name + ".txt";
    write_signal(file, [&](double t) { return 0.9 + 0.2 * carrier(t) + common(t); },
                 [&](double t) { return 0.9 - 0.2 * carrier(t) + common(t); });
    Run run = run_tool(context, with(spur_arguments(file), {"--minus", "v(outn)"}));
    double expected = 20 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
    check_near(context, figure(context, run, "spur_dbc"), expected, 0.2, "spur_dbc");
    check_near(context, figure(context, run, "spur_lower_dbc"), expected, 0.2, "spur_lower_dbc");
    check_near(context, figure(context, run, "spur_upper_dbc"), expected, 0.2, "spur_upper_dbc");

    // Single-ended, weaker modulation
    beta = 0.05;
    std::string weak = context.name + "_weak.txt";
    write_signal(weak, [&](double t) { return 0.9 + 0.2 * carrier(t); }, constant(0.9));
    Run single = run_tool(context, spur_arguments(weak));
    expected = 20 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
    check_near(context, figure(context, single, "spur_dbc"), expected, 0.2, "weak spur_dbc");
}

void spur_pure(Context& context) { check_tones(context, 0.0, 0.0); }
void spur_upper(Context& context) { check_tones(context, 0.0, 0.003); }
void spur_lower(Context& context) { check_tones(context, 0.001, 0.0); }
void spur_both_upper_larger(Context& context) { check_tones(context, 0.001, 0.003); }
void spur_both_lower_larger(Context& context) { check_tones(context, 0.003, 0.001); }

void spur_end(Context& context)
{
    // Clean up to 136 ns, phase-modulated after it
    std::string file = context.name + ".txt";
    write_signal(file,
                 [](double t) {
                     double modulation = t > 136 * ns ? 0.5 * std::sin(2 * pi * fref * t) : 0.0;
                     return 0.9 + 0.3 * std::cos(2 * pi * fc * t + modulation);
                 },
                 constant(0.9));
    Run clean = run_tool(context, with(spur_arguments(file), {"--end", "136e-9"}));
    check_below(context, figure(context, clean, "spur_dbc"), -80, "spur_dbc ending at 136 ns");
    Run last = run_tool(context, spur_arguments(file));
    double worst = figure(context, last, "spur_dbc");
    check(context, worst > -40, "spur_dbc over the last 16 cycles is " + std::to_string(worst) + ", expected above -40");
}

// ---------------------------------------------------------------- malformed input

void fail_missing_file(Context& context)
{
    std::remove("absent.txt");
    expect_failure(context, run_tool(context, {"edges", "absent.txt", "v(a)", "--threshold", "0.6"}), 1,
                   "cannot open");
}

void fail_empty_file(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, "");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "file is empty");
}

void fail_no_header(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, good_rows);
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "wr_vecnames");
}

void fail_repeated_time(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, " time  v(a)  time  v(b)\n 0 0 0 0\n 1e-10 1 1e-10 1\n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "appears twice");
}

void fail_missing_column(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, sawtooth_errors(+1));
    auto arguments = lock_arguments(file);
    arguments[5] = "v(nope)";
    expect_failure(context, run_tool(context, arguments), 1, "no column 'v(nope)'");
}

void fail_garbled_number(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, std::string(" time  v(a)\n") + good_rows + " 3.0000000000e-10  1.2O00000000e+00 \n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1,
                   "line 5, column v(a): '1.2O00000000e+00' is not a number");
}

void fail_nan(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, std::string(" time  v(a)\n") + good_rows + " 3.0000000000e-10  nan \n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "is not a number");
}

void fail_short_row(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, std::string(" time  v(a)\n") + good_rows + " 3.0000000000e-10 \n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1,
                   "1 fields, expected 2");
}

void fail_too_few_rows(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, " time  v(a)\n 0.0  0.0\n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "data rows");
}

void fail_backwards_time(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, std::string(" time  v(a)\n") + good_rows + " 1.5000000000e-10  1.2 \n");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6"}), 1, "runs backwards");
}

void fail_no_edges(Context& context)
{
    std::string file = context.name + ".txt";
    write_text(file, std::string(" time  v(a)\n") + good_rows);
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "1.5"}), 1,
                   "0 rising crossings");
    expect_failure(context, run_tool(context, {"edges", file, "v(a)", "--threshold", "0.6", "--falling"}), 1,
                   "0 falling crossings");
}

void fail_too_few_ref_edges(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, std::vector<double>(15, 3 * ps));
    expect_failure(context, run_tool(context, lock_arguments(file)), 1, "15 reference edges found, 16 needed");
}

void fail_no_div_edge(Context& context)
{
    // Divider edge of cycle 12 is 4.5 ns late, outside half a period
    std::string file = context.name + ".txt";
    auto errors = sawtooth_errors(+1);
    errors[12] = 4.5 * ns;
    write_lock_case(file, errors);
    expect_failure(context, run_tool(context, lock_arguments(file)), 1, "no divider edge within half a period");
}

void fail_double_div_edge(Context& context)
{
    // Divider glitch low just after the edge of cycle 12
    std::vector<double> reference_rising, reference_falling, divider_rising, divider_falling;
    for (int k = 0; k < 20; ++k) {
        reference_rising.push_back(reference_edge(k));
        reference_falling.push_back(reference_edge(k) + 4 * ns);
        divider_rising.push_back(reference_edge(k) + 3 * ps);
        divider_falling.push_back(reference_edge(k) + 3.9 * ns);
    }
    divider_falling.push_back(reference_edge(12) + 0.5 * ns);
    divider_rising.push_back(reference_edge(12) + 1.0 * ns);
    std::sort(divider_rising.begin(), divider_rising.end());
    double stop = 20 * period + 0.5 * ns;
    std::string file = context.name + ".txt";
    write_clocks(file, clock_wave(reference_rising, reference_falling, stop),
                 clock_wave(divider_rising, divider_falling, stop), stop);
    expect_failure(context, run_tool(context, lock_arguments(file)), 1, "both lie within half a period");
}

void fail_reference_gap(Context& context)
{
    // Reference pulse of cycle 10 missing, divider intact
    std::vector<double> reference_rising, reference_falling, divider_rising, divider_falling;
    for (int k = 0; k < 20; ++k) {
        if (k != 10) {
            reference_rising.push_back(reference_edge(k));
            reference_falling.push_back(reference_edge(k) + 4 * ns);
        }
        divider_rising.push_back(reference_edge(k) + 3 * ps);
        divider_falling.push_back(reference_edge(k) + 3.9 * ns);
    }
    double stop = 20 * period + 0.5 * ns;
    std::string file = context.name + ".txt";
    write_clocks(file, clock_wave(reference_rising, reference_falling, stop),
                 clock_wave(divider_rising, divider_falling, stop), stop);
    expect_failure(context, run_tool(context, lock_arguments(file)), 1, "expected a period of 8e-09 s");
}

void fail_spur_window_early(Context& context)
{
    std::string file = context.name + ".txt";
    write_signal(file, tones(0, 0), constant(0.9));
    expect_failure(context, run_tool(context, with(spur_arguments(file), {"--end", "100e-9"})), 1, "not inside");
}

void fail_spur_window_late(Context& context)
{
    std::string file = context.name + ".txt";
    write_signal(file, tones(0, 0), constant(0.9));
    expect_failure(context, run_tool(context, with(spur_arguments(file), {"--end", "170e-9"})), 1, "not inside");
}

void fail_spur_wrong_ratio(Context& context)
{
    std::string file = context.name + ".txt";
    write_signal(file, tones(0, 0), constant(0.9));
    auto arguments = spur_arguments(file);
    arguments[7] = "18";
    expect_failure(context, run_tool(context, arguments), 1, "carrier at 18 x");
}

void fail_missing_option(Context& context)
{
    std::string file = context.name + ".txt";
    write_lock_case(file, sawtooth_errors(+1));
    auto arguments = lock_arguments(file);
    arguments.erase(arguments.begin() + 8, arguments.begin() + 10);
    expect_failure(context, run_tool(context, arguments), 2, "--period is required");
}

}  // namespace

// ---------------------------------------------------------------- main

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)(Context&)> cases = {
        {"parse_text", parse_text},
        {"crossings", crossings},
        {"bin_amplitude", bin_amplitude},
        {"ngspice_format", ngspice_format},
        {"lock_late", lock_late},
        {"lock_early", lock_early},
        {"lock_at", lock_at},
        {"spur_bessel", spur_bessel},
        {"spur_pure", spur_pure},
        {"spur_upper", spur_upper},
        {"spur_lower", spur_lower},
        {"spur_both_upper_larger", spur_both_upper_larger},
        {"spur_both_lower_larger", spur_both_lower_larger},
        {"spur_end", spur_end},
        {"fail_missing_file", fail_missing_file},
        {"fail_empty_file", fail_empty_file},
        {"fail_no_header", fail_no_header},
        {"fail_repeated_time", fail_repeated_time},
        {"fail_missing_column", fail_missing_column},
        {"fail_garbled_number", fail_garbled_number},
        {"fail_nan", fail_nan},
        {"fail_short_row", fail_short_row},
        {"fail_too_few_rows", fail_too_few_rows},
        {"fail_backwards_time", fail_backwards_time},
        {"fail_no_edges", fail_no_edges},
        {"fail_too_few_ref_edges", fail_too_few_ref_edges},
        {"fail_no_div_edge", fail_no_div_edge},
        {"fail_double_div_edge", fail_double_div_edge},
        {"fail_reference_gap", fail_reference_gap},
        {"fail_spur_window_early", fail_spur_window_early},
        {"fail_spur_window_late", fail_spur_window_late},
        {"fail_spur_wrong_ratio", fail_spur_wrong_ratio},
        {"fail_missing_option", fail_missing_option},
    };

    if (argc != 5 || !cases.count(argv[1])) {
        std::fprintf(stderr, "usage: measure_test CASE TOOL CASES_DIR NGSPICE\n");
        return 2;
    }
    Context context{argv[1], argv[2], argv[3], argv[4]};
    try {
        cases.at(context.name)(context);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "FAIL %s: %s\n", context.name.c_str(), error.what());
        return 1;
    }
    if (context.failures == 0)
        std::printf("PASS %s\n", context.name.c_str());
    return context.failures == 0 ? 0 : 1;
}
