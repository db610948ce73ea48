// Characterisation fits and readers on made-up deck output with known answers
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "characterise.hpp"
#include "characterise_detail.hpp"
#include "check.hpp"
#include "spice.hpp"


using namespace maadll;
using namespace maadll::characterise_detail;
using test::check;
using test::near;
using test::throws;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

SpiceResult output(const std::map<std::string, double>& figures)
{
    SpiceResult run;
    run.deck = "made_up.sp";
    run.figures = figures;
    return run;
}

// grid

void grid(const std::string&)
{
    const auto points = vctrl_grid();
    check(points.size() >= 12, "grid: at least twelve points");
    bool ascending = true;
    for (std::size_t k = 1; k < points.size(); ++k) ascending = ascending && points[k] > points[k - 1];
    check(ascending, "grid: ascending");
    check(points.front() < 0.45 && points.back() > 1.35, "grid: points below and above the window");
    double widest = 0;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k - 1] >= 0.5 - 1e-9 && points[k] <= 1.3 + 1e-9)
            widest = std::max(widest, points[k] - points[k - 1]);
    check(widest <= 0.1 + 1e-9, "grid: window steps of at most 0.1 V");
    int inside = 0;
    for (double v : points) inside += v >= 0.5 - 1e-9 && v <= 1.3 + 1e-9;
    check(inside == 9, "grid: 0.5 to 1.3 V held exactly");
}

// line

std::map<std::string, double> line_figures(const std::vector<double>& points)
{
    std::map<std::string, double> figures;
    for (int band = 0; band < band_count; ++band)
        for (std::size_t k = 0; k < points.size(); ++k)
            figures["delay_b" + std::to_string(band) + "_p" + std::to_string(k)] =
                (1 + 0.1 * band) * (3 * ns - 1.5 * ns * points[k]);

    // loss runs at 1.5 ns: the short end passes, the middle loses tap 8 and the long end tap 4, and one
    // halving between the middle and the long end loses tap 6 too
    const int reach[] = {3, 7, 8};
    for (int band = 0; band < band_count; ++band) {
        for (std::size_t k = 0; k < points.size() && k < 3; ++k)
            figures["reach_b" + std::to_string(band) + "_p" + std::to_string(k)] = reach[k];
        figures["loss_b" + std::to_string(band) + "_s1"] = 1.25 * (1 + 0.1 * band);
        figures["reach_b" + std::to_string(band) + "_s1"] = 5;
    }

    // below the loss at 0.5 V, band 3 keeps losing its pulses to 0 V, band 5 passes tap 6 only at 0 V and
    // every other band passes the whole line there
    for (int band = 0; band < band_count; ++band) figures["lost_b" + std::to_string(band)] = 0;
    for (int band = 0; band < band_count; ++band) figures["floor_b" + std::to_string(band) + "_zero"] = 8;
    figures["floor_b3_zero"] = 2;
    figures["floor_b5_zero"] = 6;
    figures["line_runs"] = 96;
    return figures;
}

constexpr double loss_period = 1.5 * ns;

