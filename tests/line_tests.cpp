// Line bench measures on synthetic taps with known delays, lock points, overlaps and spacings
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "line.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
const std::vector<double> grid = {0.5, 0.7, 0.9, 1.1, 1.3};

// Tap k rises at rise0 + k * rise_cell and falls at fall0 + k * fall_cell, with 20 ps ramps from 0 to 1.8 V
Table trapezoid_taps(double rise0, double rise_cell, double fall0, double fall_cell)
{
    Table table;
    table.names.push_back("time");
    std::vector<double> time;
    for (int n = 0; n <= 8000; ++n) time.push_back(n * 1 * ps);
    table.columns.push_back(time);
    for (int k = 0; k < line_taps; ++k) {
        const double up = rise0 + k * rise_cell;
        const double down = fall0 + k * fall_cell;
        std::vector<double> v;
        for (double t : time) {
            const double rising = std::fmin(std::fmax((t - up) / (20 * ps) + 0.5, 0.0), 1.0);
            const double falling = std::fmin(std::fmax((down - t) / (20 * ps) + 0.5, 0.0), 1.0);
            v.push_back(1.8 * std::fmin(rising, falling));
        }
        table.names.push_back("v(tap" + std::to_string(k) + "a)");
        table.columns.push_back(v);
    }
    return table;
}

// Edges of every tap for `cycles` cycles, tap k of cycle n at start + n period + the spacings before it
std::vector<std::vector<double>> spaced_taps(const std::vector<double>& spacing, int cycles, double period)
{
    std::vector<std::vector<double>> taps(spacing.size() + 1);
    for (int n = 0; n < cycles; ++n) {
        double t = 100 * ps + n * period;
        taps[0].push_back(t);
        for (std::size_t k = 0; k < spacing.size(); ++k) {
            t += spacing[k];
            taps[k + 1].push_back(t);
        }
    }
    return taps;
}

std::vector<double> scaled(std::vector<double> values, double unit)
{
    for (auto& v : values) v *= unit;
    return values;
}

void test_edges(const std::string& folder)
{
    const Table table = trapezoid_taps(1 * ns, 200 * ps, 3 * ns, 250 * ps);
    const auto rising = tap_edges(table, 0.9, Edge::rising);
    const auto falling = tap_edges(table, 0.9, Edge::falling);
    check(rising.size() == 9 && falling.size() == 9, "tap edges: one list a tap");
    const auto up = traced_edge(rising, 1);
    const auto down = traced_edge(falling, 1);
    near(up.front(), 1 * ns, 0.01 * ps, "tap edges: tap 0 rises at 1 ns");
    near(up.back() - up.front(), 1600 * ps, 0.01 * ps, "tap edges: rising delay is 8 cells of 200 ps");
    near(down.back() - down.front(), 2000 * ps, 0.01 * ps, "tap edges: falling delay is 8 cells of 250 ps");

    Table short_of_one = table;
    short_of_one.names[9] = "v(tap8b)";
    throws([&] { tap_edges(short_of_one, 0.9, Edge::rising); }, "tap edges: a missing tap column fails");

    const std::string path = folder + "/garbled.dat";
    std::ofstream(path) << " time v(tap0a)\n 0 0\n 1e-12 zero\n";
    throws([&] { read_table_file(path); }, "tap edges: a garbled table fails");
}

void test_traced_edge(const std::string&)
{
    // Tap 1 has a stray edge before tap 0's second edge, which the trace must step over.
    auto taps = spaced_taps(std::vector<double>(8, 200 * ps), 3, 1562.5 * ps);
    const auto second = traced_edge(taps, 2);
    near(second.front(), 100 * ps + 1562.5 * ps, 1e-18, "traced edge: second edge of tap 0");
    near(second.back() - second.front(), 1600 * ps, 1e-18, "traced edge: 1600 ps through the line");
    taps[1].insert(taps[1].begin() + 1, 100 * ps + 1500 * ps);
    near(traced_edge(taps, 2)[1] - second[0], 200 * ps, 1e-18, "traced edge: the first tap 1 edge after tap 0's, not the stray");

    throws([&] { traced_edge(taps, 0); }, "traced edge: edge 0 fails");
    throws([&] { traced_edge(taps, 4); }, "traced edge: an edge tap 0 never had fails");
    taps[8].pop_back();
    throws([&] { traced_edge(taps, 3); }, "traced edge: a missing edge on the last tap fails");
    throws([&] { traced_edge({{1e-9}}, 1); }, "traced edge: one tap fails");
}

void test_lock_point(const std::string&)
{
    // 1/delay = (v - 0.1) / 1000 ps, so interpolation in 1/delay is exact
    std::vector<double> delays;
    for (double v : grid) delays.push_back(1000 / (v - 0.1));
    near(lock_point(grid, delays, 1562.5), 0.74, 1e-12, "lock point: 1562.5 ps at 0.74 V");
    near(lock_point(grid, delays, 2000), 0.6, 1e-12, "lock point: interpolated in 1/delay, not in delay (0.62)");
    near(lock_point(grid, delays, 1250), 0.9, 1e-12, "lock point: a target on a grid point");
    near(lock_point(grid, delays, 3125), -1, 0, "lock point: longer than the band reaches gives -1");
    near(lock_point(grid, delays, 800), -1, 0, "lock point: shorter than the band reaches gives -1");

    throws([&] { lock_point(grid, {2500, 1666, 1250}, 1562.5); }, "lock point: a short delay list fails");
    throws([&] { lock_point(grid, {2500, 1666, 0, 1000, 833}, 1562.5); }, "lock point: a zero delay fails");
    throws([&] { lock_point({1.3, 1.1, 0.9, 0.7, 0.5}, delays, 1562.5); }, "lock point: a falling grid fails");
}

