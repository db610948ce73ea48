// Whole-core fine walk: the transistor core closed at 640 MHz while the fine code walks through every code, a
// recorded run outside CI that cross-checks the line and interpolator bench
#include "benches.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "fine.hpp"
#include "loop_model.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

constexpr double period = 1562.5 * ps;
constexpr double start_offset = 100 * ps;
constexpr double reset_release = 2 * ns;
constexpr double first_clock = 2.5 * ns;
constexpr double select_edge = 100 * ps;

// The divider leaves reset in state 0 and loads the selects in state 4, so its first load pulse follows the
// fourth tap 6 edge, the copy of clk_in edge 3, and then one every 16 edges. Every select changes at state 12,
// half a load period from either load. The run checks where the loads really were.
constexpr int load_states = 16;
constexpr int first_load_edge = 3;
constexpr int select_lead = 8;
constexpr double load_margin = 4 * period;

// Cycles, counted in reference periods. The first code is read from the first load at least 32 cycles after
// enable, and the run fails unless the loop error has stayed within settle_bound of its mean over that first
// read by then. A code is read over 8 cycles from the fourth cycle after its load, since the new select lands
// on an out_a fall within two cycles.
constexpr int open_loop_cycles = 10;
constexpr int lock_cycles = 32;
constexpr int settle_cycles = 4;
constexpr int measured_cycles = 8;
constexpr double settle_bound = 8 * ps;
constexpr double runt_fraction = 0.4;

// T/25 saved only 7% of the CPU and moved edges by up to 24 ps, so the ceiling stays at T/50.
constexpr double step_ceiling = period / 50;

// A corner run goes up through every code, across the wrap, and back down through every code (32 steps).
// A mismatch sample feeds only dnl, inl and duty, so it walks the 16 codes up once and never crosses the wrap.
std::vector<int> walk_codes(bool sample)
{
    std::vector<int> codes;
    for (int code = 0; code < fine_codes; ++code) codes.push_back(code);
    if (sample) return codes;
    for (int code = fine_codes; code >= 0; --code) codes.push_back(code % fine_codes);
    return codes;
}

