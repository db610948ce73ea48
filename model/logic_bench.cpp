#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "benches.hpp"
#include "characterise.hpp"
#include "controller.hpp"
#include "loop_model.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double full_period = 1 / 640e6;
constexpr double half_period = 1 / 320e6;
constexpr double lock_limit = 10e-6;

// Cycle counts that bound each wait, at 40 MHz
constexpr long lock_cycles = 400;     // the 10 us cold-start limit
constexpr long fail_cycles = 1000;    // init, search and the 160-cycle time-out, with room
constexpr long hold_cycles = 100;
constexpr long walk_cycles = 300;

double period_of(bool half_rate)
{
    return half_rate ? half_period : full_period;
}

const char* mode_name(bool half_rate)
{
    return half_rate ? "320 MHz" : "640 MHz";
}

// Passes maadll_ctrl through and watches the preset rule on every cycle: init is asserted whenever the pump
// is off and cal_hold is not, and never together with the pump or cal_hold.
class Watch : public Controller {
public:
    explicit Watch(Controller& inner) : inner_(inner) {}

    ControlOutputs cycle(const ControlInputs& inputs) override { return watched(inner_.cycle(inputs)); }

    ControlOutputs hold(const ControlInputs& inputs, const ControlOutputs& outputs) override
    {
        return watched(inner_.hold(inputs, outputs));
    }

    ControlOutputs watched(const ControlOutputs& out)
    {
        if (!out.enable && !out.cal_hold && !out.init) ++floating;
        if (out.init && (out.enable || out.cal_hold)) ++fighting;
        if (out.enable && out.cal_hold) ++fighting;
        return out;
    }

    long floating = 0;
    long fighting = 0;

private:
    Controller& inner_;
};

struct Rig {
    Rig(const BlockParams& params, bool half_rate, double period)
        : rtl(make_rtl_controller()), watch(*rtl), loop(params, watch, half_rate, period)
    {
        loop.model().preset_vctrl(0);
        loop.reset();
    }

    std::unique_ptr<Controller> rtl;
    Watch watch;
    ClosedLoop loop;
};

class Cases {
public:
    explicit Cases(const BlockParams& params) : params_(params) {}

    void run(const char* name, const std::function<void()>& body)
    {
        name_ = name;
        try {
            body();
            ++cases;
        } catch (const std::exception& error) {
            fail(std::string("stopped: ") + error.what());
        }
    }

    void check(bool ok, const std::string& what)
    {
        if (ok) return;
        ++failures;
        std::printf("FAIL %s: %s\n", name_, what.c_str());
    }

    void fail(const std::string& what) { check(false, what); }

    // The preset rule, checked over the whole run of a rig
    void check_presets(const Rig& rig)
    {
        check(rig.watch.floating == 0, std::to_string(rig.watch.floating) + " cycles with vctrl undriven");
        check(rig.watch.fighting == 0, std::to_string(rig.watch.fighting) + " cycles with init against the pump or cal_hold");
    }

    // Line delay of the latest known flight, against the period
    double delay_now(Rig& rig)
    {
        LoopModel& model = rig.loop.model();
        for (long index = model.edges() - 1; index >= 0; --index)
            if (!std::isnan(model.flight_delay(index))) return model.flight_delay(index);
        return 0;
    }

    const BlockParams& params() const { return params_; }

    int failures = 0;
    int cases = 0;

private:
    const BlockParams& params_;
    const char* name_ = "";
};

// Polls status until the predicate holds or the count runs out; returns the cycles taken or -1.
long poll(ClosedLoop& loop, long limit, const std::function<bool(unsigned)>& done)
{
    for (long cycle = 1; cycle <= limit; ++cycle)
        if (done(loop.read(reg::status))) return cycle;
    return -1;
}

