// Loop model on synthetic block parameters with known answers
#include <array>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "check.hpp"
#include "controller.hpp"
#include "loop_model.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 1562.5 * ps;

// Line speed 1/D = offset + gain * vctrl in band 0, each band 25% slower than the one below
constexpr double speed_offset = -0.263e9;
constexpr double speed_gain = 0.976e9;  // 1/(s V)
constexpr double band_step = 1.25;

double synthetic_delay(int band, double vctrl)
{
    return std::pow(band_step, band) / (speed_offset + speed_gain * vctrl);
}

// Flat pump currents and no bias pole unless a test asks, so the loop is exactly first order.
BlockParams synthetic(double pump = 20e-6)
{
    BlockParams params;
    params.corner = "synthetic";
    params.vdd = 1.8;
    params.temp = 27;
    for (double v = 0.35; v < 1.5001; v += 0.05) params.vctrl.push_back(v);
    for (int band = 0; band < band_count; ++band)
        for (double v : params.vctrl) params.line_delay[band].push_back(synthetic_delay(band, v));
    for (double v : params.vctrl) {
        params.bias_current.push_back(pump);
        params.pump_up.push_back(pump);
        params.pump_down.push_back(pump);
        (void)v;
    }
    params.bias_tau = 0;
    params.filter_full = 0.31e-12;
    params.filter_half = 0.62e-12;
    params.plate_clamp = 0.5;
    params.pfd_reset = 200 * ps;
    params.pfd_dead_zone = 0;
    params.window_early = 90 * ps;
    params.window_late = 90 * ps;
    params.aperture = 5 * ps;
    params.vlow = 0.52;
    params.vhigh = 1.28;
    params.vtop = 1.23;
    params.vcal = 0.90;
    params.tau_init = 50e-9;
    params.tau_cal = 50e-9;
    params.loss_tap8.fill(3);
    params.loss_tap6.fill(3.5);
    return params;
}

double lock_vctrl(int band, double delay)
{
    return (std::pow(band_step, band) / delay - speed_offset) / speed_gain;
}

// Line and lock point

test::Case line_interpolation("model_line_interpolation", [](const std::string&) {
    const BlockParams params = synthetic();
    near(line_delay(params, 0, 0.925), synthetic_delay(0, 0.925), 1e-18, "1/D interpolation is exact on a 1/D-linear line");
    near(line_delay(params, 3, 0.61), synthetic_delay(3, 0.61), 1e-18, "band 3 between grid points");
    near(line_delay(params, 0, 0.1), synthetic_delay(0, 0.35), 1e-18, "below the grid the end value holds");
    near(vctrl_for_delay(params, 0, period), lock_vctrl(0, period), 1e-12, "lock point of band 0");
    near(vctrl_for_delay(params, 2, period), lock_vctrl(2, period), 1e-12, "lock point of band 2");
    throws([&] { vctrl_for_delay(params, 0, 20e-9); }, "a delay beyond the grid throws");
    throws([&] { vctrl_for_delay(params, 0, 0.3e-9); }, "a delay below the grid throws");
    throws([&] { line_delay(params, 8, 0.9); }, "band 8 throws");
});

test::Case alpha_known("model_alpha", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    const LockPoint lock = lock_point(params, 0, period, false);
    const double kdl = speed_gain * period * period;
    near(lock.kdl, kdl, 1e-6 * kdl, "Kdl = gain D^2");
    near(lock.alpha, 20e-6 * kdl / 0.31e-12, 1e-9, "alpha = Icp Kdl / C at full rate");
    const LockPoint half = lock_point(params, 0, period, true);
    near(half.alpha, lock.alpha / 2, 1e-9, "the half-rate filter halves alpha");
    near(lock.bandwidth(), std::log(1 / (1 - lock.alpha)) / (2 * M_PI * period), 1, "first-order bandwidth");
    near(lock.next_error(-100 * ps), -(1 - lock.alpha) * 100 * ps, 1e-18, "per-cycle update");
});

// Closed loop

// The expected error sequence: the pump moves vctrl by I e / C after each pairing, and the next edge sees
// the new vctrl in full because the pole is off.
std::vector<double> expected_errors(double pump, double capacitance, double start, int count)
{
    std::vector<double> errors;
    double vctrl = start;
    for (int n = 0; n < count; ++n) {
        const double error = synthetic_delay(0, vctrl) - period;
        errors.push_back(error);
        vctrl += pump * error / capacitance;
    }
    return errors;
}

