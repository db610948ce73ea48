// Random jitter arithmetic on known spectra, sensitivities and loops
#include <cmath>
#include <complex>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "noise.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;
constexpr double period = 1562.5 * ps;
constexpr double pi = 3.14159265358979323846;

// Triangle of height h over [-w, w]: integral h w, square integral 2 h^2 w / 3
Isf triangle(double height, double width, int points)
{
    Isf isf;
    for (int k = 0; k < points; ++k) {
        const double t = -width + 2 * width * k / (points - 1);
        isf.time.push_back(t);
        isf.shift.push_back(height * (1 - std::fabs(t) / width));
    }
    return isf;
}

// Flicker K/f and a flat thermal floor on a log grid
NoiseDensity spectrum(double flicker_at_1hz, double thermal)
{
    NoiseDensity density;
    for (double f = 1e3; f <= 10e9 * 1.001; f *= std::pow(10.0, 0.1)) {
        density.frequency.push_back(f);
        density.flicker.push_back(flicker_at_1hz / f);
        density.thermal.push_back(thermal);
    }
    return density;
}

Source direct(const NoiseDensity& density, double white, double flicker)
{
    Source source;
    source.group = "test";
    source.name = "direct";
    source.path = Path::direct;
    source.density = &density;
    source.white_scale = white;
    source.flicker_scale = flicker;
    return source;
}

// ngspice's ASCII raw file of a .noise spectrum, with one device's flicker part
std::string raw_file(int points, bool with_flicker = true)
{
    std::ostringstream out;
    out << "Title: * test\nPlotname: Noise Spectral Density Curves\nFlags: real\n";
    out << "No. Variables: " << (with_flicker ? 4 : 3) << "\nNo. Points: " << points << "\nVariables:\n";
    out << "\t0\tfrequency\tfrequency grid=3\n\t1\tinoise_spectrum\tvoltage-density\n";
    if (with_flicker) out << "\t2\tonoise_m.xa.m1_1overf\tvoltage-density\n\t3\tonoise_spectrum\tvoltage-density\n";
    else out << "\t2\tonoise_spectrum\tvoltage-density\n";
    out << "Values:\n";
    for (int p = 0; p < points; ++p) {
        const double f = 1e3 * std::pow(10.0, p);
        out << ' ' << p << '\t' << f << "\n\t1e-3\n";
        if (with_flicker) out << '\t' << 3e-12 << '\n';
        out << '\t' << 5e-12 << '\n';
    }
    return out.str();
}

test::Case isf_integrals("noise_isf_integrals", [](const std::string&) {
    const Isf isf = triangle(2e3, 100 * ps, 201);
    near(isf.integral(), 2e3 * 100 * ps, 1e-4 * 2e3 * 100 * ps, "integral of a triangle");
    near(isf.square_integral(), 2 * 4e6 * 100 * ps / 3, 1e-3 * 4e6 * 100 * ps, "square integral of a triangle");

    Isf reversed = isf;
    std::swap(reversed.time[3], reversed.time[4]);
    throws([&] { reversed.integral(); }, "kick times out of order throw");
    Isf garbled = isf;
    garbled.shift[10] = NAN;
    throws([&] { garbled.square_integral(); }, "a sample that is not a number throws");
    Isf short_one;
    short_one.time = {0};
    short_one.shift = {1};
    throws([&] { short_one.integral(); }, "one sample throws");
});

test::Case isf_memory("noise_isf_memory", [](const std::string&) {
    // A kick that moves its own edge by h and the next by c, each later flight keeping rho of the one before:
    // the flights sum to h + c / (1 - rho), and their squares to h^2 + c^2 / (1 - rho^2).
    Isf isf = triangle(2e3, 100 * ps, 201);
    const Isf plain = isf;
    for (double s : isf.shift) isf.carry.push_back(0.5 * s);
    isf.memory = 0.4;
    near(isf.integral(), plain.integral() * (1 + 0.5 / 0.6), 1e-9 * plain.integral(), "carried flights add to the integral");
    near(isf.square_integral(), plain.square_integral() * (1 + 0.25 / 0.84), 1e-9 * plain.square_integral(),
         "carried flights add their squares");

    // the same sum, flight by flight
    double slow = 0;
    double square = 0;
    for (int flight = 0; flight < 200; ++flight) {
        const double gain = flight == 0 ? 1 : 0.5 * std::pow(0.4, flight - 1);
        slow += gain;
        square += gain * gain;
    }
    near(isf.integral(), plain.integral() * slow, 1e-9 * plain.integral(), "integral matches the flight sum");
    near(isf.square_integral(), plain.square_integral() * square, 1e-9 * plain.square_integral(), "square matches the flight sum");

    Isf unsettled = isf;
    unsettled.memory = 1;
    throws([&] { unsettled.integral(); }, "a memory of 1 throws");
    Isf short_carry = isf;
    short_carry.carry.pop_back();
    throws([&] { short_carry.square_integral(); }, "a carry of the wrong length throws");
});

