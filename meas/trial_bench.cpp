// Band search on the whole transistor core, stepped by the Verilated controller
#include "benches.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "controller.hpp"
#include "edges.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

constexpr double period_640 = 1562.5 * ps;

// The fast input: 1.45 times the top of the corner's range at 640 MHz (996, 879 and 1069 MHz at tt, ss and ff,
// the line bench's range_640). There band 0 at the window top no longer brings clk_logic through a divider
// clocked from tap 6 (note "Divider: clk_logic from clk_in out of lock").
double fast_period(const std::string& corner)
{
    if (corner == "tt") return 1 / (1.45 * 996e6);
    if (corner == "ss") return 1 / (1.45 * 879e6);
    if (corner == "ff") return 1 / (1.45 * 1069e6);
    throw MeasError("trial bench: no fast input for corner " + corner);
}
constexpr int logic_divide = 16;
constexpr double reset_release = 2.1 * ns;
constexpr double edge_margin = 6 * ns;
constexpr double read_ahead = 300 * ps;
constexpr int reset_cycles = 4;
constexpr int max_stretches = 12;
constexpr int max_fed_cycles = 64;

// Cycles simulated in each stretch. bias_init pulls vctrl from the window top to vcal with a time constant
// of about 50 ns against the loop filter, and a line near its limit goes on losing pulses on its last taps
// for as long as vctrl falls. So a trial that starts more than 20 mV from vcal runs 12 cycles: about 6 for
// vctrl to come within 20 mV of vcal (2.8 time constants from the top) and then the 5 that a later trial
// runs. A later trial starts within a few mV of vcal and runs 5 cycles. Either is run again for all its 24
// cycles when its last cycle is not steady or vctrl is still more than 20 mV from vcal at its last edge.
// INIT is run for 3 cycles at the window top, standing for its last 3. In every stretch the cycles not run
// are fed the last pattern read. The full form runs the 22 cycles of INIT (20 and two of the reset
// synchroniser) and every trial's 24 cycles.
constexpr int init_cycles_short = 3;
constexpr int trial_cycles_short = 5;
constexpr int trial_cycles_settling = 12;
constexpr int init_cycles_full = 22;
constexpr int trial_cycles_full = 24;
constexpr double settled_vctrl = 20e-3;
// The fast input's acquisition stretch, out of lock, so the divider counts clk_in and clk_logic must give every
// edge whatever the line does
constexpr int acquire_cycles = 6;

struct Presets {
    int band = 0;
    bool init = false;
    bool cal_hold = false;
    bool enable = false;
    bool locked = false;

    bool operator==(const Presets& other) const
    {
        return band == other.band && init == other.init && cal_hold == other.cal_hold && enable == other.enable &&
               locked == other.locked;
    }
    bool operator!=(const Presets& other) const { return !(*this == other); }
};

