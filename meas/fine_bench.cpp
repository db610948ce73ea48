// Line and interpolator bench: the fine path with vctrl held at its own lock point, in short runs side by side
#include "benches.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "edges.hpp"
#include "fine.hpp"
#include "netlist.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr int band_count = 8;

// Run timing in reference periods, counted from the first clk_in edge. vbp settles from the operating
// point with a time constant of about three periods at 640 MHz and moves the line by 70 ps on the way, so
// nothing is read before edge 11. The starting code is read over three periods, the divider loads with
// every eighth tap 6 edge (the 7th, 15th and so on), the selects change half a load period (four periods)
// before the load of the 15th edge, and the new code is read over three periods from edge 17. The load of
// the 7th edge only reloads the starting code.
constexpr double first_edge = 200 * ps;
constexpr int settle_periods = 11;
constexpr int read_periods = 3;
constexpr int load_edge = 15;
constexpr int new_read_start = 17;
constexpr int lock_read_end = 15;
constexpr int select_lead = 4;
constexpr double tail = 0.7;

constexpr double runt_fraction = 0.4;
constexpr double lock_bound = 1 * ps;
constexpr double lock_target = 0.5 * ps;
constexpr int lock_rounds = 6;
constexpr double mix_lead = 20 * ps;

struct Mode {
    bool half = false;
    double period = 0;

    std::string name(const std::string& base, const std::string& unit) const
    {
        return base + (half ? "_half" : "") + (unit.empty() ? "" : "_" + unit);
    }
    double edge(double k) const { return first_edge + k * period; }
};

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

bool mismatch_sample()
{
    const char* seed = std::getenv("SIGNOFF_SEED");
    return seed != nullptr && *seed != '\0';
}

// ---- decks

struct RunSpec {
    std::string name;
    const Mode* mode = nullptr;
    int band = 0;
    double vhold = 0;
    bool calibrate = false;
    int from_code = 0;
    int to_code = 0;
    double change = 0;
    double stop = 0;
};

// Divider preset: Johnson state 0111 of the divide-by-8 count, six clocks before the state that loads.
// Stages 5 to 8 hold the state's history, and the load register is low.
std::string divider_preset(double vdd)
{
    const double qb[] = {vdd, 0, 0, 0, 0, vdd, vdd, vdd, vdd};
    std::ostringstream out;
    out << ".ic";
    for (int k = 0; k < 9; ++k) out << " v(xdiv.qbd" << k + 1 << ")=" << number(qb[k]);
    return out.str() + "\n";
}

// Select flops hold the starting code in their master latches. Setting q and qb instead lets the open
// slave copy an unset master at the first clock, and setting every latch node costs twice the CPU in the
// operating point.
std::string mux_preset(const std::string& netlist, const Subcircuit& mux, int code, double vdd)
{
    const int tap_a = code / 2;
    const int tap_b = code == 0 ? 8 : tap_a + code % 2;
    std::ostringstream out;
    out << ".ic";
    for (const auto& [node, level] : mux_master_levels(netlist, mux, tap_a, tap_b, vdd))
        out << " v(xmux." << node << ")=" << number(level);
    return out.str() + "\n";
}

DeckJob deck_job(const RunSpec& run, const BenchEnv& env, const std::string& netlist, const Subcircuit& mux)
{
    const Mode& mode = *run.mode;
    DeckJob job;
    job.name = run.name;
    job.body_file = "benches/fine.sp";
    job.files["fine_preset.inc"] = mux_preset(netlist, mux, run.from_code, env.vdd) + divider_preset(env.vdd);
    auto& p = job.params;
    p["period"] = number(mode.period);
    p["t_first"] = number(first_edge);
    p["t_change"] = number(run.change);
    p["t_stop"] = number(run.stop);
    p["t_step"] = "10p";
    p["t_max"] = number(std::floor(mode.period / 50 / ps * 10) / 10 * ps);
    p["vhold"] = number(run.vhold);
    p["cal"] = run.calibrate ? "1" : "0";
    p["half"] = mode.half ? "1" : "0";
    for (int bit = 0; bit < 3; ++bit) p["bit" + std::to_string(bit)] = std::to_string((run.band >> bit) & 1);
    const auto from = fine_selects(run.from_code);
    const auto to = fine_selects(run.to_code);
    for (int bit = 0; bit < 3; ++bit) {
        const std::string b = std::to_string(bit);
        p["a" + b] = std::to_string((from.sel_a >> bit) & 1);
        p["a" + b + "_next"] = std::to_string((to.sel_a >> bit) & 1);
        p["b" + b] = std::to_string((from.sel_b >> bit) & 1);
        p["b" + b + "_next"] = std::to_string((to.sel_b >> bit) & 1);
    }
    return job;
}

