// Fine-code measures on synthetic edges with known phases, steps, duty and runts
#include <algorithm>
#include <bitset>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "check.hpp"
#include "edges.hpp"
#include "fine.hpp"
#include "netlist.hpp"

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

void test_steps(const std::string&)
{
    const auto up = fine_step(0, 1);
    check(up.mux_b && up.old_tap == 8 && up.new_tap == 1 && up.earlier_tap == 0, "steps: 0 to 1 moves mux B from tap 8 to 1");
    const auto a = fine_step(1, 2);
    check(!a.mux_b && a.old_tap == 0 && a.new_tap == 1 && a.earlier_tap == 0, "steps: 1 to 2 moves mux A from tap 0 to 1");
    const auto wrap = fine_step(15, 0);
    check(!wrap.mux_b && wrap.old_tap == 7 && wrap.new_tap == 0 && wrap.earlier_tap == 7, "steps: the wrap moves mux A from 7 to 0");
    const auto back = fine_step(0, 15);
    check(!back.mux_b && back.old_tap == 0 && back.new_tap == 7 && back.earlier_tap == 7, "steps: back across the wrap");
    const auto down = fine_step(3, 2);
    check(down.mux_b && down.old_tap == 2 && down.new_tap == 1 && down.earlier_tap == 1, "steps: 3 to 2, the new tap is earlier");

    const auto walk = walk_steps();
    check(walk.size() == 32, "steps: 32 in a walk");
    int ups = 0;
    std::vector<int> starts(16, 0);
    for (std::size_t k = 0; k < walk.size(); ++k) {
        const bool is_up = walk[k].to == (walk[k].from + 1) % 16;
        ups += is_up;
        if (is_up) ++starts[walk[k].from];
    }
    check(ups == 16 && std::all_of(starts.begin(), starts.end(), [](int n) { return n == 1; }),
          "steps: the up steps start once from every code");
    check(walk[15].from == 15 && walk[15].to == 0 && walk[31].from == 0 && walk[31].to == 15, "steps: both wraps walked");

    check(gate_nets(true, 0).first == "pb8" && gate_nets(true, 0).second == "nb8", "gates: mux B tap 0 is its tap 8 gate");
    check(gate_nets(false, 3).first == "pa3", "gates: mux A tap 3");
    throws([] { gate_nets(false, 8); }, "gates: mux A has no tap 8");
    throws([] { fine_step(2, 4); }, "steps: a jump of two codes fails");
    throws([] { fine_step(5, 5); }, "steps: no step fails");
    throws([] { fine_step(0, 16); }, "steps: code 16 fails");
}

void test_band(const std::string&)
{
    // a line long from band 6 up: the band below the first long one is 5
    std::map<int, bool> long_at;
    for (int band = 0; band < 8; ++band) long_at[band] = band >= 6;
    check(upward_band(long_at, 8) == 5, "band: the band below the first long one");
    for (auto& [band, is_long] : long_at) is_long = band >= 3;
    check(upward_band(long_at, 8) == 2, "band: band 2");
    for (auto& [band, is_long] : long_at) is_long = true;
    check(upward_band(long_at, 8) == 0, "band: band 0 long gives band 0");
    for (auto& [band, is_long] : long_at) is_long = false;
    check(upward_band(long_at, 8) == 7, "band: nothing long gives band 7");

    // only the bands the search visits, and nothing past the first long one counts
    check(upward_band({{0, false}, {1, false}, {2, true}}, 8) == 1, "band: only the visited bands");
    check(upward_band({{0, true}}, 8) == 0, "band: band 0 alone when it is long");
    check(upward_band({{0, false}, {1, true}, {2, false}, {3, false}}, 8) == 0, "band: bands past the first long one ignored");
    check(upward_band({{0, false}, {1, true}, {3, true}}, 8) == 0, "band: a band missing past the first long one is not needed");
    throws([] { upward_band({{0, false}, {1, false}, {3, true}}, 8); }, "band: a band the search needs is missing");
    throws([] { upward_band({{1, true}}, 8); }, "band: band 0 missing");

    check(downward_band({{7, true}, {6, false}}, 8) == 6, "band: downward, the first short band from the top");
    check(downward_band({{7, false}}, 8) == 7, "band: downward, band 7 short gives band 7");
    std::map<int, bool> every_band_long;
    for (int band = 0; band < 8; ++band) every_band_long[band] = true;
    check(downward_band(every_band_long, 8) == 0, "band: downward, every band long gives band 0");
    check(downward_band({{7, true}, {6, true}, {5, false}, {4, true}}, 8) == 5, "band: downward, bands below the first short one ignored");
    throws([] { downward_band({{7, true}, {5, false}}, 8); }, "band: downward, a band the search needs is missing");
    throws([] { upward_band({{0, false}, {1, false}}, 8); }, "band: the search stopped short of band 7");
    throws([] { upward_band({}, 0); }, "band: no bands fail");
}

