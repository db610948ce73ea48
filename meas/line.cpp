#include "line.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace maadll {

std::vector<std::vector<double>> tap_edges(const Table& table, double level, Edge edge)
{
    std::vector<std::vector<double>> taps;
    for (int k = 0; k < line_taps; ++k)
        taps.push_back(crossings(table.column("time"), table.column("v(tap" + std::to_string(k) + "a)"), level, edge));
    return taps;
}

std::vector<double> traced_edge(const std::vector<std::vector<double>>& taps, int number)
{
    if (taps.size() < 2) throw MeasError("line: tracing needs at least two taps");
    if (number < 1) throw MeasError("line: edges are counted from 1");
    if (taps.front().size() < static_cast<std::size_t>(number))
        throw MeasError("line: tap 0 has no edge " + std::to_string(number));
    std::vector<double> times{taps.front()[number - 1]};
    for (std::size_t k = 1; k < taps.size(); ++k) {
        const auto next = std::upper_bound(taps[k].begin(), taps[k].end(), times.back());
        if (next == taps[k].end())
            throw MeasError("line: tap " + std::to_string(k) + " has no edge after tap " + std::to_string(k - 1) + "'s");
        times.push_back(*next);
    }
    return times;
}

double lock_point(const std::vector<double>& grid, const std::vector<double>& delays, double target)
{
    if (grid.size() != delays.size() || grid.size() < 2) throw MeasError("line: lock point needs a delay at every grid point");
    if (!(target > 0)) throw MeasError("line: lock point needs a positive target delay");
    for (std::size_t j = 0; j < grid.size(); ++j) {
        if (!(delays[j] > 0)) throw MeasError("line: a delay that is not positive");
        if (j > 0 && !(grid[j] > grid[j - 1])) throw MeasError("line: the vctrl grid does not rise");
    }

    // A later pair overwrites an earlier one, as when the target sits exactly on a grid point.
    double lock = -1;
    for (std::size_t j = 0; j + 1 < grid.size(); ++j) {
        const double da = delays[j];
        const double db = delays[j + 1];
        if (da >= target && db <= target && da > db)
            lock = grid[j] + (grid[j + 1] - grid[j]) * (1 / target - 1 / da) / (1 / db - 1 / da);
    }
    return lock;
}

double band_overlap(const std::vector<std::vector<double>>& delays)
{
    if (delays.size() < 2) throw MeasError("line: overlap needs two bands");
    double overlap = 0;
    for (std::size_t b = 0; b + 1 < delays.size(); ++b) {
        const auto& low = delays[b];
        const auto& high = delays[b + 1];
        if (low.size() < 2 || high.size() != low.size()) throw MeasError("line: bands with unequal grids");
        const double low_range = low.front() - low.back();
        const double high_range = high.front() - high.back();
        if (!(low_range > 0) || !(high_range > 0))
            throw MeasError("line: band " + std::to_string(!(low_range > 0) ? b : b + 1) + " does not get faster with vctrl");
        const double top = std::min(low.front(), high.front());
        const double bottom = std::max(low.back(), high.back());
        const double share = 100 * (top - bottom) / std::min(low_range, high_range);
        overlap = b == 0 ? share : std::min(overlap, share);
    }
    return overlap;
}

int nearest_band(const std::vector<double>& locks, double centre)
{
    int best = -1;
    for (std::size_t b = 0; b < locks.size(); ++b) {
        if (!(locks[b] > 0)) continue;
        if (best < 0 || std::fabs(locks[b] - centre) < std::fabs(locks[best] - centre)) best = static_cast<int>(b);
    }
    return best;
}

TapSpacing tap_spacing(const std::vector<std::vector<double>>& taps, int first, int min_cycles, double max_cell)
{
    if (taps.size() < 3) throw MeasError("line: spacing differences need at least three taps");
    if (first < 1) throw MeasError("line: edges are counted from 1");
    TapSpacing result;
    result.spacings.assign(taps.size() - 1, 0.0);

    // A cycle that runs off the end of the run ends the reading. A cell longer than max_cell means an edge
    // died in the line and the trace has slipped to the next cycle.
    for (std::size_t i = first - 1; i < taps.front().size(); ++i) {
        std::vector<double> times{taps.front()[i]};
        for (std::size_t k = 1; k < taps.size(); ++k) {
            const auto next = std::upper_bound(taps[k].begin(), taps[k].end(), times.back());
            if (next == taps[k].end()) break;
            if (*next - times.back() > max_cell)
                throw MeasError("line: tap " + std::to_string(k) + " has no copy of tap 0 edge " + std::to_string(i + 1));
            times.push_back(*next);
        }
        if (times.size() < taps.size()) break;
        for (std::size_t k = 0; k + 1 < times.size(); ++k) result.spacings[k] += times[k + 1] - times[k];
        ++result.cycles;
    }
    if (result.cycles < min_cycles)
        throw MeasError("line: only " + std::to_string(result.cycles) + " cycles reach the last tap");

    for (auto& spacing : result.spacings) spacing /= result.cycles;
    for (std::size_t k = 0; k + 1 < result.spacings.size(); ++k)
        result.worst = std::max(result.worst, std::fabs(result.spacings[k] - result.spacings[k + 1]));
    return result;
}

double window_mean(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    if (time.size() != values.size() || time.size() < 2) throw MeasError("line: mean needs equal columns");
    if (!(to > from) || from < time.front() || to > time.back()) throw MeasError("line: mean window lies outside the run");
    double area = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double lo = std::max(time[k - 1], from);
        const double hi = std::min(time[k], to);
        if (hi <= lo) continue;
        const double span = time[k] - time[k - 1];
        const auto at = [&](double t) { return values[k - 1] + (t - time[k - 1]) / span * (values[k] - values[k - 1]); };
        area += 0.5 * (at(lo) + at(hi)) * (hi - lo);
    }
    return area / (to - from);
}

}  // namespace maadll