test::Case isf_source_scales("noise_isf_source_scales", [](const std::string&) {
    const Isf isf = triangle(1e3, 50 * ps, 101);
    const NoiseDensity density = spectrum(1e-20, 1e-24);
    const Source source = isf_source("g", "n", Path::direct, 0, isf, density, period);
    near(source.white_scale, period * isf.square_integral(), 1e-9 * source.white_scale, "white part is T times the square integral");
    near(source.flicker_scale, std::pow(isf.integral(), 2), 1e-9 * source.flicker_scale, "flicker part is the integral squared");
});

test::Case integration("noise_integration_known_spectrum", [](const std::string&) {
    // white timing density W (s^2/Hz) over 10 kHz to 320 MHz, and flicker K/f giving K ln(32000)
    const NoiseDensity density = spectrum(2e-20, 3e-24);
    const double white = 1e-6;
    const double flicker = 4e-8;
    const LoopResponse loop(first_order_impulse(0.1, 2000));
    const CodeJitter jitter = code_jitter({direct(density, white, flicker)}, 8, loop, period, 10e3, 320e6);
    const double thermal = white * 3e-24 * (320e6 - 10e3);
    const double pink = flicker * 2e-20 * std::log(320e6 / 10e3);
    near(jitter.total.thermal, thermal, 1e-3 * thermal, "white density times the band");
    near(jitter.total.flicker, pink, 2e-3 * pink, "1/f density gives the log of the band ratio");
    near(jitter.total.rms(), std::sqrt(thermal + pink), 1e-3 * std::sqrt(thermal + pink), "rms adds the two in power");
    check(jitter.groups.size() == 1 && jitter.groups[0].first == "test", "one group, by name");

    // twice the density gives twice the variance, not twice the rms
    const CodeJitter doubled = code_jitter({direct(density, 2 * white, 2 * flicker)}, 8, loop, period, 10e3, 320e6);
    near(doubled.total.rms() / jitter.total.rms(), std::sqrt(2.0), 1e-6, "power scaling");

    throws([&] { code_jitter({direct(density, white, flicker)}, 8, loop, period, 10e3, 400e6); },
           "a band past half the clock rate throws");
    throws([&] { code_jitter({direct(density, white, flicker)}, 8, loop, period, 0, 320e6); }, "a zero lower edge throws");
    Source lost = direct(density, white, flicker);
    lost.density = nullptr;
    throws([&] { code_jitter({lost}, 8, loop, period, 10e3, 320e6); }, "a source without a density throws");
});

test::Case density_reads("noise_density_interpolation", [](const std::string&) {
    const NoiseDensity density = spectrum(1e-20, 2e-24);
    near(density.flicker_at(3.3e5), 1e-20 / 3.3e5, 1e-3 * 1e-20 / 3.3e5, "log-log interpolation of 1/f is exact");
    near(density.flicker_at(100), 1e-20 / 100, 1e-3 * 1e-20 / 100, "continued as 1/f below the grid");
    near(density.thermal_level(), 2e-24, 1e-30, "thermal level");
    NoiseDensity low;
    low.frequency = {1e3, 1e4};
    low.flicker = {1, 1};
    low.thermal = {1, 1};
    throws([&] { low.thermal_level(); }, "no point between 10 and 320 MHz throws");
    throws([&] { density.flicker_at(0); }, "zero frequency throws");
});

test::Case first_order("noise_first_order_loop", [](const std::string&) {
    const double alpha = 0.12;
    const LoopResponse loop(first_order_impulse(alpha, 2000));
    near(std::abs(loop.at(0)), 1, 1e-6, "the loop follows a slow disturbance");
    const double omega = 0.3;
    const std::complex<double> z = std::polar(1.0, omega);
    near(std::abs(loop.at(omega)), std::abs(alpha / (z - (1 - alpha))), 1e-9, "H = alpha / (z - 1 + alpha)");
    // |H| = 1/sqrt 2 where |z - 1 + alpha|^2 = 2 alpha^2
    const double corner = std::acos(1 - alpha * alpha / (2 * (1 - alpha)));
    near(loop.corner(), corner, 1e-6, "-3 dB corner");
    near(std::abs(loop.held_charge(0)), 1 / alpha, 1e-6 / alpha, "a held charge is removed over 1/alpha cycles");
    throws([&] { LoopResponse bad({0.0, 0.5, 0.2, 0.1}); }, "a loop that does not follow a step throws");
    throws([&] { LoopResponse bad({0.0, 1.0}); }, "a response too short throws");
});