struct Runner {
    const BenchEnv& env;
    std::string netlist;
    Subcircuit mux;
    int runs = 0;

    std::vector<Table> run(const std::vector<RunSpec>& specs)
    {
        std::vector<DeckJob> jobs;
        for (const auto& spec : specs) jobs.push_back(deck_job(spec, env, netlist, mux));
        run_decks(env, jobs, deck_workers(jobs.size()));
        runs += static_cast<int>(jobs.size());
        std::vector<Table> tables;
        for (const auto& spec : specs) tables.push_back(read_table_file(env.dir + "/" + spec.name + "/fine_run.dat"));
        return tables;
    }
};

// ---- reading a run

struct Trace {
    const Table& table;
    double half_supply;

    explicit Trace(const Table& t) : table(t), half_supply(0.5 * t.column("v(supply)").front()) {}

    std::vector<double> edges(const std::string& column, Edge edge) const
    {
        return crossings(table.column("time"), table.column(column), half_supply, edge);
    }
    std::vector<double> both(const std::string& column, double after) const
    {
        auto result = edges(column, Edge::rising);
        const auto down = edges(column, Edge::falling);
        result.insert(result.end(), down.begin(), down.end());
        std::sort(result.begin(), result.end());
        result.erase(result.begin(), std::lower_bound(result.begin(), result.end(), after));
        return result;
    }
    std::vector<Cycle> cycles(double period) const
    {
        std::vector<std::vector<double>> taps;
        for (int k = 0; k <= 8; ++k) taps.push_back(edges("v(tap" + std::to_string(k) + "c)", Edge::rising));
        return traced_cycles(taps, period);
    }
    double mean(const std::string& column, double from, double to) const
    {
        const auto& time = table.column("time");
        const auto& v = table.column(column);
        double sum = 0;
        int count = 0;
        for (std::size_t k = 0; k < time.size(); ++k)
            if (time[k] >= from && time[k] <= to) {
                sum += v[k];
                ++count;
            }
        if (count == 0) throw MeasError("fine bench: no samples of " + column + " in the window");
        return sum / count;
    }
};

// Mean loop error of a held-vctrl run over its lock read. A line so slow that its edges die before tap 8
// (band 6 at vcal at tt does) is long by any measure, and reads as one period long.
double line_error(const Table& table, const Mode& mode)
{
    const Trace trace(table);
    try {
        return lock_reading(trace.cycles(mode.period), mode.edge(settle_periods), mode.edge(lock_read_end)).mean;
    } catch (const MeasError&) {
        const auto last = trace.edges("v(tap8c)", Edge::rising);
        if (!last.empty() && last.back() > mode.edge(lock_read_end)) throw;
        return mode.period;
    }
}

// ---- band and lock point

struct Operating {
    int band = 0;
    double vcal = 0;
    double vctrl = 0;
    double error = 0;
};

RunSpec held_run(const std::string& name, const Mode& mode, int band, double vhold, bool calibrate)
{
    RunSpec run;
    run.name = name;
    run.mode = &mode;
    run.band = band;
    run.vhold = vhold;
    run.calibrate = calibrate;
    run.stop = mode.edge(lock_read_end + tail);
    run.change = run.stop + mode.period;
    return run;
}

