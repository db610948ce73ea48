// Line bench measures: delays traced cell by cell, lock points, band overlap and tap spacing
#pragma once

#include <vector>

#include "edges.hpp"
#include "waveform.hpp"

namespace maadll {

constexpr int line_taps = 9;

// Crossings of v(tap0a) to v(tap8a) at level, one list a tap
std::vector<std::vector<double>> tap_edges(const Table& table, double level, Edge edge);

// Edge `number` (1 is the first) of tap 0, then on each later tap the first edge after the one found on the tap
// before. Throws when a tap has no such edge.
std::vector<double> traced_edge(const std::vector<std::vector<double>>& taps, int number);

// vctrl where the delay falls through target, interpolated in 1/delay between the grid points that bracket it,
// or -1 when no pair does. delays[j] is the delay at grid[j], both in rising vctrl.
double lock_point(const std::vector<double>& grid, const std::vector<double>& delays, double target);

// The least shared delay range of two adjacent bands, in % of the narrower band's range. delays[b] holds band
// b's delays in rising vctrl, so its first entry is the band's longest delay and its last the shortest.
double band_overlap(const std::vector<std::vector<double>>& delays);

// Band whose lock point is nearest centre, the lower band on a tie, or -1 when no band has one (lock point -1)
int nearest_band(const std::vector<double>& locks, double centre);

struct TapSpacing {
    std::vector<double> spacings;  // mean of tap k+1 minus tap k, k = 0 to 7
    double worst = 0;              // largest |spacing k - spacing k+1|, k = 0 to 6
    int cycles = 0;
};

// Spacings of the cycles traced from edge `first` of tap 0 up to the last one that reaches tap 8 inside the
// run. Throws when fewer than min_cycles are read or a cell of a traced cycle takes longer than max_cell.
TapSpacing tap_spacing(const std::vector<std::vector<double>>& taps, int first, int min_cycles, double max_cell);

// Trapezoidal mean over [from, to], the ends interpolated
double window_mean(const std::vector<double>& time, const std::vector<double>& values, double from, double to);

}  // namespace maadll
