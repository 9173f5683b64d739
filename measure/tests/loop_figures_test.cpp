// ---------------------------------------------------------------- loop_figures_test.cpp  known-answer tests of count and step

#include "harness.hpp"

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

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 8 * ns;
constexpr double ramp = 40 * ps;

void expect_failure(Context& context, const Run& run, const std::string& message)
{
    check(context, run.status != 0, "exit status 0 on a bad input");
    check(context, run.out.empty(), "stdout is not empty: " + run.out);
    check(context, run.err.find(message) != std::string::npos, "stderr lacks '" + message + "': " + run.err);
}

// ---------------------------------------------------------------- writing inputs

// Square waves of 0 to 1.2 V, rising at the given times and falling halfway to the next
std::vector<std::pair<double, double>> square(const std::vector<double>& rising, double stop)
{
    std::vector<std::pair<double, double>> points{{0.0, 0.0}};
    for (std::size_t i = 0; i < rising.size(); ++i) {
        double high = i + 1 < rising.size() ? 0.4 * (rising[i + 1] - rising[i]) : 1 * ns;
        double fall = std::min(rising[i] + high, stop - ramp);
        points.push_back({rising[i] - 0.5 * ramp, 0.0});
        points.push_back({rising[i] + 0.5 * ramp, 1.2});
        points.push_back({fall - 0.5 * ramp, 1.2});
        points.push_back({fall + 0.5 * ramp, 0.0});
    }
    points.push_back({stop, 0.0});
    return points;
}

// Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
void write_waves(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<std::pair<double, double>>>& waves, double stop)
{
    std::vector<double> time;
    for (const auto& wave : waves)
        for (const auto& point : wave)
            time.push_back(point.first);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());
    time.erase(std::remove_if(time.begin(), time.end(), [stop](double t) { return t > stop; }), time.end());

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

std::vector<double> reference_edges(int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(1 * ns + k * period);
    return edges;
}

// A ring clock of 20 edges a reference cycle; `counts` overrides the count of some cycles
void write_count_case(const std::string& path, const std::map<int, int>& counts)
{
    const int cycles = 6;
    std::vector<double> clock;
    for (int k = 0; k < cycles; ++k) {
        int n = counts.count(k) ? counts.at(k) : 20;
        double start = 1 * ns + k * period + 0.13 * ns;
        for (int i = 0; i < n; ++i)
            clock.push_back(start + i * (period - 0.3 * ns) / n);
    }
    double stop = 1 * ns + cycles * period + 0.5 * ns;
    write_waves(path, {"v(ref)", "v(ph2)"}, {square(reference_edges(cycles + 1), stop), square(clock, stop)}, stop);
}

std::vector<std::string> count_arguments(const std::string& file)
{
    return {"count", file, "--ref", "v(ref)", "--clock", "v(ph2)", "--threshold", "0.6", "--n", "20"};
}

// Divider edges late by a decaying step on top of a settled offset
std::vector<double> decay(double step, double offset, double factor, int count)
{
    std::vector<double> errors;
    for (int k = 0; k < count; ++k)
        errors.push_back(offset + step * std::pow(factor, k));
    return errors;
}

void write_step_case(const std::string& path, const std::vector<double>& errors)
{
    auto reference = reference_edges(static_cast<int>(errors.size()));
    std::vector<double> divider;
    for (std::size_t k = 0; k < errors.size(); ++k)
        divider.push_back(reference[k] + errors[k]);
    double stop = reference.back() + 2 * ns;
    write_waves(path, {"v(ref)", "v(div)"}, {square(reference, stop), square(divider, stop)}, stop);
}

std::vector<std::string> step_arguments(const std::string& file)
{
    return {"step",      file,   "--ref",  "v(ref)", "--div",   "v(div)", "--threshold", "0.6", "--period",
            "8e-9",      "--step", "30e-12", "--after", "10",   "--cycles", "16"};
}

double expected_share(const std::vector<double>& errors)
{
    double sum = 0.0;
    for (std::size_t k = errors.size() - 16; k < errors.size(); ++k)
        sum += errors[k];
    return std::fabs(errors[10] - sum / 16) / (30 * ps) * 100;
}

// ---------------------------------------------------------------- cases

void count_exact(Context& context)
{
    std::string file = context.name + ".txt";
    write_count_case(file, {});
    Run run = run_tool(context, count_arguments(file));
    check_near(context, figure(context, run, "count_errors"), 0, 0, "count_errors");
    check_near(context, figure(context, run, "count_cycles"), 6, 0, "count_cycles");
    check_near(context, figure(context, run, "count_min"), 20, 0, "count_min");
    check_near(context, figure(context, run, "count_max"), 20, 0, "count_max");
}

void count_low_first(Context& context)
{
    std::string file = context.name + ".txt";
    write_count_case(file, {{1, 19}, {4, 22}});
    Run run = run_tool(context, count_arguments(file));
    check_near(context, figure(context, run, "count_errors"), 2, 0, "count_errors");
    check_near(context, figure(context, run, "count_min"), 19, 0, "count_min");
    check_near(context, figure(context, run, "count_max"), 22, 0, "count_max");
}

void count_high_first(Context& context)
{
    std::string file = context.name + ".txt";
    write_count_case(file, {{0, 21}, {2, 21}, {5, 18}});
    Run run = run_tool(context, count_arguments(file));
    check_near(context, figure(context, run, "count_errors"), 3, 0, "count_errors");
    check_near(context, figure(context, run, "count_min"), 18, 0, "count_min");
    check_near(context, figure(context, run, "count_max"), 21, 0, "count_max");
}

