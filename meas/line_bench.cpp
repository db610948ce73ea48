// Line bench: ref_buffer, line_bias and dll_line over eight bands and five vctrl points, then at the lock points
#include "benches.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "line.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

constexpr int bands = 8;
const std::vector<double> vctrl_grid = {0.5, 0.7, 0.9, 1.1, 1.3};
constexpr double vcal = 0.9;
constexpr double clock_start = 0.2 * ns;

// lock runs
constexpr double lock_offset = 0.05;
constexpr double filter_c = 0.45e-12;
constexpr int lock_edge = 4;
constexpr int spacing_cycles = 4;

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string volts_name(double vctrl)
{
    char text[16];
    std::snprintf(text, sizeof text, "%.1f", vctrl);
    std::string name = text;
    name[name.find('.')] = 'v';
    return name;
}

struct GridTiming {
    double period;
    double stop;
    int edge;  // which edge of tap 0 is traced
};

// At 0.5 V a cell can take several ns and its edges more, so that run uses the first rising edge of a clock
// that stays high for the whole run, and ends 60 ns after the edge, twice the slowest line seen (29.7 ns in
// the top band at ff). Its falling edge is never read.
GridTiming grid_timing(double vctrl)
{
    if (vctrl < 0.6) return {120 * ns, clock_start + 60 * ns, 1};
    if (vctrl < 0.8) return {6.25 * ns, clock_start + 1.5 * 6.25 * ns + 14 * ns, 2};
    return {3.125 * ns, clock_start + 1.5 * 3.125 * ns + 8 * ns, 2};
}

// A line too slow for the 60 ns run gets one rerun of 240 ns, again with the clock high throughout. Only the
// cold ss crossing needs it so far (about 150 ns through the top band at 0.5 V).
GridTiming long_timing()
{
    return {480 * ns, clock_start + 240 * ns, 1};
}

// A run that traces the first edge, with the clock high to its end, stops once that edge is through tap 8
// (edge_stop), since its stop time only bounds the slowest line: the 60 ns of a 0.5 V run hold about 8 ns of
// line at tt.
DeckJob line_job(const std::string& name, int band, double vctrl, const GridTiming& timing, bool sweep)
{
    return {name, "benches/line_run.sp",
            {{"vc", number(vctrl)}, {"per", number(timing.period)}, {"b0", number(band & 1)},
             {"b1", number((band >> 1) & 1)}, {"b2", number(band >> 2)}, {"tstop", number(timing.stop)},
             {"sweep", sweep ? "1" : "0"}, {"edge_stop", !sweep && timing.edge == 1 ? "1" : "0"}},
            false, {}};
}

std::string grid_name(int band, std::size_t point)
{
    return "grid_b" + std::to_string(band) + "_" + volts_name(vctrl_grid[point]);
}

Table run_table(const BenchEnv& env, const std::string& name)
{
    const std::string top = env.dir.front() == '/' ? env.dir : env.root + "/" + env.dir;
    return read_table_file(top + "/" + name + "/line_run.dat");
}

double line_delay(const std::vector<double>& times)
{
    return times.back() - times.front();
}

// Delay of one run's traced edge in ps, with the run named in any error
double run_delay(const BenchEnv& env, const std::string& name, Edge edge, int ordinal)
{
    try {
        const Table table = run_table(env, name);
        return line_delay(traced_edge(tap_edges(table, env.vdd / 2, edge), ordinal)) / ps;
    } catch (const MeasError& error) {
        throw MeasError("line bench: " + name + ": " + error.what());
    }
}

double nth(const std::vector<double>& edges, int ordinal, const std::string& what)
{
    if (edges.size() < static_cast<std::size_t>(ordinal))
        throw MeasError("line bench: " + what + " has no edge " + std::to_string(ordinal));
    return edges[ordinal - 1];
}

struct Mode {
    int mhz;
    double period;
    std::vector<double> locks;
    int band = -1;
};