Presets presets_of(const ControlOutputs& out)
{
    return {out.band, out.init, out.cal_hold, out.enable, out.locked};
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string pattern_text(const SamplerOutputs& read)
{
    std::string text;
    for (int k = 7; k >= 0; --k) text += (read.pattern >> k) & 1 ? '1' : '0';
    text += " early " + std::to_string(read.early) + " late " + std::to_string(read.late) + " vlow " +
            std::to_string(read.vlow) + " vhigh " + std::to_string(read.vhigh);
    return text;
}

struct RunResult {
    std::vector<double> logic_edges;
    std::vector<SamplerOutputs> reads;
    std::size_t tap6_edges = 0;
    std::size_t tap8_edges = 0;
    double vctrl_first = 0;
    double vctrl_last = 0;
    std::vector<double> vctrl_at_edge;
    bool steady = false;
};

// One transistor run of a stretch: the core from its own operating point with the controller's presets,
// long enough for `cycles` rising edges of clk_logic after the divider's reset.
RunResult run_stretch(const BenchEnv& env, const std::string& name, double period, const Presets& presets, double vctrl,
                      int cycles)
{
    const double stop = reset_release + cycles * logic_divide * period + edge_margin;
    const std::map<std::string, std::string> params = {
        {"period", number(period)},
        {"vpre", number(vctrl)},
        {"bit0", number(presets.band & 1)},
        {"bit1", number((presets.band >> 1) & 1)},
        {"bit2", number((presets.band >> 2) & 1)},
        {"init_level", presets.init ? "1" : "0"},
        {"cal_level", presets.cal_hold ? "1" : "0"},
        {"enable_level", presets.enable ? "1" : "0"},
        {"locked_level", presets.locked ? "1" : "0"},
        {"t_step", "10p"},
        {"t_stop", number(stop)},
        {"t_max", number(std::floor(period / 50 / ps) * ps)},
    };
    const std::string data = env.dir + "/trial_run.dat";
    std::remove(data.c_str());
    run_deck(env, name, "benches/core/trial.sp", params, true);
    const std::string kept = env.dir + "/" + name + ".dat";
    if (std::rename(data.c_str(), kept.c_str()) != 0) throw MeasError("trial bench: run " + name + " wrote no data");
    const Table table = read_table_file(kept);

    const auto& time = table.column("time");
    const double level = 0.5 * table.column("v(supply)").front();
    const auto rising = [&](const std::string& column) {
        return crossings(time, table.column(column), level, Edge::rising);
    };
    const auto high = [&](const std::string& column, double at) { return value_at(time, table.column(column), at) > level; };

    RunResult result;
    for (double t : rising("v(clk_logic)"))
        if (t > reset_release) result.logic_edges.push_back(t);
    result.tap6_edges = rising("v(xcore.tap6c)").size();
    result.tap8_edges = rising("v(xcore.tap8c)").size();
    const auto& vctrl_column = table.column("v(xcore.vctrl)");
    result.vctrl_first = vctrl_column.front();
    result.vctrl_last = vctrl_column.back();

    // The sampler changes on the strobe half a clk_logic period earlier, so its outputs are read a little
    // before each rising edge, where the controller's flops take them.
    for (double edge : result.logic_edges) {
        SamplerOutputs read;
        for (int k = 0; k < 8; ++k)
            if (high("v(pattern" + std::to_string(k) + ")", edge - read_ahead)) read.pattern |= 1u << k;
        read.early = high("v(early)", edge - read_ahead);
        read.late = high("v(late)", edge - read_ahead);
        read.vlow = high("v(vlow)", edge - read_ahead);
        read.vhigh = high("v(vhigh)", edge - read_ahead);
        result.reads.push_back(read);
        result.vctrl_at_edge.push_back(value_at(time, vctrl_column, edge));
    }

    // Steady: the last two reads agree and tap 8 copies every tap 0 edge of the last cycle at full swing.
    const std::size_t count = result.logic_edges.size();
    if (count >= 2) {
        const SamplerOutputs& last = result.reads[count - 1];
        const SamplerOutputs& before = result.reads[count - 2];
        const double from = result.logic_edges[count - 2];
        const double to = result.logic_edges[count - 1];
        const auto within = [&](const std::vector<double>& edges) {
            return std::count_if(edges.begin(), edges.end(), [&](double t) { return t > from && t <= to; });
        };
        double tap8_low = env.vdd;
        const auto& tap8 = table.column("v(xcore.tap8c)");
        for (std::size_t k = 0; k < time.size(); ++k)
            if (time[k] > from && time[k] <= to) tap8_low = std::min(tap8_low, tap8[k]);
        result.steady = last.pattern == before.pattern && within(rising("v(xcore.tap0c)")) == within(rising("v(xcore.tap8c)")) &&
                        tap8_low < 0.1 * env.vdd;
    }
    return result;
}

}  // namespace