bool mismatch_sample()
{
    const char* seed = std::getenv("SIGNOFF_SEED");
    return seed != nullptr && *seed != '\0';
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double clock_edge(int index)
{
    return first_clock + index * period;
}

// sel_a and sel_b bits as PWL sources, each bit switched at the change times of the codes that move it
void write_selects(const std::string& path, const std::vector<int>& codes, const std::vector<double>& changes,
                   double vdd)
{
    std::ofstream out(path);
    if (!out) throw MeasError("fine_core bench: can't write " + path);
    out.precision(12);
    for (const char* mux : {"a", "b"}) {
        for (int bit = 0; bit < 3; ++bit) {
            const auto level = [&](int code) {
                const auto selects = fine_selects(code);
                const int value = mux[0] == 'a' ? selects.sel_a : selects.sel_b;
                return ((value >> bit) & 1) * vdd;
            };
            double now = level(codes.front());
            out << "vsel" << mux << bit << " sel" << mux << bit << "_source 0 pwl(0 " << now << '\n';
            for (std::size_t n = 1; n < codes.size(); ++n) {
                const double next = level(codes[n]);
                if (next == now) continue;
                out << "+ " << changes[n] << ' ' << now << ' ' << changes[n] + select_edge << ' ' << next << '\n';
                now = next;
            }
            out << "+ )\n";
        }
    }
}

std::vector<double> crossings_of(const Table& table, const std::string& column, Edge edge)
{
    const double level = 0.5 * table.column("v(supply)").front();
    return crossings(table.column("time"), table.column(column), level, edge);
}

// Loop error (tap 8 minus tap 0 minus one period) of every traced cycle
std::vector<Cycle> trace(const Table& table)
{
    std::vector<std::vector<double>> taps;
    for (int k = 0; k <= 8; ++k)
        taps.push_back(crossings_of(table, "v(xcore.tap" + std::to_string(k) + "c)", Edge::rising));
    return traced_cycles(taps, period);
}

// Phases, duty, loop error and runt pulses of a walk run. Entry n of codes is loaded by the first load
// pulse after changes[n].
void measure_walk(const Table& table, const std::vector<int>& codes, const std::vector<double>& changes,
                  double enable)
{
    const auto reference = crossings_of(table, "v(clk_in)", Edge::rising);
    const auto rising = crossings_of(table, "v(clk_fine)", Edge::rising);
    const auto falling = crossings_of(table, "v(clk_fine)", Edge::falling);
    const auto loads = crossings_of(table, "v(xcore.load)", Edge::rising);
    const auto cycles = trace(table);

    // Each entry is read after the first load that follows its select change. A load closer than four
    // periods to a change means the divider did not count as planned, and the walk can't be trusted.
    std::vector<double> window_start;
    for (std::size_t n = 0; n < codes.size(); ++n) {
        const auto next = std::upper_bound(loads.begin(), loads.end(), changes[n]);
        if (next == loads.end()) throw MeasError("fine_core bench: no load pulse after the change to entry " + std::to_string(n));
        const bool late_enough = *next - changes[n] >= load_margin;
        const bool early_enough = next == loads.begin() || changes[n] - *(next - 1) >= load_margin;
        if (n > 0 && (!late_enough || !early_enough))
            throw MeasError("fine_core bench: a load pulse falls within four periods of the select change to entry " +
                            std::to_string(n) + " at " + number(changes[n] / ns) + " ns");
        const double start = *next + settle_cycles * period;
        const double end = start + measured_cycles * period;
        if (next + 1 != loads.end() && *(next + 1) < end)
            throw MeasError("fine_core bench: entry " + std::to_string(n) + " is reloaded before it is read");
        window_start.push_back(start);
    }

    // lock before the first read
    const double first_read = window_start.front();
    const double settled = settled_time(cycles, enable, first_read, first_read + measured_cycles * period, settle_bound);
    std::printf("lock_settle_cycles = %.0f\n", std::ceil((settled - enable) / period));
    std::printf("lock_read_cycles = %.0f\n", std::round((first_read - enable) / period));
    if (settled > first_read)
        throw MeasError("fine_core bench: the loop error is still more than 8 ps from its mean when code reading starts");

    // phase, duty and loop error of every entry
    std::vector<double> phases(fine_codes, 0);
    std::vector<double> locked(fine_codes, 0);
    std::vector<double> duties;
    double spread = 0;
    double lock_error = 0;
    double repeat_shift = 0;
    for (std::size_t n = 0; n < codes.size(); ++n) {
        const double start = window_start[n];
        const double end = start + measured_cycles * period;
        const auto phase = code_phase(rising, reference, start, end, period);
        spread = std::max(spread, phase.spread);
        duties.push_back(window_duty(rising, falling, start, end));
        if (n < static_cast<std::size_t>(fine_codes)) {
            phases[codes[n]] = phase.phase;
            // the phase at the exact lock point, as the line and interpolator bench reads it
            locked[codes[n]] = locked_phase(phase.phase, codes[n], lock_reading(cycles, start, end).mean, period);
        } else {
            const double shift = phase.phase - phases[codes[n]];
            repeat_shift = std::max(repeat_shift, std::fabs(shift - period * std::floor(shift / period + 0.5)));
        }
        int traced = 0;
        for (const auto& cycle : cycles) {
            if (cycle.reference < start || cycle.next_reference > end) continue;
            lock_error = std::max(lock_error, std::fabs(cycle.error));
            ++traced;
        }
        if (traced < measured_cycles - 2)
            throw MeasError("fine_core bench: only " + std::to_string(traced) + " loop cycles traced while entry " +
                            std::to_string(n) + " was read");
    }

    // Linearity over the codes read on the way up. INL is taken against the endpoint line, from code 0 to
    // code 0 one period later, because the sixteen steps of a turn must add up to one period. A best-fit line
    // would hide the part of a wrap-step error that the endpoints carry.
    const auto fine = fine_linearity(phases, period);
    for (int c = 0; c < fine_codes; ++c) std::printf("phase_c%d_ps = %.3f\n", c, phases[c] / ps);
    for (int c = 0; c < fine_codes; ++c) std::printf("step_c%d_ps = %.3f\n", c, fine.steps[c] / ps);
    for (int c = 0; c < fine_codes; ++c) std::printf("locked_phase_c%d_ps = %.3f\n", c, locked[c] / ps);
    std::printf("code_spread_max_ps = %.3f\n", spread / ps);
    std::printf("repeat_shift_max_ps = %.3f\n", repeat_shift / ps);
    std::printf("lock_error_max_ps = %.3f\n", lock_error / ps);
    std::printf("dnl_signed_lsb = %.4f\n", fine.linearity.worst_dnl);
    std::printf("inl_signed_lsb = %.4f\n", fine.linearity.worst_inl);
    std::printf("dnl_lsb = %.4f\n", std::fabs(fine.linearity.worst_dnl));
    std::printf("inl_lsb = %.4f\n", std::fabs(fine.linearity.worst_inl));

    const auto [low, high] = std::minmax_element(duties.begin(), duties.end());
    std::printf("duty_min_pct = %.3f\n", 100 * *low);
    std::printf("duty_max_pct = %.3f\n", 100 * *high);
    std::printf("duty_pct = %.3f\n", 100 * worst_duty(duties));

    // runt pulses from the first entry's window to the end of the last
    const double walk_from = window_start.front();
    const double walk_to = window_start.back() + measured_cycles * period;
    const auto walk_edges = std::count_if(rising.begin(), rising.end(), [&](double t) { return t >= walk_from && t < walk_to; });
    std::printf("walk_periods = %.0f\n", std::round((walk_to - walk_from) / period));
    std::printf("walk_rising_edges = %ld\n", static_cast<long>(walk_edges));
    if (walk_edges < (walk_to - walk_from) / period / 2)
        throw MeasError("fine_core bench: clk_fine has fewer than half its edges during the walk");
    std::printf("runt_pulses = %zu\n", runt_pulses(rising, falling, walk_from, walk_to, runt_fraction * period));
}

}  // namespace