// The calibration's band rule (heaviest band still short at vcal), bands 4, 2 and 6 side by side and then
// the last bit, for every mode at once
std::vector<Operating> find_bands(Runner& runner, const std::vector<Mode>& modes)
{
    std::vector<std::map<int, bool>> short_at(modes.size());
    std::vector<std::map<int, double>> vcal(modes.size());
    std::vector<std::map<int, double>> error(modes.size());
    const auto measure = [&](const std::vector<std::pair<std::size_t, int>>& wanted) {
        std::vector<RunSpec> specs;
        for (const auto& [m, band] : wanted)
            specs.push_back(held_run(modes[m].name("band" + std::to_string(band), ""), modes[m], band, 0, true));
        const auto tables = runner.run(specs);
        for (std::size_t k = 0; k < wanted.size(); ++k) {
            const auto [m, band] = wanted[k];
            const Mode& mode = modes[m];
            const double reading = line_error(tables[k], mode);
            short_at[m][band] = reading < 0;
            error[m][band] = reading;
            vcal[m][band] = Trace(tables[k]).mean("v(vctrl)", mode.edge(settle_periods), mode.edge(lock_read_end));
            std::fprintf(stderr, "fine bench: %s band %d at vcal %.4f V: line %+.1f ps from T\n", mode.half ? "320 MHz" : "640 MHz",
                         band, vcal[m][band], reading / ps);
        }
    };

    std::vector<std::pair<std::size_t, int>> first;
    for (std::size_t m = 0; m < modes.size(); ++m)
        for (int band : {band_count / 2, band_count / 4, 3 * band_count / 4}) first.push_back({m, band});
    measure(first);

    std::vector<std::pair<std::size_t, int>> second;
    for (std::size_t m = 0; m < modes.size(); ++m) {
        const int top = short_at[m][band_count / 2] ? (short_at[m][3 * band_count / 4] ? 3 * band_count / 4 : band_count / 2)
                                                    : (short_at[m][band_count / 4] ? band_count / 4 : 0);
        second.push_back({m, top | 1});
    }
    measure(second);

    std::vector<Operating> result;
    for (std::size_t m = 0; m < modes.size(); ++m) {
        Operating point;
        point.band = binary_band(short_at[m], band_count);
        // Band 0 is the only one the search can choose without running it; its vcal is that of the others.
        point.vcal = vcal[m].count(point.band) ? vcal[m][point.band] : vcal[m].begin()->second;
        point.error = error[m].count(point.band) ? error[m][point.band] : 0;
        result.push_back(point);
    }
    return result;
}

// vctrl where tap 8 - tap 0 = T: a point either side of vcal, then single secant points until one lands
// within lock_target
void find_locks(Runner& runner, const std::vector<Mode>& modes, std::vector<Operating>& points)
{
    std::vector<std::vector<std::pair<double, double>>> tried(modes.size());
    std::vector<bool> done(modes.size(), false);
    for (int round = 0; round < lock_rounds; ++round) {
        std::vector<RunSpec> specs;
        std::vector<std::size_t> owner;
        for (std::size_t m = 0; m < modes.size(); ++m) {
            if (done[m]) continue;
            std::vector<double> values;
            if (round == 0)
                values = {points[m].vcal - 0.1, points[m].vcal + 0.1};
            else
                values = {lock_guess(tried[m])};
            for (double v : values) {
                specs.push_back(held_run(modes[m].name("lock" + std::to_string(round) + "_" + std::to_string(specs.size()), ""),
                                         modes[m], points[m].band, v, false));
                owner.push_back(m);
            }
        }
        if (specs.empty()) return;
        const auto tables = runner.run(specs);
        for (std::size_t k = 0; k < specs.size(); ++k) {
            const std::size_t m = owner[k];
            const double error = line_error(tables[k], modes[m]);
            tried[m].push_back({specs[k].vhold, error});
            std::fprintf(stderr, "fine bench: %s lock round %d, vctrl %.5f V: line %+.2f ps from T\n",
                         modes[m].half ? "320 MHz" : "640 MHz", round, specs[k].vhold, error / ps);
            if (std::fabs(error) <= lock_target && (!done[m] || std::fabs(error) < std::fabs(points[m].error))) {
                points[m].vctrl = specs[k].vhold;
                points[m].error = error;
                done[m] = true;
            }
        }
    }
    for (std::size_t m = 0; m < modes.size(); ++m)
        if (!done[m])
            throw MeasError(std::string("fine bench: no lock point within 0.5 ps after ") + std::to_string(lock_rounds) +
                            " rounds at " + (modes[m].half ? "320" : "640") + " MHz");
}

// ---- code and step runs

struct Reading {
    CodePhase phase;
    double duty = 0;
};

