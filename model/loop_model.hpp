// Event-driven loop model: line, bias pole, PFD, pump and filter, cycle by cycle
#pragma once

#include <vector>

#include "blocks.hpp"

namespace maadll {

// One closed-loop run with the pump enabled at cycle 0 from a preset vctrl, then a frequency step.
struct LoopStimulus {
    double period = 1562.5e-12;     // s, before the step
    bool half_rate = false;         // picks the loop filter
    int band = 0;
    double start_vctrl = 0;         // V, preset before enable
    int cycles_before_step = 0;
    double frequency_step = 0.01;   // fractional change of the input frequency
    int cycles_after_step = 0;
};

// Per-cycle error (tap 8 minus tap 0 plus one period, s), cycle 0 the first after enable.
std::vector<double> run_model_steps(const BlockParams& params, const LoopStimulus& stimulus);

// Band that the calibration's search picks at this period (highest band still short at vcal, or the end band).
int calibrated_band(const BlockParams& params, double period);

// vctrl at which the line delay of the band equals delay, from the fitted line; throws MeasError outside the grid.
double vctrl_for_delay(const BlockParams& params, int band, double delay);

}  // namespace maadll
