// Loop benches on the whole transistor core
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
#include "edges.hpp"
#include "loop_model.hpp"
#include "settling.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

constexpr double full_rate_period = 1562.5 * ps;
constexpr double half_rate_period = 3125 * ps;
constexpr double start_offset = 100 * ps;
constexpr double clock_edge = 40 * ps;
constexpr double settle_band = 40 * ps;
constexpr std::size_t locked_cycles = 20;
constexpr double frequency_step = 0.01;

// Cycles of each run, counted in reference periods. The settling row allows 60 cycles and the static error
// wants 20 locked cycles after them, so the step comes 80 cycles after enable. The line is still drifting
// by about 2 ps a cycle after 10 open-loop cycles, so that time is not cut. The clock gap starts 44 cycles
// after enable, past the slowest settling seen in the loop bench (40 cycles at ss).
constexpr int open_loop_cycles = 10;
constexpr int cycles_before_step = 80;
constexpr int cycles_after_step = 40;
constexpr int half_rate_cycles = 80;
constexpr int lag_cycles = 60;
constexpr int gap_locked_cycles = 44;
constexpr double gap_length = 100 * ns;
constexpr double gap_watch = 50 * ns;
constexpr double gap_tail = 30 * ns;

// clk_in pulses, rising edge starts and high times
struct ClockPlan {
    std::vector<double> rise;
    std::vector<double> high;
    double next = 0;

    explicit ClockPlan(double first) : next(first) {}

    void pulses(int count, double period)
    {
        for (int k = 0; k < count; ++k) {
            rise.push_back(next);
            high.push_back(period / 2);
            next += period;
        }
    }

    // mid-swing time of rising edge k
    double edge(std::size_t k) const { return rise.at(k) + clock_edge / 2; }
};

void write_clock(const std::string& path, const ClockPlan& plan, double vdd)
{
    std::ofstream out(path);
    if (!out) throw MeasError("loop bench: can't write " + path);
    out.precision(12);
    out << "vclk clk_source 0 pwl(0 0\n";
    for (std::size_t k = 0; k < plan.rise.size(); ++k) {
        const double up = plan.rise[k];
        const double down = up + plan.high[k];
        out << "+ " << up << " 0 " << up + clock_edge << ' ' << vdd << ' ' << down << ' ' << vdd << ' '
            << down + clock_edge << " 0\n";
    }
    out << "+ )\n";
}

struct CoreSetup {
    double period = full_rate_period;
    bool half_rate = false;
    int band = 0;
    double vctrl = 0;
    double enable = 0;
    double stop = 0;
};

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// One transient of the whole core; returns its waveform table.
Table run_core(const BenchEnv& env, const std::string& name, const ClockPlan& plan, const CoreSetup& setup)
{
    write_clock(env.dir + "/core_clock.inc", plan, env.vdd);
    std::remove((env.dir + "/core_run.dat").c_str());
    const std::map<std::string, std::string> params = {
        {"vpre", number(setup.vctrl)},
        {"bit0", number(setup.band & 1)},
        {"bit1", number((setup.band >> 1) & 1)},
        {"bit2", number((setup.band >> 2) & 1)},
        {"half", setup.half_rate ? "1" : "0"},
        {"t_enable", number(setup.enable)},
        {"t_step", "10p"},
        {"t_stop", number(setup.stop)},
        {"t_max", number(std::floor(setup.period / 50 / ps) * ps)},
    };
    run_deck(env, name, "benches/core/loop.sp", params, true);
    return read_table_file(env.dir + "/core_run.dat");
}

double supply_level(const Table& table)
{
    return 0.5 * table.column("v(supply)").front();
}

std::vector<double> rising(const Table& table, const std::string& column)
{
    return crossings(table.column("time"), table.column(column), supply_level(table), Edge::rising);
}