void line(const std::string&)
{
    const std::vector<double> points{0.5, 0.9, 1.3};
    auto figures = line_figures(points);
    BlockParams params;
    read_line(output(figures), points, loss_period, true, params);
    near(params.line_delay[0][1], 1.65 * ns, 1e-15, "line: band 0 at 0.9 V");
    near(params.line_delay[7][2], 1.7 * 1.05 * ns, 1e-15, "line: band 7 at 1.3 V");
    near(params.line_delay[3][0], 1.3 * 2.25 * ns, 1e-15, "line: band 3 at 0.5 V");

    // band 2 is 1.2 times band 0: 0.84, 1.32 and 1.8 periods
    near(params.loss_tap8[2], (0.84 + 1.32) / 2, 1e-9, "line: tap 8 lost between the short and middle runs");
    near(params.loss_tap6[2], (1.32 + 1.5) / 2, 1e-9, "line: tap 6 lost between the middle run and the halving");

    // the loss runs reach tap 3 at 0.5 V, the lowest grid point, so the floor runs start at 0 V
    near(params.loss_floor8[0], 0.25, 1e-12, "line: tap 8 back halfway between 0.5 V and 0 V");
    near(params.loss_floor6[0], 0.25, 1e-12, "line: tap 6 back halfway between 0.5 V and 0 V");
    near(params.loss_floor8[3], 0, 1e-12, "line: no pulses at 0 V, loss down to 0 V");
    near(params.loss_floor8[5], 0, 1e-12, "line: tap 8 lost at 0 V");
    near(params.loss_floor6[5], 0.25, 1e-12, "line: tap 6 back at 0 V");

    auto high_floor = figures;
    high_floor["floor_b1_p1"] = 8;
    throws([&] { read_line(output(high_floor), points, loss_period, true, params); }, "line: a floor run above the loss fails");

    auto kept = figures;
    kept["reach_b2_p0"] = 6;
    throws([&] { read_line(output(kept), points, loss_period, true, params); }, "line: floor runs below a kept tap 6 fail");

    // band 1 lost at 0.9 V: the floor walk from 0 V passes tap 6 at 0.5 V, the point just below the loss, and
    // ends there
    auto higher = figures;
    higher["reach_b1_p1"] = 4;
    higher["lost_b1"] = 1;
    higher["floor_b1_p0"] = 6;
    read_line(output(higher), points, loss_period, true, params);
    near(params.loss_floor8[1], 0.25, 1e-12, "line: tap 8 back between 0.5 V and 0 V");
    near(params.loss_floor6[1], 0.7, 1e-12, "line: tap 6 back between 0.9 V and 0.5 V");

    auto stopped_early = higher;
    stopped_early.erase("floor_b1_p0");
    throws([&] { read_line(output(stopped_early), points, loss_period, true, params); },
           "line: a floor walk that stops on a run keeping tap 6 below the loss fails");

    auto went_on = higher;
    went_on["floor_b1_zero"] = 3;
    throws([&] { read_line(output(went_on), points, loss_period, true, params); },
           "line: a floor walk that goes on past a run losing tap 6 fails");

    auto no_lost = figures;
    no_lost.erase("lost_b4");
    throws([&] { read_line(output(no_lost), points, loss_period, true, params); }, "line: floor runs with no loss named fail");

    auto off_grid = figures;
    off_grid["lost_b4"] = 3;
    throws([&] { read_line(output(off_grid), points, loss_period, true, params); }, "line: a loss past the grid fails");

    auto missing = figures;
    missing.erase("delay_b4_p1");
    throws([&] { read_line(output(missing), points, loss_period, true, params); }, "line: a missing delay fails");

    auto swapped = figures;
    std::swap(swapped["delay_b2_p1"], swapped["delay_b3_p1"]);
    throws([&] { read_line(output(swapped), points, loss_period, true, params); }, "line: a band faster than the band below fails");

    auto negative = figures;
    negative["delay_b0_p2"] = -1e-9;
    throws([&] { read_line(output(negative), points, loss_period, true, params); }, "line: a negative delay fails");

    auto garbled = figures;
    garbled["delay_b5_p0"] = std::nan("");
    throws([&] { read_line(output(garbled), points, loss_period, true, params); }, "line: a delay that is not a number fails");

    auto no_loss_runs = figures;
    for (int k = 0; k < 3; ++k) no_loss_runs.erase("reach_b6_p" + std::to_string(k));
    no_loss_runs.erase("reach_b6_s1");
    throws([&] { read_line(output(no_loss_runs), points, loss_period, true, params); }, "line: a band without loss runs fails");

    auto past_tap8 = figures;
    past_tap8["reach_b1_p2"] = 9;
    throws([&] { read_line(output(past_tap8), points, loss_period, true, params); }, "line: a reach past tap 8 fails");

    auto fraction = figures;
    fraction["reach_b1_p1"] = 6.5;
    throws([&] { read_line(output(fraction), points, loss_period, true, params); }, "line: a reach between taps fails");

    // without the loss runs: delays alone, loss tables zero and marked unmeasured, and a stray loss figure fails
    std::map<std::string, double> delays_only;
    for (const auto& [name, value] : figures)
        if (name.rfind("delay_", 0) == 0 || name == "line_runs") delays_only[name] = value;
    BlockParams plain;
    read_line(output(delays_only), points, loss_period, false, plain);
    check(!plain.pulse_loss, "line: no loss runs, pulse_loss false");
    near(plain.line_delay[7][2], 1.7 * 1.05 * ns, 1e-15, "line: delays read without the loss runs");
    near(plain.loss_tap8[2], 0, 0, "line: no loss runs, tap 8 table zero");
    throws([&] { read_line(output(figures), points, loss_period, false, plain); },
           "line: loss figures printed when the loss runs were left out fail");
}