void test_live_taps(const std::string&)
{
    // nine taps 100 ps apart, read over four periods from 10 ns
    std::vector<std::vector<double>> taps;
    for (int k = 0; k <= 8; ++k) taps.push_back(edges(1e-9 + k * 100 * ps, 16));
    const double from = 10e-9;
    const double to = from + 4 * period;
    check(last_live_tap(taps, from, to, period) == 8, "live taps: every tap rises");

    // pulses that die after tap 6 leave taps 7 and 8 high from 5 ns on
    auto dying = taps;
    for (int k = 7; k <= 8; ++k)
        dying[k].erase(std::lower_bound(dying[k].begin(), dying[k].end(), 5e-9), dying[k].end());
    check(last_live_tap(dying, from, to, period) == 6, "live taps: edges die after tap 6");
    dying[0].clear();
    check(last_live_tap(dying, from, to, period) == -1, "live taps: tap 0 without edges");

    // one edge of a tap may fall outside the window at its end, two may not
    auto late = taps;
    late[8].erase(std::lower_bound(late[8].begin(), late[8].end(), to - period), late[8].end());
    check(last_live_tap(late, from, to, period) == 8, "live taps: three edges of four");
    late[8].erase(std::lower_bound(late[8].begin(), late[8].end(), to - 2 * period), late[8].end());
    check(last_live_tap(late, from, to, period) == 7, "live taps: two edges of four");

    throws([&] { last_live_tap(taps, to, from, period); }, "live taps: empty window fails");
    throws([&] { last_live_tap(taps, from, to, 0); }, "live taps: zero period fails");
    throws([] { last_live_tap({{2e-9, 1e-9}}, 0, 4e-9, period); }, "live taps: edges out of order fail");
}

void test_landing(const std::string&)
{
    // earlier tap falls at 1 ns, gates switch 300 to 340 ps later, in either order of nets
    const std::vector<double> falls = edges(1e-9 - 2 * period, 4);
    const std::vector<std::vector<double>> gates = {{1.34e-9}, {1.30e-9}, {1.32e-9}, {1.31e-9}};
    auto landing = step_landing(gates, falls, period);
    check(landing.found, "landing: every gate switched");
    near(landing.early, 300 * ps - period / 8, 1e-16, "landing: early margin from the first gate edge");
    near(landing.late, period / 2 - 340 * ps, 1e-16, "landing: late margin from the last gate edge");
    const std::vector<std::vector<double>> swapped = {{1.30e-9}, {1.34e-9}, {1.31e-9}, {1.32e-9}};
    near(step_landing(swapped, falls, period).early, landing.early, 1e-16, "landing: first edge on another net");
    near(step_landing(swapped, falls, period).late, landing.late, 1e-16, "landing: last edge on another net");

    // a gate that lands before T/8 gives a negative early margin, not one a period away
    near(step_landing({{1.1e-9}, {1.1e-9}}, falls, period).early, 100 * ps - period / 8, 1e-16, "landing: early landing is negative");
    check(!step_landing({{1.3e-9}, {}}, falls, period).found, "landing: a gate that never switches is not found");
    throws([&] { step_landing(gates, {}, period); }, "landing: no tap falls fail");
    throws([&] { step_landing(gates, {5e-9}, period); }, "landing: no fall before the gates fails");
    throws([&] { step_landing({{1.3e-9, 1.2e-9}}, falls, period); }, "landing: unsorted gate edges fail");
}

