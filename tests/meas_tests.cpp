// Measurement code on synthetic edges with known answers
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

#include "check.hpp"
#include "edges.hpp"
#include "waveform.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;
constexpr double period = 1562.5 * ps;
constexpr double swing = 1.8;

// Trapezoid clock sampled every step: rising edges at rise[k] (mid-swing), high for width[k], 50 ps edges
struct Clock {
    std::vector<double> rise;
    std::vector<double> width;
    double value(double t) const
    {
        constexpr double edge = 50 * ps;
        for (std::size_t k = 0; k < rise.size(); ++k) {
            const double up = rise[k] - edge / 2;
            const double down = rise[k] + width[k] - edge / 2;
            if (t < up) continue;
            if (t < up + edge) return swing * (t - up) / edge;
            if (t < down) return swing;
            if (t < down + edge) return swing * (1 - (t - down) / edge);
        }
        return 0;
    }
};

Clock regular(double first, double spacing, int count, double duty = 0.5)
{
    Clock clock;
    for (int k = 0; k < count; ++k) {
        clock.rise.push_back(first + k * spacing);
        clock.width.push_back(duty * spacing);
    }
    return clock;
}

std::vector<double> samples(double stop, double step)
{
    std::vector<double> time;
    for (double t = 0; t <= stop; t += step) time.push_back(t);
    return time;
}

std::vector<double> sampled(const Clock& clock, const std::vector<double>& time)
{
    std::vector<double> v;
    for (double t : time) v.push_back(clock.value(t));
    return v;
}

// Feedback edge i is reference edge i delayed by one period plus error[i]
Clock line_output(const Clock& reference, const std::vector<double>& error, double periods = 1)
{
    Clock out;
    for (std::size_t k = 0; k < error.size() && k < reference.rise.size(); ++k) {
        out.rise.push_back(reference.rise[k] + periods * period + error[k]);
        out.width.push_back(0.5 * period);
    }
    return out;
}

void test_crossings()
{
    const auto time = samples(12e-9, 7 * ps);
    const Clock clock = regular(1e-9, period, 6, 0.4);
    const auto v = sampled(clock, time);
    const auto rising = crossings(time, v, swing / 2, Edge::rising);
    const auto falling = crossings(time, v, swing / 2, Edge::falling);
    check(rising.size() == 6 && falling.size() == 6, "crossings: six rising and six falling edges");
    if (rising.size() == 6 && falling.size() == 6) {
        near(rising[2], 1e-9 + 2 * period, 0.1 * ps, "crossings: third rising edge time");
        near(falling[2], 1e-9 + 2.4 * period, 0.1 * ps, "crossings: third falling edge time");
    }
    throws([&] { crossings(time, std::vector<double>(3, 0.0), 0.9, Edge::rising); }, "crossings: unequal lengths fail");
}

void test_known_delay()
{
    const auto time = samples(20e-9, 5 * ps);
    const Clock reference = regular(0.5e-9, period, 12);
    for (double delay : {+37 * ps, -25 * ps}) {
        const Clock feedback = line_output(reference, std::vector<double>(12, delay));
        const auto errors = cycle_errors(crossings(time, sampled(reference, time), 0.9, Edge::rising),
                                         crossings(time, sampled(feedback, time), 0.9, Edge::rising));
        check(errors.size() >= 10, "known delay: ten cycles paired");
        near(mean_of_last(errors, 10), delay, 0.2 * ps, "known delay: error and its sign for " +
                                                           std::to_string(delay / ps) + " ps");
    }
}

void test_pairing_by_count()
{
    // A line locked on two periods reads one whole period of error, never zero
    const auto time = samples(24e-9, 5 * ps);
    const Clock reference = regular(0.5e-9, period, 14);
    const Clock feedback = line_output(reference, std::vector<double>(14, 0.0), 2);
    const auto errors = cycle_errors(crossings(time, sampled(reference, time), 0.9, Edge::rising),
                                     crossings(time, sampled(feedback, time), 0.9, Edge::rising));
    near(mean_of_last(errors, 5), period, 0.2 * ps, "pairing: two-period line reads one period");
    throws([] { cycle_errors({1e-9}, {2e-9}); }, "pairing: one reference edge fails");
    throws([] { cycle_errors({1e-9, 2e-9}, {0.5e-9}); }, "pairing: no feedback after first reference fails");
}

// Four taps: reference, two inner taps and feedback, each stage a third of the line delay
std::vector<std::vector<double>> line_taps(const std::vector<double>& reference, double line_delay, bool drop_first)
{
    std::vector<std::vector<double>> taps{reference, {}, {}, {}};
    for (std::size_t i = 0; i < reference.size(); ++i)
        for (int k = 1; k <= 3; ++k)
            if (!(drop_first && i == 0 && k >= 2)) taps[k].push_back(reference[i] + k * line_delay / 3);
    return taps;
}