test::Case error_sequence("model_error_sequence", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    LoopStimulus stimulus;
    stimulus.start_vctrl = lock_vctrl(0, period - 100 * ps);
    stimulus.cycles_before_step = 30;
    stimulus.cycles_after_step = 0;
    const auto errors = run_model_steps(params, stimulus);
    const auto want = expected_errors(20e-6, 0.31e-12, stimulus.start_vctrl, 30);
    check(errors.size() == 30, "30 errors");
    for (std::size_t n = 0; n < errors.size() && n < want.size(); ++n)
        near(errors[n], want[n], 1e-17, "error of cycle " + std::to_string(n));

    const double alpha = lock_point(params, 0, period, false).alpha;
    near(errors[21] / errors[20], 1 - alpha, 2e-3, "ratio of late errors is 1 - alpha");
    check(errors[0] < 0 && errors[29] < 0, "a short start approaches from below");

    // Same start at half rate: half the gain, so the error after ten cycles is larger.
    stimulus.half_rate = true;
    const auto half = run_model_steps(params, stimulus);
    const auto half_want = expected_errors(20e-6, 0.62e-12, stimulus.start_vctrl, 30);
    near(half[10], half_want[10], 1e-17, "half-rate error of cycle 10");
    check(std::fabs(half[10]) > std::fabs(errors[10]), "the larger half-rate filter settles slower");
});

test::Case frequency_step("model_frequency_step", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    LoopStimulus stimulus;
    stimulus.start_vctrl = lock_vctrl(0, period);
    stimulus.cycles_before_step = 20;
    stimulus.frequency_step = 0.01;
    stimulus.cycles_after_step = 200;
    const auto errors = run_model_steps(params, stimulus);
    near(errors[19], 0, 1e-3 * ps, "locked before the step");
    const double step = period / 1.01 - period;
    near(errors[20], -step, 0.02 * ps, "the line is long by the period change right after a rise in frequency");
    check(errors[20] > 0, "a rise in frequency reads late");
    near(errors[219], 0, 0.01 * ps, "settled again");
});

// With the bias pole on, the line sees vctrl through a first-order lag. Sampled once a period at the middle
// of each flight (about T/2 after the pump pulse), x = vline - vlock and y = vctrl - vlock follow
//   y' = y - alpha x,   x' = y + (x - y) a - alpha x (1 - b),   a = exp(-T/tau), b = exp(-T/(2 tau)),
// and the error is -Kdl x.
test::Case bias_pole("model_bias_pole_overshoot", [](const std::string&) {
    BlockParams params = synthetic(40e-6);
    params.bias_tau = 4e-9;
    const LockPoint lock = lock_point(params, 0, period, false);
    LoopStimulus stimulus;
    stimulus.start_vctrl = lock_vctrl(0, period - 50 * ps);
    stimulus.cycles_before_step = 120;
    const auto errors = run_model_steps(params, stimulus);

    const double a = std::exp(-period / params.bias_tau);
    const double b = std::exp(-period / (2 * params.bias_tau));
    double x = stimulus.start_vctrl - lock.vctrl;
    double y = x;
    double want_peak = 0;
    for (int n = 0; n < 120; ++n) {
        want_peak = std::max(want_peak, -lock.kdl * x);
        const double next_y = y - lock.alpha * x;
        x = y + (x - y) * a - lock.alpha * x * (1 - b);
        y = next_y;
    }
    double peak = 0;
    for (double error : errors) peak = std::max(peak, error);
    check(want_peak > 2 * ps, "the recursion overshoots");
    near(peak, want_peak, 0.1 * want_peak, "overshoot after a 50 ps short start");

    params.bias_tau = 0;
    double none = 0;
    for (double error : run_model_steps(params, stimulus)) none = std::max(none, error);
    check(none <= 0, "no overshoot without the pole");
});

// Held dn below the window

// Locks band 0 and stops clk_in, so dn stays on from the last feedback edge. Returns vctrl at two times
// into the gap.
std::array<double, 2> held_down(const BlockParams& params, double first, double second)
{
    LoopModel model(params, false);
    model.preset_vctrl(lock_vctrl(0, period));
    for (int k = 0; k < 4; ++k) model.reference_edge(period);
    model.set_enable(true);
    for (int k = 0; k < 200; ++k) model.reference_edge(period);
    const double start = model.time();
    model.run_to(start + first);
    const double early = model.vctrl();
    model.run_to(start + second);
    check(model.pump_down() && !model.pump_up(), "held: dn stays on through the gap");
    return {early, model.vctrl()};
}

