// Line and interpolator bench: the fine path with vctrl held at its own lock point, in short runs side by side
#include "benches.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "edges.hpp"
#include "fine.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr int band_count = 8;
constexpr int bands_per_round = 2;

// Run timing in reference periods, counted from the first clk_in edge. Every run starts from reset, released
// before that edge, so the muxes show code 0 and the divider, counting by 8, loads with every eighth tap 6
// edge from the fourth on. vbp settles from the operating point with a time constant of about three periods
// at 640 MHz and moves the line by 70 ps on the way, so nothing is read before edge 11. A held run (band and
// lock search) reads the loop error over edges 11 to 15. A walk segment sets the selects of its first code
// from the start, so the first two loads load it; each later load takes the next code of the walk, whose
// selects move half a load period (four periods) before it, as maadll_ctrl's walker moves them. The first
// clk_fine edge after a step lands up to about 25 ps off and the second up to 2 ps, and either may come one
// period after the load or two, so a code is read over four periods from 3.5 periods after the load that
// took it, which ends half a period before the next load.
constexpr double first_edge = 200 * ps;
constexpr double reset_release = 100 * ps;
constexpr int settle_periods = 11;
constexpr int lock_read_end = 15;
constexpr int load_periods = 8;
constexpr int select_lead = 4;
constexpr double read_delay = 3.5;
constexpr int read_periods = 4;
constexpr double tail = 0.7;
constexpr std::size_t segment_steps = 16;
constexpr double step_ceiling = 31 * ps;

// The lock runs step at 10 ps. At 31 ps the trapezoidal rule rings on the pump's output current from one
// time point to the next, and the net charge a period spread over 0.39 fC (about 24 ps of loop error) where
// a 10 ps ceiling gives the same charge every period within 0.001 fC.
constexpr double lock_ceiling = 10 * ps;

constexpr double runt_fraction = 0.4;
constexpr double lock_target = 0.5 * ps;
constexpr int lock_rounds = 12;
constexpr double pump_gain_guess = 16e-6;  // C a period for each second of loop error, tt at 640 MHz
constexpr double probe_min = 2 * ps;
constexpr double probe_max = 200 * ps;
constexpr double guess_step = 0.15;       // V, largest move of one lock round
constexpr double mix_lead = 20 * ps;
constexpr double static_swing = 40 * ps;

// mux outputs for the rail gap
const std::vector<std::string> mux_nodes{"v(xmux.mux_a)", "v(xmux.mux_b)"};

// the step ceiling check reruns these codes at half the ceiling
const std::vector<int> convergence_codes{15, 0, 1};

struct Mode {
    bool half = false;
    double period = 0;
    double load_offset = 0;  // load k comes at edge(8 k) + load_offset, measured in the lock runs