// Three lock runs of one mode: delay, loop gain, power, tap edge and reference skew at the lock point
void report_mode(const BenchEnv& env, const Mode& mode, const std::vector<std::string>& names)
{
    const double level = env.vdd / 2;
    const double from = clock_start + 3 * mode.period;
    const double to = clock_start + 7 * mode.period;
    const std::string tag = std::to_string(mode.mhz);

    std::vector<double> delays;
    std::vector<double> pump;
    for (std::size_t n = 0; n < names.size(); ++n) {
        const Table table = run_table(env, names[n]);
        const auto& time = table.column("time");
        const auto rising = tap_edges(table, level, Edge::rising);
        const auto edge = traced_edge(rising, lock_edge);
        delays.push_back(line_delay(edge) / ps);
        pump.push_back(-window_mean(time, table.column("i(vddq)"), from, to));
        if (n != 1) continue;

        // power and edges at the lock point itself
        const double line = -window_mean(time, table.column("i(vdd)"), from, to) * env.vdd / 1e-6;
        const double ref = -window_mean(time, table.column("i(vddr)"), from, to) * env.vdd / 1e-6;
        const double bias = -window_mean(time, table.column("i(vddb)"), from, to) * env.vdd / 1e-6;
        const auto& tap4 = table.column("v(tap4a)");
        const double rise = nth(crossings(time, tap4, 0.8 * env.vdd, Edge::rising), 5, "tap 4 at 80%") -
                            nth(crossings(time, tap4, 0.2 * env.vdd, Edge::rising), 5, "tap 4 at 20%");
        const auto& ref_p = table.column("v(ref_p)");
        const auto& ref_n = table.column("v(ref_n)");
        const double skew = nth(crossings(time, ref_p, level, Edge::rising), 5, "ref_p") -
                            nth(crossings(time, ref_n, level, Edge::falling), 5, "ref_n");
        const double skew_fall = nth(crossings(time, ref_p, level, Edge::falling), 5, "ref_p") -
                                 nth(crossings(time, ref_n, level, Edge::rising), 5, "ref_n");

        std::vector<double> steps;
        for (std::size_t k = 0; k + 1 < edge.size(); ++k) steps.push_back(edge[k + 1] - edge[k]);
        double mean = 0;
        for (double step : steps) mean += step / steps.size();
        double step_dev = 0;
        for (double step : steps) step_dev = std::max(step_dev, std::fabs(step - mean));

        std::printf("power_lock%s_uw = %.6g\n", tag.c_str(), line + ref + bias);
        std::printf("power_line_lock%s_uw = %.6g\n", tag.c_str(), line);
        std::printf("power_ref_lock%s_uw = %.6g\n", tag.c_str(), ref);
        std::printf("power_bias_lock%s_uw = %.6g\n", tag.c_str(), bias);
        std::printf("tap_rise_lock%s_ps = %.6g\n", tag.c_str(), rise / ps);
        std::printf("ref_skew_lock%s_ps = %.6g\n", tag.c_str(), skew / ps);
        std::printf("ref_skew_fall_lock%s_ps = %.6g\n", tag.c_str(), skew_fall / ps);
        std::printf("tap_step_dev_lock%s_ps = %.6g\n", tag.c_str(), step_dev / ps);

        // spacing of adjacent taps on both edges
        const auto up = tap_spacing(rising, lock_edge, spacing_cycles, mode.period / 2);
        const auto down = tap_spacing(tap_edges(table, level, Edge::falling), lock_edge, spacing_cycles, mode.period / 2);
        const double worst = std::max(up.worst, down.worst) / ps;
        if (mode.mhz == 640) {
            for (std::size_t k = 0; k < up.spacings.size(); ++k)
                std::printf("spacing_k%zu_ps = %.6g\n", k, up.spacings[k] / ps);
            for (std::size_t k = 0; k < down.spacings.size(); ++k)
                std::printf("spacing_fall_k%zu_ps = %.6g\n", k, down.spacings[k] / ps);
            std::printf("tap_spacing_cycles = %d\n", std::min(up.cycles, down.cycles));
            std::printf("tap_spacing_diff_rise_ps = %.6g\n", up.worst / ps);
            std::printf("tap_spacing_diff_fall_ps = %.6g\n", down.worst / ps);
            std::printf("tap_spacing_diff_ps = %.6g\n", worst);
            std::printf("ref_skew_ps = %.6g\n", std::max(std::fabs(skew), std::fabs(skew_fall)) / ps);
        } else {
            std::printf("tap_spacing_diff_half_ps = %.6g\n", worst);
        }
    }

    // The printed lock point is the grid estimate moved by one Newton step on the three runs.
    const double slope = (delays[0] - delays[2]) / (2 * lock_offset);
    const double start = mode.locks[mode.band];
    std::printf("lock%s_band = %d\n", tag.c_str(), mode.band);
    std::printf("lock%s_v = %.6g\n", tag.c_str(), start + (delays[1] - mode.period / ps) / slope);
    std::printf("delay_lock%s_ps = %.6g\n", tag.c_str(), delays[1]);
    std::printf("alpha_lock%s = %.6g\n", tag.c_str(), pump[1] * std::fabs(slope) * ps / filter_c);
}

}  // namespace