test::Case held_down_case("model_held_down", [](const std::string&) {
    BlockParams params = synthetic(20e-6);
    for (std::size_t k = 0; k < params.vctrl.size(); ++k)
        if (params.vctrl[k] < 0.475) params.pump_down[k] = params.pump_up[k] = 1e-9;
    params.hold_conductance = 40e-6;

    // The plates join 0.5 V below the lock point, and vctrl then decays on the half-rate capacitance.
    const auto joined = held_down(params, 25 * ns, 35 * ns);
    check(joined[0] < 0.45, "held: vctrl below the table's knee after 25 ns");
    near(joined[1] / joined[0], std::exp(-40e-6 * 10 * ns / 0.62e-12), 1e-3, "held: decay on both filters");

    params.plate_clamp = 0.95;
    const auto floating = held_down(params, 25 * ns, 35 * ns);
    near(floating[1] / floating[0], std::exp(-40e-6 * 10 * ns / 0.31e-12), 1e-3, "held: decay with the plates afloat");

    params.hold_conductance = 0;
    const auto table = held_down(params, 25 * ns, 35 * ns);
    check(table[1] > 0.44, "held: without the hold the table stops vctrl at its knee");

    // Inside the window the hold leaves the loop alone.
    LoopStimulus stimulus;
    stimulus.start_vctrl = lock_vctrl(0, period - 100 * ps);
    stimulus.cycles_before_step = 30;
    const auto without = run_model_steps(params, stimulus);
    params.hold_conductance = 1e-3;
    const auto with = run_model_steps(params, stimulus);
    for (std::size_t n = 0; n < without.size(); ++n)
        near(with[n], without[n], 1e-18, "held: no change inside the window in cycle " + std::to_string(n));
});

test::Case start_rule("model_start_rule", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);

    // Short at enable: the first pulse is DN and the line lengthens.
    LoopModel shortline(params, false);
    const double short_start = lock_vctrl(0, period - 100 * ps);
    shortline.preset_vctrl(short_start);
    for (int k = 0; k < 4; ++k) shortline.reference_edge(period);
    shortline.set_enable(true);
    shortline.run_to(shortline.time() + period - 50 * ps);
    check(shortline.pump_down() && !shortline.pump_up(), "a short line's first pulse is DN");
    shortline.reference_edge(period);
    shortline.reference_edge(period);
    check(shortline.vctrl() < short_start, "the first pairing lowers vctrl");
    near(shortline.errors().front(), -100 * ps, 1e-3 * ps, "the first error is the short start");

    // Long at enable, with enable between a feedback edge and the reference edge it would pair with: that
    // reference edge is ignored, the next feedback edge pairs with the reference edge after it, and the line
    // runs on toward two periods.
    LoopModel longline(params, false);
    const double long_start = lock_vctrl(0, period + 100 * ps);
    longline.preset_vctrl(long_start);
    for (int k = 0; k < 4; ++k) longline.reference_edge(period);
    longline.run_to(longline.time() + 150 * ps);
    longline.set_enable(true);
    longline.reference_edge(period);
    check(!longline.pump_up(), "a reference edge before the first feedback edge is ignored");
    longline.run_to(longline.time() + 150 * ps);
    check(longline.pump_down() && !longline.pump_up(), "the first feedback edge starts DN");
    longline.reference_edge(period);
    longline.reference_edge(period);
    check(longline.vctrl() < long_start, "a long start lengthens the line");

    LoopStimulus stimulus;
    stimulus.start_vctrl = long_start;
    stimulus.cycles_before_step = 40;
    const auto errors = run_model_steps(params, stimulus);
    near(errors.front(), 100 * ps, 1e-3 * ps, "by count a long start reads late");
    check(errors.back() > 0.5 * period, "a long start runs toward two periods");
});

test::Case clock_gap("model_clock_gap", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    LoopModel model(params, false);
    model.preset_vctrl(lock_vctrl(0, period));
    for (int k = 0; k < 4; ++k) model.reference_edge(period);
    model.set_enable(true);
    for (int k = 0; k < 50; ++k) model.reference_edge(period);
    const double locked = model.vctrl();

    // A 5 ns gap: DN stays on from the last feedback edge, so vctrl falls at I/C.
    model.reference_edge(period, 5e-9);
    const double drop = locked - model.vctrl();
    near(drop, 20e-6 * 5e-9 / 0.31e-12, 1e-3, "vctrl falls at I/C through the gap");
    check(model.pump_up() && model.pump_down(), "the reference edge after the gap resets the PFD");
});

