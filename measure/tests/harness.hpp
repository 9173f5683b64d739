// ---------------------------------------------------------------- harness.hpp  checks and tool runs of the known-answer tests

#pragma once

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace harness {

struct Context {
    std::string name;
    std::string tool;
    int failures = 0;
};

// ---------------------------------------------------------------- checks

inline void check(Context& context, bool ok, const std::string& what)
{
    if (!ok) {
        std::fprintf(stderr, "FAIL %s: %s\n", context.name.c_str(), what.c_str());
        ++context.failures;
    }
}

inline void check_near(Context& context, double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text.precision(12);
    text << what << " = " << value << ", expected " << expected << " within " << tolerance;
    check(context, std::fabs(value - expected) <= tolerance, text.str());
}

// ---------------------------------------------------------------- running the tool

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, std::vector<double>> figures;
    bool clean = true;
};

// piecewise-linear wave, sorted by time, read at t
inline double wave_at(const std::vector<std::pair<double, double>>& wave, double t)
{
    auto upper = std::upper_bound(wave.begin(), wave.end(), t, [](double x, const auto& p) { return x < p.first; });
    if (upper == wave.begin())
        return wave.front().second;
    if (upper == wave.end())
        return wave.back().second;
    auto lower = upper - 1;
    return lower->second + (t - lower->first) / (upper->first - lower->first) * (upper->second - lower->second);
}

inline std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

inline std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    return buffer.str();
}

inline Run run_tool(Context& context, const std::vector<std::string>& arguments)
{
    std::string command = quote(context.tool);
    for (const auto& argument : arguments)
        command += " " + quote(argument);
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

inline double figure(Context& context, const Run& run, const std::string& name)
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

}  // namespace harness