void pulse_loss(const std::string&)
{
    const std::vector<double> lengths{3, 2, 1.6, 1.2, 1.5};
    near(fit_loss_length(lengths, {2, 5, 7, 8, 8}, 8), 1.55, 1e-9, "loss: tap 8 between 1.5 and 1.6 periods");
    near(fit_loss_length(lengths, {2, 5, 7, 8, 8}, 6), 1.8, 1e-9, "loss: tap 6 between 1.6 and 2 periods");
    near(fit_loss_length(lengths, {8, 8, 8, 8, 8}, 8), 3, 1e-9, "loss: never lost gives the longest run");
    near(fit_loss_length({1.6, 2}, {2, 1}, 6), 1.6, 1e-9, "loss: always lost gives the shortest run");
    near(fit_loss_length({1.6, 1.62}, {5, 8}, 8), 1.61, 1e-9, "loss: runs a little out of order give their middle");
    throws([&] { fit_loss_length({1.2, 2}, {5, 8}, 8); }, "loss: a long line passing where a short one lost fails");
    throws([&] { fit_loss_length({}, {}, 8); }, "loss: no runs fails");
    throws([&] { fit_loss_length(lengths, {8, 8, 8}, 8); }, "loss: tables of unequal length fail");
    throws([&] { fit_loss_length({1.2}, {9}, 8); }, "loss: a reach past tap 8 fails");

    const std::vector<double> below{0.5, 0.4, 0.2, 0};
    near(fit_loss_floor(0.6, below, {3, 4, 8, 8}, 8), 0.3, 1e-12, "floor: tap 8 back between 0.4 and 0.2 V");
    near(fit_loss_floor(0.6, below, {3, 6, 7, 8}, 6), 0.45, 1e-12, "floor: tap 6 back between 0.5 and 0.4 V");
    near(fit_loss_floor(0.6, below, {3, 6, 7, 8}, 8), 0.1, 1e-12, "floor: tap 8 back only at 0 V");
    near(fit_loss_floor(0.6, below, {8, 2, 2, 2}, 6), 0.55, 1e-12, "floor: the first run below the loss passes");
    near(fit_loss_floor(0.6, below, {8, 2, 8, 2}, 6), 0.55, 1e-12, "floor: the highest point passing counts");
    near(fit_loss_floor(0.6, below, {2, 3, 4, 5}, 6), 0, 1e-12, "floor: none passing loses down to 0 V");
    near(fit_loss_floor(0.2, {}, {}, 6), 0, 1e-12, "floor: no runs below loses down to 0 V");
    throws([&] { fit_loss_floor(0.6, {0.5, 0.6}, {2, 8}, 6); }, "floor: runs not falling fail");
    throws([&] { fit_loss_floor(0.6, {0.7}, {8}, 6); }, "floor: a run above the loss fails");
    throws([&] { fit_loss_floor(0.6, below, {2, 3}, 6); }, "floor: tables of unequal length fail");
    throws([&] { fit_loss_floor(0.6, {0.5}, {9}, 6); }, "floor: a reach past tap 8 fails");
}

// pump and bias

std::map<std::string, double> pump_figures()
{
    std::map<std::string, double> figures;
    for (int k = 0; k <= 12; ++k) {
        const double v = 0.2 + 0.1 * k + 3e-12 * (k % 3 - 1);
        const std::string suffix = "_p" + std::to_string(k);
        figures["vctrl" + suffix] = v;
        figures["bias" + suffix] = 1e-9 + 40e-6 * std::max(0.0, v - 0.4);
        figures["up" + suffix] = 1.1e-9 + 39e-6 * std::max(0.0, v - 0.4);
        figures["down" + suffix] = 1.2e-9 + 42e-6 * std::max(0.0, v - 0.4);
    }
    return figures;
}