int line_bench(const BenchEnv& env)
{
    const auto wall_start = std::chrono::steady_clock::now();

    // Grid runs, the slow 0.5 V ones first, and the bias sweep
    std::vector<DeckJob> jobs;
    for (std::size_t point = 0; point < vctrl_grid.size(); ++point) {
        const auto timing = grid_timing(vctrl_grid[point]);
        for (int band = 0; band < bands; ++band)
            jobs.push_back(line_job(grid_name(band, point), band, vctrl_grid[point], timing, false));
    }
    jobs.push_back(line_job("bias_sweep", 0, vcal, {3.125 * ns, 1 * ns, 2}, true));
    const auto results = run_decks(env, jobs, deck_workers(jobs.size()));

    const auto& sweep = results.back();
    for (const char* name : {"ib_0v5_ua", "ib_0v7_ua", "ib_0v9_ua", "ib_1v1_ua", "ib_1v3_ua"})
        std::printf("%s = %.6g\n", name, figure(sweep, name));

    // rising delay at every point, falling from 0.7 V up
    std::vector<std::vector<double>> rise(bands, std::vector<double>(vctrl_grid.size(), 0));
    std::vector<std::vector<double>> fall = rise;
    std::vector<int> slow_bands;
    jobs.clear();
    for (int band = 0; band < bands; ++band) {
        for (std::size_t point = 0; point < vctrl_grid.size(); ++point) {
            const auto timing = grid_timing(vctrl_grid[point]);
            const std::string name = grid_name(band, point);
            try {
                rise[band][point] = run_delay(env, name, Edge::rising, timing.edge);
            } catch (const MeasError&) {
                if (point > 0) throw;
                slow_bands.push_back(band);
                const auto slow = long_timing();
                jobs.push_back(line_job(name + "_long", band, vctrl_grid[point], slow, false));
            }
            if (point > 0) fall[band][point] = run_delay(env, name, Edge::falling, timing.edge);
        }
    }
    run_decks(env, jobs, deck_workers(jobs.size()));
    for (std::size_t n = 0; n < jobs.size(); ++n)
        rise[slow_bands[n]][0] = run_delay(env, jobs[n].name, Edge::rising, long_timing().edge);
    std::printf("long_runs = %zu\n", jobs.size());

    // Band figures. A band with no lock point in a mode keeps -1 there and prints no lock figure. This is the
    // one gap that does not fail the bench, since most bands cover only one of the two modes.
    Mode full{640, 1562.5 * ps, std::vector<double>(bands, -1)};
    Mode half{320, 3125 * ps, std::vector<double>(bands, -1)};
    for (int band = 0; band < bands; ++band) {
        std::printf("delay_b%d_lo_ps = %.6g\n", band, rise[band].front());
        std::printf("delay_b%d_hi_ps = %.6g\n", band, rise[band].back());
        full.locks[band] = lock_point(vctrl_grid, rise[band], full.period / ps);
        half.locks[band] = lock_point(vctrl_grid, rise[band], half.period / ps);
        if (full.locks[band] > 0) std::printf("lock640_b%d_v = %.6g\n", band, full.locks[band]);
        if (half.locks[band] > 0) std::printf("lock320_b%d_v = %.6g\n", band, half.locks[band]);
    }

    // range, overlap, rise against fall and the longest cell at vcal
    std::printf("f_max_mhz = %.6g\n", 1e6 / rise.front().back());
    std::printf("f_min_mhz = %.6g\n", 1e6 / rise.back().front());
    std::printf("overlap_pct = %.6g\n", band_overlap(rise));
    double rise_fall = 0;
    double cell = 0;
    for (int band = 0; band < bands; ++band) {
        for (std::size_t point = 1; point < vctrl_grid.size(); ++point)
            rise_fall = std::max(rise_fall, std::fabs(rise[band][point] - fall[band][point]));
        cell = std::max(cell, rise[band][2] / 8);
    }
    std::printf("rise_fall_max_ps = %.6g\n", rise_fall);
    std::printf("cell_max_0v9_ps = %.6g\n", cell);

    // Lock runs in the band nearest vcal, at its lock point and 50 mV either side. They run two periods past
    // the old eight so that the spacing reads at least four whole cycles on the falling edge too.
    jobs.clear();
    std::vector<Mode*> modes;
    for (Mode* mode : {&full, &half}) {
        mode->band = nearest_band(mode->locks, vcal);
        // No band at all leaves the mode's figures out, so a row on them fails as unread.
        if (mode->band < 0) {
            std::fprintf(stderr, "line bench: no band locks at %d MHz, so its lock figures are not printed\n", mode->mhz);
            continue;
        }
        modes.push_back(mode);
        for (const auto& [suffix, offset] : {std::pair{"low", -lock_offset}, {"mid", 0.0}, {"high", lock_offset}})
            jobs.push_back(line_job("lock" + std::to_string(mode->mhz) + "_" + suffix, mode->band,
                                    mode->locks[mode->band] + offset,
                                    {mode->period, clock_start + 10 * mode->period, lock_edge}, false));
    }
    run_decks(env, jobs, deck_workers(jobs.size()));
    for (const Mode* mode : modes) {
        const std::string tag = "lock" + std::to_string(mode->mhz) + "_";
        try {
            report_mode(env, *mode, {tag + "low", tag + "mid", tag + "high"});
        } catch (const MeasError& error) {
            throw MeasError("line bench: lock runs at " + std::to_string(mode->mhz) + " MHz: " + error.what());
        }
    }

    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
    std::printf("cpu_s = %.1f\n", child_cpu_seconds());
    std::printf("wall_s = %.1f\n", wall);
    return 0;
}

}  // namespace maadll