test::Case presets("model_presets", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    LoopModel model(params, false);
    model.preset_vctrl(0);
    model.set_init(true);
    const int edges = static_cast<int>(50e-9 / period);
    for (int k = 0; k < edges; ++k) model.reference_edge(period);
    const double elapsed = model.time();
    near(model.vctrl(), params.vtop * (1 - std::exp(-elapsed / params.tau_init)), 1e-9, "init relaxes toward vtop");
    model.set_init(false);
    model.set_cal_hold(true);
    for (int k = 0; k < 20 * edges; ++k) model.reference_edge(period);
    near(model.vctrl(), params.vcal, 1e-6, "cal_hold settles at vcal");
    model.set_cal_hold(false);
    const double held = model.vctrl();
    for (int k = 0; k < edges; ++k) model.reference_edge(period);
    near(model.vctrl(), held, 1e-12, "with everything off vctrl stays");
});

test::Case sampler("model_sampler", [](const std::string&) {
    BlockParams params = synthetic(20e-6);

    auto run = [&](double delay, int band = 0) {
        LoopModel model(params, false, 7);
        model.set_band(band);
        model.preset_vctrl(lock_vctrl(band, delay));
        for (int k = 0; k < 40; ++k) model.reference_edge(period);
        return model;
    };

    // 0.9 T: taps 5 to 8 lie in the later half of the period and read 1.
    auto shortline = run(0.9 * period);
    const auto short_read = shortline.sample(30);
    check(short_read.pattern == 0xF0, "pattern of a 0.9 T line");
    check(short_read.early && !short_read.late, "a 0.9 T line reads early");
    check(!short_read.vlow && !short_read.vhigh, "vctrl inside the thresholds");

    // 1.1 T: tap 8 has not risen yet, so a 1 is followed by a 0.
    auto longline = run(1.1 * period);
    const auto long_read = longline.sample(30);
    check(long_read.pattern == 0x78, "pattern of a 1.1 T line");
    check(long_read.late && !long_read.early, "a 1.1 T line reads late");

    // 1.5 T in band 3: taps 3 to 5 high, tap 8 on the falling edge.
    auto twice = run(1.5 * period, 3);
    const auto twice_read = twice.sample(30);
    check((twice_read.pattern & 0x3F) == 0x1C, "taps 1 to 6 of a 1.5 T line");

    // In lock taps 4 and 8 sit on edges and read at random; the rest hold still.
    auto locked = run(period);
    int ones4 = 0;
    int ones8 = 0;
    bool others_steady = true;
    for (long index = 10; index < 40; ++index) {
        const auto read = locked.sample(index);
        ones4 += (read.pattern >> 3) & 1;
        ones8 += (read.pattern >> 7) & 1;
        if ((read.pattern & 0x77) != 0x70) others_steady = false;
    }
    check(ones4 > 3 && ones4 < 27, "tap 4 reads at random in lock");
    check(ones8 > 3 && ones8 < 27, "tap 8 reads at random in lock");
    check(others_steady, "taps 1 to 3 and 5 to 7 are steady in lock");

    // vctrl thresholds
    auto low = run(period, 0);
    low.preset_vctrl(0.4);
    low.reference_edge(period);
    check(low.sample(low.edges() - 1).vlow, "vlow below its threshold");
    low.preset_vctrl(1.4);
    low.reference_edge(period);
    check(low.sample(low.edges() - 1).vhigh, "vhigh above its threshold");
});

