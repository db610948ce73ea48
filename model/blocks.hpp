// Block figures at one corner, measured by the characterisation decks and read by the loop model
#pragma once

#include <array>
#include <iosfwd>
#include <string>
#include <vector>

namespace maadll {

constexpr int band_count = 8;

struct BlockParams {
    std::string corner;
    double vdd = 0;   // V
    double temp = 0;  // degrees C

    // Line and bias, on one vctrl grid (ascending, V). The grid covers the pump's window and reaches below
    // it, where line_bias's floor current keeps the line running.
    std::vector<double> vctrl;
    std::array<std::vector<double>, band_count> line_delay;  // s, tap 0 to tap 8 (eight cells), per band
    std::vector<double> bias_current;                        // A, line bias current copied to the pump (ipump)
    std::vector<double> pump_up;                             // A, up current into vctrl, pump fed by line_bias
    std::vector<double> pump_down;                           // A, down current out of vctrl, pump fed by line_bias
    double bias_tau = 0;                                     // s, vctrl step to cell current (line_bias pole)

    // With dn held from inside the window, the pump drains the filter below the window at least as this
    // conductance would, far above its static table, because line_bias, the pump's reference and its servo lag.
    double hold_conductance = 0;  // S

    // Pulse loss, per band: a line longer than loss_tap8 periods of clk_in loses its pulses before tap 8, and
    // one longer than loss_tap6 before tap 6. The taps past the loss stay high. pulse_loss is false where the
    // loss runs were left out; the four tables are then zero and the model passes every pulse.
    bool pulse_loss = true;
    std::array<double, band_count> loss_tap8{};  // periods
    std::array<double, band_count> loss_tap6{};  // periods

    // Below loss_floor8 (loss_floor6) line_bias's floor current brings tap 8's (tap 6's) pulses back, however
    // long the line is. 0 V means the pulses stay lost down to 0 V.
    std::array<double, band_count> loss_floor8{};  // V
    std::array<double, band_count> loss_floor6{};  // V

    // Loop filter, with half_rate low and high
    double filter_full = 0;  // F
    double filter_half = 0;  // F

    // With half_rate low the switched plates float, and they join the filter once vctrl falls plate_clamp
    // below where they were last at rest, when their off switches conduct backwards.
    double plate_clamp = 0;  // V

    // PFD: up and dn overlap at zero error, and the smallest error that still moves net charge
    double pfd_reset = 0;      // s
    double pfd_dead_zone = 0;  // s

    // Phase sampler: tap 8 more than window_late after tap 0 plus one period reads late, more than window_early
    // before it reads early. A tap edge closer than aperture to the sampling edge reads at random.
    double window_early = 0;  // s
    double window_late = 0;   // s
    double aperture = 0;      // s
    double vlow = 0;          // V, vctrl below this sets vlow
    double vhigh = 0;         // V, vctrl above this sets vhigh

    // bias_init presets and their time constants into the loop filter
    double vtop = 0;      // V, init
    double vcal = 0;      // V, cal_hold
    double tau_init = 0;  // s
    double tau_cal = 0;   // s
};

// Plain "key value ..." lines, one a figure or table; read_params throws MeasError on a missing or bad key.
void write_params(std::ostream& out, const BlockParams& params);
BlockParams read_params(std::istream& in);

// Linear interpolation on the grid, clamped to its ends.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace maadll
