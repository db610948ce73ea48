#include "fine.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "waveform.hpp"

namespace maadll {

namespace {

// into [-period/2, period/2)
double fold_half(double value, double period)
{
    return value - period * std::floor(value / period + 0.5);
}

bool finite_all(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
}

bool ascending(const std::vector<double>& values)
{
    return std::is_sorted(values.begin(), values.end()) && finite_all(values);
}

}  // namespace

int gray(int value)
{
    return value ^ (value >> 1);
}

FineSelects fine_selects(int code)
{
    if (code < 0 || code >= fine_codes) throw MeasError("fine code " + std::to_string(code) + " out of range");
    const int tap_a = code / 2;
    const int tap_b = code == 0 ? 8 : tap_a + code % 2;
    return {gray(tap_a), gray(tap_b % 8)};
}

CodePhase code_phase(const std::vector<double>& output, const std::vector<double>& reference, double from, double to,
                     double period)
{
    if (!(period > 0) || !(to > from)) throw MeasError("code phase: bad window or period");
    if (!ascending(output) || !ascending(reference)) throw MeasError("code phase: edges out of order");

    std::vector<double> phases;
    for (double edge : output) {
        if (edge < from || edge >= to) continue;
        auto after = std::upper_bound(reference.begin(), reference.end(), edge);
        if (after == reference.begin()) throw MeasError("code phase: an output edge comes before every reference edge");
        const double since = edge - *(after - 1);
        if (since > 1.5 * period) throw MeasError("code phase: a reference edge is missing");
        phases.push_back(std::fmod(since, period));
    }
    if (phases.size() < 2) throw MeasError("code phase: fewer than two output edges in the window");

    CodePhase result;
    result.edges = phases.size();
    double low = 0;
    double high = 0;
    double sum = 0;
    for (double phase : phases) {
        const double offset = fold_half(phase - phases.front(), period);
        low = std::min(low, offset);
        high = std::max(high, offset);
        sum += offset;
    }
    result.spread = high - low;
    result.phase = phases.front() + sum / phases.size();
    result.phase -= period * std::floor(result.phase / period);
    return result;
}

FineLinearity fine_linearity(const std::vector<double>& phases, double period)
{
    if (phases.size() < 2 || !(period > 0) || !finite_all(phases)) throw MeasError("fine linearity: bad phases or period");
    for (double phase : phases)
        if (phase < 0 || phase >= period) throw MeasError("fine linearity: a phase lies outside one period");

    FineLinearity result;
    double turn = 0;
    for (std::size_t c = 0; c < phases.size(); ++c) {
        const double step = fold_half(phases[(c + 1) % phases.size()] - phases[c], period);
        result.steps.push_back(step);
        turn += step;
    }
    if (std::fabs(turn - period) > period / 4)
        throw MeasError("fine linearity: the steps add up to " + std::to_string(turn / period) + " periods, not one");

    std::vector<double> delays{phases.front()};
    for (std::size_t c = 0; c + 1 < phases.size(); ++c) delays.push_back(delays.back() + result.steps[c]);
    result.linearity = code_linearity(delays, period);
    return result;
}

std::size_t runt_pulses(const std::vector<double>& rising, const std::vector<double>& falling, double from, double to,
                        double min_width)
{
    if (!(to > from) || !(min_width > 0)) throw MeasError("runt count: bad window or width");
    if (!ascending(rising) || !ascending(falling)) throw MeasError("runt count: edges out of order");

    struct Crossing {
        double time;
        bool up;
    };
    std::vector<Crossing> edges;
    for (double t : rising)
        if (t >= from && t <= to) edges.push_back({t, true});
    for (double t : falling)
        if (t >= from && t <= to) edges.push_back({t, false});
    std::sort(edges.begin(), edges.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    if (edges.size() < 2) throw MeasError("runt count: fewer than two edges in the window");

    std::size_t runts = 0;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        if (edges[k].up == edges[k - 1].up) throw MeasError("runt count: two edges of one direction in a row");
        if (edges[k].time - edges[k - 1].time < min_width) ++runts;
    }
    return runts;
}

double window_duty(const std::vector<double>& rising, const std::vector<double>& falling, double from, double to)
{
    if (!(to > from)) throw MeasError("duty: bad window");
    if (!ascending(rising) || !ascending(falling)) throw MeasError("duty: edges out of order");
    std::vector<double> inside;
    for (double t : rising)
        if (t >= from && t < to) inside.push_back(t);
    auto next = std::lower_bound(rising.begin(), rising.end(), to);
    if (next != rising.end()) inside.push_back(*next);
    return duty_cycle(inside, falling);
}

double worst_duty(const std::vector<double>& duties)
{
    if (duties.empty() || !finite_all(duties)) throw MeasError("duty: no values");
    double worst = duties.front();
    for (double duty : duties)
        if (std::fabs(duty - 0.5) > std::fabs(worst - 0.5)) worst = duty;
    return worst;
}

double settled_time(const std::vector<Cycle>& cycles, double start, double from, double to, double bound)
{
    if (!(bound > 0)) throw MeasError("settle: bound not positive");
    double sum = 0;
    int count = 0;
    for (const auto& cycle : cycles) {
        if (cycle.reference < from || cycle.next_reference > to) continue;
        sum += cycle.error;
        ++count;
    }
    if (count == 0) throw MeasError("settle: no loop cycle in the window");
    const double mean = sum / count;

    double settled = start;
    for (const auto& cycle : cycles) {
        if (cycle.reference < start || cycle.next_reference > to) continue;
        if (!std::isfinite(cycle.error) || std::fabs(cycle.error - mean) > bound) settled = std::max(settled, cycle.next_reference);
    }
    return settled;
}

namespace {

int tap_b_of(int code)
{
    return code == 0 ? 8 : code / 2 + code % 2;
}

int select_bits(int code)
{
    const auto selects = fine_selects(code);
    return selects.sel_a | (selects.sel_b << 3);
}

}  // namespace

FineStep fine_step(int from, int to)
{
    if (from < 0 || from >= fine_codes || to < 0 || to >= fine_codes) throw MeasError("fine step: code out of range");
    const int distance = (to - from + fine_codes) % fine_codes;
    if (distance != 1 && distance != fine_codes - 1) throw MeasError("fine step: codes are not neighbours");
    const int changed = select_bits(from) ^ select_bits(to);
    if (changed == 0 || (changed & (changed - 1)) != 0) throw MeasError("fine step: the selects change in more than one bit");

    FineStep step;
    step.from = from;
    step.to = to;
    const int a_from = from / 2;
    const int a_to = to / 2;
    step.mux_b = a_from == a_to;
    step.old_tap = step.mux_b ? tap_b_of(from) : a_from;
    step.new_tap = step.mux_b ? tap_b_of(to) : a_to;
    if (!step.mux_b && tap_b_of(from) != tap_b_of(to)) throw MeasError("fine step: both muxes move");
    if (step.mux_b && step.old_tap == step.new_tap) throw MeasError("fine step: no mux moves");
    const bool forward = (step.new_tap - step.old_tap + 8) % 8 == 1;
    step.earlier_tap = (forward ? step.old_tap : step.new_tap) % 8;
    return step;
}

std::vector<FineStep> walk_steps()
{
    std::vector<FineStep> steps;
    for (int code = 0; code < fine_codes; ++code) steps.push_back(fine_step(code, (code + 1) % fine_codes));
    for (int code = fine_codes - 1; code >= 0; --code) steps.push_back(fine_step(code, (code + fine_codes - 1) % fine_codes));
    return steps;
}

std::vector<std::vector<int>> walk_segments(std::size_t steps, bool up_only)
{
    if (steps == 0) throw MeasError("walk segments: a segment needs at least one step");
    std::vector<std::vector<int>> segments;
    for (const auto& step : walk_steps()) {
        if (up_only && step.to != (step.from + 1) % fine_codes) break;
        // a new segment when the last is full or the walk turns (the down walk starts again from code 15)
        if (segments.empty() || segments.back().size() == steps + 1 || segments.back().back() != step.from)
            segments.push_back({step.from});
        segments.back().push_back(step.to);
    }
    return segments;
}

double locked_correction(int code, double error)
{
    const int tap_a = code / 2;
    const int tap_b = code == 0 ? 8 : tap_a + code % 2;
    return (tap_a + tap_b) * error / 16;
}

double locked_phase(double phase, int code, double error, double period)
{
    if (!(period > 0) || !std::isfinite(phase) || !std::isfinite(error)) throw MeasError("locked phase: bad input");
    if (code < 0 || code >= fine_codes) throw MeasError("locked phase: no such code");
    const double moved = phase - locked_correction(code, error);
    return moved - period * std::floor(moved / period);
}

std::pair<std::string, std::string> gate_nets(bool mux_b, int tap)
{
    if (tap < 0 || tap > 8) throw MeasError("gate nets: tap out of range");
    const int index = mux_b && tap == 0 ? 8 : tap;
    if ((mux_b && index == 0) || (!mux_b && index == 8)) throw MeasError("gate nets: the mux has no gate on that tap");
    const std::string suffix = std::string(mux_b ? "b" : "a") + std::to_string(index);
    return {"p" + suffix, "n" + suffix};
}

int upward_band(const std::map<int, bool>& long_at, int bands)
{
    if (bands < 1) throw MeasError("band search: no bands");
    for (int band = 0; band < bands; ++band) {
        const auto found = long_at.find(band);
        if (found == long_at.end()) throw MeasError("band search: band " + std::to_string(band) + " was not run");
        if (found->second) return std::max(band - 1, 0);
    }
    return bands - 1;
}

int downward_band(const std::map<int, bool>& long_at, int bands)
{
    if (bands < 1) throw MeasError("band search: no bands");
    for (int band = bands - 1; band >= 0; --band) {
        const auto found = long_at.find(band);
        if (found == long_at.end()) throw MeasError("band search: band " + std::to_string(band) + " was not run");
        if (!found->second) return band;
    }
    return 0;
}

int last_live_tap(const std::vector<std::vector<double>>& taps, double from, double to, double period)
{
    if (!(period > 0) || !(to > from)) throw MeasError("live taps: bad window or period");
    const long needed = std::max(1L, std::lround((to - from) / period) - 1);
    int last = -1;
    for (const auto& edges : taps) {
        if (!ascending(edges)) throw MeasError("live taps: edges out of order");
        const auto count = std::lower_bound(edges.begin(), edges.end(), to) - std::lower_bound(edges.begin(), edges.end(), from);
        if (count < needed) break;
        ++last;
    }
    return last;
}

Landing step_landing(const std::vector<std::vector<double>>& gate_edges, const std::vector<double>& earlier_falls,
                     double period)
{
    if (!(period > 0) || gate_edges.empty()) throw MeasError("landing: no gates or bad period");
    if (!ascending(earlier_falls)) throw MeasError("landing: tap edges out of order");
    Landing result;
    double first = 0;
    double last = 0;
    bool any = false;
    for (const auto& edges : gate_edges) {
        if (!ascending(edges)) throw MeasError("landing: gate edges out of order");
        if (edges.empty()) return result;
        first = any ? std::min(first, edges.front()) : edges.front();
        last = any ? std::max(last, edges.back()) : edges.back();
        any = true;
    }
    auto after = std::upper_bound(earlier_falls.begin(), earlier_falls.end(), first);
    if (after == earlier_falls.begin()) throw MeasError("landing: no tap fall before the first gate edge");
    const double fall = *(after - 1);
    if (first - fall > period) throw MeasError("landing: a tap fall is missing before the gate edges");
    result.found = true;
    result.early = first - (fall + period / 8);
    result.late = fall + period / 2 - last;
    return result;
}

double rail_gap(const std::vector<double>& time, const std::vector<double>& node, const std::vector<double>& rising,
                const std::vector<double>& falling, double from, double to, double vdd, double lead)
{
    if (time.size() != node.size() || time.size() < 2 || !(vdd > 0) || !(to > from) || lead < 0)
        throw MeasError("rail gap: bad trace or window");
    if (!ascending(time) || !finite_all(node) || !ascending(rising) || !ascending(falling))
        throw MeasError("rail gap: trace or edges out of order");
    const auto level = [&](double t) {
        if (t < time.front() || t > time.back()) throw MeasError("rail gap: an edge lies outside the trace");
        return value_at(time, node, t);
    };
    double worst = 0;
    int read = 0;
    for (double t : rising)
        if (t >= from && t < to) {
            worst = std::max(worst, (vdd - level(t - lead)) / vdd);
            ++read;
        }
    for (double t : falling)
        if (t >= from && t < to) {
            worst = std::max(worst, level(t - lead) / vdd);
            ++read;
        }
    if (read == 0) throw MeasError("rail gap: no input edge in the window");
    return worst;
}

double mux_rail_gap(const std::vector<double>& time, const std::vector<double>& node, double from, double to,
                    double vdd)
{
    if (time.size() != node.size() || time.size() < 2 || !(vdd > 0) || !(to > from))
        throw MeasError("mux rail gap: bad trace or window");
    if (!ascending(time) || !finite_all(node)) throw MeasError("mux rail gap: trace out of order or not finite");
    const auto up = crossings(time, node, vdd / 2, Edge::rising);
    const auto down = crossings(time, node, vdd / 2, Edge::falling);
    std::vector<double> edges;
    for (double t : up)
        if (t >= from && t <= to) edges.push_back(t);
    for (double t : down)
        if (t >= from && t <= to) edges.push_back(t);
    std::sort(edges.begin(), edges.end());
    if (edges.size() < 2) throw MeasError("mux rail gap: no whole half period in the window");

    double worst = 0;
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        const auto begin = std::upper_bound(time.begin(), time.end(), edges[k]) - time.begin();
        const auto end = std::lower_bound(time.begin(), time.end(), edges[k + 1]) - time.begin();
        if (begin >= end) throw MeasError("mux rail gap: no sample inside a half period");
        const auto [low, high] = std::minmax_element(node.begin() + begin, node.begin() + end);
        const bool high_half = *low + *high > vdd;
        worst = std::max(worst, high_half ? (vdd - *high) / vdd : *low / vdd);
    }
    return worst;
}