void pump(const std::string&)
{
    const std::vector<double> points{0.2, 0.4, 0.5, 0.9, 1.4};
    const auto figures = pump_figures();
    BlockParams params;
    read_pump(output(figures), points, params, true, true);
    check(params.bias_current.size() == 5 && params.pump_up.size() == 5 && params.pump_down.size() == 5,
          "pump: one value a grid point");
    near(params.bias_current[3], 1e-9 + 20e-6, 1e-12, "pump: bias at 0.9 V");
    near(params.pump_up[3], 1.1e-9 + 19.5e-6, 1e-12, "pump: up at 0.9 V");
    near(params.pump_down[3], 1.2e-9 + 21e-6, 1e-12, "pump: down at 0.9 V, not up's");
    near(params.pump_up[4], 1.1e-9 + 39e-6, 1e-12, "pump: up at 1.4 V");
    near(params.pump_down[0], 1.2e-9, 1e-13, "pump: leakage below the window");

    BlockParams bias_only;
    read_pump(output(figures), points, bias_only, true, false);
    check(bias_only.pump_up.empty() && bias_only.bias_current.size() == 5, "pump: bias alone leaves the pump empty");

    throws([&] { read_pump(output(figures), {0.2, 0.45}, params, true, true); },
           "pump: a grid point the sweep missed fails");

    auto swapped = figures;
    swapped["up_p7"] = -swapped["up_p7"];
    throws([&] { read_pump(output(swapped), points, params, true, true); }, "pump: a current of the wrong sign fails");

    auto missing = figures;
    missing.erase("down_p3");
    throws([&] { read_pump(output(missing), points, params, true, true); }, "pump: a missing current fails");

    throws([&] { read_pump(output({}), points, params, true, true); }, "pump: no sweep at all fails");
}

void hold(const std::string&)
{
    const std::map<std::string, double> figures{
        {"below_at", 9.6 * ns}, {"charge", -0.365e-12}, {"area", 9.3 * ns}, {"plate_low", -0.49}, {"held_end", 0.006}};
    BlockParams params;
    read_hold(output(figures), params);
    near(params.hold_conductance, 0.365e-12 / (9.3 * ns), 1e-12, "hold: charge over area");
    near(params.plate_clamp, 0.49, 1e-12, "hold: plate clamp from the plates' lowest point");

    auto stayed = figures;
    stayed["below_at"] = -1;
    throws([&] { read_hold(output(stayed), params); }, "hold: vctrl that never left the window fails");

    auto charged = figures;
    charged["charge"] = 0.1e-12;
    throws([&] { read_hold(output(charged), params); }, "hold: charge into the filter fails");

    auto floating = figures;
    floating["plate_low"] = -0.02;
    throws([&] { read_hold(output(floating), params); }, "hold: plates that never clamped fail");

    auto missing = figures;
    missing.erase("area");
    throws([&] { read_hold(output(missing), params); }, "hold: a missing area fails");
}

// filter, bias step

void filter(const std::string&)
{
    BlockParams params;
    read_filter(output({{"filter_full", 0.31e-12}, {"filter_half", 0.62e-12}}), params);
    near(params.filter_full, 0.31e-12, 1e-18, "filter: full rate");
    near(params.filter_half, 0.62e-12, 1e-18, "filter: half rate");
    throws([&] { read_filter(output({{"filter_full", 0.62e-12}, {"filter_half", 0.31e-12}}), params); },
           "filter: half rate below full rate fails");
    throws([&] { read_filter(output({{"filter_full", 0.31e-12}}), params); }, "filter: a missing value fails");

    near(read_bias_step(output({{"tau_ns", 5.2}})), 5.2e-9, 1e-15, "bias step: ns to s");
    throws([&] { read_bias_step(output({{"tau_ns", -1}})); }, "bias step: a negative time constant fails");
    throws([&] { read_bias_step(output({{"tau_current_ns", 5}})); }, "bias step: a missing tau_ns fails");
}

// bias_init presets

// area under v1 + (v0 - v1) exp(-t / tau) over [0, window]
double area(double v0, double v1, double tau, double window)
{
    return v1 * window + (v0 - v1) * tau * (1 - std::exp(-window / tau));
}

