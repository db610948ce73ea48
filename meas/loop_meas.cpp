// Lock, settling, static error and power of a closed-loop transient (loop benches)
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "edges.hpp"
#include "waveform.hpp"

using namespace maadll;

namespace {

struct Options {
    std::string data = "loop.dat";
    std::string errors_out;
    std::string reference = "v(tap0)";
    std::string feedback = "v(tap8)";
    std::string supply = "v(supply)";
    std::string enable_column;
    std::vector<std::string> via;
    double enable = -1;
    double settle_band = 40e-12;
    double lock_window = 100e-12;
    std::size_t last = 20;
};

[[noreturn]] void usage(const char* why)
{
    std::fprintf(stderr, "loop_meas: %s\n"
                         "usage: loop_meas --enable SECONDS|--enable-column COLUMN [--data FILE] [--errors FILE] [--reference COLUMN]\n"
                         "       [--via COLUMN ...] [--feedback COLUMN] [--supply COLUMN] [--settle-band SECONDS]\n"
                         "       [--lock-window SECONDS] [--last CYCLES]\n",
                 why);
    std::exit(2);
}

double number(const char* text)
{
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) usage("bad number");
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string key = argv[k];
        if (k + 1 >= argc) usage(("no value for " + key).c_str());
        const char* value = argv[++k];
        if (key == "--data") options.data = value;
        else if (key == "--errors") options.errors_out = value;
        else if (key == "--reference") options.reference = value;
        else if (key == "--feedback") options.feedback = value;
        else if (key == "--via") options.via.push_back(value);
        else if (key == "--supply") options.supply = value;
        else if (key == "--enable") options.enable = number(value);
        else if (key == "--enable-column") options.enable_column = value;
        else if (key == "--settle-band") options.settle_band = number(value);
        else if (key == "--lock-window") options.lock_window = number(value);
        else if (key == "--last") options.last = static_cast<std::size_t>(number(value));
        else usage(("unknown option " + key).c_str());
    }
    if (options.enable < 0 && options.enable_column.empty()) usage("--enable or --enable-column is required");
    if (options.last == 0) usage("--last must be positive");
    return options;
}

// Column i(vdd_line) becomes block name "line"
std::string block_of(const std::string& column)
{
    std::string name = column.substr(2, column.size() - 3);
    if (name.rfind("vdd_", 0) == 0) name = name.substr(4);
    return name;
}

}  // namespace

int main(int argc, char** argv)
{
    const Options options = parse(argc, argv);
    try {
        const Table table = read_table_file(options.data);
        const auto& time = table.column("time");
        const auto& supply = table.column(options.supply);
        const double level = 0.5 * supply.front();

        // Without --via, feedback edges are paired with reference edges by count. With the intermediate taps
        // given, each reference edge is traced through the line instead, which stays right when a pulse dies
        // inside the line at start-up. Either way a line two periods long reads an error of one period.
        const auto reference = crossings(time, table.column(options.reference), level, Edge::rising);
        const auto feedback = crossings(time, table.column(options.feedback), level, Edge::rising);
        std::vector<Cycle> cycles;
        if (options.via.empty()) {
            cycles = counted_cycles(reference, feedback);
        } else {
            std::vector<std::vector<double>> taps{reference};
            for (const auto& column : options.via) taps.push_back(crossings(time, table.column(column), level, Edge::rising));
            taps.push_back(feedback);
            if (reference.size() < 3) throw MeasError("fewer than three reference edges");
            std::vector<double> periods;
            for (std::size_t k = 1; k < reference.size(); ++k) periods.push_back(reference[k] - reference[k - 1]);
            std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
            cycles = traced_cycles(taps, periods[periods.size() / 2]);
        }
        std::vector<double> errors;
        for (const auto& cycle : cycles) errors.push_back(cycle.error);

        double enable = options.enable;
        if (!options.enable_column.empty()) {
            const auto rises = crossings(time, table.column(options.enable_column), level, Edge::rising);
            if (rises.empty()) throw MeasError(options.enable_column + " never rises");
            enable = rises.front();
        }
        std::size_t start = 0;
        while (start < cycles.size() && cycles[start].next_reference <= enable) ++start;
        if (errors.size() < start + options.last)
            throw MeasError("run ends " + std::to_string(errors.size() - start) + " cycles after enable, fewer than " +
                            std::to_string(options.last));

        const std::size_t settled = settle_index(errors, start, options.settle_band);
        bool locked = true;
        for (std::size_t k = errors.size() - options.last; k < errors.size(); ++k)
            locked = locked && std::fabs(errors[k]) <= options.lock_window;
        const double static_error = mean_of_last(errors, options.last);

        double peak = 0;
        for (std::size_t k = start; k < errors.size(); ++k) peak = std::max(peak, std::fabs(errors[k]));

        std::printf("cycles = %zu\n", errors.size() - start);
        std::printf("locked = %d\n", locked ? 1 : 0);
        std::printf("settle_cycles = %zu\n", settled - start);
        std::printf("static_error_ps = %.3f\n", std::fabs(static_error) * 1e12);
        std::printf("static_error_signed_ps = %.3f\n", static_error * 1e12);
        std::printf("start_error_ps = %.3f\n", errors[start] * 1e12);
        std::printf("peak_error_ps = %.3f\n", peak * 1e12);

        // Power over the same last cycles, whole reference periods
        const double t_from = cycles[cycles.size() - options.last].reference;
        const double t_to = cycles.back().next_reference;
        double total = 0;
        std::map<std::string, double> blocks;
        for (const auto& name : table.names) {
            if (name.size() < 4 || name.rfind("i(", 0) != 0 || name.back() != ')') continue;
            const double watts = mean_power(time, supply, table.column(name), t_from, t_to);
            blocks[block_of(name)] = watts;
            total += watts;
        }
        if (blocks.empty()) throw MeasError("no supply current column i(...)");
        for (const auto& [block, watts] : blocks) std::printf("power_%s_mw = %.4f\n", block.c_str(), watts * 1e3);
        std::printf("power_mw = %.4f\n", total * 1e3);

        if (!options.errors_out.empty()) {
            std::ofstream out(options.errors_out);
            if (!out) throw MeasError("cannot write " + options.errors_out);
            out << "# cycle time_ns error_ps\n";
            for (std::size_t k = 0; k < errors.size(); ++k)
                out << static_cast<long>(k) - static_cast<long>(start) << ' ' << cycles[k].next_reference * 1e9 << ' '
                    << errors[k] * 1e12 << '\n';
        }
    } catch (const MeasError& error) {
        std::fprintf(stderr, "loop_meas: %s\n", error.what());
        return 1;
    }
    return 0;
}
