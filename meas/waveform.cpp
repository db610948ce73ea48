#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace maadll {

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw MeasError("no column " + name);
}

bool Table::has(const std::string& name) const
{
    for (const auto& n : names)
        if (n == name) return true;
    return false;
}

static bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && std::isfinite(value);
}

Table read_table(std::istream& in)
{
    Table table;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word;
        while (words >> word) table.names.push_back(word);
        if (!table.names.empty()) break;
    }
    if (table.names.size() < 2 || table.names.front() != "time")
        throw MeasError("table has no 'time ...' header");
    table.columns.assign(table.names.size(), {});

    std::size_t row = 1;
    while (std::getline(in, line)) {
        ++row;
        std::istringstream words(line);
        std::string word;
        std::size_t k = 0;
        while (words >> word) {
            double value;
            if (k >= table.names.size() || !parse_number(word, value))
                throw MeasError("bad value in row " + std::to_string(row) + ": " + word);
            table.columns[k++].push_back(value);
        }
        if (k == 0) continue;
        if (k != table.names.size())
            throw MeasError("row " + std::to_string(row) + " has " + std::to_string(k) + " values");
        const auto& time = table.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasError("time runs backwards in row " + std::to_string(row));
    }
    if (table.rows() < 2) throw MeasError("table has fewer than two rows");
    return table;
}

Table read_table_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw MeasError("cannot open " + path);
    return read_table(in);
}

double value_at(const std::vector<double>& time, const std::vector<double>& v, double at)
{
    if (time.empty() || time.size() != v.size()) throw MeasError("value_at: empty or mismatched trace");
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin()) return v.front();
    if (upper == time.end()) return v.back();
    const std::size_t k = static_cast<std::size_t>(upper - time.begin());
    return v[k - 1] + (v[k] - v[k - 1]) * (at - time[k - 1]) / (time[k] - time[k - 1]);
}

}  // namespace maadll