int trial_bench(const BenchEnv& env, bool fast)
{
    const double period = fast ? fast_period(env.corner) : period_640;
    // The full form is a recorded run (make trial-full), chosen through the environment because the bench
    // takes no arguments.
    const char* form = std::getenv("MAADLL_TRIAL_FORM");
    const std::string trial_form = form != nullptr ? form : "short";
    if (trial_form != "short" && trial_form != "full") throw MeasError("trial bench: MAADLL_TRIAL_FORM must be short or full");
    const bool full = trial_form == "full";
    const int init_cycles = full ? init_cycles_full : init_cycles_short;
    const int trial_cycles = full ? trial_cycles_full : trial_cycles_short;
    const double vcal = env.vdd * 11 / 22;
    if (!full)
        std::fprintf(stderr, "trial bench: short form, INIT runs %d clk_logic cycles, a trial %d (%d when vctrl starts "
                             "more than 20 mV from vcal, 24 when the last cycle is not steady or vctrl still more than "
                             "20 mV from vcal), and the rest of each stretch is fed the last pattern read\n",
                     init_cycles, trial_cycles, trial_cycles_settling);

    // controller out of reset
    auto controller = make_rtl_controller();
    ControlInputs inputs;
    inputs.reg_addr = reg::status;
    ControlOutputs outputs;
    for (int k = 0; k < reset_cycles; ++k) outputs = controller->cycle(inputs);
    inputs.rst_n = true;

    // vctrl starts at the window top, where init holds it
    double vctrl = env.vdd * 15 / 22;
    int trials = 0;
    int stalled = 0;
    long missing = 0;
    int fed = 0;
    bool finished = false;
    int acquired = 0;
    for (int stretch = 0; stretch < max_stretches; ++stretch) {
        const Presets presets = presets_of(outputs);
        if (fast && presets.enable) {
            // The pump is on, from where the search left vctrl. One stretch, and the search is over.
            const std::string name = "run" + std::to_string(stretch) + "_acquire";
            const RunResult run = run_stretch(env, name, period, presets, vctrl, acquire_cycles);
            std::fprintf(stderr, "%s: acquisition band %d locked %d vctrl start %.4f end %.4f, clk_logic %zu rising "
                                 "edges of %d, tap6 %zu, tap8 %zu\n",
                         name.c_str(), presets.band, presets.locked, run.vctrl_first, run.vctrl_last,
                         run.logic_edges.size(), acquire_cycles, run.tap6_edges, run.tap8_edges);
            if (static_cast<int>(run.logic_edges.size()) < acquire_cycles)
                missing += acquire_cycles - static_cast<long>(run.logic_edges.size());
            acquired = 1;
            finished = true;
            break;
        }
        if (presets.enable || (!presets.init && !presets.cal_hold))
            throw MeasError("trial bench: the controller left INIT and SEARCH without setting calibrated");
        const bool trial = presets.cal_hold;
        const bool settling = std::fabs(vctrl - vcal) > settled_vctrl;
        int cycles = !trial ? init_cycles : settling ? std::max(trial_cycles, trial_cycles_settling) : trial_cycles;
        if (trial) ++trials;
        const std::string name = "run" + std::to_string(stretch);

        RunResult run = run_stretch(env, name, period, presets, vctrl, cycles);
        const bool all_edges = static_cast<int>(run.logic_edges.size()) == cycles;
        const bool near_vcal = all_edges && std::fabs(run.vctrl_at_edge.back() - vcal) <= settled_vctrl;
        if (trial && cycles < trial_cycles_full && all_edges && !(run.steady && near_vcal)) {
            std::fprintf(stderr, "%s: the last cycle is not steady or vctrl is still more than 20 mV from vcal, so the "
                                 "trial is run again for all %d cycles\n",
                         name.c_str(), trial_cycles_full);
            cycles = trial_cycles_full;
            run = run_stretch(env, name + "_full", period, presets, vctrl, cycles);
        }
        std::fprintf(stderr, "%s: %s band %d init %d cal_hold %d enable %d vctrl start %.4f end %.4f, clk_logic %zu "
                             "rising edges of %d, tap6 %zu, tap8 %zu\n",
                     name.c_str(), trial ? "trial" : "INIT", presets.band, presets.init, presets.cal_hold,
                     presets.enable, run.vctrl_first, run.vctrl_last, run.logic_edges.size(), cycles, run.tap6_edges,
                     run.tap8_edges);
        for (std::size_t k = 0; k < run.reads.size(); ++k)
            std::fprintf(stderr, "%s: cycle %zu at %.3f ns pattern %s vctrl %.4f\n", name.c_str(), k + 1,
                         run.logic_edges[k] / ns, pattern_text(run.reads[k]).c_str(), run.vctrl_at_edge[k]);

        if (static_cast<int>(run.logic_edges.size()) < cycles) {
            missing += cycles - static_cast<long>(run.logic_edges.size());
            if (trial) ++stalled;
            std::fprintf(stderr, "%s: clk_logic stopped after %zu rising edges, so the search is stalled in band %d\n",
                         name.c_str(), run.logic_edges.size(), presets.band);
            break;
        }

        // Step the controller on the run's edges, then on the last pattern until its outputs change.
        int used = 0;
        while (presets_of(outputs) == presets && used < cycles) {
            inputs.sampler = run.reads[used];
            vctrl = run.vctrl_at_edge[used];
            outputs = controller->cycle(inputs);
            ++used;
        }
        int extra = 0;
        while (presets_of(outputs) == presets && extra < max_fed_cycles) {
            outputs = controller->cycle(inputs);
            ++extra;
        }
        if (presets_of(outputs) == presets)
            throw MeasError("trial bench: the controller kept " + name + "'s outputs for " +
                            std::to_string(used + extra) + " cycles");
        if (extra > 0)
            std::fprintf(stderr, "%s: %d more cycles fed the pattern of cycle %d\n", name.c_str(), extra, used);
        fed += extra;

        // The fast form goes on past calibrated into the acquisition stretch above.
        const unsigned ending = fast ? status::cal_failed : status::calibrated | status::cal_failed;
        finished = (outputs.reg_rdata & ending) != 0;
        if (finished) break;
    }
    if (missing == 0 && !finished)
        throw MeasError("trial bench: the search did not end within " + std::to_string(max_stretches) + " runs");
    const bool calibrated = missing == 0 && (outputs.reg_rdata & status::calibrated) != 0;

    if (fast) {
        std::printf("input_mhz = %.1f\n", 1e-6 / period);
        std::printf("clk_logic_missing = %ld\n", missing);
        std::printf("acquired = %d\n", acquired);
        std::printf("band = %d\n", outputs.band);
        std::printf("trials = %d\n", trials);
        std::printf("cpu_s = %.0f\n", child_cpu_seconds());
        return 0;
    }
    std::printf("stalled = %d\n", stalled);
    std::printf("clk_logic_missing = %ld\n", missing);
    std::printf("calibrated = %d\n", calibrated ? 1 : 0);
    if (calibrated) std::printf("band = %d\n", outputs.band);
    std::printf("trials = %d\n", trials);
    std::printf("fed_cycles = %d\n", fed);
    std::printf("cpu_s = %.0f\n", child_cpu_seconds());
    return 0;
}

}  // namespace maadll