    std::string name(const std::string& base, const std::string& unit) const
    {
        return base + (half ? "_half" : "") + (unit.empty() ? "" : "_" + unit);
    }
    double edge(double k) const { return first_edge + k * period; }
    double load(int k) const { return edge(load_periods * k) + load_offset; }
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

// The cold slow crossing reruns this bench at ss and -40 C, where only the short form fits CI's time.
bool cold_crossing(const BenchEnv& env)
{
    const char* process = std::getenv("SIGNOFF_PROCESS");
    return process != nullptr && std::string(process) == "ss" && env.temp == -40;
}

// ---- decks

struct Window {
    double from = 0;
    double to = 0;
};

// A run: a held run has one code and no step; a walk segment has its codes in order, codes[j] taken by
// load j + 1 (j >= 1), with the select change before it.
struct RunSpec {
    std::string name;
    const Mode* mode = nullptr;
    int band = 0;
    double vhold = 0;
    bool calibrate = false;
    std::vector<int> codes{0};
    std::vector<double> changes;  // changes[j - 1] is the select change to codes[j]
    std::vector<Window> reads;    // reads[j] is the window of codes[j]
    double stop = 0;
    bool whole_pfd = false;
    double ceiling = step_ceiling;
};

// The generator of the walk's selects: one PWL source a select line, each moving with a 100 ps edge at the
// change times of the run.
std::string select_sources(const RunSpec& run, double vdd)
{
    std::ostringstream out;
    out << "* Gray selects of this run, written by the line and interpolator bench (meas/fine_bench.cpp)\n";
    for (const char* mux : {"a", "b"})
        for (int bit = 0; bit < 3; ++bit) {
            const auto level = [&](int code) {
                const auto sel = fine_selects(code);
                return ((std::string(mux) == "a" ? sel.sel_a : sel.sel_b) >> bit) & 1 ? vdd : 0.0;
            };
            out << "vsel" << mux << bit << " sel" << mux << bit << "_source 0 pwl(0 " << number(level(run.codes[0]));
            for (std::size_t j = 1; j < run.codes.size(); ++j)
                out << " " << number(run.changes[j - 1]) << " " << number(level(run.codes[j - 1])) << " "
                    << number(run.changes[j - 1] + 100 * ps) << " " << number(level(run.codes[j]));
            out << ")\n";
        }
    return out.str();
}

std::string pfd_form(const BenchEnv& env, bool whole)
{
    const std::string path = env.root + (whole ? "/benches/fine_pfd_whole.inc" : "/benches/fine_pfd_gates.inc");
    std::ifstream in(path);
    if (!in) throw MeasError("fine bench: cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

DeckJob deck_job(const RunSpec& run, const BenchEnv& env)
{
    const Mode& mode = *run.mode;
    DeckJob job;
    job.name = run.name;
    job.body_file = "benches/fine.sp";
    job.files["fine_selects.inc"] = select_sources(run, env.vdd);
    job.files["fine_pfd.inc"] = pfd_form(env, run.whole_pfd);
    auto& p = job.params;
    p["period"] = number(mode.period);
    p["t_first"] = number(first_edge);
    p["t_reset"] = number(reset_release);
    p["t_stop"] = number(run.stop);
    p["t_step"] = "10p";
    p["t_max"] = number(run.ceiling);
    p["vhold"] = number(run.vhold);
    p["cal"] = run.calibrate ? "1" : "0";
    p["half"] = mode.half ? "1" : "0";
    for (int bit = 0; bit < 3; ++bit) p["bit" + std::to_string(bit)] = std::to_string((run.band >> bit) & 1);
    return job;
}

// Each run of the deck peaks at about 1.4 GB, and signoff runs the corners and the mismatch samples side by
// side on every core, so a corner starts at most two runs at once and a sample one, unless MAADLL_WORKERS
// says otherwise (note "Line and interpolator bench: memory of its ngspice runs").
int fine_workers(std::size_t jobs, bool sample)
{
    const char* set = std::getenv("MAADLL_WORKERS");
    if (set != nullptr && *set != '\0') return deck_workers(jobs);
    return static_cast<int>(std::max<std::size_t>(1, std::min<std::size_t>(jobs, sample ? 1 : 2)));
}

// Where the deck's operating point search starts (fine_op_start.inc). From all nodes at 0 V the direct Newton
// iteration fails on this deck after its 100 iterations and can take the kit's xhigh_po body expression out
// of range on the way (mismatch sample 5 at tt did, in the whole sampler's reference), so the first run of a
// corner or sample goes straight to gmin stepping (noopiter), about 730 iterations and 20 s. Every later run
// starts from that run's operating point as a nodeset and converges in about 45 iterations and 1.5 s, or
// falls back to gmin stepping. The reset, the band plates and bias_init's divider are fixed by the deck's
// own .ic, so the start only speeds the search.
const char* const scratch_start =
    "* no earlier operating point: gmin stepping from the start\n"
    ".options noopiter\n";

// The runs with the whole PFD keep a start of their own. Their first run starts from the other runs' point
// without the stand-in gates' nodes, which that deck does not have.
std::string without_stand_ins(const std::string& nodeset)
{
    std::istringstream lines(nodeset);
    std::ostringstream out;
    std::string line;
    while (std::getline(lines, line))
        if (line.find("(pfd_") == std::string::npos) out << line << "\n";
    return out.str();
}

struct Runner {
    const BenchEnv& env;
    bool sample = false;
    int runs = 0;
    std::string op_start[2] = {scratch_start, scratch_start};
    bool have_nodeset[2] = {false, false};

    std::vector<Table> run(const std::vector<RunSpec>& specs)
    {
        std::vector<DeckJob> jobs;
        for (const auto& spec : specs) {
            jobs.push_back(deck_job(spec, env));
            jobs.back().files["fine_op_start.inc"] = op_start[spec.whole_pfd];
        }
        const auto results = run_decks(env, jobs, fine_workers(jobs.size(), sample));
        runs += static_cast<int>(jobs.size());
        for (std::size_t k = 0; k < specs.size(); ++k) {
            const int form = specs[k].whole_pfd;
            if (have_nodeset[form]) continue;
            op_start[form] = operating_point_nodeset(results[k].output);
            have_nodeset[form] = true;
            if (form == 0 && !have_nodeset[1]) op_start[1] = without_stand_ins(op_start[0]);
        }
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
    std::vector<std::vector<double>> taps() const
    {
        std::vector<std::vector<double>> result;
        for (int k = 0; k <= 8; ++k) result.push_back(edges("v(tap" + std::to_string(k) + "c)", Edge::rising));
        return result;
    }
    std::vector<Cycle> cycles(double period) const { return traced_cycles(taps(), period); }
    // net charge the pump gives vctrl per period, over the whole periods from `from` to `to`
    double pump_charge(double from, double to, double period) const
    {
        const std::string name = table.has("i(vpump_sense)") ? "i(vpump_sense)" : "vpump_sense#branch";
        return window_charge(table.column("time"), table.column(name), from, to) / std::round((to - from) / period);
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

std::string mode_label(const Mode& mode)
{
    return mode.half ? "320 MHz" : "640 MHz";
}

// Mean loop error of a held-vctrl run over its lock read. A line whose pulses die inside it has no length we
// could read, and in the product it would stop clk_logic once they die before tap 6, so the run fails.
double line_error(const Table& table, const RunSpec& run)
{
    const Mode& mode = *run.mode;
    const Trace trace(table);
    const double from = mode.edge(settle_periods);
    const double to = mode.edge(lock_read_end);
    const auto taps = trace.taps();
    const int live = last_live_tap(taps, from, to, mode.period);
    if (live < static_cast<int>(taps.size()) - 1) {
        const std::string where = run.calibrate ? "at vcal" : "at vctrl " + number(run.vhold) + " V";
        const std::string last = live < 0 ? "not even tap 0 carries them" : "tap " + std::to_string(live) + " is the last to carry them";
        throw MeasError("fine bench: " + mode_label(mode) + " band " + std::to_string(run.band) + " " + where + " (run " +
                        run.name + "): the line's pulses die inside it, and " + last + " over edges " +
                        std::to_string(settle_periods) + " to " + std::to_string(lock_read_end));
    }
    return lock_reading(trace.cycles(mode.period), from, to).mean;
}

// ---- band and lock point

struct Operating {
    int band = 0;
    bool from_init = false; // band 0 kept by INIT's vote at the window top; vcal is then the window top
    double vcal = 0;
    double vctrl = 0;
    double error = 0;       // loop error at vctrl, the static error once the lock search is done
    double charge = 0;      // C a period, net charge of the pump at vctrl
    double residual = 0;    // s, charge over the pump's gain, how far the error is from zero charge
};

RunSpec held_run(const std::string& name, const Mode& mode, int band, double vhold, bool calibrate)
{
    RunSpec run;
    run.name = name;
    run.mode = &mode;
    run.band = band;
    run.vhold = vhold;
    run.calibrate = calibrate;
    run.reads = {{mode.edge(settle_periods), mode.edge(lock_read_end)}};
    run.stop = mode.edge(lock_read_end + tail);
    return run;
}

// Where the divider's loads come in a held run, against edge(8 k)
std::vector<double> load_offsets(const Table& table, const Mode& mode)
{
    std::vector<double> offsets;
    const auto loads = Trace(table).edges("v(load)", Edge::rising);
    for (double load : loads) {
        const double k = std::round((load - first_edge) / (load_periods * mode.period) - 0.5);
        offsets.push_back(load - mode.edge(load_periods * k));
    }
    return offsets;
}

// maadll_ctrl's INIT vote, on a held run of band 0 at the window top: the sampler takes taps 1 to 8 on tap 0's
// rising edge, and a read counts long when a tap is high below a low one (the pulse has wrapped) or tap 6 is
// high. True when most of the reads over the lock read window count long.
bool init_votes_long(const Table& table, const RunSpec& run)
{
    const Mode& mode = *run.mode;
    const Trace trace(table);
    const auto& time = table.column("time");
    const auto level_at = [&](int tap, double at) {
        if (at < time.front() || at >= time.back()) throw MeasError("fine bench: a read outside run " + run.name);
        return value_at(time, table.column("v(tap" + std::to_string(tap) + "c)"), at) > trace.half_supply;
    };
    int reads = 0;
    int long_reads = 0;
    for (double edge : trace.edges("v(tap0c)", Edge::rising)) {
        if (edge < mode.edge(settle_periods) || edge > mode.edge(lock_read_end)) continue;
        bool high[9] = {};
        for (int tap = 1; tap <= 8; ++tap) high[tap] = level_at(tap, edge);
        bool wrapped = false;
        for (int tap = 1; tap < 8; ++tap) wrapped = wrapped || (high[tap] && !high[tap + 1]);
        ++reads;
        if (wrapped || high[6]) ++long_reads;
    }
    if (reads == 0) throw MeasError("fine bench: no tap 0 edge in the read window of run " + run.name);
    return 2 * long_reads > reads;
}

// The calibration's band rule as maadll_ctrl runs it: step up from band 0 with vctrl at vcal and keep the band
// below the first one whose line is long. The 640 MHz search runs one band a round: its band is 0 or 1 at every
// corner, so a second band a round was seldom read and cost a whole run each time.
//
// At 320 MHz the search runs down from band 7 instead and stops at the first short band, which is the band
// the upward search keeps, since every heavier band is slower. The 320 MHz band lies in the upper half (4 at
// ss, 6 at tt), so the downward search takes two to four runs where the upward one takes six to eight, and its
// first runs are the longest lines of any trial, the only ones that could lose their pulses at that period.
// It runs two bands a round, except in a mismatch sample, which runs one deck at a time anyway. A mode whose
// first band of a round reads short has also run the next band, which the product never tries. That run is
// not read.
//
// Before the search maadll_ctrl's INIT votes at the window top in band 0, and a line that reads long there or
// has tap 6 high keeps band 0 unsearched. The bench runs that vote only when band 0 at vcal loses its pulses
// (the cold slow crossing), since otherwise band 0 reads long at vcal whenever INIT would keep it, and the
// search gives band 0 as well. A band 0 kept by INIT takes the window top as the lock search's first point.
// If INIT would not keep it, the product's first trial would stop clk_logic, and the bench fails.
std::vector<Operating> find_bands(Runner& runner, const std::vector<Mode>& modes)
{
    std::vector<std::map<int, bool>> long_at(modes.size());
    std::vector<std::map<int, double>> vcal(modes.size());
    std::vector<std::map<int, double>> error(modes.size());
    std::vector<bool> searching(modes.size(), true);
    std::vector<bool> from_init(modes.size(), false);
    const auto band_of = [](const Mode& mode, int step) { return mode.half ? band_count - 1 - step : step; };
    const auto per_round = [&](const Mode& mode) { return runner.sample || !mode.half ? 1 : bands_per_round; };
    std::vector<int> next(modes.size(), 0);
    for (;;) {
        std::vector<RunSpec> specs;
        std::vector<std::size_t> owner;
        for (std::size_t m = 0; m < modes.size(); ++m) {
            if (!searching[m]) continue;
            const int first = next[m];
            next[m] = std::min(first + per_round(modes[m]), band_count);
            for (int step = first; step < next[m]; ++step) {
                const int band = band_of(modes[m], step);
                specs.push_back(held_run(modes[m].name("band" + std::to_string(band), ""), modes[m], band, 0, true));
                owner.push_back(m);
            }
            if (next[m] == first) searching[m] = false;
        }
        if (specs.empty()) break;
        const auto tables = runner.run(specs);

        for (std::size_t k = 0; k < specs.size(); ++k) {
            const std::size_t m = owner[k];
            const Mode& mode = modes[m];
            const int band = specs[k].band;
            if (!searching[m]) {
                std::fprintf(stderr, "fine bench: %s band %d not read, since band %d reads %s\n", mode_label(mode).c_str(),
                             band, mode.half ? band + 1 : band - 1, mode.half ? "short" : "long");
                continue;
            }
            double reading = 0;
            try {
                reading = line_error(tables[k], specs[k]);
            } catch (const MeasError& lost) {
                if (mode.half || band != 0) throw;
                const RunSpec top = held_run(mode.name("band0_top", ""), mode, 0, runner.env.vdd * 15 / 22, false);
                const auto top_table = runner.run({top});
                if (!init_votes_long(top_table[0], top))
                    throw MeasError(std::string(lost.what()) + "; INIT would not keep band 0 at the window top, so "
                                    "the product's first trial would stop clk_logic");
                const double top_error = line_error(top_table[0], top);
                std::fprintf(stderr, "fine bench: %s band 0 loses its pulses at vcal, and INIT keeps band 0 at the "
                                     "window top (%.4f V, line %+.1f ps from T)\n",
                             mode_label(mode).c_str(), top.vhold, top_error / ps);
                long_at[m][0] = true;
                error[m][0] = top_error;
                vcal[m][0] = top.vhold;
                from_init[m] = true;
                searching[m] = false;
                continue;
            }
            long_at[m][band] = reading >= 0;
            error[m][band] = reading;
            vcal[m][band] = Trace(tables[k]).mean("v(vctrl)", mode.edge(settle_periods), mode.edge(lock_read_end));
            std::fprintf(stderr, "fine bench: %s band %d at vcal %.4f V: line %+.1f ps from T\n", mode_label(mode).c_str(),
                         band, vcal[m][band], reading / ps);
            if (long_at[m][band] != mode.half) searching[m] = false;
        }
    }

    std::vector<Operating> result;
    for (std::size_t m = 0; m < modes.size(); ++m) {
        Operating point;
        point.band = modes[m].half ? downward_band(long_at[m], band_count) : upward_band(long_at[m], band_count);
        point.vcal = vcal[m].at(point.band);
        point.from_init = from_init[m];
        point.error = error[m].at(point.band);
        std::fprintf(stderr, "fine bench: %s band %d chosen\n", mode_label(modes[m]).c_str(), point.band);
        result.push_back(point);
    }
    return result;
}

// First guess of the lock point from one (vctrl, error) point: around the lock point the line's error falls
// by about two periods per volt of vctrl (tt: 3.06 ns/V at 640 MHz in band 0, 6.53 ns/V at 320 MHz in band 6),
// and the guess moves by at most 0.15 V.
double slope_guess(const std::pair<double, double>& point, const Mode& mode)
{
    const double move = point.second / (2 * mode.period);
    return point.first + std::clamp(move, -0.15, 0.15);
}

// Pump gain (net charge a period for each second of loop error) between the two points of least charge
double pump_gain(const std::vector<Operating>& tried)
{
    auto points = tried;
    std::sort(points.begin(), points.end(), [](const auto& a, const auto& b) { return std::fabs(a.charge) < std::fabs(b.charge); });
    if (points[0].error == points[1].error) throw MeasError("fine bench: the loop error does not move with vctrl");
    return (points[0].charge - points[1].charge) / (points[0].error - points[1].error);
}

// The lock point is where the loop itself holds the line: the vctrl at which the pump's net charge a period
// is zero, read in runs with the whole PFD enabled and vctrl held. The search brackets that point on the
// charge alone, wherever it lies, since a sample's PFD and pump may hold the line tens of ps off T. Only a
// line more than T/4 off (a band run's vcal far from lock) is steered on its error, since
// there the PFD's charge no longer tracks it: at ss and -40 C it stayed at 4.2 fC a period while vctrl moved
// by 7 mV. A first point moves the way the charge pushes by the error it is worth at a guessed pump gain,
// and secant points on the charge follow, kept inside the tightest bracket, until the charge is worth at most
// 0.5 ps of loop error. The loop error there is the line's static error. A zero-charge point more than T/4
// from T is reported as a failed lock. The lock runs also give the time of the divider's loads.
void find_locks(Runner& runner, std::vector<Mode>& modes, std::vector<Operating>& points)
{
    std::vector<std::vector<Operating>> tried(modes.size());
    std::vector<std::vector<double>> offsets(modes.size());
    std::vector<bool> done(modes.size(), false);
    const auto near = [](const std::vector<Operating>& all, const Mode& mode) {
        std::vector<Operating> result;
        for (const auto& point : all)
            if (std::fabs(point.error) <= mode.period / 4) result.push_back(point);
        return result;
    };
    const auto one_sign = [](const std::vector<Operating>& all) {
        for (const auto& point : all)
            if ((point.charge < 0) != (all.front().charge < 0)) return false;
        return true;
    };
    for (int round = 0; round < lock_rounds; ++round) {
        std::vector<RunSpec> specs;
        std::vector<std::size_t> owner;
        for (std::size_t m = 0; m < modes.size(); ++m) {
            if (done[m]) continue;
            const Mode& mode = modes[m];
            double v = points[m].vcal;
            const auto close = near(tried[m], mode);
            if (tried[m].empty()) {
                v = slope_guess({points[m].vcal, points[m].error}, mode);
            } else if (close.empty() || std::fabs(tried[m].back().error) > mode.period / 4) {
                std::vector<std::pair<double, double>> errors;
                for (const auto& point : tried[m]) errors.push_back({point.vctrl, point.error});
                v = errors.size() == 1 ? slope_guess(errors.front(), mode) : lock_guess(errors);
            } else {
                if (close.size() == 1) {
                    const auto& first = close.front();
                    const double probe = std::clamp(std::fabs(first.charge) / pump_gain_guess, probe_min, probe_max);
                    v = first.vctrl + std::copysign(probe, first.charge) / (2 * mode.period);
                } else {
                    std::vector<std::pair<double, double>> charges;
                    for (const auto& point : close) charges.push_back({point.vctrl, point.charge});
                    v = lock_guess(charges);
                }
                // the line's error there, from its slope of about two periods a volt
                const auto& last = close.back();
                const double expected = last.error - 2 * mode.period * (v - last.vctrl);
                if (one_sign(close) && std::fabs(expected) > mode.period / 4) {
                    char text[240];
                    std::snprintf(text, sizeof text,
                                  "fine bench: the pump's zero-charge point lies more than T/4 from T at %s MHz (%+.3f fC a "
                                  "period at a line error of %+.1f ps, next guess %+.0f ps)",
                                  mode.half ? "320" : "640", last.charge * 1e15, last.error / ps, expected / ps);
                    throw MeasError(text);
                }
            }
            if (!tried[m].empty()) v = std::clamp(v, tried[m].back().vctrl - guess_step, tried[m].back().vctrl + guess_step);
            specs.push_back(held_run(modes[m].name("lock" + std::to_string(round), ""), modes[m], points[m].band, v, false));
            specs.back().whole_pfd = true;
            specs.back().ceiling = lock_ceiling;
            owner.push_back(m);
        }
        if (specs.empty()) break;
        const auto tables = runner.run(specs);
        for (std::size_t k = 0; k < specs.size(); ++k) {
            const std::size_t m = owner[k];
            const Mode& mode = modes[m];
            Operating point = points[m];
            point.vctrl = specs[k].vhold;
            point.error = line_error(tables[k], specs[k]);
            point.charge = Trace(tables[k]).pump_charge(mode.edge(settle_periods), mode.edge(lock_read_end), mode.period);
            tried[m].push_back(point);
            const auto close = near(tried[m], mode);
            const bool steering = std::fabs(point.error) <= mode.period / 4 && close.size() > 1;
            if (steering) tried[m].back().residual = point.charge / pump_gain(close);
            const auto& last = tried[m].back();
            std::fprintf(stderr, "fine bench: %s lock round %d, vctrl %.5f V: line %+.2f ps from T, pump %+.3f fC a period (%+.2f ps)\n",
                         mode.half ? "320 MHz" : "640 MHz", round, last.vctrl, last.error / ps, last.charge * 1e15,
                         last.residual / ps);
            if (steering && std::fabs(last.residual) <= lock_target) {
                points[m] = last;
                offsets[m] = load_offsets(tables[k], mode);
                done[m] = true;
            }
        }
    }
    for (std::size_t m = 0; m < modes.size(); ++m) {
        if (!done[m])
            throw MeasError(std::string("fine bench: no zero-charge point within 0.5 ps after ") + std::to_string(lock_rounds) +
                            " rounds at " + (modes[m].half ? "320" : "640") + " MHz");
        if (offsets[m].size() < 2) throw MeasError("fine bench: fewer than two loads in the lock run");
        const auto [low, high] = std::minmax_element(offsets[m].begin(), offsets[m].end());
        if (*high - *low > modes[m].period / 4) throw MeasError("fine bench: the divider's loads do not come every eight periods");
        double sum = 0;
        for (double offset : offsets[m]) sum += offset;
        modes[m].load_offset = sum / offsets[m].size();
    }
}

// ---- walk segments

struct Reading {
    int code = 0;
    CodePhase phase;       // phase.phase corrected to the lock point, see read_code
    double measured = 0;   // s, the phase as read
    double correction = 0; // s, taken off the measured phase
    double drift = 0;      // s, the window's mean loop error less the static error
    double duty = 0;
    double rail_gap = 0;
    double mux_gap = 0;
    LockReading lock;
};

struct StepResult {
    FineStep step;
    const Reading* before = nullptr;
    const Reading* after = nullptr;
    bool unloaded = false;
    Landing landing;
};

struct SegmentResult {
    std::vector<Reading> readings;
    std::vector<StepResult> steps;
    std::size_t runts = 0;
};

RunSpec segment_run(const std::string& name, const Mode& mode, const Operating& point, const std::vector<int>& codes,
                    double ceiling = step_ceiling)
{
    RunSpec run;
    run.name = name;
    run.mode = &mode;
    run.band = point.band;
    run.vhold = point.vctrl;
    run.codes = codes;
    run.reads.clear();
    for (std::size_t j = 0; j < codes.size(); ++j) {
        const double load = mode.load(static_cast<int>(j) + 1);
        if (j > 0) run.changes.push_back(load - select_lead * mode.period);
        run.reads.push_back({load + read_delay * mode.period, load + (read_delay + read_periods) * mode.period});
    }
    run.stop = run.reads.back().to + tail * mode.period;
    run.ceiling = ceiling;
    return run;
}

Reading read_code(const Trace& trace, const Mode& mode, double static_error, int code, const Window& window,
                  const std::string& run)
{
    const auto reference = trace.edges("v(clk_in)", Edge::rising);
    const auto rising = trace.edges("v(clk_fine)", Edge::rising);
    const auto falling = trace.edges("v(clk_fine)", Edge::falling);
    Reading reading;
    reading.code = code;
    reading.phase = code_phase(rising, reference, window.from, window.to, mode.period);
    reading.duty = window_duty(rising, falling, window.from, window.to);

    const auto input_up = trace.edges("v(out_a)", Edge::rising);
    const auto input_down = trace.edges("v(out_a)", Edge::falling);
    reading.rail_gap = rail_gap(trace.table.column("time"), trace.table.column("v(xinterp.mix)"), input_up, input_down,
                                window.from, window.to, 2 * trace.half_supply, mix_lead);
    for (const auto& node : mux_nodes)
        reading.mux_gap = std::max(reading.mux_gap, mux_rail_gap(trace.table.column("time"), trace.table.column(node), window.from,
                                                                 window.to, 2 * trace.half_supply));

    // The lock must still hold. At a held vctrl the loop error moves with the code by about 1 ps at 640 MHz
    // and 2 ps at 320 MHz (the taps' loads change with the selects), and by a ps or more from run to run with
    // the simulator's time steps. So the window's mean loop error must stay within 0.05 LSB (5 ps at
    // 640 MHz, 10 ps at 320 MHz) of the static error, and the code's phase is taken to tap 8 - tap 0 = T + e
    // as the loop would take it (locked_phase: every cell moves by -e/8 and a code by the mean of its two
    // taps). Single cycles move by up to a few ps around the mean with the divider's loads and are only
    // reported.
    reading.lock = lock_reading(trace.cycles(mode.period), window.from, window.to);
    if (reading.lock.cycles + 1 < static_cast<std::size_t>(read_periods))
        throw MeasError("fine bench: too few loop cycles traced in " + run);
    reading.drift = reading.lock.mean - static_error;
    if (std::fabs(reading.drift) > mode.period / fine_codes / 20)
        throw MeasError("fine bench: tap 8 - tap 0 is " + number(reading.drift / ps) + " ps from T + e in " + run +
                        " at code " + std::to_string(code));
    reading.measured = reading.phase.phase;
    reading.correction = locked_correction(code, reading.drift);
    reading.phase.phase = locked_phase(reading.measured, code, reading.drift, mode.period);
    return reading;
}

SegmentResult read_segment(const Table& table, const RunSpec& run, double static_error)
{
    const Mode& mode = *run.mode;
    const Trace trace(table);
    SegmentResult result;
    result.readings.reserve(run.codes.size());
    for (std::size_t j = 0; j < run.codes.size(); ++j)
        result.readings.push_back(read_code(trace, mode, static_error, run.codes[j], run.reads[j], run.name));

    const auto rising = trace.edges("v(clk_fine)", Edge::rising);
    const auto falling = trace.edges("v(clk_fine)", Edge::falling);
    const auto reference = trace.edges("v(clk_in)", Edge::rising);
    const auto loads = trace.edges("v(load)", Edge::rising);
    result.runts = runt_pulses(rising, falling, run.reads.front().from, run.reads.back().to, runt_fraction * mode.period);

    for (std::size_t j = 1; j < run.codes.size(); ++j) {
        const double change = run.changes[j - 1];
        const double next_change = j < run.changes.size() ? run.changes[j] : run.stop;
        // the load must come half a load period after the select change
        const auto load = std::upper_bound(loads.begin(), loads.end(), change);
        if (load == loads.end() || std::fabs(*load - change - select_lead * mode.period) > mode.period / 2)
            throw MeasError("fine bench: the load after change " + std::to_string(j) + " in " + run.name + " does not come " +
                            std::to_string(select_lead) + " periods after it");
        if (*load < run.reads[j - 1].to) throw MeasError("fine bench: a load in " + run.name + " comes before its code is read");

        StepResult step;
        step.step = fine_step(run.codes[j - 1], run.codes[j]);
        step.before = &result.readings[j - 1];
        step.after = &result.readings[j];
        const std::size_t misplaced =
            misplaced_periods(rising, reference, step.before->phase.phase, run.reads[j - 1].from, run.reads[j].to, mode.period);

        std::vector<std::vector<double>> gates;
        for (int tap : {step.step.old_tap, step.step.new_tap}) {
            const auto [p, n] = gate_nets(step.step.mux_b, tap);
            for (const auto& net : {p, n}) {
                auto edges = trace.both("v(xmux." + net + ")", change);
                edges.erase(std::lower_bound(edges.begin(), edges.end(), next_change), edges.end());
                gates.push_back(edges);
            }
        }
        const auto earlier = trace.edges("v(tap" + std::to_string(step.step.earlier_tap) + "c)", Edge::falling);
        step.landing = step_landing(gates, earlier, mode.period);
        step.unloaded = !step.landing.found || misplaced > 0;
        result.steps.push_back(step);
    }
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

// Codes, duty and lock of every reading. A code's phase is the first reading of it; every later reading of
// the same code must repeat it.
void print_codes(const Mode& mode, const std::vector<SegmentResult>& segments)
{
    std::vector<const Reading*> first(fine_codes, nullptr);
    for (const auto& segment : segments)
        for (const auto& reading : segment.readings)
            if (first[reading.code] == nullptr) first[reading.code] = &reading;
    std::vector<double> phases;
    for (const auto* reading : first) {
        if (reading == nullptr) throw MeasError("fine bench: a code was never read");
        phases.push_back(reading->phase.phase);
    }

    std::vector<double> duties;
    double spread = 0;
    double repeat = 0;
    double gap = 0;
    double lock = 0;
    double cycle = 0;
    double run_lock = 0;
    double correction = 0;
    double mux_gap = 0;
    for (const auto& segment : segments) {
        double sum = 0;
        for (const auto& reading : segment.readings) sum += reading.drift;
        const double mean = sum / segment.readings.size();
        if (std::fabs(mean) > std::fabs(run_lock)) run_lock = mean;
    }
    for (const auto& segment : segments)
        for (const auto& reading : segment.readings) {
            correction = std::max(correction, std::fabs(reading.correction));
            duties.push_back(reading.duty);
            spread = std::max(spread, reading.phase.spread);
            const double shift = reading.phase.phase - phases[reading.code];
            repeat = std::max(repeat, std::fabs(shift - mode.period * std::floor(shift / mode.period + 0.5)));
            gap = std::max(gap, reading.rail_gap);
            mux_gap = std::max(mux_gap, reading.mux_gap);
            if (std::fabs(reading.drift) > std::fabs(lock)) lock = reading.drift;
            if (std::fabs(reading.lock.worst) > std::fabs(cycle)) cycle = reading.lock.worst;
        }
    print_linearity(mode, phases, duties);
    std::printf("%s = %.3f\n", mode.name("midpoint_error", "ps").c_str(), midpoint_error(phases, mode.period) / ps);

    // the same readings taken to a static error of +-40 ps
    for (double swing : {static_swing, -static_swing}) {
        std::vector<double> moved;
        for (const auto* reading : first)
            moved.push_back(locked_phase(reading->measured, reading->code, reading->lock.mean - swing, mode.period));
        const auto fine = fine_linearity(moved, mode.period);
        const std::string tag = swing > 0 ? "static_plus40" : "static_minus40";
        std::printf("%s = %.4f\n", mode.name("dnl_" + tag, "lsb").c_str(), std::fabs(fine.linearity.worst_dnl));
        std::printf("%s = %.4f\n", mode.name("inl_" + tag, "lsb").c_str(), std::fabs(fine.linearity.worst_inl));
    }

    std::printf("%s = %.2f\n", mode.name("mix_rail_gap", "pct").c_str(), 100 * gap);
    std::printf("%s = %.2f\n", mode.name("mux_rail_gap", "pct").c_str(), 100 * mux_gap);
    std::printf("%s = %.3f\n", mode.name("code_spread_max", "ps").c_str(), spread / ps);
    std::printf("%s = %.3f\n", mode.name("repeat_shift_max", "ps").c_str(), repeat / ps);
    std::printf("%s = %.3f\n", mode.name("lock_error_max", "ps").c_str(), std::fabs(lock) / ps);
    std::printf("%s = %.3f\n", mode.name("lock_cycle_error_max", "ps").c_str(), std::fabs(cycle) / ps);
    std::printf("%s = %.3f\n", mode.name("lock_run_error_max", "ps").c_str(), std::fabs(run_lock) / ps);
    std::printf("%s = %.3f\n", mode.name("phase_correction_max", "ps").c_str(), correction / ps);
}

void print_walk(const Mode& mode, const std::vector<SegmentResult>& segments)
{
    double early = 0;
    double late = 0;
    std::size_t runts = 0;
    std::size_t unloaded = 0;
    std::size_t steps = 0;
    bool first = true;
    for (const auto& segment : segments) {
        runts += segment.runts;
        for (const auto& step : segment.steps) {
            ++steps;
            if (step.unloaded) ++unloaded;
            if (!step.landing.found) continue;
            early = first ? step.landing.early : std::min(early, step.landing.early);
            late = first ? step.landing.late : std::min(late, step.landing.late);
            first = false;
        }
    }
    if (first) throw MeasError("fine bench: no step switched its gates");
    if (steps != walk_steps().size()) throw MeasError("fine bench: the segments do not hold every step of the walk");
    std::printf("%s = %zu\n", mode.name("runt", "pulses").c_str(), runts);
    std::printf("%s = %zu\n", mode.name("unloaded", "steps").c_str(), unloaded);
    std::printf("%s = %.1f\n", mode.name("land_margin_early", "ps").c_str(), early / ps);
    std::printf("%s = %.1f\n", mode.name("land_margin_late", "ps").c_str(), late / ps);
}

// Largest move of a code's phase as read, between a segment at the bench's step ceiling and the same at half
// of it
double step_convergence(const Mode& mode, const SegmentResult& full, const SegmentResult& half)
{
    double worst = 0;
    for (std::size_t j = 0; j < full.readings.size(); ++j) {
        const double shift = half.readings[j].measured - full.readings[j].measured;
        worst = std::max(worst, std::fabs(shift - mode.period * std::floor(shift / mode.period + 0.5)));
    }
    return worst;
}

std::string segment_name(const Mode& mode, const std::vector<int>& codes, const std::string& suffix = "")
{
    return mode.name("walk" + std::to_string(codes.front()) + "_" + std::to_string(codes.back()) +
                         (codes[1] == (codes[0] + 1) % fine_codes ? "_up" : "_down") + suffix,
                     "");
}

}  // namespace

int fine_bench(const BenchEnv& env, bool half)
{
    const auto wall_start = std::chrono::steady_clock::now();
    const double cpu_start = child_cpu_seconds();
    const bool sample = mismatch_sample();
    if (half && sample) throw MeasError("fine bench: the 320 MHz walk has no mismatch form");
    const bool cold = !half && !sample && cold_crossing(env);
    const bool short_form = sample || cold;
    if (sample)
        std::fprintf(stderr, "fine bench: mismatch sample, so only the band, the lock point and the up walk at 640 MHz "
                             "are run, and only the codes, dnl_lsb, inl_lsb and duty_pct (with its lowest and highest) are printed\n");
    if (cold)
        std::fprintf(stderr, "fine bench: short form at ss and -40 C: only the band, the lock point and the up walk at "
                             "640 MHz are run, and dnl_lsb, inl_lsb, duty_pct and runt_pulses come from that walk\n");

    std::vector<Mode> modes{half ? Mode{true, 3125 * ps} : Mode{false, 1562.5 * ps}};

    Runner runner{env, sample, 0};
    auto points = find_bands(runner, modes);
    find_locks(runner, modes, points);
    for (std::size_t m = 0; m < modes.size(); ++m) {
        std::printf("%s = %d\n", modes[m].name("band", "").c_str(), points[m].band);
        std::printf("%s = %d\n", modes[m].name("band_from_init", "").c_str(), points[m].from_init ? 1 : 0);
        std::printf("%s = %.4f\n", modes[m].name(points[m].from_init ? "window_top" : "vcal", "").c_str(), points[m].vcal);
        std::printf("%s = %.5f\n", modes[m].name("lock_vctrl", "").c_str(), points[m].vctrl);
        std::printf("%s = %.3f\n", modes[m].name("loop_static_error", "ps").c_str(), points[m].error / ps);
        std::printf("%s = %.3f\n", modes[m].name("lock_point_residual", "ps").c_str(), points[m].residual / ps);
        std::printf("%s = %.4f\n", modes[m].name("lock_point_charge", "fc").c_str(), points[m].charge * 1e15);
        std::printf("%s = %.1f\n", modes[m].name("load_offset", "ps").c_str(), modes[m].load_offset / ps);
    }

    std::vector<RunSpec> specs;
    for (const auto& mode : modes) {
        const std::size_t m = &mode - modes.data();
        for (const auto& codes : walk_segments(segment_steps, short_form))
            specs.push_back(segment_run(segment_name(mode, codes), mode, points[m], codes));
    }
    // The ceiling check runs beside the walk, at the same ceiling and at half of it, so that both readings
    // come from runs with the same history.
    const std::size_t walk_runs = specs.size();
    for (const auto& mode : modes) {
        const std::size_t m = &mode - modes.data();
        specs.push_back(held_run(mode.name("hold", ""), mode, points[m].band, points[m].vctrl, false));
    }
    const std::size_t check_runs = specs.size();
    const bool convergence = !short_form && !half;
    if (convergence) {
        specs.push_back(segment_run(segment_name(modes[0], convergence_codes, "_check"), modes[0], points[0], convergence_codes));
        specs.push_back(segment_run(segment_name(modes[0], convergence_codes, "_fine_step"), modes[0], points[0],
                                    convergence_codes, step_ceiling / 2));
    }
    const auto tables = runner.run(specs);

    // The walk steps at 31 ps, which reads the loop error a few ps off the lock runs' 10 ps. So the walk's
    // lock is checked against a held run at the walk's own ceiling, at the same vctrl.
    std::vector<double> walk_error;
    for (const auto& mode : modes) {
        const std::size_t m = &mode - modes.data();
        walk_error.push_back(line_error(tables[walk_runs + m], specs[walk_runs + m]));
        std::printf("%s = %.3f\n", mode.name("walk_static_error", "ps").c_str(), walk_error[m] / ps);
    }

    for (const auto& mode : modes) {
        const std::size_t m = &mode - modes.data();
        std::vector<SegmentResult> segments;
        for (std::size_t k = 0; k < walk_runs; ++k)
            if (specs[k].mode == &mode) segments.push_back(read_segment(tables[k], specs[k], walk_error[m]));
        print_codes(mode, segments);
        if (!short_form) {
            print_walk(mode, segments);
        } else if (cold) {
            std::size_t runts = 0;
            for (const auto& segment : segments) runts += segment.runts;
            std::printf("%s = %zu\n", mode.name("runt", "pulses").c_str(), runts);
        }
    }
    if (convergence) {
        const auto full = read_segment(tables[check_runs], specs[check_runs], walk_error[0]);
        const auto half = read_segment(tables[check_runs + 1], specs[check_runs + 1], walk_error[0]);
        std::printf("step_convergence_ps = %.3f\n", step_convergence(modes[0], full, half) / ps);
    }

    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
    std::printf("runs = %d\n", runner.runs);
    std::printf("cpu_s = %.0f\n", child_cpu_seconds() - cpu_start);
    std::printf("wall_s = %.0f\n", wall);
    return 0;
}

}  // namespace maadll