struct StepResult {
    FineStep step;
    Reading before;
    Reading after;
    std::size_t runts = 0;
    bool unloaded = false;
    Landing landing;
    double rail_gap = 0;
    double lock_mean = 0;
    double lock_cycle = 0;
};

RunSpec code_run(const std::string& name, const Mode& mode, const Operating& point, int from, int to, bool step)
{
    RunSpec run;
    run.name = name;
    run.mode = &mode;
    run.band = point.band;
    run.vhold = point.vctrl;
    run.from_code = from;
    run.to_code = to;
    // The first load comes about 0.75 T after the copy of edge load_edge - 1 reaches tap 6.
    run.change = mode.edge(load_edge - 1 + 0.75 - select_lead);
    run.stop = mode.edge((step ? new_read_start + read_periods : settle_periods + read_periods) + tail);
    return run;
}

Reading read_code(const Trace& trace, const Mode& mode, double from, double to)
{
    const auto reference = trace.edges("v(clk_in)", Edge::rising);
    const auto rising = trace.edges("v(clk_fine)", Edge::rising);
    const auto falling = trace.edges("v(clk_fine)", Edge::falling);
    Reading reading;
    reading.phase = code_phase(rising, reference, from, to, mode.period);
    reading.duty = window_duty(rising, falling, from, to);
    return reading;
}

// Lock check over [from, to]: the mean loop error within lock_bound. Single cycles move by up to about a
// ps around the mean with the divider's loads and are only reported.
LockReading checked_lock(const Trace& trace, const Mode& mode, double from, double to, const std::string& run)
{
    const auto reading = lock_reading(trace.cycles(mode.period), from, to);
    if (reading.cycles + 1 < static_cast<std::size_t>(read_periods))
        throw MeasError("fine bench: too few loop cycles traced in " + run);
    if (std::fabs(reading.mean) > lock_bound)
        throw MeasError("fine bench: tap 8 - tap 0 is " + number(reading.mean / ps) + " ps from T in " + run);
    return reading;
}

StepResult read_step(const Table& table, const Mode& mode, const FineStep& step, const RunSpec& run)
{
    const Trace trace(table);
    const double old_from = mode.edge(settle_periods);
    const double old_to = mode.edge(settle_periods + read_periods);
    const double new_from = mode.edge(new_read_start);
    const double new_to = mode.edge(new_read_start + read_periods);

    // the load must come half a load period after the select change
    const auto loads = trace.edges("v(load)", Edge::rising);
    const auto load = std::upper_bound(loads.begin(), loads.end(), run.change);
    if (load == loads.end() || std::fabs(*load - run.change - select_lead * mode.period) > mode.period / 2)
        throw MeasError("fine bench: the load in " + run.name + " does not come " + std::to_string(select_lead) +
                        " periods after the select change");
    if (*load < old_to) throw MeasError("fine bench: the load in " + run.name + " comes before the starting code is read");

    StepResult result;
    result.step = step;
    result.before = read_code(trace, mode, old_from, old_to);
    result.after = read_code(trace, mode, new_from, new_to);
    for (const auto& lock : {checked_lock(trace, mode, old_from, old_to, run.name), checked_lock(trace, mode, new_from, new_to, run.name)}) {
        if (std::fabs(lock.mean) > std::fabs(result.lock_mean)) result.lock_mean = lock.mean;
        if (std::fabs(lock.worst) > std::fabs(result.lock_cycle)) result.lock_cycle = lock.worst;
    }

    const auto rising = trace.edges("v(clk_fine)", Edge::rising);
    const auto falling = trace.edges("v(clk_fine)", Edge::falling);
    const auto reference = trace.edges("v(clk_in)", Edge::rising);
    result.runts = runt_pulses(rising, falling, old_from, new_to, runt_fraction * mode.period);
    const std::size_t misplaced = misplaced_periods(rising, reference, result.before.phase.phase, old_from, new_to, mode.period);

    std::vector<std::vector<double>> gates;
    for (int tap : {step.old_tap, step.new_tap}) {
        const auto [p, n] = gate_nets(step.mux_b, tap);
        gates.push_back(trace.both("v(xmux." + p + ")", run.change));
        gates.push_back(trace.both("v(xmux." + n + ")", run.change));
    }
    const auto earlier = trace.edges("v(tap" + std::to_string(step.earlier_tap) + "c)", Edge::falling);
    result.landing = step_landing(gates, earlier, mode.period);
    result.unloaded = !result.landing.found || misplaced > 0;

    const auto input_up = trace.edges("v(out_a)", Edge::rising);
    const auto input_down = trace.edges("v(out_a)", Edge::falling);
    const auto& time = table.column("time");
    const auto& mix = table.column("v(xinterp.mix)");
    const double vdd = 2 * trace.half_supply;
    result.rail_gap = std::max(rail_gap(time, mix, input_up, input_down, old_from, old_to, vdd, mix_lead),
                               rail_gap(time, mix, input_up, input_down, new_from, new_to, vdd, mix_lead));
    return result;
}

