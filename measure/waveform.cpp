// ---------------------------------------------------------------- waveform.cpp  ngspice wrdata tables

#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <sstream>
#include <utility>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool parse_number(const std::string& text, double& number)
{
    errno = 0;
    char* stop = nullptr;
    number = std::strtod(text.c_str(), &stop);
    return stop != text.c_str() && *stop == '\0' && errno != ERANGE && std::isfinite(number);
}

}  // namespace

// ---------------------------------------------------------------- waveform

double Waveform::at(double t) const
{
    if (time.empty())
        throw Error("waveform " + name + " is empty");
    if (t < time.front() || t > time.back()) {
        std::ostringstream message;
        message << "time " << t << " is outside " << name << " (" << time.front() << " to " << time.back() << ")";
        throw Error(message.str());
    }

    // First sample after t, so a repeated time point takes the later value
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double t0 = time[i - 1];
    double t1 = time[i];
    double fraction = (t - t0) / (t1 - t0);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

// ---------------------------------------------------------------- table

Table::Table(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : source_(std::move(source)), names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.size() < 2 || columns_.size() != names_.size())
        throw Error(source_ + ": a table needs a time column and at least one signal");
}

const std::vector<double>& Table::column(const std::string& name) const
{
    std::string wanted = lower(name);
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted)
            return columns_[i];

    std::string known;
    for (const auto& candidate : names_)
        known += " " + candidate;
    throw Error(source_ + ": no column '" + name + "' (columns:" + known + ")");
}

Waveform Table::waveform(const std::string& name) const
{
    return Waveform{name, time(), column(name)};
}

// ---------------------------------------------------------------- wrdata reader

Table parse_wrdata(std::istream& in, const std::string& source)
{
    std::string line;
    if (!std::getline(in, line))
        throw Error(source + ": file is empty");

    // Header
    std::vector<std::string> names = split(line);
    double number = 0.0;
    if (names.empty())
        throw Error(source + ": first line is blank, expected column names");
    if (parse_number(names.front(), number))
        throw Error(source + ": first line holds numbers, not column names (set wr_vecnames before wrdata)");
    if (lower(names.front()) != "time")
        throw Error(source + ": first column is '" + names.front() + "', expected 'time'");
    if (names.size() < 2)
        throw Error(source + ": no signal columns after 'time'");
    for (std::size_t i = 0; i < names.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(names[i]) == lower(names[j]))
                throw Error(source + ": column '" + names[i] + "' appears twice (set wr_singlescale before wrdata)");

    // Rows
    std::vector<std::vector<double>> columns(names.size());
    std::size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        std::string where = source + " line " + std::to_string(line_number);
        if (fields.size() != names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            if (!parse_number(fields[i], number))
                throw Error(where + ", column " + names[i] + ": '" + fields[i] + "' is not a number");
            columns[i].push_back(number);
        }
        const auto& time = columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2]) {
            std::ostringstream message;
            message << where << ": time " << time.back() << " runs backwards from " << time[time.size() - 2];
            throw Error(message.str());
        }
    }
    if (in.bad())
        throw Error(source + ": read error");
    if (columns.front().size() < 2)
        throw Error(source + ": " + std::to_string(columns.front().size()) + " data rows, at least 2 needed");

    return Table(source, std::move(names), std::move(columns));
}

Table read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");
    return parse_wrdata(file, path);
}

}  // namespace measure
