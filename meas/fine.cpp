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

}  // namespace maadll
