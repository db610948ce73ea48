// Edge timing, loop error and code-linearity measures
#pragma once

#include <cstddef>
#include <vector>

namespace maadll {

enum class Edge { rising, falling };

// Linear-interpolated times where v crosses level in the given direction.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge);

// Edges are paired by count: feedback edge i is the copy of reference edge i, and its error is taken
// against reference edge i + 1 (one period later). Feedback edges before the first reference edge are dropped.
std::vector<double> cycle_errors(const std::vector<double>& reference, const std::vector<double>& feedback);

struct Cycle {
    double reference;       // reference edge
    double next_reference;  // the reference edge one period later
    double error;           // feedback copy of `reference` minus `next_reference`
};

// Edges are paired by count: feedback edge i is the copy of reference edge i. Feedback edges before the first
// reference edge are dropped.
std::vector<Cycle> counted_cycles(const std::vector<double>& reference, const std::vector<double>& feedback);

// Edges are traced through the line: taps[0] is the reference, taps.back() the feedback, and the copy of an
// edge on one tap is the first edge on the next tap after it, when that comes within max_cell. A pulse that
// dies inside the line leaves its reference edge without a copy, and that cycle is skipped.
std::vector<Cycle> traced_cycles(const std::vector<std::vector<double>>& taps, double max_cell);

// First index from which every |error| stays within band, searching from `from`; errors.size() if never.
std::size_t settle_index(const std::vector<double>& errors, std::size_t from, double band);

double mean_of_last(const std::vector<double>& values, std::size_t count);

// Mean of -v*i between t_from and t_to, trapezoidal on the simulator's own time points.
double mean_power(const std::vector<double>& time, const std::vector<double>& v, const std::vector<double>& i,
                  double t_from, double t_to);

// Mean high time over period, between consecutive rising edges.
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

struct Linearity {
    std::vector<double> dnl;  // per step, in LSB, step c is code c to c + 1 (the last wraps)
    std::vector<double> inl;  // per code, in LSB, against the line through code 0 with slope period / codes
    double worst_dnl;         // signed value of largest magnitude
    double worst_inl;
};

// delays[c] is the output delay of code c; codes span exactly one period, so code N wraps to code 0 plus period.
Linearity code_linearity(const std::vector<double>& delays, double period);

}  // namespace maadll