test::Case calibration("model_calibrated_band", [](const std::string&) {
    BlockParams params = synthetic();
    // At vcal = 0.9 V band 0 is 1.63 ns; each band is 1.25 times longer.
    near(line_delay(params, 0, 0.9), synthetic_delay(0, 0.9), 1e-18, "band 0 at vcal");
    check(calibrated_band(params, period) == 0, "640 MHz: band 0 is already long, so the end band");
    check(calibrated_band(params, 2 * period) == 2, "320 MHz: band 3 (3.17 ns) is long, so band 2");
    check(calibrated_band(params, 3.3e-9) == 3, "3.3 ns: band 3 (3.19 ns) short, band 4 long");
    check(calibrated_band(params, 3.1e-9) == 2, "3.1 ns: band 2");
    check(calibrated_band(params, 1e-6) == 7, "a slow input: every band short, so band 7");
    check(calibrated_band(params, 1e-9) == 0, "1 ns: band 0 (1.07 ns) long at the window top, so band 0 unsearched");
    check(calibrated_band(params, 1.5e-9) == 0, "1.5 ns: tap 6 high at the window top, so band 0 unsearched");
    params.line_delay[1] = params.line_delay[0];
    check(calibrated_band(params, 1.55e-9) == 0, "1.55 ns: band 1 as short as band 0, but the search is skipped");
    check(calibrated_band(params, 1.7e-9) == 1, "1.7 ns: searched, band 1 short at vcal");
    params = synthetic();
    params.line_delay[5] = params.line_delay[2];
    check(calibrated_band(params, 3.3e-9) == 3, "the search stops at the first long band and looks no higher");
});

test::Case reach("model_pulse_reach", [](const std::string&) {
    BlockParams params = synthetic();
    params.loss_tap8.fill(1.2);
    params.loss_tap6.fill(1.3);
    params.loss_tap6[4] = 1.5;
    check(pulse_reach(params, 0, 1.1 * period, period, 0.9) == 8, "1.1 periods pass the whole line");
    check(pulse_reach(params, 0, 1.25 * period, period, 0.9) == 6, "1.25 periods lose tap 8 only");
    check(pulse_reach(params, 0, 1.35 * period, period, 0.9) == 5, "1.35 periods lose tap 6");
    check(pulse_reach(params, 4, 1.35 * period, period, 0.9) == 6, "the limits are the band's own");
    check(pulse_reach(params, 0, 1.25 * period, 2 * period, 0.9) == 8, "the limits scale with the period");
    check(pulse_reach(params, 0, 3 * period, period, 0) == 5, "with no floor the loss goes down to 0 V");
    BlockParams unmeasured = params;
    unmeasured.pulse_loss = false;
    check(pulse_reach(unmeasured, 0, 3 * period, period, 0.9) == 8, "without loss tables every pulse reaches tap 8");

    // Band 0 at 0.9 V is 1.63 ns, 1.04 periods at 640 MHz: with tap 8's limit below that the PFD sees no
    // feedback and taps 7 and 8 read high.
    params.loss_tap8.fill(1.0);
    LoopModel model(params, false);
    model.preset_vctrl(0.9);
    model.set_enable(true);
    for (int k = 0; k < 40; ++k) model.reference_edge(period);
    check(model.errors().empty(), "no feedback edge from a line that loses tap 8");
    check(model.flight_reach(20) == 6, "reach of a flight past tap 8's limit");
    check(!model.pump_down() && model.first_flight() < 0, "no feedback edge arms the PFD");
    const SamplerOutputs read = model.sample(30);
    check((read.pattern & 0xC0) == 0xC0, "taps 7 and 8 read high");
    check(!read.early && !read.late, "no tap 8 edge, no early or late");
});

test::Case floor("model_pulse_loss_floor", [](const std::string&) {
    BlockParams params = synthetic();
    params.loss_tap8.fill(1.2);
    params.loss_tap6.fill(1.3);
    params.loss_floor8.fill(0.3);
    params.loss_floor6.fill(0.35);
    params.loss_floor6[2] = 0;
    params.loss_floor8[2] = 0;
    check(pulse_reach(params, 0, 3 * period, period, 0.5) == 5, "a long line above the floors loses tap 6");
    check(pulse_reach(params, 0, 3 * period, period, 0.33) == 6, "between the floors tap 6 comes back");
    check(pulse_reach(params, 0, 3 * period, period, 0.1) == 8, "below both floors the whole line passes");
    check(pulse_reach(params, 0, 1.25 * period, period, 0.33) == 6, "tap 8's limit holds above its floor");
    check(pulse_reach(params, 0, 1.1 * period, period, 0.5) == 8, "a short line passes above the floors");
    check(pulse_reach(params, 2, 3 * period, period, 0.1) == 5, "the floors are the band's own");

    // Band 0 is over five periods long at 0.4 V and over eight at 0.25 V, where line_bias's floor passes its
    // pulses. The pump stays off, so vctrl holds.
    LoopModel below(params, false);
    below.preset_vctrl(0.25);
    for (int k = 0; k < 40; ++k) below.reference_edge(period);
    check(below.flight_delay(20) > 8 * period, "the line is long below the floor");
    check(below.flight_reach(20) == 8, "below the floor a long flight reaches tap 8");
    bool tap8_low = false;
    for (long index = 24; index < 32; ++index) tap8_low = tap8_low || (below.sample(index).pattern & 0x80) == 0;
    check(tap8_low, "tap 8 reads low below the floor");

    LoopModel above(params, false);
    above.preset_vctrl(0.4);
    for (int k = 0; k < 40; ++k) above.reference_edge(period);
    check(above.flight_reach(20) == 5, "above the floor the same line loses tap 6");
});