test::Case shaping("noise_loop_shaping_of_cells", [](const std::string&) {
    // in band (H = 1) the eight cells add up to k(8 - k)/8 of one cell at code 2k, zero at tap 0
    const LoopResponse loop(first_order_impulse(0.1, 4000));
    const double slow = 1e-5;
    for (int k = 0; k < 8; ++k) {
        double sum = 0;
        for (int cell = 1; cell <= 8; ++cell) sum += path_gain(Path::cell, cell, 2 * k, slow, loop, {}, period);
        near(sum, k * (8.0 - k) / 8, 1e-3, "in-band cell noise at code " + std::to_string(2 * k));
    }
    double peak = 0;
    for (int cell = 1; cell <= 8; ++cell) peak += path_gain(Path::cell, cell, 8, slow, loop, {}, period);
    near(peak, 2, 1e-3, "largest at tap 4");

    // out of band the loop does nothing and each cell counts fully before the taps it feeds
    near(path_gain(Path::cell, 3, 8, pi, loop, {}, period), std::norm(1.0 - 0.5 * loop.at(pi)), 1e-12,
         "a cell before the tap, at the Nyquist rate");
    near(cell_weight(5, 9), 0.5, 0, "cell 5 counts half at code 9");
    near(cell_weight(4, 9), 1, 0, "cell 4 counts fully at code 9");
    near(cell_weight(6, 9), 0, 0, "cell 6 does not count at code 9");
    throws([&] { cell_weight(0, 3); }, "cell 0 is not a line cell");
    throws([&] { correction_share(16); }, "code 16 is out of range");

    // the reference passes in band, a PFD-only source is shaped by the share, and the bias is removed in band
    near(path_gain(Path::common, 0, 8, slow, loop, {}, period), 1, 1e-4, "reference noise passes in band");
    near(path_gain(Path::loop_only, 0, 8, slow, loop, {}, period), 0.25, 1e-4, "PFD input noise at code 8 is a quarter");
    near(path_gain(Path::all_cells, 0, 8, slow, loop, {1e3, 5e2}, period), 0, 1e-6 * period * period * 1e6,
         "bias noise is corrected in band");
    const double fast = pi;
    const double kick = 1e3;
    near(path_gain(Path::all_cells, 0, 8, fast, loop, {kick}, period),
         std::norm(0.5 * (1.0 - loop.at(fast)) * kick) * period * period, 1e-9 * kick * kick * period * period,
         "bias noise out of band is half the line's at code 8");
    throws([&] { path_gain(Path::all_cells, 0, 8, fast, loop, {}, period); }, "a bias source without its response throws");
});

test::Case sign_and_factor("noise_sign_and_factor_caught", [](const std::string&) {
    // A correction of the wrong sign would double the in-band cell noise at tap 4 instead of cancelling it.
    const LoopResponse loop(first_order_impulse(0.1, 4000));
    double sum = 0;
    double wrong = 0;
    for (int cell = 1; cell <= 8; ++cell) {
        sum += path_gain(Path::cell, cell, 8, 1e-5, loop, {}, period);
        wrong += std::pow(cell_weight(cell, 8) + correction_share(8), 2);
    }
    check(std::fabs(sum - 2) < 1e-3 && std::fabs(wrong - 2) > 1, "a swapped correction sign is told apart");

    // A two-sided density counted as one-sided halves the variance, which the known spectrum catches.
    const NoiseDensity density = spectrum(0, 1e-24);
    const CodeJitter jitter = code_jitter({direct(density, 1, 0)}, 8, loop, period, 10e3, 320e6);
    const double want = 1e-24 * (320e6 - 10e3);
    check(std::fabs(jitter.total.thermal / want - 1) < 1e-3 && std::fabs(jitter.total.thermal / (want / 2) - 1) > 0.5,
          "a factor of 2 in the density is told apart");
});

test::Case raw_reading("noise_raw_file", [](const std::string&) {
    std::istringstream good(raw_file(4));
    const NoiseDensity density = read_noise_raw(good);
    check(density.frequency.size() == 4, "four points read");
    near(density.flicker[1], 9e-24, 1e-30, "flicker is the square of the 1overf part");
    near(density.thermal[1], 25e-24 - 9e-24, 1e-30, "thermal is the rest of the total");
    near(density.frequency[2], 1e5, 1e-6, "frequency column");

    std::istringstream no_flicker(raw_file(3, false));
    throws([&] { read_noise_raw(no_flicker); }, "a file without flicker parts throws");
    std::string text = raw_file(4);
    std::istringstream cut(text.substr(0, text.size() - 30));
    throws([&] { read_noise_raw(cut); }, "a file cut short throws");
    std::string garbled = raw_file(4);
    garbled.replace(garbled.rfind("5e-12"), 5, "5x-12");
    std::istringstream bad(garbled);
    throws([&] { read_noise_raw(bad); }, "a garbled value throws");
    std::istringstream empty("");
    throws([&] { read_noise_raw(empty); }, "an empty file throws");
    throws([] { read_noise_raw_file("/nonexistent/noise.raw"); }, "a missing file throws");
});

}  // namespace
