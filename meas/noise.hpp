// Random jitter estimate: edge sensitivities, noise densities, loop shaping and their combination
#pragma once

#include <complex>
#include <istream>
#include <string>
#include <vector>

namespace maadll {

// Impulse sensitivity of one node: kick times (s, against the node's own crossing) and the edge shift per
// unit charge at each (s/C). A node ahead of the interpolator also moves the edges of later flights, because
// the mix node does not settle within a period. carry holds the shift of the next flight, and each flight
// after that keeps `memory` of the one before. An empty carry means no memory.
struct Isf {
    std::vector<double> time;
    std::vector<double> shift;
    std::vector<double> carry;
    double memory = 0;

    double integral() const;         // s²/C, the response to a slow current (s/A), every flight summed
    // s³/C², the response to white current noise, summed over the flights (Parseval), so it holds for a
    // band that spans the whole Nyquist range
    double square_integral() const;
};

// One-sided noise current density at a node (A²/Hz), flicker and thermal apart, on an ascending grid.
struct NoiseDensity {
    std::vector<double> frequency;
    std::vector<double> flicker;
    std::vector<double> thermal;

    // Log-log interpolation, continued as 1/f below and above the grid.
    double flicker_at(double f) const;
    // White level: mean of the thermal part from 10 MHz to 320 MHz, where the flicker part is small and the
    // held node's own capacitances do not yet matter.
    double thermal_level() const;
};

// Spectral plot of an ASCII raw file written by ngspice after .noise: onoise_spectrum squared is the total,
// the squares of every ".1overf" vector are the flicker part, the rest is thermal. Throws MeasError on a
// garbled or incomplete file.
NoiseDensity read_noise_raw(std::istream& in);
NoiseDensity read_noise_raw_file(const std::string& path);

// The loop's transfer from an error disturbance to the line delay's correction, H(z) = sum h[n] z^-n,
// from an impulse response normalised to unit sum (the loop integrates, so it follows a step exactly).
class LoopResponse {
public:
    explicit LoopResponse(std::vector<double> impulse);

    std::complex<double> at(double omega) const;     // H, omega in radians per cycle
    // (1 - H) / (1 - z^-1), the loop's response to a charge that stays on vctrl
    std::complex<double> held_charge(double omega) const;
    // -3 dB point of |H| in radians per cycle, or a negative value when |H| stays above it up to pi
    double corner() const;

private:
    std::vector<double> impulse_;
    std::vector<double> residue_;  // 1 - step response
};

// First-order loop with gain alpha per cycle and one cycle of delay
std::vector<double> first_order_impulse(double alpha, std::size_t length);

// Where a noise source enters and how the loop sees it at the output of fine code c = 2k + h
enum class Path {
    direct,      // after the taps: muxes, interpolator, driver, tap buffers a and b
    common,      // ahead of tap 0: ref_buffer and the replica cell, seen by both PFD inputs a period apart
    cell,        // line cell `cell` (1 to 8)
    loop_only,   // tap buffers c of taps 0 and 8, seen only by the PFD
    all_cells,   // bias of every cell at once (vbn, vbp), with a per-flight kick response
    held_charge  // charge on vctrl that stays there
};

// Coefficient of cell i (1 to 8) in the output edge of code c: the interpolator takes tap k and tap k + h
// with equal weight, so a cell counts once before tap k, half between k and k + h, and not after.
double cell_weight(int cell, int code);

// c / 16: the share of the line's correction that reaches the output of code c
double correction_share(int code);

// |G|² of a source on path at code c and frequency omega (radians per cycle). For all_cells, kick is the
// per-flight response at tap 8 to unit charge (s/C per flight), and for held_charge, kick[0] is the line
// delay's steady change per unit charge (s/C). These two return the gain from a current noise density
// (A²/Hz) to a timing density (s²/Hz) with the cycle's period applied.
double path_gain(Path path, int cell, int code, double omega, const LoopResponse& loop,
                 const std::vector<double>& kick, double period);

// One noise source reduced to a per-flight timing density. For the ISF paths, white (s²/Hz) and
// flicker_scale (s²/A², times the flicker current density) come from the node's ISF; for all_cells and
// held_charge they scale the current density itself.
struct Source {
    std::string group;
    std::string name;
    Path path = Path::direct;
    int cell = 0;
    const NoiseDensity* density = nullptr;
    double white_scale = 0;    // times thermal_level()
    double flicker_scale = 0;  // times flicker_at(f)
    std::vector<double> kick;
};

// ISF source: white = T S ∫Γ², flicker = (∫Γ)² S(f)
Source isf_source(const std::string& group, const std::string& name, Path path, int cell, const Isf& isf,
                  const NoiseDensity& density, double period);

struct Jitter {
    double flicker = 0;  // s², integrated
    double thermal = 0;  // s²
    double rms() const;
};

struct CodeJitter {
    Jitter total;
    std::vector<std::pair<std::string, Jitter>> groups;  // in the order the groups first appear
};

// Integral of the shaped timing density from f_low to f_high (Hz) on a log grid, per source group.
CodeJitter code_jitter(const std::vector<Source>& sources, int code, const LoopResponse& loop, double period,
                       double f_low, double f_high);

// Shaped timing density of each group at frequency f (s²/Hz), for plots
std::vector<std::pair<std::string, double>> group_density(const std::vector<Source>& sources, int code,
                                                          const LoopResponse& loop, double period, double f);

}  // namespace maadll
