// ---------------------------------------------------------------- waveform.hpp  ngspice wrdata tables

#pragma once

#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    double start() const { return time.front(); }
    double end() const { return time.back(); }
    double at(double t) const;
};

class Table {
public:
    Table(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }
    const std::vector<double>& time() const { return columns_.front(); }

    const std::vector<double>& column(const std::string& name) const;
    Waveform waveform(const std::string& name) const;

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// Output of `wrdata` with wr_singlescale and wr_vecnames set
Table parse_wrdata(std::istream& in, const std::string& source);
Table read_wrdata(const std::string& path);

}  // namespace measure