// 1. Cold start at 640 and 320 MHz
void cold_start(Cases& cases)
{
    for (bool half_rate : {false, true}) {
        const double period = period_of(half_rate);
        const std::string mode = mode_name(half_rate);
        Rig rig(cases.params(), half_rate, period);
        const StartResult start = run_to_lock(rig.loop, lock_cycles);
        cases.check(start.locked, mode + ": no lock within 10 us of reset (clk_logic stopped for " +
                                      std::to_string(rig.loop.stopped_cycles()) + " cycles)");
        cases.check(start.lock_time <= lock_limit, mode + ": lock took " + std::to_string(start.lock_time * 1e6) + " us");
        cases.check(start.status & status::calibrated, mode + ": calibrated not set at lock");
        cases.check(!(start.status & status::cal_failed), mode + ": cal_failed set");
        cases.check(((start.status & status::half_rate) != 0) == half_rate, mode + ": status half_rate bit wrong");
        const int want = calibrated_band(cases.params(), period);
        cases.check(rig.loop.outputs().band == want, mode + ": band " + std::to_string(rig.loop.outputs().band) +
                                                         ", calibration predicts " + std::to_string(want));
        for (int k = 0; k < 20; ++k) rig.loop.cycle();
        cases.check(std::fabs(cases.delay_now(rig) - period) < 100e-12, mode + ": line not within 100 ps of a period after lock");
        if (start.locked) std::printf("cold_start_us_%s = %.4g\n", half_rate ? "320" : "640", start.lock_time * 1e6);
        cases.check_presets(rig);
    }
}

// 2 and 5a. Out-of-band inputs end in cal_failed, and init then holds vctrl at the window top. Beside the
// specification's two inputs, a third is so fast that band 0 at the window top loses its pulses before tap 6,
// so it starts with the line dead beyond tap 5.
void out_of_band(Cases& cases, bool hold_check)
{
    const BlockParams& params = cases.params();
    const double high = 1.1 * highest_frequency(params);
    const double low = 0.9 * lowest_frequency(params);
    std::vector<std::pair<double, bool>> inputs = {{high, false}, {low, true}};
    if (params.pulse_loss)
        inputs.push_back({1.1 * params.loss_tap6[0] / line_delay(params, 0, params.vtop), false});
    else
        cases.fail("no pulse loss was measured, so the input beyond band 0's loss can't be placed");
    for (auto [frequency, half_rate] : inputs) {
        const std::string input = std::to_string(frequency / 1e6) + " MHz";
        Rig rig(cases.params(), half_rate, 1 / frequency);
        const StartResult start = run_to_lock(rig.loop, fail_cycles);
        cases.check(start.failed, input + ": did not end in cal_failed (clk_logic stopped for " +
                                      std::to_string(rig.loop.stopped_cycles()) + " cycles)");
        cases.check(!start.locked, input + ": reported lock");
        for (long k = 0; k < (hold_check ? hold_cycles : 2); ++k) {
            const unsigned status = rig.loop.read(reg::status);
            const ControlOutputs& out = rig.loop.outputs();
            if (out.enable || !out.init || !(status & status::cal_failed)) {
                cases.fail(input + ": after cal_failed the pump is on, init is low or the flag cleared");
                break;
            }
        }
        if (hold_check)
            cases.check(std::fabs(rig.loop.model().vctrl() - cases.params().vtop) < 0.01,
                        input + ": vctrl not held at the window top after cal_failed");
        cases.check_presets(rig);
    }
}