// Every reference edge traced through taps 1 to 7 to tap 8, so a pulse lost in the line at start-up drops
// its own cycle instead of shifting the count.
std::vector<Cycle> trace(const Table& table)
{
    std::vector<std::vector<double>> taps;
    for (int k = 0; k <= 8; ++k) taps.push_back(rising(table, "v(xcore.tap" + std::to_string(k) + "c)"));
    const auto& reference = taps.front();
    if (reference.size() < 3) throw MeasError("loop bench: fewer than three edges on tap 0");
    std::vector<double> periods;
    for (std::size_t k = 1; k < reference.size(); ++k) periods.push_back(reference[k] - reference[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return traced_cycles(taps, periods[periods.size() / 2]);
}

// Index of the first cycle whose error the pump can see: its next reference edge comes after enable.
// From there on every cycle must follow the one before, up to `needed` cycles.
std::size_t first_enabled(const std::vector<Cycle>& cycles, double enable, std::size_t needed)
{
    std::size_t start = 0;
    while (start < cycles.size() && cycles[start].next_reference <= enable) ++start;
    if (cycles.size() < start + needed)
        throw MeasError("loop bench: run ends " + std::to_string(cycles.size() - start) + " cycles after enable, " +
                        std::to_string(needed) + " needed");
    for (std::size_t k = start + 1; k < start + needed; ++k)
        if (std::fabs(cycles[k].reference - cycles[k - 1].next_reference) > 1 * ps)
            throw MeasError("loop bench: a reference edge died in the line " + std::to_string(k - start) +
                            " cycles after enable");
    return start;
}

// Lock figures over cycles [start, end): settling from start, static error and power over the last 20.
struct LockFigures {
    bool settled = false;
    std::size_t settle_cycles = 0;
    bool locked = false;
    double static_error = 0;
    double drift = 0;  // last ten minus first ten cycles of the static-error window
    double start_error = 0;
    double peak_error = 0;
    double vctrl = 0;
    double power = 0;
    std::map<std::string, double> block_power;
};

LockFigures measure_lock(const Table& table, const std::vector<Cycle>& cycles, std::size_t start, std::size_t end)
{
    if (end < start + locked_cycles) throw MeasError("loop bench: fewer than 20 cycles to judge lock");
    std::vector<double> errors;
    for (std::size_t k = start; k < end; ++k) errors.push_back(cycles[k].error);

    LockFigures figures;
    const std::size_t settled = settle_index(errors, 0, settle_band);
    figures.settled = settled < errors.size();
    figures.settle_cycles = settled;
    figures.locked = settled + locked_cycles <= errors.size();
    figures.static_error = mean_of_last(errors, locked_cycles);
    figures.drift = mean_of_last(errors, locked_cycles / 2) -
                    mean_of_last(std::vector<double>(errors.begin(), errors.end() - locked_cycles / 2), locked_cycles / 2);
    figures.start_error = errors.front();
    for (double e : errors) figures.peak_error = std::max(figures.peak_error, std::fabs(e));

    const auto& time = table.column("time");
    const auto& supply = table.column("v(supply)");
    const double from = cycles[end - locked_cycles].reference;
    const double to = cycles[end - 1].next_reference;
    for (std::size_t k = end - locked_cycles; k < end; ++k)
        figures.vctrl += value_at(time, table.column("v(xcore.vctrl)"), cycles[k].next_reference) / locked_cycles;
    for (const auto& name : table.names) {
        if (name.rfind("i(vdd_", 0) != 0 || name.back() != ')') continue;
        const double watts = mean_power(time, supply, table.column(name), from, to);
        figures.block_power[name.substr(6, name.size() - 7)] = watts;
        figures.power += watts;
    }
    if (figures.block_power.empty()) throw MeasError("loop bench: no supply current in the run");
    return figures;
}

void print_lock(const LockFigures& figures)
{
    std::printf("locked = %d\n", figures.locked ? 1 : 0);
    if (figures.settled)
        std::printf("settle_cycles = %zu\n", figures.settle_cycles);
    else
        std::fprintf(stderr, "loop bench: the error never stays within 40 ps, so settle_cycles is not printed\n");
    std::printf("static_error_ps = %.3f\n", std::fabs(figures.static_error) / ps);
    std::printf("static_error_signed_ps = %.3f\n", figures.static_error / ps);
    std::printf("static_error_drift_ps = %.3f\n", figures.drift / ps);
    std::printf("start_error_ps = %.3f\n", figures.start_error / ps);
    std::printf("peak_error_ps = %.3f\n", figures.peak_error / ps);
    std::printf("vctrl_locked = %.4f\n", figures.vctrl);
    for (const auto& [block, watts] : figures.block_power) std::printf("power_%s_mw = %.4f\n", block.c_str(), watts * 1e3);
    std::printf("power_mw = %.4f\n", figures.power * 1e3);
}

// The open-loop line before enable: the last traced cycles show whether it had settled.
void print_open_loop(const std::vector<Cycle>& cycles, std::size_t start)
{
    if (start < 4) throw MeasError("loop bench: fewer than four traced cycles before enable");
    double drift = 0;
    for (std::size_t k = start - 4; k < start; ++k)
        drift = std::max(drift, std::fabs(cycles[k].error - cycles[start - 1].error));
    std::printf("open_loop_error_ps = %.3f\n", cycles[start - 1].error / ps);
    std::printf("open_loop_drift_ps = %.3f\n", drift / ps);
}

void write_errors(const std::string& path, const Table& table, const std::vector<Cycle>& cycles, std::size_t start)
{
    std::ofstream out(path);
    if (!out) throw MeasError("loop bench: can't write " + path);
    const auto& time = table.column("time");
    const auto& vctrl = table.column("v(xcore.vctrl)");
    out << "# cycle time_ns error_ps vctrl_v\n";
    for (std::size_t k = 0; k < cycles.size(); ++k)
        out << static_cast<long>(k) - static_cast<long>(start) << ' ' << cycles[k].next_reference / ns << ' '
            << cycles[k].error / ps << ' ' << value_at(time, vctrl, cycles[k].next_reference) << '\n';
}

void write_model_errors(const std::string& path, const std::vector<double>& errors)
{
    std::ofstream out(path);
    if (!out) throw MeasError("loop bench: can't write " + path);
    out << "# cycle error_ps\n";
    for (std::size_t k = 0; k < errors.size(); ++k) out << k << ' ' << errors[k] / ps << '\n';
}

// Both runs are judged on the same rule. Over the segment [begin, end) after a step, the final level is the
// mean of its last ten cycles. The fit starts at the first cycle that has moved a tenth of the way from the
// step toward that level, which leaves out the cycles that the pump's start and the bias pole hold back, and
// runs to the end of the segment.
struct Response {
    std::size_t from = 0;
    std::size_t count = 0;
    double tau = 0;
    double overshoot = 0;
    double step = 0;
};

Response step_response(const std::vector<double>& errors, std::size_t begin, std::size_t end)
{
    constexpr std::size_t tail = 10;
    if (end > errors.size() || end < begin + 2 * tail) throw MeasError("loop bench: step segment too short");
    double final_level = 0;
    for (std::size_t k = end - tail; k < end; ++k) final_level += errors[k] / tail;

    Response response;
    response.step = errors[begin] - final_level;
    response.from = begin;
    while (response.from < end && std::fabs(errors[response.from] - final_level) > 0.9 * std::fabs(response.step))
        ++response.from;
    response.count = end - response.from;
    response.tau = settling_time_constant(errors, response.from, response.count);

    const double toward = response.step < 0 ? 1 : -1;
    for (std::size_t k = begin; k < end; ++k)
        response.overshoot = std::max(response.overshoot, (errors[k] - final_level) * toward);
    return response;
}

double percent_apart(double model, double transistor)
{
    return 100 * std::fabs(model - transistor) / transistor;
}

// Line started 0.1 ns long, a recorded run outside CI
int loop_lag(const BenchEnv& env, const BlockParams& params, int band)
{
    const double period = full_rate_period;
    const double start_vctrl = vctrl_for_delay(params, band, period + start_offset);
    std::printf("band = %d\n", band);
    std::printf("start_vctrl = %.4f\n", start_vctrl);

    ClockPlan plan(period / 2);
    plan.pulses(open_loop_cycles + lag_cycles + 1, period);
    CoreSetup setup;
    setup.band = band;
    setup.vctrl = start_vctrl;
    setup.enable = plan.rise[open_loop_cycles] - period / 4;
    setup.stop = plan.rise.back() + period / 2;
    const Table table = run_core(env, "loop_lag", plan, setup);

    const auto cycles = trace(table);
    std::size_t start = 0;
    while (start < cycles.size() && cycles[start].next_reference <= setup.enable) ++start;
    if (cycles.size() < start + locked_cycles) throw MeasError("loop bench: lagging run too short");
    print_open_loop(cycles, start);
    print_lock(measure_lock(table, cycles, start, cycles.size()));
    std::printf("final_error_ps = %.3f\n", cycles.back().error / ps);
    write_errors(env.dir + "/loop_errors.dat", table, cycles, start);
    return 0;
}

}  // namespace

int loop_bench(const BenchEnv& env, bool half_rate)
{
    // The lagging start is a recorded run of its own configuration, chosen through the environment because
    // the bench takes no arguments.
    const char* start_kind = std::getenv("MAADLL_LOOP_START");
    const std::string start = start_kind != nullptr ? start_kind : "short";
    if (start != "short" && !(start == "long" && !half_rate))
        throw MeasError("loop bench: MAADLL_LOOP_START must be short, or long at full rate");
    const bool lagging = start == "long";

    // start point from the line fit; only the full-rate short start needs the whole model, and it too without
    // the pulse-loss runs, since its steps keep the line within a tenth of a period of lock (checked below)
    Parts whole;
    whole.loss = false;
    const BlockParams params = characterise(env, half_rate || lagging ? line_and_presets() : whole);
    const double period = half_rate ? half_rate_period : full_rate_period;
    const int band = calibrated_band(params, period);
    if (lagging) return loop_lag(env, params, band);

    const double start_vctrl = vctrl_for_delay(params, band, period - start_offset);
    std::printf("band = %d\n", band);
    std::printf("start_vctrl = %.4f\n", start_vctrl);
    std::printf("lock_vctrl_fit = %.4f\n", vctrl_for_delay(params, band, period));

    // clk_in: open loop, then the lock, then 1% faster for the step
    const int before = half_rate ? half_rate_cycles : cycles_before_step;
    const int after = half_rate ? 0 : cycles_after_step;
    const double step_period = period / (1 + frequency_step);
    // Cycle n after enable runs from rising edge open_loop_cycles - 1 + n to the next, so the first short
    // interval must follow edge open_loop_cycles - 1 + before.
    ClockPlan plan(period / 2);
    plan.pulses(open_loop_cycles + before - 1, period);
    plan.pulses(after + 2, half_rate ? period : step_period);

    CoreSetup setup;
    setup.period = period;
    setup.half_rate = half_rate;
    setup.band = band;
    setup.vctrl = start_vctrl;
    setup.enable = plan.rise[open_loop_cycles] - period / 4;
    setup.stop = plan.rise.back() + period / 2;
    const Table table = run_core(env, half_rate ? "loop_half" : "loop", plan, setup);

    // lock from the 0.1 ns short start
    const auto cycles = trace(table);
    const std::size_t first = first_enabled(cycles, setup.enable, before + after);
    const std::size_t step = first + before;
    print_open_loop(cycles, first);
    print_lock(measure_lock(table, cycles, first, step));
    write_errors(env.dir + "/loop_errors.dat", table, cycles, first);
    if (half_rate) return 0;

    // frequency step
    const double step_interval = cycles[step].next_reference - cycles[step].reference;
    if (std::fabs(step_interval - step_period) > 0.25 * (period - step_period))
        throw MeasError("loop bench: the frequency step is not where the clock plan put it");
    std::vector<double> errors;
    for (std::size_t k = first; k < step + after; ++k) errors.push_back(cycles[k].error);
    std::printf("frequency_step_error_ps = %.3f\n", errors[before] / ps);
    std::printf("frequency_final_error_ps = %.3f\n", mean_of_last(errors, 10) / ps);

    // the model on the same two steps
    LoopStimulus stimulus;
    stimulus.period = period;
    stimulus.half_rate = false;
    stimulus.band = band;
    stimulus.start_vctrl = start_vctrl;
    stimulus.cycles_before_step = before;
    stimulus.frequency_step = frequency_step;
    stimulus.cycles_after_step = after;
    const auto model = run_model_steps(params, stimulus);
    write_model_errors(env.dir + "/model_errors.dat", model);
    if (model.size() != errors.size())
        throw MeasError("loop bench: the model returned " + std::to_string(model.size()) + " cycles, not " +
                        std::to_string(errors.size()));
    std::printf("model_start_error_ps = %.3f\n", model.front() / ps);
    // The model runs without pulse loss, which the characterisation looks for only in lines longer than 1.1
    // periods; a model line that gets that long would need it.
    const double model_longest = *std::max_element(model.begin(), model.end());
    std::printf("model_longest_error_ps = %.3f\n", model_longest / ps);
    if (model_longest > 0.1 * period)
        throw MeasError("loop bench: the model's line ran longer than 1.1 periods, where its pulse loss was not measured");

    // A fit that finds no decaying step leaves its figures out, so that its row fails as unmeasured while the
    // lock rows keep theirs.
    int missing = 0;
    const auto fit = [&](const std::vector<double>& run, const std::string& name, std::size_t begin, std::size_t end,
                         Response& response) {
        try {
            response = step_response(run, begin, end);
        } catch (const MeasError& error) {
            std::fprintf(stderr, "loop bench: %s: %s\n", name.c_str(), error.what());
            ++missing;
            return false;
        }
        std::printf("%s_fit_start = %zu\n", name.c_str(), response.from - begin);
        std::printf("%s_tau_cycles = %.3f\n", name.c_str(), response.tau);
        std::printf("%s_overshoot_ps = %.3f\n", name.c_str(), response.overshoot / ps);
        return true;
    };
    const auto compare = [&](const std::string& name, std::size_t begin, std::size_t end) {
        Response transistor, fitted;
        const bool measured = fit(errors, name, begin, end, transistor);
        const bool modelled = fit(model, "model_" + name, begin, end, fitted);
        if (measured && modelled)
            std::printf("model_%s_error_pct = %.2f\n", name.c_str(), percent_apart(fitted.tau, transistor.tau));
    };
    compare("phase", 0, before);
    compare("frequency", before, before + after);
    if (missing > 0) std::fprintf(stderr, "loop bench: %d step fit(s) left out\n", missing);
    return 0;
}

int loop_gap_bench(const BenchEnv& env)
{
    const BlockParams params = characterise(env, line_and_presets());
    const double period = full_rate_period;
    const int band = calibrated_band(params, period);
    // Started 0.1 ns short like the loop bench. At the lock point the fit leaves the line a few ps long and
    // the loop runs toward two periods, and 20 ps short the PFD's start gives a first DN pulse of most of a
    // period, so neither is locked when the pause begins.
    const double start_vctrl = vctrl_for_delay(params, band, period - start_offset);
    std::printf("band = %d\n", band);
    std::printf("start_vctrl = %.4f\n", start_vctrl);

    // A pause of 100 ns skips 64 whole pulses, so it starts and ends in the low phase.
    ClockPlan plan(period / 2);
    plan.pulses(open_loop_cycles + gap_locked_cycles, period);
    const double gap_start = plan.rise.back() + 0.75 * period;
    plan.next += gap_length;
    const std::size_t first_back = plan.rise.size();
    plan.pulses(static_cast<int>(std::ceil((gap_watch + gap_tail) / period)), period);

    CoreSetup setup;
    setup.band = band;
    setup.vctrl = start_vctrl;
    setup.enable = plan.rise[open_loop_cycles] - period / 4;
    setup.stop = plan.rise.back() + period / 2;
    const Table table = run_core(env, "loop_gap", plan, setup);

    // locked before the pause
    const auto cycles = trace(table);
    std::vector<double> errors;
    for (const auto& cycle : cycles)
        if (cycle.reference > setup.enable && cycle.next_reference < gap_start) errors.push_back(cycle.error);
    if (errors.size() < 4) throw MeasError("loop bench: fewer than four cycles between enable and the pause");
    std::printf("start_error_ps = %.3f\n", errors.front() / ps);
    std::printf("error_before_gap_ps = %.3f\n", mean_of_last(errors, 4) / ps);
    bool locked = true;
    for (std::size_t k = errors.size() - 4; k < errors.size(); ++k) locked = locked && std::fabs(errors[k]) <= settle_band;
    std::printf("locked_before_gap = %d\n", locked ? 1 : 0);
    std::size_t first = 0;
    while (first < cycles.size() && cycles[first].next_reference <= setup.enable) ++first;
    write_errors(env.dir + "/loop_errors.dat", table, cycles, first);

    // both clocks after the pause
    const double back = plan.edge(first_back);
    std::printf("gap_start_ns = %.3f\n", gap_start / ns);
    std::printf("clock_back_ns = %.3f\n", back / ns);
    // A loop that was not locked when the clock stopped is not the case the row asks about.
    bool restarted = locked;
    for (const auto& [name, column] : {std::pair{"tap8", "v(xcore.tap8c)"}, std::pair{"clk_logic", "v(clk_logic)"}}) {
        const auto edges = rising(table, column);
        const auto late = std::count_if(edges.begin(), edges.end(), [&](double t) { return t > back + gap_watch; });
        std::printf("%s_edges_late = %ld\n", name, static_cast<long>(late));
        if (late > 0)
            std::printf("%s_after_gap_ns = %.3f\n", name, (edges.back() - back) / ns);
        else
            restarted = false;
    }
    std::printf("restarted = %d\n", restarted ? 1 : 0);
    return 0;
}

}  // namespace maadll
