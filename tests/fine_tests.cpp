// Fine-code measures on synthetic edges with known phases, steps, duty and runts
#include <algorithm>
#include <bitset>
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "fine.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;
constexpr double period = 1562.5 * ps;
constexpr double lsb = period / 16;

std::vector<double> edges(double first, int count, double spacing = period)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k) times.push_back(first + k * spacing);
    return times;
}

// Phases of the sixteen codes, code c at start + c LSB plus its own error, folded into one period
std::vector<double> phases(double start, const std::vector<double>& error_lsb = std::vector<double>(16, 0.0))
{
    std::vector<double> result;
    for (int c = 0; c < 16; ++c) {
        const double phase = start + (c + error_lsb[c]) * lsb;
        result.push_back(phase - period * std::floor(phase / period));
    }
    return result;
}

void test_selects(const std::string&)
{
    check(fine_selects(0).sel_a == 0 && fine_selects(0).sel_b == 0, "selects: code 0 on taps 0 and 8");
    check(fine_selects(1).sel_a == 0 && fine_selects(1).sel_b == 1, "selects: code 1 on taps 0 and 1");
    check(fine_selects(6).sel_a == 2 && fine_selects(6).sel_b == 2, "selects: code 6 on tap 3 twice");
    check(fine_selects(15).sel_a == 4 && fine_selects(15).sel_b == 0, "selects: code 15 on taps 7 and 8");
    int single = 0;
    for (int c = 0; c < 16; ++c) {
        const auto now = fine_selects(c);
        const auto next = fine_selects((c + 1) % 16);
        const int moved = (now.sel_a ^ next.sel_a) | ((now.sel_b ^ next.sel_b) << 3);
        single += std::bitset<6>(moved).count() == 1;
    }
    check(single == 16, "selects: every step of the turn moves one select bit");
    throws([] { fine_selects(16); }, "selects: code 16 fails");
    throws([] { fine_selects(-1); }, "selects: code -1 fails");
}

void test_code_phase(const std::string&)
{
    const auto reference = edges(1e-9, 12);
    auto phase = code_phase(edges(1e-9 + 300 * ps, 12), reference, 2e-9, 12e-9, period);
    near(phase.phase, 300 * ps, 1e-15, "code phase: 300 ps after the reference");
    near(phase.spread, 0, 1e-15, "code phase: no spread on a steady code");
    check(phase.edges == 6, "code phase: six edges in the window");
    near(code_phase(edges(1e-9 + 600 * ps, 12), reference, 2e-9, 12e-9, period).phase, 600 * ps, 1e-15,
         "code phase: twice the delay reads twice");

    // Edges alternating 2 ps either side of the reference read as on it, not half a period away.
    std::vector<double> straddle;
    for (int k = 1; k < 11; ++k) straddle.push_back(reference[k] + (k % 2 ? -2 : 2) * ps);
    phase = code_phase(straddle, reference, 2e-9, 12e-9, period);
    const double off = std::fmin(phase.phase, period - phase.phase);
    check(off < 1 * ps, "code phase: a code at the fold does not split");
    near(phase.spread, 4 * ps, 1e-15, "code phase: spread across the fold");

    throws([&] { code_phase({}, reference, 2e-9, 12e-9, period); }, "code phase: no output edges fail");
    throws([&] { code_phase(edges(1e-9 + 300 * ps, 12), {}, 2e-9, 12e-9, period); }, "code phase: no reference fails");
    throws([&] { code_phase(edges(1e-9 + 300 * ps, 12), {1e-9, 2e-9}, 2e-9, 12e-9, period); },
           "code phase: a missing reference edge fails");
    throws([&] { code_phase({5e-9, 4e-9, 6e-9}, reference, 2e-9, 12e-9, period); }, "code phase: unsorted edges fail");
    throws([&] { code_phase(edges(1e-9 + 300 * ps, 12), reference, 2e-9, 2e-9, period); },
           "code phase: empty window fails");
}

