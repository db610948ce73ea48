#include "edges.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace maadll {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge)
{
    if (time.size() != v.size()) throw MeasError("time and signal differ in length");
    std::vector<double> times;
    for (std::size_t k = 1; k < v.size(); ++k) {
        const double a = v[k - 1] - level;
        const double b = v[k] - level;
        const bool up = a < 0 && b >= 0;
        const bool down = a > 0 && b <= 0;
        if ((edge == Edge::rising && up) || (edge == Edge::falling && down))
            times.push_back(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b));
    }
    return times;
}

std::vector<double> cycle_errors(const std::vector<double>& reference, const std::vector<double>& feedback)
{
    if (reference.size() < 2) throw MeasError("fewer than two reference edges");
    auto first = std::upper_bound(feedback.begin(), feedback.end(), reference.front());
    std::vector<double> errors;
    for (std::size_t i = 0; first + i < feedback.end() && i + 1 < reference.size(); ++i)
        errors.push_back(first[i] - reference[i + 1]);
    if (errors.empty()) throw MeasError("no feedback edge follows the first reference edge");
    return errors;
}

std::vector<Cycle> counted_cycles(const std::vector<double>& reference, const std::vector<double>& feedback)
{
    const auto errors = cycle_errors(reference, feedback);
    std::vector<Cycle> cycles;
    for (std::size_t i = 0; i < errors.size(); ++i) cycles.push_back({reference[i], reference[i + 1], errors[i]});
    return cycles;
}

std::vector<Cycle> traced_cycles(const std::vector<std::vector<double>>& taps, double max_cell)
{
    if (taps.size() < 2) throw MeasError("tracing needs a reference and a feedback tap");
    const auto& reference = taps.front();
    if (reference.size() < 2) throw MeasError("fewer than two reference edges");
    std::vector<Cycle> cycles;
    for (std::size_t i = 0; i + 1 < reference.size(); ++i) {
        double edge = reference[i];
        bool alive = true;
        for (std::size_t k = 1; k < taps.size() && alive; ++k) {
            auto next = std::upper_bound(taps[k].begin(), taps[k].end(), edge);
            alive = next != taps[k].end() && *next - edge <= max_cell;
            if (alive) edge = *next;
        }
        if (alive) cycles.push_back({reference[i], reference[i + 1], edge - reference[i + 1]});
    }
    if (cycles.empty()) throw MeasError("no reference edge reaches the feedback tap");
    return cycles;
}

std::size_t settle_index(const std::vector<double>& errors, std::size_t from, double band)
{
    std::size_t index = errors.size();
    for (std::size_t k = errors.size(); k > from; --k) {
        if (std::fabs(errors[k - 1]) > band) break;
        index = k - 1;
    }
    return index;
}

double mean_of_last(const std::vector<double>& values, std::size_t count)
{
    if (count == 0 || values.size() < count) throw MeasError("too few values for the mean");
    double sum = 0;
    for (std::size_t k = values.size() - count; k < values.size(); ++k) sum += values[k];
    return sum / count;
}

double mean_power(const std::vector<double>& time, const std::vector<double>& v, const std::vector<double>& i,
                  double t_from, double t_to)
{
    if (time.size() != v.size() || time.size() != i.size()) throw MeasError("power columns differ in length");
    if (!(t_to > t_from) || t_from < time.front() || t_to > time.back())
        throw MeasError("power window lies outside the run");
    double energy = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double lo = std::max(time[k - 1], t_from);
        const double hi = std::min(time[k], t_to);
        if (hi <= lo) continue;
        const double span = time[k] - time[k - 1];
        auto power_at = [&](double t) {
            const double f = (t - time[k - 1]) / span;
            const double volts = v[k - 1] + f * (v[k] - v[k - 1]);
            const double amps = i[k - 1] + f * (i[k] - i[k - 1]);
            return -volts * amps;
        };
        energy += 0.5 * (power_at(lo) + power_at(hi)) * (hi - lo);
    }
    return energy / (t_to - t_from);
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling)
{
    double sum = 0;
    int periods = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        if (fall == falling.end() || *fall >= rising[k + 1]) throw MeasError("period without a falling edge");
        sum += (*fall - rising[k]) / (rising[k + 1] - rising[k]);
        ++periods;
    }
    if (periods == 0) throw MeasError("fewer than two rising edges");
    return sum / periods;
}

Linearity code_linearity(const std::vector<double>& delays, double period)
{
    const std::size_t codes = delays.size();
    if (codes < 2 || !(period > 0)) throw MeasError("need two codes and a period");
    const double lsb = period / codes;
    Linearity result{{}, {}, 0, 0};
    for (std::size_t c = 0; c < codes; ++c) {
        const double next = c + 1 < codes ? delays[c + 1] : delays.front() + period;
        const double dnl = (next - delays[c]) / lsb - 1;
        const double inl = (delays[c] - delays.front()) / lsb - c;
        result.dnl.push_back(dnl);
        result.inl.push_back(inl);
        if (std::fabs(dnl) > std::fabs(result.worst_dnl)) result.worst_dnl = dnl;
        if (std::fabs(inl) > std::fabs(result.worst_inl)) result.worst_inl = inl;
    }
    return result;
}

}  // namespace maadll