// 3. A line preset on two periods is caught and restarted from the shortest delay.
void false_lock(Cases& cases)
{
    const BlockParams& params = cases.params();

    // Use the calibrated band where it reaches 2T inside the window, else override to one that does and
    // also locks on one period from the window top.
    struct Choice {
        bool half_rate = false;
        int band = -1;
        bool forced = false;
        double two_periods = 0;
    };
    auto inside = [](double v) { return v >= window_low && v <= window_high; };
    auto try_band = [&](bool half_rate, int band, bool forced) {
        const double period = period_of(half_rate);
        Choice choice;
        try {
            choice.two_periods = vctrl_for_delay(params, band, 2 * period);
            if (!inside(choice.two_periods)) return choice;
            if (forced && (!inside(vctrl_for_delay(params, band, period)) ||
                             !(line_delay(params, band, params.vtop) < period)))
                return choice;
        } catch (const MeasError&) {
            return choice;
        }
        choice.half_rate = half_rate;
        choice.band = band;
        choice.forced = forced;
        return choice;
    };
    Choice choice;
    for (bool mode : {false, true}) {
        choice = try_band(mode, calibrated_band(params, period_of(mode)), false);
        for (int band = 0; band < band_count && choice.band < 0; ++band) choice = try_band(mode, band, true);
        if (choice.band >= 0) break;
    }
    if (choice.band < 0) throw MeasError("no band reaches two periods inside the window in either mode");
    const bool half_rate = choice.half_rate;
    const int band = choice.band;

    const double period = period_of(half_rate);
    std::printf("false_lock_band = %d\n", band);

    // Where the measured line loses its pulses before two periods, no false lock can form on it, so we check
    // the detector on a copy of the line that keeps them up to three periods.
    BlockParams line = params;
    const bool lifted = pulse_reach(line, band, 2 * period, period, choice.two_periods) < 8;
    if (lifted) {
        line.loss_tap8.fill(3);
        line.loss_tap6.fill(3);
    }
    std::printf("false_lock_loss_lifted = %d\n", lifted ? 1 : 0);
    Rig rig(line, half_rate, period);
    ClosedLoop& loop = rig.loop;
    if (choice.forced) {
        loop.cycle();
        loop.cycle();
        loop.write(reg::band, static_cast<unsigned>(band));
        loop.write(reg::control, 0x05);
    }

    long waited = 0;
    while (!loop.outputs().enable && waited < lock_cycles) {
        loop.read(reg::status);
        ++waited;
    }
    if (!loop.outputs().enable) throw MeasError("the pump never came on");
    cases.check(loop.outputs().band == band, "pump on in band " + std::to_string(loop.outputs().band));
    loop.model().preset_vctrl(choice.two_periods);

    loop.cycle();
    loop.cycle();
    cases.check(std::fabs(cases.delay_now(rig) - 2 * period) < period / 4, "the preset line is not near two periods");
    const long seen = poll(loop, 64, [](unsigned s) { return (s & status::false_lock_seen) != 0; });
    cases.check(seen > 0, "false_lock_seen not set within 64 cycles on two periods");
    cases.check(!(loop.read(reg::status) & status::locked), "locked reported on two periods");

    bool preset_again = false;
    for (long k = 0; k < 32 && !preset_again; ++k) {
        loop.read(reg::status);
        preset_again = loop.outputs().init && !loop.outputs().enable;
    }
    cases.check(preset_again, "no restart through init after the false lock");
    const StartResult relock = run_to_lock(loop, lock_cycles);
    cases.check(relock.locked, "no lock on one period after the restart");
    for (int k = 0; k < 20; ++k) loop.cycle();
    cases.check(std::fabs(cases.delay_now(rig) - period) < 100e-12, "after the restart the line is not on one period");
    cases.check_presets(rig);
}

// Runs a 640 MHz rig to lock and holds it a while.
void lock_up(Cases& cases, Rig& rig)
{
    const StartResult start = run_to_lock(rig.loop, lock_cycles);
    if (!start.locked) throw MeasError("no lock from reset");
    for (int k = 0; k < 40; ++k) rig.loop.read(reg::status);
    cases.check(rig.loop.read(reg::status) & status::locked, "lock not held for 40 cycles");
}

