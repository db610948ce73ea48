// Fine-code measures of the line and interpolator bench and the whole-core walk
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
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

// One step of the walk. Exactly one mux moves, from old_tap to new_tap (0 to 8, mux B's tap 8 being tap 0
// one period later), and its select changes in one bit. earlier_tap (0 to 7) is the candidate tap that
// falls first, which opens the window the new select must land in.
struct FineStep {
    int from = 0;
    int to = 0;
    bool mux_b = false;
    int old_tap = 0;
    int new_tap = 0;
    int earlier_tap = 0;
};
FineStep fine_step(int from, int to);

// The 32 steps of a walk: every step up (0 to 1 ... 15 to 0), then every step down (15 to 14 ... 0 to 15)
std::vector<FineStep> walk_steps();

// The walk's steps in segments of at most `steps` steps, each given as its codes in order and starting at its
// own code, so that together they hold every step of walk_steps() once, in its order. A segment also ends
// where the walk turns. up_only keeps the segments of the up walk. Throws for a segment length of zero.
std::vector<std::vector<int>> walk_segments(std::size_t steps, bool up_only);

// A code's phase taken to the lock point as the loop would take it: for a loop error e (tap 8 less the next
// tap 0 edge) the loop moves each of the eight cells by -e/8, and a code moves by the mean of its two taps'
// moves, (tap A + tap B) e / 16. That is c e / 16 for code c, except code 0, whose mux B takes tap 8 and which
// moves by e / 2. locked_correction is the amount taken off; locked_phase folds the result into [0, period)
// and throws for a period that is not positive, a value that is not finite or a code out of range.
double locked_correction(int code, double error);
double locked_phase(double phase, int code, double error, double period);

// tap_mux gate nets of one tap (pa3 and na3, or pb8 and nb8)
std::pair<std::string, std::string> gate_nets(bool mux_b, int tap);

// Band search stepping up from band 0, which keeps the band below the first one whose line is long: band 0
// when band 0 is long, the top band when none is. long_at holds whether each band tried is long, and bands
// past the first long one are ignored. Throws when the search needs a band that is not in it.
int upward_band(const std::map<int, bool>& long_at, int bands);

// The same band from a search that runs down from the top band: the first short band, every band above it
// long, or band 0 when every band is long. On a line that is slower in every heavier band it is the band that
// upward_band keeps.
int downward_band(const std::map<int, bool>& long_at, int bands);

// Highest tap k for which taps 0 to k all carry the line's pulses over [from, to): each rises there at least
// once for every whole period of the window but one, since one edge may fall just outside it. taps[k] holds
// tap k's rising edges. Gives -1 when tap 0 does not carry them.
int last_live_tap(const std::vector<std::vector<double>>& taps, double from, double to, double period);

// Where the gates of a step switched, against the earlier candidate tap's last fall before the first gate
// edge: early is the first gate edge less (that fall + period/8), late is (that fall + period/2) less the
// last gate edge. gate_edges holds every crossing of the step's gate nets after the select change. found is
// false when one of the nets never switched.
struct Landing {
    bool found = false;
    double early = 0;
    double late = 0;
};
Landing step_landing(const std::vector<std::vector<double>>& gate_edges, const std::vector<double>& earlier_falls,
                     double period);

// Worst distance of the mixing node from the rail it heads for, as a fraction of vdd, read `lead` before
// every input edge in [from, to). Before a rising input the node heads for vdd, before a falling one for
// ground.
double rail_gap(const std::vector<double>& time, const std::vector<double>& node, const std::vector<double>& rising,
                const std::vector<double>& falling, double from, double to, double vdd, double lead);

// Worst distance from the rail of a mux output, as a fraction of vdd: between each pair of neighbouring
// vdd/2 crossings that both lie in [from, to], the node's highest value is taken from vdd in a high half and
// its lowest from ground in a low half. Throws for a garbled trace or a window without one whole half.
double mux_rail_gap(const std::vector<double>& time, const std::vector<double>& node, double from, double to,
                    double vdd);

// Periods that do not hold exactly one output rising edge. Each reference edge in [from, to - period]
// opens the span of half a period either side of reference + phase.
std::size_t misplaced_periods(const std::vector<double>& output, const std::vector<double>& reference, double phase,
                              double from, double to, double period);

// Loop error (tap 8 copy minus the next tap 0 edge) over the cycles lying whole in [from, to]
struct LockReading {
    double mean = 0;
    double worst = 0;  // signed error of largest magnitude
    std::size_t cycles = 0;
};
LockReading lock_reading(const std::vector<Cycle>& cycles, double from, double to);

// Midpoint error of the h = 1 codes: the largest |phase(2k+1) - (phase(2k) + phase(2k+2)) / 2| over k, code
// 16 being code 0 one period later. phases as for fine_linearity.
double midpoint_error(const std::vector<double>& phases, double period);

// Charge through a current trace over [from, to], trapezoids with the ends interpolated
double window_charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to);

// Next vctrl to try from (vctrl, error) points: the secant through the two points of smallest error, or,
// when that leaves the pair of neighbours that brackets zero, the line between those neighbours.
double lock_guess(const std::vector<std::pair<double, double>>& points);

}  // namespace maadll
