// Fine-code measures of the whole-core walk
#pragma once

#include <cstddef>
#include <vector>

#include "edges.hpp"

namespace maadll {

constexpr int fine_codes = 16;

int gray(int value);

// Code c = 2k + h puts mux A on tap k and mux B on tap k + h. Mux B reaches taps 1 to 8, and its select for
// tap 8 is that of tap 0, so code 0 takes tap 8.
struct FineSelects {
    int sel_a;
    int sel_b;
};
FineSelects fine_selects(int code);

// Rising output edges in [from, to), each read against the last reference edge before it and folded into
// [0, period). The mean is taken around the first edge's phase, so a code near the fold does not split.
struct CodePhase {
    double phase = 0;    // s, in [0, period)
    double spread = 0;   // s, latest minus earliest of the edges read
    std::size_t edges = 0;
};
CodePhase code_phase(const std::vector<double>& output, const std::vector<double>& reference, double from, double to,
                     double period);

// Steps of one turn through the codes. phases[c] is code c's phase in [0, period). Each step is folded into
// [-period/2, period/2), and the steps must add up to exactly one period or the codes do not span one turn.
struct FineLinearity {
    std::vector<double> steps;  // s, step c is code c to c + 1, the last one the wrap back to code 0
    Linearity linearity;        // INL against the endpoint line, code 0 to code 0 one period later
};
FineLinearity fine_linearity(const std::vector<double>& phases, double period);

// High or low pulses shorter than min_width that lie whole inside [from, to]. Throws when the edges do not
// alternate or when fewer than two fall inside the window.
std::size_t runt_pulses(const std::vector<double>& rising, const std::vector<double>& falling, double from, double to,
                        double min_width);

// Mean duty over the whole periods that start inside [from, to).
double window_duty(const std::vector<double>& rising, const std::vector<double>& falling, double from, double to);

// The duty (a fraction) furthest from one half, with its sign kept.
double worst_duty(const std::vector<double>& duties);

// When the loop error last left the band of +-bound around its mean over the cycles read in [from, to]. The
// search runs over the cycles from start to `to`, and the answer is the end of the last cycle outside the band,
// or start when none is. Throws when no cycle lies whole inside [from, to].
double settled_time(const std::vector<Cycle>& cycles, double start, double from, double to, double bound);

}  // namespace maadll