// 4. A 100 ns gap in clk_in while locked
void clock_gap(Cases& cases)
{
    const BlockParams& params = cases.params();
    Rig rig(params, false, full_period);
    ClosedLoop& loop = rig.loop;
    lock_up(cases, rig);
    const double lock_vctrl = loop.model().vctrl();

    loop.pause(100e-9);
    const long lost = poll(loop, 64, [](unsigned s) { return !(s & status::locked); });
    cases.check(lost > 0, "lock still reported after the gap");
    cases.check(loop.read(reg::status) & status::lock_lost, "lock_lost not set after the gap");

    // The restart must begin from the window top: pump off with init, then pump on with the line short.
    bool restarted = false;
    double vctrl_at_enable = 0;
    bool was_off = false;
    for (long k = 0; k < lock_cycles && !restarted; ++k) {
        loop.read(reg::status);
        const ControlOutputs& out = loop.outputs();
        if (!out.enable && out.init) was_off = true;
        if (was_off && out.enable) {
            restarted = true;
            vctrl_at_enable = loop.model().vctrl();
        }
    }
    cases.check(restarted, "no restart through init after the gap");
    cases.check(vctrl_at_enable > lock_vctrl + 0.05, "restart not from the shortest delay (vctrl " +
                                                         std::to_string(vctrl_at_enable) + " V at enable)");
    cases.check(line_delay(params, loop.outputs().band, vctrl_at_enable) < full_period, "line long at the restart");
    const StartResult relock = run_to_lock(loop, lock_cycles);
    cases.check(relock.locked, "lock not regained within 10 us after the gap");
    cases.check_presets(rig);
}

// 5b. Clearing enable leaves init holding vctrl, and setting it again locks.
void enable_cleared(Cases& cases)
{
    Rig rig(cases.params(), false, full_period);
    ClosedLoop& loop = rig.loop;
    lock_up(cases, rig);
    loop.write(reg::control, 0x00);
    bool held = true;
    for (long k = 0; k < hold_cycles; ++k) {
        const unsigned status = loop.read(reg::status);
        if (k > 0 && (loop.outputs().enable || !loop.outputs().init || (status & status::locked))) held = false;
    }
    cases.check(held, "with enable cleared the pump ran, init was low or locked stayed");
    cases.check(std::fabs(loop.model().vctrl() - cases.params().vtop) < 0.01, "vctrl not held at the window top with enable cleared");
    loop.write(reg::control, 0x01);
    cases.check(run_to_lock(loop, lock_cycles).locked, "no lock after enable is set again");
    cases.check_presets(rig);
}

// 6. A host polling address 3 sees lock_lost, which clears only on writing 1 to bit 4. Lock is lost by
// stepping the input 5% above the band's reach at the window top, so vhigh holds and no false lock can
// take the loss's place; the input returns once the flag is seen.
void polling_host(Cases& cases)
{
    const BlockParams& params = cases.params();
    Rig rig(params, false, full_period);
    ClosedLoop& loop = rig.loop;
    lock_up(cases, rig);
    const int band = loop.outputs().band;
    loop.set_period(line_delay(params, band, window_high) / 1.05);
    const long seen = poll(loop, 64, [](unsigned s) { return (s & status::lock_lost) != 0; });
    loop.set_period(full_period);
    if (seen < 0) throw MeasError("no loss of lock with the input above the band's reach");

    bool stayed = true;
    for (long k = 0; k < 200; ++k)
        if (!(loop.read(reg::status) & status::lock_lost)) stayed = false;
    cases.check(stayed, "lock_lost cleared while the host polled");
    cases.check(loop.read(reg::status) & status::locked, "no lock again at 640 MHz while polling");
    loop.write(reg::status, 0x00);
    cases.check(loop.read(reg::status) & status::lock_lost, "writing 0 cleared lock_lost");
    loop.write(reg::status, status::false_lock_seen);
    cases.check(loop.read(reg::status) & status::lock_lost, "writing 1 to bit 3 cleared lock_lost");
    loop.write(reg::status, status::lock_lost);
    cases.check(!(loop.read(reg::status) & status::lock_lost), "writing 1 to bit 4 left lock_lost set");
    cases.check_presets(rig);
}