void init(const std::string&)
{
    const double window = 580 * ns;
    near(step_tau(0.5, 1.23, 1.23, area(0.5, 1.23, 20 * ns, window), window), 20 * ns, 1e-12,
         "step tau: rising step");
    near(step_tau(1.3, 0.9, 0.9, area(1.3, 0.9, 40 * ns, window), window), 40 * ns, 1e-12, "step tau: falling step");
    throws([&] { step_tau(0.5, 1.23, 1.2, area(0.5, 1.23, 20 * ns, window), window); },
           "step tau: a response still moving fails");
    throws([&] { step_tau(0.9, 0.9, 0.9, 0.9 * window, window); }, "step tau: no step fails");
    throws([&] { step_tau(0.5, 1.23, 1.23, area(0.5, 1.23, 200 * ns, window), window); },
           "step tau: a time constant too long for the run fails");

    std::map<std::string, double> figures{
        {"window", window},
        {"start_init", 0.5},
        {"final_init", 1.23},
        {"check_init", 1.23},
        {"area_init", area(0.5, 1.23, 25 * ns, window)},
        {"start_cal", 1.3},
        {"final_cal", 0.9},
        {"check_cal", 0.9},
        {"area_cal", area(1.3, 0.9, 35 * ns, window)},
    };
    BlockParams params;
    read_init(output(figures), params);
    near(params.vtop, 1.23, 1e-12, "init: vtop");
    near(params.vcal, 0.9, 1e-12, "init: vcal");
    near(params.tau_init, 25 * ns, 1e-12, "init: tau_init");
    near(params.tau_cal, 35 * ns, 1e-12, "init: tau_cal");

    auto swapped = figures;
    std::swap(swapped["final_init"], swapped["final_cal"]);
    std::swap(swapped["check_init"], swapped["check_cal"]);
    throws([&] { read_init(output(swapped), params); }, "init: vtop below vcal fails");
    auto missing = figures;
    missing.erase("area_cal");
    throws([&] { read_init(output(missing), params); }, "init: a missing area fails");
}

// PFD

// cycle c: ref at c periods, fb error later, up from ref + 470 ps for width_up, dn from fb + 470 ps for width_dn
std::map<std::string, double> pfd_cycle_figures(double error, double width_up, double width_dn, int first, int last)
{
    std::map<std::string, double> figures;
    for (int cycle = first; cycle <= last; ++cycle) {
        const std::string suffix = "_c" + std::to_string(cycle);
        const double ref = cycle * 1562.5 * ps;
        figures["ref_rise" + suffix] = ref;
        figures["fb_rise" + suffix] = ref + error;
        figures["up_rise" + suffix] = ref + 470 * ps;
        figures["up_fall" + suffix] = ref + 470 * ps + width_up;
        figures["dn_rise" + suffix] = ref + error + 470 * ps;
        figures["dn_fall" + suffix] = ref + error + 470 * ps + width_dn;
    }
    return figures;
}

void pfd_run(const std::string&)
{
    const auto late = read_pfd_run(output(pfd_cycle_figures(10 * ps, 231 * ps, 218 * ps, 3, 4)), 3, 4);
    near(late[0], 10 * ps, 1e-16, "pfd run: input error");
    near(late[1], 13 * ps, 1e-16, "pfd run: net pulse");
    near(late[2], 218 * ps, 1e-16, "pfd run: overlap from the later start to the earlier end");

    const auto early = read_pfd_run(output(pfd_cycle_figures(-10 * ps, 218 * ps, 231 * ps, 3, 4)), 3, 4);
    near(early[1], -13 * ps, 1e-16, "pfd run: dn longer gives a negative net pulse");
    near(early[2], 218 * ps, 1e-16, "pfd run: overlap with dn first");

    auto drifting = pfd_cycle_figures(0, 220 * ps, 220 * ps, 3, 4);
    drifting["up_fall_c4"] += 3 * ps;
    throws([&] { read_pfd_run(output(drifting), 3, 4); }, "pfd run: cycles that disagree fail");

    auto backwards = pfd_cycle_figures(0, 220 * ps, 220 * ps, 3, 4);
    backwards["dn_fall_c3"] = backwards["dn_rise_c3"] - 1 * ps;
    throws([&] { read_pfd_run(output(backwards), 3, 4); }, "pfd run: a pulse ending before it starts fails");

    auto apart = pfd_cycle_figures(300 * ps, 100 * ps, 100 * ps, 3, 3);
    throws([&] { read_pfd_run(output(apart), 3, 3); }, "pfd run: pulses that never overlap fail");

    auto missing = pfd_cycle_figures(0, 220 * ps, 220 * ps, 3, 4);
    missing.erase("dn_rise_c4");
    throws([&] { read_pfd_run(output(missing), 3, 4); }, "pfd run: a missing crossing fails");
}