void step_late(Context& context)
{
    std::string file = context.name + ".txt";
    auto errors = decay(30 * ps, 3 * ps, 0.85, 26);
    write_step_case(file, errors);
    Run run = run_tool(context, step_arguments(file));
    check_near(context, figure(context, run, "step_residual_pct"), expected_share(errors), 0.05, "step_residual_pct");
    check_near(context, figure(context, run, "initial_error_ps"), 33, 0.01, "initial_error_ps");
    double sum = 0.0;
    for (std::size_t k = 10; k < 26; ++k)
        sum += errors[k];
    check_near(context, figure(context, run, "settled_error_ps"), sum / 16 / ps, 0.01, "settled_error_ps");
}

// Settled offset and step of opposite signs, so a swapped difference shows
void step_early(Context& context)
{
    std::string file = context.name + ".txt";
    auto errors = decay(-30 * ps, 12 * ps, 0.7, 30);
    write_step_case(file, errors);
    Run run = run_tool(context, step_arguments(file));
    check_near(context, figure(context, run, "step_residual_pct"), expected_share(errors), 0.05, "step_residual_pct");
    check_near(context, figure(context, run, "initial_error_ps"), -18, 0.01, "initial_error_ps");
    double sum = 0.0;
    for (std::size_t k = 14; k < 30; ++k)
        sum += errors[k];
    check_near(context, figure(context, run, "step_start_ps"), (errors[0] - sum / 16) / ps, 0.01, "step_start_ps");
}

// Late and early errors in one run, so a swapped sign or a lost or shifted cycle shows
void step_out(Context& context)
{
    std::string file = context.name + ".txt";
    std::string table = context.name + ".response";
    auto errors = decay(-30 * ps, 4 * ps, 0.6, 26);
    write_step_case(file, errors);
    auto arguments = step_arguments(file);
    arguments.push_back("--out");
    arguments.push_back(table);
    Run run = run_tool(context, arguments);
    check_near(context, figure(context, run, "initial_error_ps"), -26, 0.01, "initial_error_ps");

    std::ifstream in(table);
    std::string header;
    std::getline(in, header);
    check(context, header == "# cycle error_ps", "header line '" + header + "'");
    std::size_t rows = 0;
    double cycle = 0.0;
    double error = 0.0;
    while (in >> cycle >> error) {
        if (rows < errors.size()) {
            check_near(context, cycle, static_cast<double>(rows), 0, "cycle of row " + std::to_string(rows));
            check_near(context, error, errors[rows] / ps, 0.01, "error_ps of row " + std::to_string(rows));
        }
        ++rows;
    }
    check(context, in.eof(), "a row of " + table + " is not `cycle error_ps`");
    check(context, rows == errors.size(),
          std::to_string(rows) + " rows in " + table + ", expected " + std::to_string(errors.size()));
}

void fail_step_out_unwritable(Context& context)
{
    std::string file = context.name + ".txt";
    write_step_case(file, decay(30 * ps, 0, 0.8, 26));
    auto arguments = step_arguments(file);
    arguments.push_back("--out");
    arguments.push_back(context.name + ".missing/response.txt");
    expect_failure(context, run_tool(context, arguments), "cannot write");
}

void fail_count_one_edge(Context& context)
{
    std::string file = context.name + ".txt";
    double stop = 3 * ns;
    write_waves(file, {"v(ref)", "v(ph2)"}, {square({1 * ns}, stop), square({1.2 * ns, 1.6 * ns}, stop)}, stop);
    expect_failure(context, run_tool(context, count_arguments(file)), "at least 2 needed");
}

void fail_step_short(Context& context)
{
    std::string file = context.name + ".txt";
    write_step_case(file, decay(30 * ps, 0, 0.8, 12));
    expect_failure(context, run_tool(context, step_arguments(file)), "12 reference edges found, 16 needed");
}

void fail_step_zero(Context& context)
{
    std::string file = context.name + ".txt";
    write_step_case(file, decay(30 * ps, 0, 0.8, 26));
    auto arguments = step_arguments(file);
    arguments[11] = "0";
    expect_failure(context, run_tool(context, arguments), "other than zero");
}

void fail_step_missing_div(Context& context)
{
    std::string file = context.name + ".txt";
    write_step_case(file, decay(30 * ps, 0, 0.8, 26));
    auto arguments = step_arguments(file);
    arguments[5] = "v(dvi)";
    expect_failure(context, run_tool(context, arguments), "v(dvi)");
}

}  // namespace

// ---------------------------------------------------------------- main

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)(Context&)> cases = {
        {"count_exact", count_exact},
        {"count_low_first", count_low_first},
        {"count_high_first", count_high_first},
        {"step_late", step_late},
        {"step_early", step_early},
        {"step_out", step_out},
        {"fail_count_one_edge", fail_count_one_edge},
        {"fail_step_short", fail_step_short},
        {"fail_step_zero", fail_step_zero},
        {"fail_step_missing_div", fail_step_missing_div},
        {"fail_step_out_unwritable", fail_step_out_unwritable},
    };
    if (argc != 3 || !cases.count(argv[1])) {
        std::fprintf(stderr, "usage: loop_figures_test CASE TOOL\n");
        return 2;
    }
    Context context{argv[1], argv[2]};
    cases.at(context.name)(context);
    if (context.failures == 0)
        std::printf("PASS %s\n", context.name.c_str());
    return context.failures == 0 ? 0 : 1;
}