// 7. Code walks across every coarse carry, both directions, both modes
unsigned gray(unsigned value)
{
    return value ^ (value >> 1);
}

unsigned from_gray(unsigned value)
{
    return value ^ (value >> 1) ^ (value >> 2);
}

int bits_set(unsigned value)
{
    int count = 0;
    for (; value != 0; value &= value - 1) ++count;
    return count;
}

bool pick_rule(unsigned from, unsigned to, bool up, bool half_rate)
{
    const unsigned coarse_from = from >> 4;
    const unsigned coarse_to = to >> 4;
    if (coarse_from == coarse_to) return false;
    if (up) return coarse_from == 3 && coarse_to == 4;
    return coarse_to == 2 || coarse_to == 3 || coarse_to == (half_rate ? 6u : 10u);
}

void code_walk(Cases& cases)
{
    for (bool half_rate : {false, true}) {
        const std::string mode = mode_name(half_rate);
        const unsigned ring = half_rate ? 128 : 256;
        Rig rig(cases.params(), half_rate, period_of(half_rate));
        ClosedLoop& loop = rig.loop;
        lock_up(cases, rig);

        std::set<std::pair<unsigned, bool>> carries;
        unsigned code = 0;
        unsigned select = 0;
        int misses = 0;
        auto miss = [&](const std::string& what) {
            if (++misses <= 10) cases.fail(mode + ": " + what);
        };

        // Up through half the ring and back over the wrap, then down the same way.
        const unsigned half = ring / 2;
        for (unsigned target : {half, 0u, half + 1, 2u}) {
            loop.write(reg::phase, target);
            const unsigned start = code;
            unsigned steps = 0;
            for (long k = 0; k < walk_cycles && code != target; ++k) {
                const ControlOutputs& out = loop.cycle();
                const unsigned tap = from_gray(out.sel_a);
                const bool between = out.sel_b != out.sel_a;
                if (between && out.sel_b != gray((tap + 1) & 7)) miss("sel_b is not the next tap's Gray code");
                const unsigned fine = 2 * tap + (between ? 1 : 0);
                const unsigned next = (out.coarse_sel << 4) | fine;
                if (out.copy_sel != ((fine & 8) != 0)) miss("copy_sel does not follow fine bit 3");
                if (half_rate && out.coarse_sel >= 8) miss("coarse bit 3 set at half rate");
                const unsigned now_select = (out.sel_a << 3) | out.sel_b;

                if (next == code) {
                    if (out.load_pick) miss("load_pick set without a step");
                    continue;
                }
                ++steps;
                const unsigned distance = (target - code + ring) % ring;
                const bool up = distance <= half;
                const unsigned want = up ? (code + 1) % ring : (code + ring - 1) % ring;
                if (next != want)
                    miss("step from " + std::to_string(code) + " to " + std::to_string(next) + ", expected " + std::to_string(want));
                const int changed = bits_set(now_select ^ select);
                if (changed != 1)
                    miss("step " + std::to_string(code) + " to " + std::to_string(next) + " changed " +
                         std::to_string(changed) + " select bits");
                if (out.load_pick != pick_rule(code, next, up, half_rate))
                    miss("load_pick " + std::to_string(out.load_pick) + " on the step " + std::to_string(code) + " to " + std::to_string(next));
                if ((code >> 4) != (next >> 4)) carries.insert({code >> 4, up});
                code = next;
                select = now_select;
            }
            if (code != target) miss("walk to " + std::to_string(target) + " stopped at " + std::to_string(code));
            const unsigned shortest = std::min((target - start + ring) % ring, (start - target + ring) % ring);
            if (steps != shortest)
                miss("walk from " + std::to_string(start) + " to " + std::to_string(target) + " took " +
                     std::to_string(steps) + " steps, not " + std::to_string(shortest));
        }
        const std::size_t want_carries = 2 * (ring / 16);
        cases.check(carries.size() == want_carries, mode + ": crossed " + std::to_string(carries.size()) + " of " +
                                                        std::to_string(want_carries) + " carries");
        cases.check_presets(rig);
    }
}