void pfd_fits(const std::string&)
{
    near(pfd_gain({-30 * ps, -28 * ps}, {30 * ps, 34 * ps}), 62.0 / 60.0, 1e-9, "pfd gain: slope through both sides");
    throws([] { pfd_gain({30 * ps, 34 * ps}, {-30 * ps, -28 * ps}); }, "pfd gain: sides given in the wrong order fail");
    throws([] { pfd_gain({-30 * ps, 28 * ps}, {30 * ps, -34 * ps}); }, "pfd gain: up and dn swapped fail");
    throws([] { pfd_gain({-30 * ps, -60 * ps}, {30 * ps, 60 * ps}); }, "pfd gain: a factor of 2 fails");

    const std::array<double, 2> zero{0, 2 * ps};
    check(pfd_proportional(zero, {3 * ps, 5.1 * ps}, 1.04), "pfd proportional: on the line");
    check(!pfd_proportional(zero, {3 * ps, 2 * ps}, 1.04), "pfd proportional: no change fails");
    check(!pfd_proportional(zero, {3 * ps, -1.1 * ps}, 1.04), "pfd proportional: the wrong sign fails");
    check(!pfd_proportional(zero, {3 * ps, 8.2 * ps}, 1.04), "pfd proportional: twice the change fails");
}

// PFD with a gap: no net change closer than gap on the given side(s)
std::function<std::array<double, 3>(double)> pfd_model(double gap_below, double gap_above, std::vector<double>& asked)
{
    return [=, &asked](double error) {
        asked.push_back(error);
        const double gap = error < 0 ? gap_below : gap_above;
        const double net = 2 * ps + (std::fabs(error) < gap ? 0 : 1.04 * error);
        return std::array<double, 3>{error, net, 220 * ps - 0.3 * error};
    };
}

void pfd_search(const std::string&)
{
    const std::vector<double> probes{3 * ps, 6 * ps, 12 * ps, 24 * ps};
    std::vector<double> asked;
    BlockParams params;
    search_pfd(pfd_model(0, 0, asked), probes, 30 * ps, params);
    near(params.pfd_dead_zone, 0, 1e-18, "pfd search: no dead zone reads 0");
    near(params.pfd_reset, 220 * ps, 1e-16, "pfd search: reset is the overlap at zero error");
    check(asked.size() == 5, "pfd search: five runs when the smallest probe passes");

    asked.clear();
    search_pfd(pfd_model(5 * ps, 5 * ps, asked), probes, 30 * ps, params);
    near(params.pfd_dead_zone, 6 * ps, 1e-18, "pfd search: a 5 ps gap reads as the 6 ps probe");

    asked.clear();
    search_pfd(pfd_model(10 * ps, 0, asked), probes, 30 * ps, params);
    near(params.pfd_dead_zone, 12 * ps, 1e-18, "pfd search: a gap below zero only is found");
    asked.clear();
    search_pfd(pfd_model(0, 10 * ps, asked), probes, 30 * ps, params);
    near(params.pfd_dead_zone, 12 * ps, 1e-18, "pfd search: a gap above zero only is found");

    asked.clear();
    throws([&] { search_pfd(pfd_model(25 * ps, 25 * ps, asked), probes, 30 * ps, params); },
           "pfd search: a gap past every probe fails");
}

// sampler

std::map<std::string, double> window_figures()
{
    return {{"late_at_low", 0},     {"late_at_high", 1},       {"late_low", 75 * ps},
            {"late_high", 80 * ps}, {"early_at_low", 1},       {"early_at_high", 0},
            {"early_low", -100 * ps}, {"early_high", -90 * ps}, {"unresolved", 0}};
}

