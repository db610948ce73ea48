// Block characterisation at the bench's corner, one deck of benches/blocks/ a block
#include "characterise.hpp"
#include "characterise_detail.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <future>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "loop_model.hpp"
#include "waveform.hpp"

namespace maadll::characterise_detail {

namespace {

std::string text(double value)
{
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

[[noreturn]] void fail(const SpiceResult& run, const std::string& what)
{
    throw MeasError("characterise: " + run.deck + ": " + what);
}

double finite(const SpiceResult& run, const std::string& name)
{
    const double value = figure(run, name);
    if (!std::isfinite(value)) fail(run, name + " is not a number");
    return value;
}

double positive(const SpiceResult& run, const std::string& name)
{
    const double value = finite(run, name);
    if (!(value > 0)) fail(run, name + " is not positive");
    return value;
}

}  // namespace

// vctrl points of the line and pump tables: the pump's window in 0.1 V steps, two points below it where
// line_bias's floor current takes over, and one above it. line_delay.sp reads exactly twelve points, and the
// pump sweep runs in 0.1 V steps, so every point must be a multiple of 0.1 V.
std::vector<double> vctrl_grid()
{
    return {0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4};
}

// Line length in periods past which a band's pulses miss tap, from the loss runs: the line length of each run
// (periods) and the last tap that passed its pulses. The length is the middle of the longest line that reached
// the tap and the shortest that did not. Runs near the limit can disagree by a few percent, and then the
// middle of their overlap is taken. A band that reached the tap in every run gets its longest run, and one
// that reached it in none its shortest, the most the runs can say.
double fit_loss_length(const std::vector<double>& lengths, const std::vector<int>& reach, int tap)
{
    if (lengths.size() != reach.size() || tap < 1 || tap > 8) throw MeasError("pulse loss: bad tables");
    double passed = 0;
    double lost = std::numeric_limits<double>::infinity();
    for (std::size_t run = 0; run < lengths.size(); ++run) {
        if (reach[run] < 0 || reach[run] > 8) throw MeasError("pulse loss: a reach outside taps 0 to 8");
        if (!(lengths[run] > 0)) throw MeasError("pulse loss: a line length not positive");
        if (reach[run] >= tap)
            passed = std::max(passed, lengths[run]);
        else
            lost = std::min(lost, lengths[run]);
    }
    if (lengths.empty()) throw MeasError("pulse loss: no runs");
    if (!std::isfinite(lost)) return passed;
    if (passed > 1.05 * lost)
        throw MeasError("tap " + std::to_string(tap) + " passed pulses through " + text(passed) +
                        " periods of line and lost them through " + text(lost));
    return passed > 0 ? (passed + lost) / 2 : lost;
}

// vctrl below which a band passes the tap's pulses again, from the runs below lost_at, the highest grid point
// that lost tap 6's pulses. below holds their vctrl in falling order and reach the last tap each passed. The
// runs tell only pass or fail, so the edge is taken halfway between the first run that passes the tap and the
// run above it, which failed. With no run passing, the loss goes down to 0 V and 0 is returned.
double fit_loss_floor(double lost_at, const std::vector<double>& below, const std::vector<int>& reach, int tap)
{
    if (below.size() != reach.size() || tap < 1 || tap > 8) throw MeasError("pulse loss: bad floor tables");
    double above = lost_at;
    for (std::size_t run = 0; run < below.size(); ++run) {
        if (reach[run] < 0 || reach[run] > 8) throw MeasError("pulse loss: a reach outside taps 0 to 8");
        if (!(below[run] < above) || below[run] < 0) throw MeasError("pulse loss: floor runs not falling toward 0 V");
        if (reach[run] >= tap) return (below[run] + above) / 2;
        above = below[run];
    }
    return 0;
}

// line_delay.sp prints delay_bB_pK for band B at grid point K. Its loss runs at loss_period print reach_bB_pK
// at grid points, and reach_bB_sN with the line length loss_bB_sN (periods) at the halvings between them.
// lost_bB is the first grid point that lost tap 6. Below it the floor runs go up from 0 V: floor_bB_zero, then
// floor_bB_pK from point 0 up, and stop after the first run that lost tap 6, so every run but the last kept it
// and the last lost it unless it is the point just below the loss. The points not run are taken to lose it,
// which the fit reads as the run above the highest passing one being the next run up. Without loss runs (loss
// false) no lost, reach or floor figure may be printed, and the loss tables stay zero with pulse_loss false.
void read_line(const SpiceResult& run, const std::vector<double>& grid, double loss_period, bool loss,
               BlockParams& params)
{
    for (int band = 0; band < band_count; ++band) {
        auto& delays = params.line_delay[band];
        delays.clear();
        for (std::size_t point = 0; point < grid.size(); ++point)
            delays.push_back(positive(run, "delay_b" + std::to_string(band) + "_p" + std::to_string(point)));
    }

    // every band bit adds load, so a higher band is slower at every point
    for (int band = 1; band < band_count; ++band)
        for (std::size_t point = 0; point < grid.size(); ++point)
            if (!(params.line_delay[band][point] > params.line_delay[band - 1][point]))
                fail(run, "band " + std::to_string(band) + " is not slower than band " + std::to_string(band - 1) +
                              " at " + text(grid[point]) + " V");

    params.pulse_loss = loss;
    if (!loss) {
        for (const auto& [name, value] : run.figures)
            if (name.rfind("reach_", 0) == 0 || name.rfind("floor_", 0) == 0 || name.rfind("loss_", 0) == 0 ||
                name.rfind("lost_", 0) == 0)
                fail(run, name + " printed although the loss runs were left out");
        params.loss_tap8.fill(0);
        params.loss_tap6.fill(0);
        params.loss_floor8.fill(0);
        params.loss_floor6.fill(0);
        return;
    }
    for (int band = 0; band < band_count; ++band) {
        std::vector<double> lengths;
        std::vector<int> reach;
        const auto add = [&](const std::string& reach_name, double length) {
            const double value = finite(run, reach_name);
            if (value != std::floor(value) || value < 0 || value > 8) fail(run, reach_name + " is not a tap");
            lengths.push_back(length);
            reach.push_back(static_cast<int>(value));
        };
        const std::string prefix = "_b" + std::to_string(band);
        for (std::size_t point = 0; point < grid.size(); ++point) {
            const std::string name = "reach" + prefix + "_p" + std::to_string(point);
            if (run.figures.count(name) != 0) add(name, params.line_delay[band][point] / loss_period);
        }
        for (int step = 1; run.figures.count("reach" + prefix + "_s" + std::to_string(step)) != 0; ++step)
            add("reach" + prefix + "_s" + std::to_string(step), finite(run, "loss" + prefix + "_s" + std::to_string(step)));

        // floor runs, from 0 V up through the grid points below the loss
        int lost_at = -1;
        if (run.figures.count("lost" + prefix) != 0) {
            const double value = finite(run, "lost" + prefix);
            if (value != std::floor(value) || value < 0 || value >= static_cast<double>(grid.size()))
                fail(run, "lost" + prefix + " is not a grid point");
            lost_at = static_cast<int>(value);
        }
        std::vector<double> rising;
        std::vector<int> rising_reach;
        const std::string zero = "floor" + prefix + "_zero";
        if (run.figures.count(zero) != 0) {
            rising.push_back(0);
            rising_reach.push_back(static_cast<int>(finite(run, zero)));
            for (int point = 0; point < lost_at; ++point) {
                const std::string name = "floor" + prefix + "_p" + std::to_string(point);
                if (run.figures.count(name) == 0) break;
                rising.push_back(grid[point]);
                rising_reach.push_back(static_cast<int>(finite(run, name)));
            }
        }
        for (std::size_t point = rising.empty() ? 0 : rising.size() - 1; point < grid.size(); ++point)
            if (run.figures.count("floor" + prefix + "_p" + std::to_string(point)) != 0)
                fail(run, "floor" + prefix + "_p" + std::to_string(point) + " does not follow the floor walk");
        if (lost_at >= 0) {
            const std::string lost = "reach" + prefix + "_p" + std::to_string(lost_at);
            if (run.figures.count(lost) == 0 || finite(run, lost) >= 6)
                fail(run, "band " + std::to_string(band) + ": lost" + prefix + " names a point that kept tap 6");
            if (rising.empty()) fail(run, "band " + std::to_string(band) + ": no floor run below the loss");
            for (std::size_t k = 0; k + 1 < rising.size(); ++k)
                if (rising_reach[k] < 6) fail(run, "band " + std::to_string(band) + ": the floor walk went on past a run that lost tap 6");
            if (rising_reach.back() >= 6 && static_cast<int>(rising.size()) - 1 != lost_at)
                fail(run, "band " + std::to_string(band) + ": the floor walk stopped on a run that kept tap 6");
        } else if (!rising.empty()) {
            fail(run, "band " + std::to_string(band) + ": floor runs with no loss above them");
        }
        // the fit takes them in falling order, below the loss
        const std::vector<double> below(rising.rbegin(), rising.rend());
        const std::vector<int> below_reach(rising_reach.rbegin(), rising_reach.rend());

        try {
            params.loss_tap8[band] = fit_loss_length(lengths, reach, 8);
            params.loss_tap6[band] = fit_loss_length(lengths, reach, 6);
            if (lost_at >= 0) {
                params.loss_floor8[band] = fit_loss_floor(grid[lost_at], below, below_reach, 8);
                params.loss_floor6[band] = fit_loss_floor(grid[lost_at], below, below_reach, 6);
            }
        } catch (const MeasError& error) {
            fail(run, "band " + std::to_string(band) + ": " + error.what());
        }
    }
}

// pump_current.sp prints the sweep as vctrl_pK, bias_pK, up_pK and down_pK, and the grid points are
// picked from it by value
void read_pump(const SpiceResult& run, const std::vector<double>& grid, BlockParams& params, bool bias, bool pump)
{
    std::vector<double> swept;
    for (std::size_t point = 0; run.figures.count("vctrl_p" + std::to_string(point)) != 0; ++point)
        swept.push_back(finite(run, "vctrl_p" + std::to_string(point)));
    if (swept.empty()) fail(run, "no sweep points");

    params.bias_current.clear();
    params.pump_up.clear();
    params.pump_down.clear();
    for (double at : grid) {
        std::size_t found = swept.size();
        for (std::size_t point = 0; point < swept.size(); ++point)
            if (std::fabs(swept[point] - at) < 1e-6) found = point;
        if (found == swept.size()) fail(run, "the sweep has no point at " + text(at) + " V");
        const std::string suffix = "_p" + std::to_string(found);
        if (bias) params.bias_current.push_back(positive(run, "bias" + suffix));
        if (pump) {
            params.pump_up.push_back(positive(run, "up" + suffix));
            params.pump_down.push_back(positive(run, "down" + suffix));
        }
    }
}

// pump_hold.sp holds dn from inside the window and prints the charge drawn from the filter (negative) and the
// area under vctrl from below_at, where vctrl left the window, to the end. Their ratio is the conductance that
// drains the filter as the held pump and the other loads on vctrl do. plate_low is the lowest the switched
// plates' lower node went, where their off switches clamp it.
void read_hold(const SpiceResult& run, BlockParams& params)
{
    // below_at stays at -1 when vctrl never left the window
    positive(run, "below_at");
    const double charge = finite(run, "charge");
    const double area = positive(run, "area");
    if (!(charge < 0)) fail(run, "no charge drawn from the filter below the window");
    params.hold_conductance = -charge / area;
    const double plate_low = finite(run, "plate_low");
    if (!(plate_low < -0.1)) fail(run, "the switched plates did not clamp");
    params.plate_clamp = -plate_low;
}

void read_filter(const SpiceResult& run, BlockParams& params)
{
    params.filter_full = positive(run, "filter_full");
    params.filter_half = positive(run, "filter_half");
    if (!(params.filter_half > params.filter_full)) fail(run, "filter_half is not above filter_full");
}

// Equivalent first-order time constant of a step response from v0 to v1 over a window starting at the step,
// from the area under the response: tau = (v1 * window - area) / (v1 - v0). The response must have settled
// (check, read at 0.8 of the run, within 0.5% of the step of the final value).
double step_tau(double start, double final, double check, double area, double window)
{
    const double step = final - start;
    if (!std::isfinite(step) || !std::isfinite(check) || !std::isfinite(area) || !(window > 0))
        throw MeasError("step response: bad figures");
    if (std::fabs(step) < 1e-3) throw MeasError("step response: no step");
    if (std::fabs(final - check) > 0.005 * std::fabs(step)) throw MeasError("step response: not settled");
    const double tau = (final * window - area) / step;
    if (!(tau > 0) || tau > window / 5) throw MeasError("step response: time constant outside the run");
    return tau;
}

// init_preset.sp: init steps vctrl up from the window bottom to vtop, cal_hold down from the top to vcal
void read_init(const SpiceResult& run, BlockParams& params)
{
    const double window = positive(run, "window");
    const auto side = [&](const std::string& name, double& preset, double& tau) {
        preset = positive(run, "final_" + name);
        try {
            tau = step_tau(finite(run, "start_" + name), preset, finite(run, "check_" + name),
                           finite(run, "area_" + name), window);
        } catch (const MeasError& error) {
            fail(run, name + ": " + error.what());
        }
    };
    side("init", params.vtop, params.tau_init);
    side("cal", params.vcal, params.tau_cal);
    if (!(params.vtop > params.vcal)) fail(run, "vtop is not above vcal");
}

double read_bias_step(const SpiceResult& run)
{
    return positive(run, "tau_ns") * 1e-9;
}

// One pfd_timing.sp run: input error (fb minus ref), net pulse (up minus dn) and the overlap of up and dn,
// each the mean over the printed cycles. Every cycle must hold one up and one dn pulse that overlap, and the
// cycles must agree to 1 ps.
std::array<double, 3> read_pfd_run(const SpiceResult& run, int first_cycle, int last_cycle)
{
    if (last_cycle < first_cycle) fail(run, "no cycles");
    std::array<double, 3> sum{};
    std::array<double, 3> low{1, 1, 1};
    std::array<double, 3> high{-1, -1, -1};
    for (int cycle = first_cycle; cycle <= last_cycle; ++cycle) {
        const std::string suffix = "_c" + std::to_string(cycle);
        const double ref = finite(run, "ref_rise" + suffix);
        const double fb = finite(run, "fb_rise" + suffix);
        const double up_rise = finite(run, "up_rise" + suffix);
        const double up_fall = finite(run, "up_fall" + suffix);
        const double dn_rise = finite(run, "dn_rise" + suffix);
        const double dn_fall = finite(run, "dn_fall" + suffix);
        if (!(up_fall > up_rise) || !(dn_fall > dn_rise))
            fail(run, "a pulse ends before it starts in cycle " + std::to_string(cycle));
        const double overlap = std::min(up_fall, dn_fall) - std::max(up_rise, dn_rise);
        if (!(overlap > 0)) fail(run, "up and dn do not overlap in cycle " + std::to_string(cycle));
        const std::array<double, 3> values{fb - ref, (up_fall - up_rise) - (dn_fall - dn_rise), overlap};
        for (int k = 0; k < 3; ++k) {
            sum[k] += values[k];
            low[k] = cycle == first_cycle ? values[k] : std::min(low[k], values[k]);
            high[k] = cycle == first_cycle ? values[k] : std::max(high[k], values[k]);
        }
    }
    for (int k = 0; k < 3; ++k)
        if (high[k] - low[k] > 1e-12) fail(run, "the cycles differ by more than 1 ps");
    const double cycles = last_cycle - first_cycle + 1;
    return {sum[0] / cycles, sum[1] / cycles, sum[2] / cycles};
}

// Gain of the net pulse against the input error, from runs at a large error of either sign ({error, net}).
double pfd_gain(const std::array<double, 2>& early, const std::array<double, 2>& late)
{
    if (!(late[0] > early[0])) throw MeasError("pfd: the gain runs are not on either side of zero");
    const double gain = (late[1] - early[1]) / (late[0] - early[0]);
    if (!(gain > 0.5 && gain < 2)) throw MeasError("pfd: net pulse gain " + text(gain) + " is outside 0.5 to 2");
    return gain;
}

// A probe {error, net} moves the net pulse in proportion when its change from the zero run is within 25% of
// gain times the change in error.
bool pfd_proportional(const std::array<double, 2>& zero, const std::array<double, 2>& probe, double gain)
{
    const double expected = gain * (probe[0] - zero[0]);
    return std::fabs(probe[1] - zero[1] - expected) <= 0.25 * std::fabs(expected);
}

// pfd_timing.sp runs at error 0, at +-large and at +-probe for each probe magnitude in rising order, until both
// signs of one magnitude move the net pulse in proportion. The dead zone is 0 when the smallest probe does,
// and otherwise that magnitude.
void search_pfd(const std::function<std::array<double, 3>(double)>& run, const std::vector<double>& probes,
                double large, BlockParams& params)
{
    const auto zero = run(0.0);
    params.pfd_reset = zero[2];
    const std::array<double, 2> centre{zero[0], zero[1]};
    const auto early = run(-large);
    const auto late = run(large);
    const double gain = pfd_gain({early[0], early[1]}, {late[0], late[1]});
    for (std::size_t k = 0; k < probes.size(); ++k) {
        const auto below = run(-probes[k]);
        const auto above = run(probes[k]);
        if (pfd_proportional(centre, {below[0], below[1]}, gain) &&
            pfd_proportional(centre, {above[0], above[1]}, gain)) {
            params.pfd_dead_zone = k == 0 ? 0 : probes[k];
            return;
        }
    }
    throw MeasError("pfd: no probe up to " + text(probes.back()) + " s moves the net pulse in proportion");
}

// sampler_window.sp: late_low reads 0 and late_high 1, early_low reads 1 and early_high 0. Each window is the
// middle of its final bracket, and the aperture is bounded by the wider bracket's half-width.
void read_window(const SpiceResult& run, BlockParams& params)
{
    if (finite(run, "late_at_low") != 0 || finite(run, "late_at_high") != 1)
        fail(run, "late does not change inside its search bracket");
    if (finite(run, "early_at_low") != 1 || finite(run, "early_at_high") != 0)
        fail(run, "early does not change inside its search bracket");
    if (finite(run, "unresolved") != 0) fail(run, "an output had not resolved when read");

    const double late_low = finite(run, "late_low");
    const double late_high = finite(run, "late_high");
    const double early_low = finite(run, "early_low");
    const double early_high = finite(run, "early_high");
    if (!(late_high > late_low) || !(early_high > early_low)) fail(run, "a search bracket is empty");
    params.window_late = (late_low + late_high) / 2;
    params.window_early = -(early_low + early_high) / 2;
    if (!(params.window_late > 0) || !(params.window_early > 0)) fail(run, "the lock window does not hold zero offset");
    params.aperture = std::max(late_high - late_low, early_high - early_low) / 2;
}

// sampler_threshold.sp: the finest sweep around each crossing must hold one crossing, so first and last agree
void read_thresholds(const SpiceResult& run, BlockParams& params)
{
    const auto threshold = [&](const std::string& name) {
        const double first = positive(run, name + "_first");
        const double last = positive(run, name + "_last");
        if (std::fabs(first - last) > 1e-3) fail(run, name + " crosses more than once");
        return first;
    };
    params.vlow = threshold("vlow");
    params.vhigh = threshold("vhigh");
    if (!(params.vhigh > params.vlow)) fail(run, "vhigh is not above vlow");
}

}  // namespace maadll::characterise_detail

namespace maadll {

using namespace characterise_detail;

namespace {

// search settings, not figures
constexpr double line_top_guess = 1e-9;
constexpr int line_tries = 4;
constexpr double period_640 = 1562.5e-12;
// Pulse loss is looked for only where the line is longer than loss_from periods at 640 MHz. Each run is
// loss_cycles periods long and the taps' rises are counted over its last loss_count periods. loss_steps
// halvings of the 0.1 V grid step find tap 6's limit to about 1% of a period.
constexpr double loss_from = 1.1;
constexpr int loss_cycles = 16;
constexpr int loss_count = 6;
constexpr int loss_steps = 3;
constexpr double no_loss_from = 1000;
// The held dn starts near the 640 MHz lock point and lasts as long as the clock gap of the logic bench.
constexpr double hold_start = 0.9;
constexpr double hold_stop = 100e-9;
constexpr double pfd_large = 30e-12;
const std::vector<double> pfd_probes{3e-12, 6e-12, 12e-12, 24e-12};
// The PFD's pulse widths still move by about 6 ps from cycle 3 to 4 at ss after the start, so the
// reading waits three more cycles.
constexpr int pfd_first_cycle = 6;
constexpr int pfd_last_cycle = 7;

}  // namespace

BlockParams characterise(const BenchEnv& env, const Parts& parts)
{
    BlockParams params;
    params.corner = env.corner;
    params.vdd = env.vdd;
    params.temp = env.temp;
    const auto grid = vctrl_grid();

    if (parts.line || parts.pump) params.vctrl = grid;
    std::future<std::vector<SpiceResult>> line_runs;

    if (parts.line) {
        // One deck a band, all eight side by side (a line deck peaks at about 0.5 GB). Without the loss runs
        // loss_from lies past any line, so the loss walk finds no point to start from.
        std::map<std::string, std::string> settings{{"top_guess", text(line_top_guess)},
                                                    {"tries_allowed", text(line_tries)},
                                                    {"loss_period", text(period_640)},
                                                    {"loss_from", text(parts.loss ? loss_from : no_loss_from)},
                                                    {"loss_cycles", text(loss_cycles)},
                                                    {"loss_count", text(loss_count)},
                                                    {"loss_steps", text(loss_steps)}};
        for (std::size_t point = 0; point < grid.size(); ++point)
            settings["vctrl_" + std::to_string(point)] = text(grid[point]);
        std::vector<DeckJob> jobs;
        for (int band = 0; band < band_count; ++band) {
            DeckJob job;
            job.name = "line_delay_b" + std::to_string(band);
            job.body_file = "benches/blocks/line_delay.sp";
            job.params = settings;
            job.params["line_band"] = std::to_string(band);
            job.shared = true;
            jobs.push_back(job);
        }
        // The line decks take the longest, so the other blocks' decks run beside them. They stay eight side
        // by side whatever MAADLL_WORKERS says, since the model bench and its fault reruns wait on them.
        const int count = band_count;
        line_runs = std::async(std::launch::async, [&env, jobs, count] { return run_decks(env, jobs, count); });
    }

    if (parts.line || parts.pump) {
        const auto run = run_shared_deck(env, "pump_current", "benches/blocks/pump_current.sp",
                                         {{"sweep_from", text(grid.front())},
                                          {"sweep_to", text(grid.back())},
                                          {"sweep_step", "0.1"}},
                                         false);
        read_pump(run, grid, params, parts.line, parts.pump);
    }

    if (parts.pump)
        read_hold(run_shared_deck(env, "pump_hold", "benches/blocks/pump_hold.sp",
                                  {{"start", text(hold_start)}, {"stop", text(hold_stop)}, {"below", text(window_low)}},
                                  false),
                  params);

    if (parts.bias_step)
        params.bias_tau = read_bias_step(run_shared_deck(env, "bias_step", "benches/bias_step.sp", {}, false));

    if (parts.filter)
        read_filter(run_shared_deck(env, "filter", "benches/blocks/filter.sp", {{"bias", "0.9"}, {"frequency", "1e6"}}, false),
                    params);

    if (parts.pfd) {
        // the search's own failures span several runs, so they name the first and the last
        int count = 0;
        const auto run = [&](double offset) {
            const auto result = run_shared_deck(env, "pfd_timing_" + std::to_string(count++), "benches/blocks/pfd_timing.sp",
                                                {{"t_ref", "200p"},
                                                 {"period", text(period_640)},
                                                 {"offset", text(offset)},
                                                 {"first_cycle", text(pfd_first_cycle)},
                                                 {"last_cycle", text(pfd_last_cycle)},
                                                 {"max_step", "8p"}},
                                                false);
            return read_pfd_run(result, pfd_first_cycle, pfd_last_cycle);
        };
        try {
            search_pfd(run, pfd_probes, pfd_large, params);
        } catch (const MeasError& error) {
            const std::string message = error.what();
            if (message.rfind("characterise:", 0) == 0 || message.rfind("bench:", 0) == 0) throw;
            throw MeasError("characterise: " + env.dir + "/pfd_timing_0.sp to pfd_timing_" + std::to_string(count - 1) +
                            ".sp: " + message);
        }
    }

    if (parts.sampler) {
        read_window(run_shared_deck(env, "sampler_window", "benches/blocks/sampler_window.sp",
                                    {{"base", "400p"},
                                     {"period", text(period_640)},
                                     {"resolution", "5p"},
                                     {"max_step", "10p"},
                                     {"late_low", "0"},
                                     {"late_high", "320p"},
                                     {"early_low", "-320p"},
                                     {"early_high", "0"}},
                                    false),
                    params);
        read_thresholds(run_shared_deck(env, "sampler_threshold", "benches/blocks/sampler_threshold.sp",
                                        {{"sweep_from", "0.2"}, {"sweep_to", "1.6"}, {"coarse_step", "0.1"}}, false),
                        params);
    }

    if (parts.init)
        read_init(run_shared_deck(env, "init_preset", "benches/blocks/init_preset.sp", {{"stop", "600n"}}, false), params);

    if (parts.line) {
        // the eight runs' figures as one run's; each band prints only its own names besides line_runs
        const auto runs = line_runs.get();
        SpiceResult merged;
        merged.deck = runs.front().deck + " to line_delay_b" + std::to_string(band_count - 1) + ".sp";
        for (const auto& run : runs)
            for (const auto& [name, value] : run.figures)
                if (name != "line_runs") merged.figures[name] = value;
        read_line(merged, grid, period_640, parts.loss, params);
    }

    const bool absolute = !env.dir.empty() && env.dir.front() == '/';
    const std::string path = (absolute ? env.dir : env.root + "/" + env.dir) + "/blocks.txt";
    std::ofstream out(path);
    if (!out) throw MeasError("characterise: can't write " + path);
    write_params(out, params);
    if (!out) throw MeasError("characterise: can't write " + path);
    return params;
}

}  // namespace maadll