std::size_t misplaced_periods(const std::vector<double>& output, const std::vector<double>& reference, double phase,
                              double from, double to, double period)
{
    if (!(period > 0) || !(to > from) || !(phase >= 0 && phase < period)) throw MeasError("edge count: bad window or phase");
    if (!ascending(output) || !ascending(reference)) throw MeasError("edge count: edges out of order");
    std::size_t misplaced = 0;
    int spans = 0;
    for (double edge : reference) {
        if (edge < from || edge > to - period) continue;
        const double low = edge + phase - period / 2;
        const double high = edge + phase + period / 2;
        const auto count = std::lower_bound(output.begin(), output.end(), high) - std::lower_bound(output.begin(), output.end(), low);
        if (count != 1) ++misplaced;
        ++spans;
    }
    if (spans == 0) throw MeasError("edge count: no reference edge in the window");
    return misplaced;
}

LockReading lock_reading(const std::vector<Cycle>& cycles, double from, double to)
{
    LockReading result;
    double sum = 0;
    for (const auto& cycle : cycles) {
        if (cycle.reference < from || cycle.next_reference > to) continue;
        if (!std::isfinite(cycle.error)) throw MeasError("lock reading: an error is not finite");
        sum += cycle.error;
        if (result.cycles == 0 || std::fabs(cycle.error) > std::fabs(result.worst)) result.worst = cycle.error;
        ++result.cycles;
    }
    if (result.cycles == 0) throw MeasError("lock reading: no loop cycle in the window");
    result.mean = sum / result.cycles;
    return result;
}