int fine_core_bench(const BenchEnv& env)
{
    const BlockParams params = characterise(env, line_and_presets());
    const int band = calibrated_band(params, period);
    // Start 100 ps short of the fit, not at it. The PFD pairs the first fb edge after enable with the next ref
    // edge, so a line that starts even a few ps long gets a DN pulse of a whole period at enable.
    const double start_vctrl = vctrl_for_delay(params, band, period - start_offset);
    std::printf("lock_vctrl_fit = %.4f\n", vctrl_for_delay(params, band, period));
    std::printf("band = %d\n", band);
    std::printf("start_vctrl = %.4f\n", start_vctrl);

    // walk plan: entry n is loaded by load pulse first_window + n
    const bool sample = mismatch_sample();
    if (sample)
        std::fprintf(stderr, "fine_core bench: mismatch sample, the codes are walked up once without the wrap or the "
                             "way down, so runt_pulses here covers 15 up steps only\n");
    const auto codes = walk_codes(sample);
    const int first_window = (open_loop_cycles + lock_cycles - first_load_edge + load_states - 1) / load_states;
    const auto load_edge = [&](std::size_t n) { return first_load_edge + load_states * (first_window + static_cast<int>(n)); };
    std::vector<double> changes;
    for (std::size_t n = 0; n < codes.size(); ++n) changes.push_back(clock_edge(load_edge(n) - select_lead));
    write_selects(env.dir + "/fine_selects.inc", codes, changes, env.vdd);
    std::printf("hold_cycles = %d\n", load_states);
    std::printf("settle_cycles = %d\n", settle_cycles);
    std::printf("measured_cycles = %d\n", measured_cycles);
    std::printf("walk_steps = %zu\n", codes.size() - 1);
    std::printf("walk_down_steps = %d\n", sample ? 0 : fine_codes);

    const double enable = clock_edge(open_loop_cycles) - period / 4;
    const double stop = clock_edge(load_edge(codes.size() - 1)) + (settle_cycles + measured_cycles + 3) * period;
    const std::map<std::string, std::string> deck_params = {
        {"vpre", number(start_vctrl)},
        {"bit0", number(band & 1)},
        {"bit1", number((band >> 1) & 1)},
        {"bit2", number((band >> 2) & 1)},
        {"period", number(period)},
        {"t_first", number(first_clock)},
        {"t_reset", number(reset_release)},
        {"t_enable", number(enable)},
        {"t_step", "10p"},
        {"t_stop", number(stop)},
        {"t_max", number(std::floor(step_ceiling / ps) * ps)},
    };
    std::remove((env.dir + "/fine_run.dat").c_str());
    run_deck(env, "fine_core", "benches/core/fine.sp", deck_params, true);
    measure_walk(read_table_file(env.dir + "/fine_run.dat"), codes, changes, enable);
    return 0;
}

}  // namespace maadll