void test_rail_gap(const std::string&)
{
    // mix ramps 0 to 1.8 V over 0 to 1 ns and back down over 1 to 2 ns
    const std::vector<double> time = {0, 1e-9, 2e-9};
    const std::vector<double> mix = {0, 1.8, 0};
    // a rising input at 0.52 ns reads mix at 0.5 ns (0.9 V, 50% short of vdd)
    near(rail_gap(time, mix, {0.52e-9}, {}, 0, 2e-9, 1.8, 20 * ps), 0.5, 1e-9, "rail gap: rising input, half way");
    // a falling input at 1.92 ns reads 0.18 V above ground
    near(rail_gap(time, mix, {}, {1.92e-9}, 0, 2e-9, 1.8, 20 * ps), 0.1, 1e-9, "rail gap: falling input, near ground");
    near(rail_gap(time, mix, {0.92e-9}, {}, 0, 2e-9, 1.8, 20 * ps), 0.1, 1e-9, "rail gap: rising input, near vdd");
    near(rail_gap(time, mix, {0.92e-9}, {1.12e-9}, 0, 2e-9, 1.8, 20 * ps), 0.9, 1e-9, "rail gap: worst of both, falling later");
    near(rail_gap(time, mix, {0.32e-9}, {1.92e-9}, 0, 2e-9, 1.8, 20 * ps), 0.7, 1e-9, "rail gap: worst of both, rising first");
    throws([&] { rail_gap(time, mix, {}, {}, 0, 2e-9, 1.8, 20 * ps); }, "rail gap: no input edge fails");
    throws([&] { rail_gap(time, {0, 1.8}, {0.5e-9}, {}, 0, 2e-9, 1.8, 20 * ps); }, "rail gap: a short trace fails");
    throws([&] { rail_gap(time, mix, {0.01e-9}, {}, 0, 2e-9, 1.8, 20 * ps); }, "rail gap: an edge before the trace fails");
}

void test_mux_rail_gap(const std::string&)
{
    // a triangle between low and high, crossing 0.9 V at 1, 3, 5 and 7 ns
    const auto triangle = [](double low, double high) {
        std::vector<double> time;
        std::vector<double> node;
        for (int k = 0; k <= 8; ++k) {
            time.push_back(k * 1e-9);
            node.push_back(k % 4 == 0 ? low : k % 4 == 2 ? high : 0.9);
        }
        return std::make_pair(time, node);
    };
    const auto [time, node] = triangle(0.09, 1.71);
    near(mux_rail_gap(time, node, 0, 8e-9, 1.8), 0.05, 1e-9, "mux rail gap: 5% short of both rails");

    // unequal halves, in both orders
    const auto [time_a, low_short] = triangle(0.36, 1.71);
    near(mux_rail_gap(time_a, low_short, 0, 8e-9, 1.8), 0.2, 1e-9, "mux rail gap: the low half short");
    const auto [time_b, high_short] = triangle(0.09, 1.44);
    near(mux_rail_gap(time_b, high_short, 0, 8e-9, 1.8), 0.2, 1e-9, "mux rail gap: the high half short");

    // only halves lying whole in the window count
    auto late_dip = node;
    late_dip[8] = 0.8;
    near(mux_rail_gap(time, late_dip, 0, 8e-9, 1.8), 0.05, 1e-9, "mux rail gap: a tail after the last crossing is left out");
    near(mux_rail_gap(time, high_short, 2.5e-9, 5.5e-9, 1.8), 0.05, 1e-9, "mux rail gap: one low half in the window");

    throws([&] { mux_rail_gap({}, {}, 0, 8e-9, 1.8); }, "mux rail gap: an empty trace fails");
    throws([&] { mux_rail_gap(time, {0.09, 1.71}, 0, 8e-9, 1.8); }, "mux rail gap: a short column fails");
    auto garbled = node;
    garbled[3] = std::nan("");
    throws([&] { mux_rail_gap(time, garbled, 0, 8e-9, 1.8); }, "mux rail gap: a value that is not a number fails");
    auto unsorted = time;
    std::swap(unsorted[2], unsorted[3]);
    throws([&] { mux_rail_gap(unsorted, node, 0, 8e-9, 1.8); }, "mux rail gap: time out of order fails");
    throws([&] { mux_rail_gap(time, node, 2e-9, 2.5e-9, 1.8); }, "mux rail gap: no whole half fails");
    throws([&] { mux_rail_gap(time, std::vector<double>(9, 1.7), 0, 8e-9, 1.8); }, "mux rail gap: a node that never crosses fails");
}