void test_traced_pairing()
{
    std::vector<double> reference;
    for (int i = 0; i < 12; ++i) reference.push_back(1e-9 + i * period);

    // The first pulse dies after the first inner tap: tracing skips it, counting is one period off
    const auto taps = line_taps(reference, period + 30 * ps, true);
    const auto traced = traced_cycles(taps, period);
    check(traced.size() == 10, "traced: the dead pulse is skipped");
    near(traced.back().error, 30 * ps, 0.01 * ps, "traced: error after a dead pulse");
    near(traced.front().reference, reference[1], 0.01 * ps, "traced: first traced cycle starts on the second edge");
    const auto counted = counted_cycles(reference, taps.back());
    near(counted.back().error, period + 30 * ps, 0.01 * ps, "counted: a dead pulse makes the count read a period late");

    // A line two periods long reads one period of error, with stages of 2T/3 still under max_cell
    const auto two = traced_cycles(line_taps(reference, 2 * period, false), period);
    near(two.back().error, period, 0.01 * ps, "traced: two-period line reads one period");

    // An early line reads negative
    const auto early = traced_cycles(line_taps(reference, period - 45 * ps, false), period);
    near(early.back().error, -45 * ps, 0.01 * ps, "traced: short line reads negative");

    // A tap with no edge, or edges later than max_cell, leaves no copy
    auto silent = line_taps(reference, period, false);
    silent[2].clear();
    throws([&] { traced_cycles(silent, period); }, "traced: a silent tap fails");
    std::vector<std::vector<double>> late{reference, {}};
    for (double edge : reference) late[1].push_back(edge + 0.95 * period);
    throws([&] { traced_cycles(late, 0.9 * period); }, "traced: a stage longer than max_cell fails");
    throws([&] { traced_cycles({reference}, period); }, "traced: one tap fails");
}

void test_settling()
{
    // Error 100 ps shrinking by 13% a cycle crosses 40 ps after seven cycles
    std::vector<double> errors;
    for (int k = 0; k < 40; ++k) errors.push_back(-100 * ps * std::pow(0.87, k));
    check(settle_index(errors, 0, 40 * ps) == 7, "settling: seven cycles to 40 ps");
    errors[20] = 45 * ps;
    check(settle_index(errors, 0, 40 * ps) == 21, "settling: a late excursion restarts the count");
    check(settle_index(errors, 30, 40 * ps) == 30, "settling: counted from the start index");
    errors.back() = 60 * ps;
    check(settle_index(errors, 0, 40 * ps) == errors.size(), "settling: never settled reads the end");
    near(mean_of_last({1, 2, 3, 10, 20}, 2), 15, 1e-12, "static error: mean of the last values");
    throws([] { mean_of_last({1.0}, 2); }, "static error: too few values fail");
}

void test_duty()
{
    const auto time = samples(15e-9, 5 * ps);
    for (double duty : {0.40, 0.55}) {
        const auto v = sampled(regular(0.5e-9, period, 9, duty), time);
        const double got = duty_cycle(crossings(time, v, 0.9, Edge::rising), crossings(time, v, 0.9, Edge::falling));
        near(got, duty, 0.001, "duty: " + std::to_string(duty));
    }
    throws([] { duty_cycle({1e-9}, {1.5e-9}); }, "duty: one period is not enough");
    throws([] { duty_cycle({1e-9, 2e-9, 3e-9}, {1.5e-9}); }, "duty: a missing falling edge fails");
}

void test_linearity()
{
    const double lsb = period / 16;
    std::vector<double> delays;
    for (int c = 0; c < 16; ++c) delays.push_back(300 * ps + c * lsb);

    auto line = delays;
    for (int c = 4; c < 16; ++c) line[c] += 0.5 * lsb;  // step 3 is 1.5 LSB, the wrap step 0.5 LSB
    auto result = code_linearity(line, period);
    near(result.dnl[3], 0.5, 1e-9, "dnl: long step");
    near(result.dnl[15], -0.5, 1e-9, "dnl: wrap step");
    near(result.inl[10], 0.5, 1e-9, "inl: after the long step");

    // Unequal worst values in both orders: the larger magnitude wins, with its sign
    auto positive_first = delays;
    for (int c = 3; c < 16; ++c) positive_first[c] += 0.4 * lsb;
    for (int c = 9; c < 16; ++c) positive_first[c] -= 0.6 * lsb;
    near(code_linearity(positive_first, period).worst_dnl, -0.6, 1e-9, "dnl: worst is the later, larger step");
    auto negative_first = delays;
    for (int c = 3; c < 16; ++c) negative_first[c] -= 0.6 * lsb;
    for (int c = 9; c < 16; ++c) negative_first[c] += 0.4 * lsb;
    near(code_linearity(negative_first, period).worst_dnl, -0.6, 1e-9, "dnl: worst is the earlier, larger step");
    auto small_later = delays;
    for (int c = 3; c < 16; ++c) small_later[c] += 0.7 * lsb;
    for (int c = 9; c < 16; ++c) small_later[c] -= 0.2 * lsb;
    near(code_linearity(small_later, period).worst_inl, 0.7, 1e-9, "inl: worst is the larger, earlier value");
    throws([] { code_linearity({1e-9}, 1e-9); }, "linearity: one code fails");
    throws([] { code_linearity({1e-9, 2e-9}, 0); }, "linearity: zero period fails");
}