void print_linearity(const Mode& mode, const std::vector<double>& phases, const std::vector<double>& duties)
{
    const auto fine = fine_linearity(phases, mode.period);
    for (int c = 0; c < fine_codes; ++c) std::printf("%s = %.3f\n", mode.name("phase_c" + std::to_string(c), "ps").c_str(), phases[c] / ps);
    for (int c = 0; c < fine_codes; ++c)
        std::printf("%s = %.3f\n", mode.name("step_c" + std::to_string(c), "ps").c_str(), fine.steps[c] / ps);
    std::printf("%s = %.4f\n", mode.name("dnl_signed", "lsb").c_str(), fine.linearity.worst_dnl);
    std::printf("%s = %.4f\n", mode.name("inl_signed", "lsb").c_str(), fine.linearity.worst_inl);
    std::printf("%s = %.4f\n", mode.name("dnl", "lsb").c_str(), std::fabs(fine.linearity.worst_dnl));
    std::printf("%s = %.4f\n", mode.name("inl", "lsb").c_str(), std::fabs(fine.linearity.worst_inl));
    const auto [low, high] = std::minmax_element(duties.begin(), duties.end());
    std::printf("%s = %.3f\n", mode.name("duty_min", "pct").c_str(), 100 * *low);
    std::printf("%s = %.3f\n", mode.name("duty_max", "pct").c_str(), 100 * *high);
    std::printf("%s = %.3f\n", mode.name("duty", "pct").c_str(), 100 * worst_duty(duties));
}

void print_walk(const Mode& mode, const std::vector<StepResult>& results)
{
    std::vector<double> phases(fine_codes, -1);
    for (const auto& r : results)
        if (r.step.to == (r.step.from + 1) % fine_codes) phases[r.step.from] = r.before.phase.phase;
    for (double phase : phases)
        if (phase < 0) throw MeasError("fine bench: a code has no up step to read it from");

    std::vector<double> duties;
    double spread = 0;
    double repeat = 0;
    double early = 0;
    double late = 0;
    double gap = 0;
    double lock = 0;
    double cycle = 0;
    std::size_t runts = 0;
    std::size_t unloaded = 0;
    bool first = true;
    for (const auto& r : results) {
        for (const auto* reading : {&r.before, &r.after}) {
            duties.push_back(reading->duty);
            spread = std::max(spread, reading->phase.spread);
        }
        for (const auto& [code, reading] : {std::pair{r.step.from, &r.before}, std::pair{r.step.to, &r.after}}) {
            const double shift = reading->phase.phase - phases[code];
            repeat = std::max(repeat, std::fabs(shift - mode.period * std::floor(shift / mode.period + 0.5)));
        }
        runts += r.runts;
        if (r.unloaded) ++unloaded;
        if (r.landing.found) {
            early = first ? r.landing.early : std::min(early, r.landing.early);
            late = first ? r.landing.late : std::min(late, r.landing.late);
            first = false;
        }
        gap = std::max(gap, r.rail_gap);
        if (std::fabs(r.lock_mean) > std::fabs(lock)) lock = r.lock_mean;
        if (std::fabs(r.lock_cycle) > std::fabs(cycle)) cycle = r.lock_cycle;
    }
    if (first) throw MeasError("fine bench: no step switched its gates");

    print_linearity(mode, phases, duties);
    std::printf("%s = %zu\n", mode.name("runt", "pulses").c_str(), runts);
    std::printf("%s = %zu\n", mode.name("unloaded", "steps").c_str(), unloaded);
    std::printf("%s = %.1f\n", mode.name("land_margin_early", "ps").c_str(), early / ps);
    std::printf("%s = %.1f\n", mode.name("land_margin_late", "ps").c_str(), late / ps);
    std::printf("%s = %.2f\n", mode.name("mix_rail_gap", "pct").c_str(), 100 * gap);
    std::printf("%s = %.3f\n", mode.name("code_spread_max", "ps").c_str(), spread / ps);
    std::printf("%s = %.3f\n", mode.name("repeat_shift_max", "ps").c_str(), repeat / ps);
    std::printf("%s = %.3f\n", mode.name("lock_error_max", "ps").c_str(), std::fabs(lock) / ps);
    std::printf("%s = %.3f\n", mode.name("lock_cycle_error_max", "ps").c_str(), std::fabs(cycle) / ps);
}

}  // namespace