void test_midpoint(const std::string&)
{
    near(midpoint_error(phases(100 * ps), period), 0, 1e-15, "midpoint: ideal codes");
    std::vector<double> error(16, 0.0);
    error[5] = 0.1;
    near(midpoint_error(phases(100 * ps, error), period), 0.1 * lsb, 1e-15, "midpoint: code 5 a tenth late");
    error[5] = 0;
    error[15] = -0.2;
    near(midpoint_error(phases(1500 * ps, error), period), 0.2 * lsb, 1e-15, "midpoint: code 15 against code 0 a period later");
    error[15] = 0;
    error[4] = 0.3;
    near(midpoint_error(phases(0, error), period), 0.15 * lsb, 1e-15, "midpoint: an even code moves both neighbours' midpoints");
    throws([] { midpoint_error(std::vector<double>(15, 0.0), period); }, "midpoint: fifteen codes fail");
}

void test_charge(const std::string&)
{
    const std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> current = {0, 10e-6, 10e-6, 0};
    near(window_charge(time, current, 0, 3e-9), 20e-15, 1e-24, "charge: a trapezoid pulse");
    near(window_charge(time, current, 0.5e-9, 1.5e-9), 8.75e-15, 1e-24, "charge: ends interpolated");
    near(window_charge(time, current, 1.2e-9, 1.4e-9), 2e-15, 1e-24, "charge: a window between two samples");
    near(window_charge(time, {0, -10e-6, -10e-6, 0}, 0, 3e-9), -20e-15, 1e-24, "charge: negative current");
    throws([&] { window_charge(time, current, 0, 4e-9); }, "charge: a window past the trace fails");
    throws([&] { window_charge(time, {0, 1}, 0, 1e-9); }, "charge: a short column fails");
    throws([&] { window_charge(time, current, 2e-9, 1e-9); }, "charge: a reversed window fails");
}

void test_misplaced(const std::string&)
{
    const auto reference = edges(1e-9, 12);
    const auto output = edges(1e-9 + 400 * ps, 12);
    check(misplaced_periods(output, reference, 400 * ps, 1e-9, 15e-9, period) == 0, "edge count: one edge a period");
    auto shifted = output;
    for (std::size_t k = 6; k < shifted.size(); ++k) shifted[k] += lsb;
    check(misplaced_periods(shifted, reference, 400 * ps, 1e-9, 15e-9, period) == 0, "edge count: a step of one LSB is fine");
    auto extra = output;
    extra.insert(extra.begin() + 4, output[3] + 700 * ps);
    check(misplaced_periods(extra, reference, 400 * ps, 1e-9, 15e-9, period) == 1, "edge count: an extra edge counts once");
    auto missing = output;
    missing.erase(missing.begin() + 5);
    check(misplaced_periods(missing, reference, 400 * ps, 1e-9, 15e-9, period) == 1, "edge count: a missing edge counts once");
    throws([&] { misplaced_periods(output, reference, period, 1e-9, 15e-9, period); }, "edge count: a phase of one period fails");
    throws([&] { misplaced_periods(output, reference, 400 * ps, 30e-9, 40e-9, period); }, "edge count: no reference fails");
}