void test_power()
{
    const std::vector<double> time = {0, 1e-9, 2e-9, 4e-9};
    const std::vector<double> volts = {1.8, 1.8, 1.8, 1.8};
    const std::vector<double> amps = {-1e-3, -1e-3, -3e-3, -3e-3};
    near(mean_power(time, volts, amps, 0, 1e-9), 1.8e-3, 1e-9, "power: constant current");
    near(mean_power(time, volts, amps, 0, 4e-9), 1.8e-3 * (1 + 2 + 6) / 4, 1e-9, "power: ramp and step");
    throws([&] { mean_power(time, volts, amps, 0, 5e-9); }, "power: window past the run fails");
    throws([&] { mean_power(time, volts, {1.0}, 0, 1e-9); }, "power: short current column fails");
}

void test_tables()
{
    std::istringstream good(" time v(tap0) i(vdd_line)\n 0 0 -1e-3\n 1e-12 0.1 -1e-3\n");
    const Table table = read_table(good);
    check(table.rows() == 2 && table.has("i(vdd_line)"), "table: header and rows read");
    near(table.column("v(tap0)")[1], 0.1, 1e-15, "table: value in place");
    throws([&] { table.column("v(tap8)"); }, "table: missing column fails");

    std::istringstream empty("");
    throws([&] { read_table(empty); }, "table: empty input fails");
    std::istringstream no_time("v(a) v(b)\n1 2\n3 4\n");
    throws([&] { read_table(no_time); }, "table: header without time fails");
    std::istringstream garbled("time v(a)\n0 0\n1e-12 abc\n");
    throws([&] { read_table(garbled); }, "table: non-numeric value fails");
    std::istringstream short_row("time v(a) v(b)\n0 0 0\n1e-12 1\n");
    throws([&] { read_table(short_row); }, "table: short row fails");
    std::istringstream backwards("time v(a)\n0 0\n2e-12 1\n1e-12 1\n");
    throws([&] { read_table(backwards); }, "table: time running backwards fails");
    std::istringstream one_row("time v(a)\n0 0\n");
    throws([&] { read_table(one_row); }, "table: a single row fails");
    throws([] { read_table_file("/nonexistent/loop.dat"); }, "table: missing file fails");

    // value between points, at a point and held past either end
    const std::vector<double> time = {0, 1e-12, 3e-12};
    const std::vector<double> v = {0.0, 1.0, 0.2};
    near(value_at(time, v, 0.5e-12), 0.5, 1e-12, "value_at: rising segment");
    near(value_at(time, v, 2e-12), 0.6, 1e-12, "value_at: falling segment");
    near(value_at(time, v, 1e-12), 1.0, 1e-12, "value_at: on a point");
    near(value_at(time, v, -1e-12), 0.0, 1e-12, "value_at: held before the first point");
    near(value_at(time, v, 9e-12), 0.2, 1e-12, "value_at: held after the last point");
    throws([&] { value_at(time, {1.0, 2.0}, 0); }, "value_at: short column fails");
    throws([] { value_at({}, {}, 0); }, "value_at: empty trace fails");
}

// The loop bench's post-processor, end to end, on tables written here
std::string write_loop_table(const std::string& path, double periods, double start_error, bool dead_first = false)
{
    const auto time = samples(60e-9, 5 * ps);
    const Clock reference = regular(0.5e-9, period, 38);
    std::vector<double> error;
    for (int k = 0; k < 38; ++k) error.push_back(k < 3 ? start_error : start_error * std::pow(0.87, k - 2));
    Clock feedback = line_output(reference, error, periods);
    Clock inner;
    for (std::size_t k = 0; k < feedback.rise.size(); ++k) {
        inner.rise.push_back(0.5 * (reference.rise[k] + feedback.rise[k]));
        inner.width.push_back(0.5 * period);
    }
    if (dead_first) {
        feedback.rise.erase(feedback.rise.begin());
        feedback.width.erase(feedback.width.begin());
    }
    std::ofstream out(path);
    out << "time v(tap0) v(tap4) v(tap8) v(supply) v(enable) i(vdd_line) i(vdd_pump)\n";
    for (double t : time)
        out << t << ' ' << reference.value(t) << ' ' << inner.value(t) << ' ' << feedback.value(t) << " 1.8 "
            << (t < 2e-9 ? 0.0 : 1.8) << " -1e-3 -0.5e-3\n";
    return path;
}