void test_linearity(const std::string&)
{
    // ideal codes, the turn folding at code 10
    auto ideal = fine_linearity(phases(600 * ps), period);
    double worst = 0;
    for (double step : ideal.steps) worst = std::fmax(worst, std::fabs(step - lsb));
    check(ideal.steps.size() == 16 && worst < 1e-15, "linearity: ideal steps are one LSB each, wrap included");
    near(ideal.linearity.worst_dnl, 0, 1e-9, "linearity: ideal DNL");
    near(ideal.linearity.worst_inl, 0, 1e-9, "linearity: ideal INL");

    // step 3 is 1.5 LSB, so the wrap step is 0.5 LSB and codes 4 to 15 sit half an LSB late
    std::vector<double> late(16, 0.0);
    for (int c = 4; c < 16; ++c) late[c] = 0.5;
    auto result = fine_linearity(phases(1400 * ps, late), period);
    near(result.steps[3], 1.5 * lsb, 1e-15, "linearity: long step in ps");
    near(result.steps[15], 0.5 * lsb, 1e-15, "linearity: short wrap step in ps");
    near(result.linearity.dnl[3], 0.5, 1e-9, "linearity: DNL of the long step");
    near(result.linearity.dnl[15], -0.5, 1e-9, "linearity: DNL of the wrap step");
    near(result.linearity.inl[9], 0.5, 1e-9, "linearity: endpoint INL after the long step");
    near(result.linearity.inl[2], 0, 1e-9, "linearity: endpoint INL before the long step");

    // unequal worst values in both orders
    std::vector<double> first_small(16, 0.0);
    for (int c = 4; c < 16; ++c) first_small[c] += 0.3;
    for (int c = 10; c < 16; ++c) first_small[c] -= 0.75;
    near(fine_linearity(phases(0, first_small), period).linearity.worst_dnl, -0.75, 1e-9,
         "linearity: the later, larger DNL wins");
    std::vector<double> first_large(16, 0.0);
    for (int c = 4; c < 16; ++c) first_large[c] -= 0.75;
    for (int c = 10; c < 16; ++c) first_large[c] += 0.3;
    near(fine_linearity(phases(0, first_large), period).linearity.worst_dnl, -0.75, 1e-9,
         "linearity: the earlier, larger DNL wins");

    // swapped order, doubled steps and garbage
    auto reversed = phases(200 * ps);
    std::reverse(reversed.begin(), reversed.end());
    throws([&] { fine_linearity(reversed, period); }, "linearity: codes walking backwards fail");
    std::vector<double> doubled;
    for (int c = 0; c < 16; ++c) doubled.push_back(std::fmod(c * 2 * lsb, period));
    throws([&] { fine_linearity(doubled, period); }, "linearity: steps of two LSB fail");
    auto garbled = phases(0);
    garbled[7] = NAN;
    throws([&] { fine_linearity(garbled, period); }, "linearity: NaN fails");
    garbled[7] = period;
    throws([&] { fine_linearity(garbled, period); }, "linearity: a phase of one period fails");
    throws([&] { fine_linearity({1e-10}, period); }, "linearity: one code fails");
}

void test_runts(const std::string&)
{
    const auto rising = edges(1e-9, 20);
    const auto falling = edges(1e-9 + period / 2, 20);
    const double width = 0.4 * period;
    check(runt_pulses(rising, falling, 0, 40e-9, width) == 0, "runts: none on a clean clock");

    // a 100 ps pulse inside one low phase leaves a short low, the pulse and a short low
    auto glitch_rise = rising;
    auto glitch_fall = falling;
    glitch_rise.insert(glitch_rise.begin() + 6, falling[5] + 300 * ps);
    glitch_fall.insert(glitch_fall.begin() + 6, falling[5] + 400 * ps);
    check(runt_pulses(glitch_rise, glitch_fall, 0, 40e-9, width) == 3, "runts: one glitch gives three short pulses");
    check(runt_pulses(glitch_rise, glitch_fall, 0, falling[5], width) == 0, "runts: a glitch after the window is left out");

    // Against the 0.4 T limit a 35% high time is a runt every period and 45% is not.
    check(runt_pulses(rising, edges(1e-9 + 0.35 * period, 20), 0, 40e-9, width) == 20, "runts: 35% duty counts");
    check(runt_pulses(rising, edges(1e-9 + 0.45 * period, 20), 0, 40e-9, width) == 0, "runts: 45% duty does not");

    throws([&] { runt_pulses({}, {}, 0, 40e-9, width); }, "runts: no edges fail");
    throws([&] { runt_pulses(rising, falling, 50e-9, 60e-9, width); }, "runts: a window without edges fails");
    auto missing = falling;
    missing.erase(missing.begin() + 4);
    throws([&] { runt_pulses(rising, missing, 0, 40e-9, width); }, "runts: a missing falling edge fails");
    throws([&] { runt_pulses(falling, rising, 0, 40e-9, 0); }, "runts: zero width fails");
}