void test_lock(const std::string&)
{
    std::vector<Cycle> cycles;
    for (int k = 0; k < 10; ++k) cycles.push_back({k * period, (k + 1) * period, (k == 3 ? -0.8 : k == 6 ? 0.6 : 0.2) * ps});
    const auto reading = lock_reading(cycles, 2 * period, 9 * period);
    check(reading.cycles == 7, "lock: cycles whole inside the window");
    near(reading.worst, -0.8 * ps, 1e-18, "lock: the larger, negative error wins over a later positive one");
    near(reading.mean, (5 * 0.2 - 0.8 + 0.6) * ps / 7, 1e-18, "lock: mean error");
    near(lock_reading(cycles, 4 * period, 9 * period).worst, 0.6 * ps, 1e-18, "lock: worst without the negative cycle");
    throws([&] { lock_reading(cycles, 20 * period, 30 * period); }, "lock: an empty window fails");

    // error of 100 ps per volt falling, zero at 0.93 V
    const auto line = [](double v) { return (0.93 - v) * 100 * ps; };
    near(lock_guess({{0.8, line(0.8)}, {1.0, line(1.0)}, {1.1, line(1.1)}}), 0.93, 1e-9, "lock guess: bracketed");
    near(lock_guess({{1.1, line(1.1)}, {0.8, line(0.8)}}), 0.93, 1e-9, "lock guess: bracketed, points in either order");
    near(lock_guess({{1.0, line(1.0)}, {1.1, line(1.1)}}), 0.93, 1e-9, "lock guess: extrapolated from one side");
    // a bent curve: the secant of the two best points stays inside their bracket and beats the far end
    const auto bent = [](double v) { return (0.93 - v) * 100 * ps + (0.93 - v) * (0.93 - v) * 2000 * ps; };
    const double guess = lock_guess({{0.8, bent(0.8)}, {0.95, bent(0.95)}, {0.92, bent(0.92)}});
    check(guess > 0.92 && guess < 0.95 && std::fabs(bent(guess)) < std::fabs(bent(0.92)), "lock guess: secant inside the bracket");
    near(lock_guess({{0.95, -0.5 * ps}, {0.96, -0.6 * ps}, {0.93, 1.0 * ps}}), 0.93 + 0.02 / 1.5, 1e-9,
         "lock guess: a secant leaving the bracket falls back on it");
    throws([] { lock_guess({{0.9, 1e-12}}); }, "lock guess: one point fails");
    throws([] { lock_guess({{0.9, 1e-12}, {1.0, 1e-12}}); }, "lock guess: a flat error fails");
    throws([] { lock_guess({{0.9, NAN}, {1.0, 1e-12}}); }, "lock guess: NaN fails");
}

void test_segments(const std::string&)
{
    const auto walk = walk_steps();
    const auto whole = walk_segments(8, false);
    check(whole.size() == 4, "segments: four segments of eight steps");
    check(whole[0] == std::vector<int>{0, 1, 2, 3, 4, 5, 6, 7, 8}, "segments: the first goes up from code 0");
    check(whole[1] == std::vector<int>{8, 9, 10, 11, 12, 13, 14, 15, 0}, "segments: the second crosses the wrap up");
    check(whole[2] == std::vector<int>{15, 14, 13, 12, 11, 10, 9, 8, 7}, "segments: the third goes down from code 15");
    check(whole[3] == std::vector<int>{7, 6, 5, 4, 3, 2, 1, 0, 15}, "segments: the fourth crosses the wrap down");
    // uneven segments still hold every step of the walk once, in order
    const auto odd = walk_segments(5, false);
    std::vector<std::pair<int, int>> held;
    for (const auto& codes : odd) {
        check(codes.size() >= 2 && codes.size() <= 6, "segments: at most five steps each");
        for (std::size_t k = 1; k < codes.size(); ++k) held.push_back({codes[k - 1], codes[k]});
    }
    check(held.size() == walk.size(), "segments: every step once");
    bool same = true;
    for (std::size_t k = 0; k < std::min(held.size(), walk.size()); ++k)
        same = same && held[k].first == walk[k].from && held[k].second == walk[k].to;
    check(same, "segments: the steps in the walk's order");
    const auto up = walk_segments(8, true);
    check(up.size() == 2 && up[1].back() == 0, "segments: the up walk alone ends across the wrap at code 0");
    const auto up_odd = walk_segments(5, true);
    std::size_t up_steps = 0;
    for (const auto& codes : up_odd) {
        up_steps += codes.size() - 1;
        for (std::size_t k = 1; k < codes.size(); ++k) check(codes[k] == (codes[k - 1] + 1) % 16, "segments: up steps only");
    }
    check(up_steps == 16, "segments: the up walk holds sixteen steps");
    throws([] { walk_segments(0, false); }, "segments: zero steps fail");
}