std::map<std::string, double> run_loop_meas(const std::string& arguments, int& status)
{
    std::map<std::string, double> figures;
    // loop_meas is built beside this runner, in whatever BIN the build used
    const auto tool = std::filesystem::read_symlink("/proc/self/exe").parent_path() / "loop_meas";
    FILE* pipe = popen((tool.string() + " " + arguments + " 2>/dev/null").c_str(), "r");
    if (!pipe) {
        status = -1;
        return figures;
    }
    char line[256];
    while (std::fgets(line, sizeof line, pipe)) {
        char name[128];
        double value;
        if (std::sscanf(line, "%127s = %lf", name, &value) == 2) figures[name] = value;
    }
    status = pclose(pipe);
    return figures;
}

void test_loop_meas(const std::string& folder)
{
    int status = 0;
    const std::string locked = write_loop_table(folder + "/locked.dat", 1, -100 * ps);
    auto figures = run_loop_meas("--data " + locked + " --enable 2e-9", status);
    check(status == 0, "loop_meas: clean table exits 0");
    near(figures["locked"], 1, 0, "loop_meas: locked line reads 1");
    near(figures["settle_cycles"], 8, 1, "loop_meas: settling cycles");
    near(figures["power_mw"], 2.7, 1e-3, "loop_meas: total power");
    near(figures["power_pump_mw"], 0.9, 1e-3, "loop_meas: power per block");
    double expected = 0;
    for (int k = 17; k < 37; ++k) expected += -100 * std::pow(0.87, k - 2) / 20;
    near(figures["static_error_signed_ps"], expected, 0.2, "loop_meas: signed static error over the last 20 cycles");
    near(figures["static_error_ps"], -expected, 0.2, "loop_meas: static error magnitude");

    const std::string two = write_loop_table(folder + "/two_periods.dat", 2, 0);
    figures = run_loop_meas("--data " + two + " --enable 2e-9", status);
    near(figures["locked"], 0, 0, "loop_meas: two-period line reads unlocked");

    const std::string dead = write_loop_table(folder + "/dead_first.dat", 1, -100 * ps, true);
    figures = run_loop_meas("--data " + dead + " --enable 2e-9", status);
    near(figures["locked"], 0, 0, "loop_meas: counting after a dead first pulse reads unlocked");
    figures = run_loop_meas("--data " + dead + " --enable 2e-9 --via 'v(tap4)'", status);
    check(status == 0, "loop_meas: traced run exits 0");
    near(figures["locked"], 1, 0, "loop_meas: tracing after a dead first pulse reads locked");
    near(figures["static_error_signed_ps"], expected, 0.2, "loop_meas: traced static error");
    figures = run_loop_meas("--data " + two + " --enable 2e-9 --via 'v(tap4)'", status);
    near(figures["locked"], 0, 0, "loop_meas: traced two-period line reads unlocked");

    figures = run_loop_meas("--data " + folder + "/missing.dat --enable 2e-9", status);
    check(status != 0, "loop_meas: missing data exits non-zero");
    {
        std::ofstream out(folder + "/garbled.dat");
        out << "time v(tap0)\n0 0\n1e-12 nan?\n";
    }
    figures = run_loop_meas("--data " + folder + "/garbled.dat --enable 2e-9", status);
    check(status != 0, "loop_meas: garbled data exits non-zero");
    figures = run_loop_meas("--data " + locked, status);
    check(status != 0, "loop_meas: missing enable time exits non-zero");
    figures = run_loop_meas("--data " + locked + " --enable-column 'v(enable)'", status);
    check(status == 0, "loop_meas: enable time from its column");
    near(figures["settle_cycles"], 8, 1, "loop_meas: settling counted from the enable column");
    figures = run_loop_meas("--data " + locked + " --enable-column 'v(enabled)'", status);
    check(status != 0, "loop_meas: missing enable column exits non-zero");
}

void run_all(const std::string& folder)
{
    test_crossings();
    test_known_delay();
    test_pairing_by_count();
    test_traced_pairing();
    test_settling();
    test_duty();
    test_linearity();
    test_power();
    test_tables();
    test_loop_meas(folder);
}

const test::Case edges_case("edges", run_all);

}  // namespace