// Stand-in for maadll_ctrl whose outputs follow rst_n while clk_logic is stopped, as the RTL's asynchronous
// reset does
struct Counting : Controller {
    ControlOutputs cycle(const ControlInputs&) override
    {
        ++clocked;
        return drive;
    }
    ControlOutputs hold(const ControlInputs&, const ControlOutputs&) override
    {
        ++held;
        return drive;
    }
    ControlOutputs drive;
    long clocked = 0;
    long held = 0;
};

test::Case stopped("model_clk_logic_stops", [](const std::string&) {
    BlockParams params = synthetic();
    params.loss_tap8.fill(1.2);
    params.loss_tap6.fill(1.3);
    Counting logic;
    logic.drive.init = true;
    logic.drive.locked = true;
    ClosedLoop loop(params, logic, false, period);

    // At 0.4 V band 0 is 8.4 ns, over five periods: no tap 6 pulses. Out of reset the divider counts clk_in, so
    // the first cycle clocks the logic all the same; once the logic drives locked it counts tap 6, and there
    // are no clk_logic edges.
    loop.model().preset_vctrl(0.4);
    loop.cycle();
    check(logic.clocked == 1 && loop.stopped_cycles() == 0, "out of lock a dead line clocks the logic from clk_in");
    check(line_delay(params, 0, loop.model().vctrl()) > 1.3 * period, "the line is still dead after one cycle");
    loop.cycle();
    check(logic.clocked == 1 && logic.held == 1 && loop.stopped_cycles() == 1, "in lock a dead line does not clock the logic");
    check(loop.model().edges() == 32, "the reference runs on");
    near(loop.time(), 31 * period, 1e-15, "time runs on");
    check(loop.outputs().init, "init held from the stopped logic");

    // init pulls vctrl up until band 0 is shorter than 1.3 periods, then the logic runs.
    long cycles = 0;
    while (logic.clocked == 1 && cycles < 100) {
        loop.cycle();
        ++cycles;
    }
    check(logic.clocked > 1, "the logic starts once the line is short enough");
    check(line_delay(params, 0, loop.model().vctrl()) < 1.3 * period, "started with tap 6 in reach");
    check(loop.model().vctrl() > 0.6, "vctrl rose while the logic was stopped");
    const long held = logic.held;
    for (int k = 0; k < 10; ++k) loop.cycle();
    check(logic.held == held, "no stopped cycles on a short line");
});

test::Case bandwidth("model_bandwidth", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    const LockPoint lock = lock_point(params, 0, period, false);
    const double simulated = model_bandwidth(params, 0, period, false);
    near(simulated, lock.bandwidth(), 0.03 * lock.bandwidth(), "simulated bandwidth of a first-order loop");
    const double half = model_bandwidth(params, 3, 2 * period, true);
    const LockPoint half_lock = lock_point(params, 3, 2 * period, true);
    near(half, half_lock.bandwidth(), 0.03 * half_lock.bandwidth(), "half rate, band 3");

    const auto bands = covering_bands(params, period);
    check(bands.size() == 3 && bands.front() == 0 && bands.back() == 2, "bands 0 to 2 cover 640 MHz in the window");
    near(highest_frequency(params), 1 / synthetic_delay(0, window_high), 1e3, "highest frequency");
    near(lowest_frequency(params), 1 / synthetic_delay(7, window_low), 1e3, "lowest frequency");
});

// Stand-in for maadll_ctrl: records what it is given and drives fixed outputs, with status locked from a
// chosen cycle on.
struct Scripted : Controller {
    ControlOutputs cycle(const ControlInputs& inputs) override
    {
        seen.push_back(inputs);
        ControlOutputs out = drive;
        const long count = static_cast<long>(seen.size());
        out.reg_rdata = inputs.reg_addr == reg::status && count >= lock_at ? status::locked : 0;
        return out;
    }
    std::vector<ControlInputs> seen;
    ControlOutputs drive;
    long lock_at = 1000000;
};