void test_locked_phase(const std::string&)
{
    near(locked_phase(1000 * ps, 8, 16 * ps, period), 992 * ps, 1e-18, "locked phase: code 8 takes half the error off");
    near(locked_phase(1000 * ps, 0, 16 * ps, period), 992 * ps, 1e-18, "locked phase: code 0 mixes taps 0 and 8, half the error");
    near(locked_phase(1000 * ps, 1, 16 * ps, period), 999 * ps, 1e-18, "locked phase: code 1 sits half a cell after tap 0");
    near(locked_correction(15, 16 * ps), 15 * ps, 1e-18, "locked correction: code 15 on taps 7 and 8");
    near(locked_phase(1000 * ps, 4, -8 * ps, period), 1002 * ps, 1e-18, "locked phase: a short line moves it later");
    near(locked_phase(2 * ps, 15, 16 * ps, period), period - 13 * ps, 1e-18, "locked phase: folded into the period");
    near(locked_phase(period - 1 * ps, 15, -16 * ps, period), 14 * ps, 1e-18, "locked phase: folded from above");
    throws([] { locked_phase(1e-9, 3, 1e-12, 0); }, "locked phase: no period fails");
    throws([] { locked_phase(NAN, 3, 1e-12, period); }, "locked phase: NaN fails");
    throws([] { locked_phase(1e-9, 16, 1e-12, period); }, "locked phase: code 16 fails");
}

void test_netlist(const std::string&)
{
    const std::string netlist =
        ".subckt tap_mux sela0 sela1 sela2 selb0 selb1 selb2 out vdd vss\n"
        "Xfa0 dsa0 ck pa0 na0 vdd vss flop\n"
        "Xfa2 dsa2 ck pa2 na2 vdd vss flop\n"
        "Xfb8 dsb8 ck pb8 nb8 vdd vss flop\n"
        ".ends tap_mux\n"
        ".subckt flop d ckb q qb vdd vss\n"
        "XM1 m1 ckb d vss nfet\n"
        "XM2 q m1 vss vss nfet\n"
        "+ w=1\n"
        ".ends flop\n";
    const auto mux = subcircuit(netlist, "tap_mux");
    check(mux.ports.size() == 9 && mux.lines.size() == 3, "netlist: tap_mux ports and lines");
    const auto levels = mux_flop_levels(netlist, mux, 2, 8, 1.8);
    check(levels.size() == 6 && levels[0].first == "pa0" && levels[0].second == 1.8 && levels[2].first == "pa2" &&
              levels[2].second == 0 && levels[3].second == 1.8 && levels[4].second == 0,
          "netlist: the chosen taps' gates low, the others high");
    throws([&] { subcircuit(netlist, "interpolator"); }, "netlist: a missing subcircuit fails");
}

const test::Case selects_case("fine_selects", test_selects);
const test::Case phase_case("fine_code_phase", test_code_phase);
const test::Case linearity_case("fine_linearity", test_linearity);
const test::Case runt_case("fine_runts", test_runts);
const test::Case duty_case("fine_duty", test_duty);
const test::Case settle_case("fine_settle", test_settle);
const test::Case steps_case("fine_steps", test_steps);
const test::Case band_case("fine_band", test_band);
const test::Case live_taps_case("fine_live_taps", test_live_taps);
const test::Case landing_case("fine_landing", test_landing);
const test::Case rail_case("fine_rail_gap", test_rail_gap);
const test::Case mux_rail_case("fine_mux_rail_gap", test_mux_rail_gap);
const test::Case midpoint_case("fine_midpoint", test_midpoint);
const test::Case charge_case("fine_charge", test_charge);
const test::Case misplaced_case("fine_misplaced", test_misplaced);
const test::Case lock_case("fine_lock", test_lock);
const test::Case netlist_case("fine_netlist", test_netlist);
const test::Case segments_case("fine_segments", test_segments);
const test::Case locked_case("fine_locked_phase", test_locked_phase);

}  // namespace