void sampler(const std::string&)
{
    BlockParams params;
    read_window(output(window_figures()), params);
    near(params.window_late, 77.5 * ps, 1e-16, "sampler: late window");
    near(params.window_early, 95 * ps, 1e-16, "sampler: early window, a positive number");
    near(params.aperture, 5 * ps, 1e-16, "sampler: aperture bound from the wider early bracket");

    auto wider_late = window_figures();
    wider_late["late_low"] = 70 * ps;
    wider_late["early_low"] = -95 * ps;
    read_window(output(wider_late), params);
    near(params.aperture, 5 * ps, 1e-16, "sampler: aperture bound from the wider late bracket");
    wider_late["late_low"] = 60 * ps;
    read_window(output(wider_late), params);
    near(params.aperture, 10 * ps, 1e-16, "sampler: aperture follows the wider bracket");

    auto outside = window_figures();
    outside["late_at_high"] = 0;
    throws([&] { read_window(output(outside), params); }, "sampler: late never set in its bracket fails");
    auto inverted = window_figures();
    inverted["early_at_low"] = 0;
    inverted["early_at_high"] = 1;
    throws([&] { read_window(output(inverted), params); }, "sampler: early set on the wrong side fails");
    auto unresolved = window_figures();
    unresolved["unresolved"] = 1;
    throws([&] { read_window(output(unresolved), params); }, "sampler: an unresolved reading fails");
    auto shifted = window_figures();
    shifted["late_low"] = -20 * ps;
    shifted["late_high"] = -15 * ps;
    throws([&] { read_window(output(shifted), params); }, "sampler: a window that misses zero offset fails");
    auto missing = window_figures();
    missing.erase("early_high");
    throws([&] { read_window(output(missing), params); }, "sampler: a missing bracket end fails");

    const std::map<std::string, double> thresholds{
        {"vlow_first", 0.52}, {"vlow_last", 0.52}, {"vhigh_first", 1.28}, {"vhigh_last", 1.2801}};
    read_thresholds(output(thresholds), params);
    near(params.vlow, 0.52, 1e-12, "sampler: vlow");
    near(params.vhigh, 1.28, 1e-12, "sampler: vhigh");
    auto twice = thresholds;
    twice["vlow_last"] = 0.61;
    throws([&] { read_thresholds(output(twice), params); }, "sampler: two vlow crossings fail");
    auto swapped = thresholds;
    swapped["vlow_first"] = swapped["vlow_last"] = 1.28;
    swapped["vhigh_first"] = swapped["vhigh_last"] = 0.52;
    throws([&] { read_thresholds(output(swapped), params); }, "sampler: vhigh below vlow fails");
    auto missing_high = thresholds;
    missing_high.erase("vhigh_first");
    throws([&] { read_thresholds(output(missing_high), params); }, "sampler: a missing threshold fails");
}

// a deck body that is not there fails before any simulator runs
void missing_body(const std::string& scratch)
{
    const char* here = std::getenv("PWD");
    const std::string root = here != nullptr ? here : ".";
    const std::string folder = scratch.front() == '/' ? scratch : root + "/" + scratch;
    BenchEnv env;
    env.root = folder;
    env.dir = folder;
    env.header = folder + "/header.spice";
    env.netlist = folder + "/cells.spice";
    env.corner = "tt";
    env.vdd = 1.8;
    env.temp = 27;
    Parts parts;
    parts.line = parts.pump = parts.filter = parts.pfd = parts.sampler = parts.init = false;
    throws([&] { characterise(env, parts); }, "characterise: a missing bias_step deck fails");
}

test::Case grid_case("characterise grid", grid);
test::Case line_case("characterise line", line);
test::Case pulse_loss_case("characterise pulse loss", pulse_loss);
test::Case pump_case("characterise pump", pump);
test::Case hold_case("characterise hold", hold);
test::Case filter_case("characterise filter", filter);
test::Case init_case("characterise init", init);
test::Case pfd_run_case("characterise pfd run", pfd_run);
test::Case pfd_fits_case("characterise pfd fits", pfd_fits);
test::Case pfd_search_case("characterise pfd search", pfd_search);
test::Case sampler_case("characterise sampler", sampler);
test::Case missing_body_case("characterise missing body", missing_body);

}  // namespace