// 8. Recalibrate, then a band override and its release
void recalibrate(Cases& cases)
{
    const BlockParams& params = cases.params();
    Rig rig(params, false, full_period);
    ClosedLoop& loop = rig.loop;
    lock_up(cases, rig);
    const int calibrated = calibrated_band(params, full_period);

    loop.write(reg::control, 0x03);
    cases.check((loop.read(reg::control) & 0x03) == 0x01, "recalibrate did not clear itself");
    const long cleared = poll(loop, 8, [](unsigned s) { return !(s & (status::locked | status::calibrated)); });
    cases.check(cleared > 0, "recalibrate left locked or calibrated set");
    const StartResult again = run_to_lock(loop, lock_cycles);
    cases.check(again.locked && (again.status & status::calibrated), "no lock with calibrated after recalibrate");
    cases.check(loop.outputs().band == calibrated, "band after recalibrate is not the calibrated band");

    // Override to another covering band that locks from the window top, if there is one.
    int forced = calibrated == 0 ? 1 : 0;
    bool forced_locks = false;
    for (int band : covering_bands(params, full_period))
        if (band != calibrated && line_delay(params, band, params.vtop) < full_period) {
            forced = band;
            forced_locks = true;
            break;
        }
    std::printf("override_band = %d\n", forced);
    loop.write(reg::band, static_cast<unsigned>(forced));
    loop.write(reg::control, 0x07);
    cases.check(loop.read(reg::control) == 0x05, "control does not read back enable and band_override");
    const long applied = poll(loop, 64, [&](unsigned) { return loop.outputs().band == forced; });
    cases.check(applied > 0, "band output never took the override");
    cases.check(loop.read(reg::band) == static_cast<unsigned>(forced), "band register does not read the override");
    if (forced_locks) {
        const StartResult forced_lock = run_to_lock(loop, lock_cycles);
        cases.check(forced_lock.locked && (forced_lock.status & status::calibrated), "no lock in the override band");
        cases.check(loop.outputs().band == forced, "band left the override while locking");
    } else {
        for (long k = 0; k < lock_cycles; ++k) loop.cycle();
        cases.check(loop.outputs().band == forced, "band left the override");
    }

    loop.write(reg::control, 0x03);
    const StartResult released = run_to_lock(loop, lock_cycles);
    cases.check(released.locked, "no lock after the override is released");
    cases.check(loop.outputs().band == calibrated, "band after the release is not the calibrated band");
    cases.check_presets(rig);
}

int run_cases(const BlockParams& params)
{
    Cases cases(params);
    cases.run("cold_start", [&] { cold_start(cases); });
    cases.run("out_of_band", [&] { out_of_band(cases, false); });
    cases.run("false_lock", [&] { false_lock(cases); });
    cases.run("clock_gap", [&] { clock_gap(cases); });
    cases.run("vctrl_held", [&] {
        out_of_band(cases, true);
        enable_cleared(cases);
    });
    cases.run("polling_host", [&] { polling_host(cases); });
    cases.run("code_walk", [&] { code_walk(cases); });
    cases.run("recalibrate", [&] { recalibrate(cases); });
    std::printf("failures = %d\n", cases.failures);
    std::printf("cases = %d\n", cases.cases);
    return 0;
}

}  // namespace

int logic_bench(const BenchEnv& env)
{
    return run_cases(characterise(env));
}

int logic_report(const std::string& params_file)
{
    std::ifstream in(params_file);
    if (!in) throw MeasError("logic bench: can't read " + params_file);
    return run_cases(read_params(in));
}

}  // namespace maadll