int fine_bench(const BenchEnv& env)
{
    const auto wall_start = std::chrono::steady_clock::now();
    const double cpu_start = child_cpu_seconds();
    const bool sample = mismatch_sample();
    if (sample)
        std::fprintf(stderr, "fine bench: mismatch sample, so only the band, the lock point and the 16 codes at 640 MHz "
                             "are run, and only dnl_lsb, inl_lsb and duty_pct (with its lowest and highest) are printed\n");

    std::vector<Mode> modes{{false, 1562.5 * ps}};
    if (!sample) modes.push_back({true, 3125 * ps});

    Runner runner{env, slurp_file(env.netlist), {}, 0};
    runner.mux = subcircuit(runner.netlist, "tap_mux");

    auto points = find_bands(runner, modes);
    find_locks(runner, modes, points);
    for (std::size_t m = 0; m < modes.size(); ++m) {
        std::printf("%s = %d\n", modes[m].name("band", "").c_str(), points[m].band);
        std::printf("%s = %.4f\n", modes[m].name("vcal", "").c_str(), points[m].vcal);
        std::printf("%s = %.5f\n", modes[m].name("lock_vctrl", "").c_str(), points[m].vctrl);
        std::printf("%s = %.3f\n", modes[m].name("lock_point_error", "ps").c_str(), points[m].error / ps);
    }

    if (sample) {
        const Mode& mode = modes.front();
        std::vector<RunSpec> specs;
        for (int code = 0; code < fine_codes; ++code)
            specs.push_back(code_run("code" + std::to_string(code), mode, points.front(), code, code, false));
        const auto tables = runner.run(specs);
        std::vector<double> phases;
        std::vector<double> duties;
        double lock = 0;
        for (std::size_t k = 0; k < specs.size(); ++k) {
            const Trace trace(tables[k]);
            const double from = mode.edge(settle_periods);
            const double to = mode.edge(settle_periods + read_periods);
            const auto reading = read_code(trace, mode, from, to);
            phases.push_back(reading.phase.phase);
            duties.push_back(reading.duty);
            const double mean = checked_lock(trace, mode, from, to, specs[k].name).mean;
            if (std::fabs(mean) > std::fabs(lock)) lock = mean;
        }
        print_linearity(mode, phases, duties);
        std::printf("lock_error_max_ps = %.3f\n", std::fabs(lock) / ps);
    } else {
        std::vector<RunSpec> specs;
        std::vector<FineStep> steps;
        for (std::size_t m = 0; m < modes.size(); ++m)
            for (const auto& step : walk_steps()) {
                const std::string name = modes[m].name("step" + std::to_string(step.from) + "_" + std::to_string(step.to), "");
                specs.push_back(code_run(name, modes[m], points[m], step.from, step.to, true));
                steps.push_back(step);
            }
        const auto tables = runner.run(specs);
        for (std::size_t m = 0; m < modes.size(); ++m) {
            std::vector<StepResult> results;
            for (std::size_t k = 0; k < specs.size(); ++k)
                if (specs[k].mode == &modes[m]) results.push_back(read_step(tables[k], modes[m], steps[k], specs[k]));
            print_walk(modes[m], results);
        }
    }

    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
    std::printf("runs = %d\n", runner.runs);
    std::printf("cpu_s = %.0f\n", child_cpu_seconds() - cpu_start);
    std::printf("wall_s = %.0f\n", wall);
    return 0;
}

}  // namespace maadll