test::Case closed_loop("model_closed_loop", [](const std::string&) {
    const BlockParams params = synthetic(20e-6);
    for (bool half_rate : {false, true}) {
        const double input = half_rate ? 2 * period : period;
        const int divide = half_rate ? 8 : 16;
        const std::string mode = half_rate ? "half rate: " : "full rate: ";
        Scripted logic;
        logic.drive.band = half_rate ? 3 : 1;
        logic.drive.init = true;
        ClosedLoop loop(params, logic, half_rate, input);
        loop.model().preset_vctrl(lock_vctrl(logic.drive.band, 0.9 * input));
        loop.reset(2);
        check(logic.seen.size() == 2 && !logic.seen[0].rst_n && logic.seen[0].half_rate == half_rate, mode + "reset cycles");
        check(loop.model().edges() == 2 * divide, mode + "clk_logic is the reference divided by " + std::to_string(divide));
        check(loop.model().band() == logic.drive.band, mode + "band reaches the model");

        // Released: init has pulled vctrl up, so the line is short and reads early.
        logic.drive.init = false;
        loop.cycle();
        check(logic.seen.back().rst_n, mode + "rst_n released");
        check(logic.seen.back().sampler.early && !logic.seen.back().sampler.late, mode + "a short line reads early");

        // Pump on: the line locks and the sampler reads in window within 20 cycles.
        logic.drive.enable = true;
        for (int k = 0; k < 20; ++k) loop.cycle();
        const auto& read = logic.seen.back().sampler;
        check(!read.early && !read.late, mode + "in window after 20 cycles with the pump on");
        near(loop.model().flight_delay(loop.model().edges() - 4), input, 1 * ps, mode + "line on one period");

        // run_to_lock polls status and times from its call.
        logic.lock_at = static_cast<long>(logic.seen.size()) + 10;
        const double start = loop.time();
        const StartResult result = run_to_lock(loop, 40);
        check(result.locked && !result.failed && result.cycles == 10, mode + "lock seen on the tenth poll");
        near(result.lock_time, loop.time() - start, 1e-15, mode + "lock time from the call");
        near(result.lock_time, 10 * divide * input, 1e-15, mode + "ten clk_logic periods");
    }

    Scripted never;
    ClosedLoop idle(params, never, false, period);
    idle.reset();
    const StartResult none = run_to_lock(idle, 30);
    check(!none.locked && !none.failed && none.cycles == 30, "no lock within the limit is reported as such");
});

test::Case bad_params("model_bad_params", [](const std::string&) {
    std::ostringstream text;
    write_params(text, synthetic());
    const std::string good = text.str();
    {
        std::istringstream in(good);
        const BlockParams back = read_params(in);
        near(back.filter_full, 0.31e-12, 1e-22, "parameters survive a round trip");
    }

    std::string missing = good;
    missing.erase(missing.find("bias_tau"), missing.find('\n', missing.find("bias_tau")) - missing.find("bias_tau") + 1);
    throws([&] { std::istringstream in(missing); read_params(in); }, "a missing bias_tau fails");

    std::string garbled = good;
    garbled.replace(garbled.find("filter_full ") + 12, 3, "x.1");
    throws([&] { std::istringstream in(garbled); read_params(in); }, "a garbled filter_full fails");

    throws([&] { std::istringstream in(""); read_params(in); }, "an empty file fails");

    BlockParams negative = synthetic();
    negative.line_delay[2][4] = -1e-9;
    throws([&] { LoopModel model(negative, false); }, "a negative line delay fails");
    BlockParams no_clamp = synthetic();
    no_clamp.plate_clamp = 0;
    throws([&] { LoopModel model(no_clamp, false); }, "a plate clamp of 0 V fails");
    BlockParams leaky = synthetic();
    leaky.hold_conductance = -1e-6;
    throws([&] { LoopModel model(leaky, false); }, "a negative held dn conductance fails");
    BlockParams no_filter = synthetic();
    no_filter.filter_half = 0;
    throws([&] { LoopModel model(no_filter, true); }, "a missing filter fails");
    BlockParams short_table = synthetic();
    short_table.pump_down.pop_back();
    throws([&] { LoopModel model(short_table, false); }, "a short pump table fails");
});

}  // namespace
