// Column tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace maadll {

struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

// Throws MeasError on a missing header, a short or non-numeric row, or time that runs backwards.
Table read_table(std::istream& in);
Table read_table_file(const std::string& path);

// v at time `at`, linear between the simulator's points and held at the first and last
double value_at(const std::vector<double>& time, const std::vector<double>& v, double at);

}  // namespace maadll