double midpoint_error(const std::vector<double>& phases, double period)
{
    const auto fine = fine_linearity(phases, period);
    double worst = 0;
    for (int k = 0; k < fine_codes / 2; ++k) worst = std::max(worst, std::fabs(fine.steps[2 * k] - fine.steps[2 * k + 1]) / 2);
    return worst;
}

double window_charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to)
{
    if (time.size() != current.size() || time.size() < 2 || !(to > from)) throw MeasError("window charge: bad trace or window");
    if (!ascending(time) || !finite_all(current)) throw MeasError("window charge: trace out of order or not finite");
    if (from < time.front() || to > time.back()) throw MeasError("window charge: the window leaves the trace");
    double charge = 0;
    double last_time = from;
    double last_value = value_at(time, current, from);
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] <= from) continue;
        if (time[k] >= to) break;
        charge += (time[k] - last_time) * (current[k] + last_value) / 2;
        last_time = time[k];
        last_value = current[k];
    }
    charge += (to - last_time) * (value_at(time, current, to) + last_value) / 2;
    return charge;
}

double lock_guess(const std::vector<std::pair<double, double>>& points)
{
    if (points.size() < 2) throw MeasError("lock search: fewer than two points");
    for (const auto& [vctrl, error] : points)
        if (!std::isfinite(vctrl) || !std::isfinite(error)) throw MeasError("lock search: a point is not finite");
    const auto line = [](const std::pair<double, double>& a, const std::pair<double, double>& b) {
        if (a.second == b.second || a.first == b.first) throw MeasError("lock search: the error does not move with vctrl");
        return a.first - a.second * (b.first - a.first) / (b.second - a.second);
    };

    // secant through the two smallest errors
    auto by_error = points;
    std::sort(by_error.begin(), by_error.end(),
              [](const auto& a, const auto& b) { return std::fabs(a.second) < std::fabs(b.second); });
    const double secant = line(by_error[0], by_error[1]);

    // kept inside the tightest bracket, if there is one
    auto by_vctrl = points;
    std::sort(by_vctrl.begin(), by_vctrl.end());
    for (std::size_t k = 0; k + 1 < by_vctrl.size(); ++k) {
        const auto& low = by_vctrl[k];
        const auto& high = by_vctrl[k + 1];
        if ((low.second <= 0) == (high.second <= 0)) continue;
        if (secant > low.first && secant < high.first) return secant;
        return line(low, high);
    }
    return secant;
}

}  // namespace maadll