void test_duty(const std::string&)
{
    const auto rising = edges(1e-9, 20);
    near(window_duty(rising, edges(1e-9 + 0.45 * period, 20), 2e-9, 12e-9), 0.45, 1e-9, "duty: 45% in a window");
    near(window_duty(rising, edges(1e-9 + 0.55 * period, 20), 2e-9, 12e-9), 0.55, 1e-9, "duty: 55% in a window");
    near(window_duty(edges(1e-9 + 0.45 * period, 20), rising, 2e-9, 12e-9), 0.55, 1e-9,
         "duty: swapped edges read the low time");
    throws([&] { window_duty(rising, {}, 2e-9, 12e-9); }, "duty: no falling edges fail");
    throws([&] { window_duty(rising, edges(1e-9 + 0.45 * period, 20), 50e-9, 60e-9); }, "duty: empty window fails");

    near(worst_duty({0.47, 0.54}), 0.54, 1e-12, "worst duty: high one later");
    near(worst_duty({0.54, 0.47}), 0.54, 1e-12, "worst duty: high one first");
    near(worst_duty({0.53, 0.44}), 0.44, 1e-12, "worst duty: low one later");
    near(worst_duty({0.44, 0.53}), 0.44, 1e-12, "worst duty: low one first");
    throws([] { worst_duty({}); }, "worst duty: no values fail");
    throws([] { worst_duty({0.5, NAN}); }, "worst duty: NaN fails");
}

// Loop error that falls from 40 ps by 5 ps a cycle and then sits at 6 ps with 2 ps of ripple
std::vector<Cycle> settling_loop()
{
    std::vector<Cycle> cycles;
    for (int k = 0; k < 40; ++k) {
        const double error = k < 7 ? (40 - 5 * k) * ps : (k % 2 ? 8 : 4) * ps;
        cycles.push_back({k * period, (k + 1) * period, error});
    }
    return cycles;
}

void test_settle(const std::string&)
{
    const auto cycles = settling_loop();
    near(settled_time(cycles, 0, 30 * period, 38 * period, 8 * ps), 6 * period, 1e-15,
         "settle: the last cycle more than 8 ps from the mean ends at cycle 6");
    near(settled_time(cycles, 0, 30 * period, 38 * period, 3 * ps), 7 * period, 1e-15,
         "settle: a tighter band ends later");
    near(settled_time(cycles, 0, 30 * period, 38 * period, 1 * ps), 38 * period, 1e-15,
         "settle: ripple wider than the band never settles");
    near(settled_time(cycles, 10 * period, 30 * period, 38 * period, 3 * ps), 10 * period, 1e-15,
         "settle: a start past the transient answers the start");

    auto broken = cycles;
    broken[20].error = NAN;
    near(settled_time(broken, 0, 30 * period, 38 * period, 8 * ps), 21 * period, 1e-15,
         "settle: a NaN error counts as outside the band");
    throws([&] { settled_time(cycles, 0, 50 * period, 60 * period, 8 * ps); }, "settle: an empty window fails");
    throws([&] { settled_time(cycles, 0, 30 * period, 38 * period, 0); }, "settle: zero bound fails");
}

const test::Case selects_case("fine_selects", test_selects);
const test::Case phase_case("fine_code_phase", test_code_phase);
const test::Case linearity_case("fine_linearity", test_linearity);
const test::Case runt_case("fine_runts", test_runts);
const test::Case duty_case("fine_duty", test_duty);
const test::Case settle_case("fine_settle", test_settle);

}  // namespace