void test_overlap(const std::string&)
{
    const std::vector<double> a = {2000, 1750, 1500, 1250, 1000};
    const std::vector<double> b = {1500, 1350, 1200, 1050, 900};  // 600 ps wide, shares 1500 to 1000
    const std::vector<double> c = {1150, 1000, 850, 700, 550};    // shares 1150 to 900 with b
    near(band_overlap({a, b}), 100.0 * 500 / 600, 1e-9, "overlap: shared range over the narrower band");
    near(band_overlap({b, c}), 100.0 * 250 / 600, 1e-9, "overlap: second pair alone");
    near(band_overlap({a, b, c}), 100.0 * 250 / 600, 1e-9, "overlap: the worse pair last");
    const std::vector<double> d = {2600, 2350, 2100, 1850, 1600};  // shares 2000 to 1600 with a
    near(band_overlap({d, a, b}), 100.0 * 400 / 1000, 1e-9, "overlap: the worse pair first");
    near(band_overlap({a, scaled(a, 0.4)}), -100.0 * 200 / 400, 1e-9, "overlap: a gap reads negative");

    throws([&] { band_overlap({a}); }, "overlap: one band fails");
    throws([&] { band_overlap({a, {1500, 1000}}); }, "overlap: unequal grids fail");
    throws([&] { band_overlap({a, {900, 1000, 1100, 1200, 1300}}); }, "overlap: a band that slows with vctrl fails");
}

void test_nearest_band(const std::string&)
{
    check(nearest_band({-1, 1.2, 0.85, 0.97}, 0.9) == 2, "nearest band: 50 mV below beats 70 mV above");
    check(nearest_band({0.97, 0.85, 1.2, -1}, 0.9) == 1, "nearest band: the same in reverse order");
    check(nearest_band({0.95, 0.85}, 0.9) == 0, "nearest band: a tie goes to the lower band");
    check(nearest_band({-1, -1, -1}, 0.9) == -1, "nearest band: no lock point gives -1");
    check(nearest_band({-1, 0.6, -1}, 0.9) == 1, "nearest band: a lone band far from vcal");
}

void test_spacing(const std::string&)
{
    const double period = 1562.5 * ps;
    const std::vector<double> spacing = scaled({195, 195, 195, 207, 198, 195, 195, 195}, ps);
    auto taps = spaced_taps(spacing, 10, period);

    // The last cycle runs off the end of the run, and tap 4 alternates 2 ps either way from cycle to cycle.
    for (int k = 6; k < 9; ++k) taps[k].pop_back();
    for (std::size_t n = 0; n < taps[4].size(); ++n) taps[4][n] += (n % 2 ? 2 : -2) * ps;
    const auto result = tap_spacing(taps, 4, 4, period / 2);
    check(result.cycles == 6, "spacing: cycles 4 to 9 read, the cut tenth left out");
    near(result.spacings[3], 207 * ps, 1e-15, "spacing: tap 4 wobble averages out");
    near(result.spacings[0], 195 * ps, 1e-15, "spacing: tap 1 minus tap 0");
    near(result.worst, 12 * ps, 1e-15, "spacing: worst difference is 207 against 195");

    std::vector<double> reversed(spacing.rbegin(), spacing.rend());
    near(tap_spacing(spaced_taps(reversed, 8, period), 4, 4, period / 2).worst, 12 * ps, 1e-15,
         "spacing: the same worst with the line reversed");
    near(tap_spacing(spaced_taps(scaled({195, 199, 195, 195, 195, 195, 195, 195}, ps), 8, period), 1, 4, period / 2).worst,
         4 * ps, 1e-15, "spacing: one long cell gives its own excess");

    throws([&] { tap_spacing(spaced_taps(spacing, 6, period), 4, 4, period / 2); }, "spacing: three cycles fail");
    auto gap = spaced_taps(spacing, 10, period);
    gap[5].erase(gap[5].begin() + 5);
    throws([&] { tap_spacing(gap, 4, 4, period / 2); }, "spacing: a lost edge in the line fails");
    throws([&] { tap_spacing({{1e-9}, {1.2e-9}}, 1, 1, period); }, "spacing: two taps fail");
}

void test_window_mean(const std::string&)
{
    const std::vector<double> time = {0, 1 * ns, 4 * ns, 10 * ns};
    const std::vector<double> ramp = {0, 0.1, 0.4, 1.0};
    near(window_mean(time, ramp, 2.5 * ns, 7.5 * ns), 0.5, 1e-12, "window mean: middle of a ramp");
    near(window_mean(time, {2, 2, 2, 2}, 0.5 * ns, 9 * ns), 2, 1e-12, "window mean: a constant");
    near(window_mean({0, 1 * ns, 2 * ns}, {0, 4e-6, 0}, 0, 2 * ns), 2e-6, 1e-18, "window mean: a triangle");
    throws([&] { window_mean(time, ramp, 5 * ns, 11 * ns); }, "window mean: past the end fails");
    throws([&] { window_mean(time, ramp, 5 * ns, 5 * ns); }, "window mean: an empty window fails");
    throws([&] { window_mean(time, {0, 1}, 0, 1 * ns); }, "window mean: unequal columns fail");
}

const test::Case edges_case("line_edges", test_edges);
const test::Case traced_case("line_traced_edge", test_traced_edge);
const test::Case lock_case("line_lock_point", test_lock_point);
const test::Case overlap_case("line_overlap", test_overlap);
const test::Case nearest_case("line_nearest_band", test_nearest_band);
const test::Case spacing_case("line_spacing", test_spacing);
const test::Case mean_case("line_window_mean", test_window_mean);

}  // namespace
