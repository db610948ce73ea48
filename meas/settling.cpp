#include "settling.hpp"

#include <cmath>
#include <string>

#include "waveform.hpp"

namespace maadll {

namespace {

constexpr std::size_t shortest_window = 8;
constexpr double shortest_tau = 0.2;    // cycles
constexpr double longest_tau = 2.0;     // windows
constexpr int grid_points = 400;

struct Fit {
    double tau = 0;
    double a = 0;
    double c = 0;
    double residual = 0;  // sum of squares
};

// For a fixed tau the model is linear in a and c, so they come from the 2x2 normal equations.
Fit fit_at(const std::vector<double>& y, double tau)
{
    const std::size_t n = y.size();
    double sum_f = 0, sum_ff = 0, sum_y = 0, sum_fy = 0;
    for (std::size_t k = 0; k < n; ++k) {
        const double f = std::exp(-static_cast<double>(k) / tau);
        sum_f += f;
        sum_ff += f * f;
        sum_y += y[k];
        sum_fy += f * y[k];
    }
    const double det = sum_ff * n - sum_f * sum_f;
    Fit fit;
    fit.tau = tau;
    if (!(det > 0)) {
        fit.residual = INFINITY;
        return fit;
    }
    fit.a = (sum_fy * n - sum_f * sum_y) / det;
    fit.c = (sum_ff * sum_y - sum_f * sum_fy) / det;
    for (std::size_t k = 0; k < n; ++k) {
        const double r = y[k] - fit.a * std::exp(-static_cast<double>(k) / tau) - fit.c;
        fit.residual += r * r;
    }
    return fit;
}

}  // namespace

double settling_time_constant(const std::vector<double>& errors, std::size_t from, std::size_t count)
{
    if (count < shortest_window)
        throw MeasError("settling: window of " + std::to_string(count) + " cycles is too short");
    if (from > errors.size() || count > errors.size() - from)
        throw MeasError("settling: window runs past the last cycle");

    std::vector<double> y(errors.begin() + from, errors.begin() + from + count);
    double scale = 0;
    for (double value : y) {
        if (!std::isfinite(value)) throw MeasError("settling: error that is not a number");
        scale = std::fmax(scale, std::fabs(value));
    }
    if (!(scale > 0)) throw MeasError("settling: window holds no step");

    // Work in units of the largest error, so the sums stay well scaled for errors in seconds.
    for (double& value : y) value /= scale;

    // coarse grid on log(tau)
    const double low = std::log(shortest_tau);
    const double high = std::log(longest_tau * count);
    const double spacing = (high - low) / (grid_points - 1);
    int best = 0;
    Fit fit = fit_at(y, std::exp(low));
    for (int k = 1; k < grid_points; ++k) {
        const Fit trial = fit_at(y, std::exp(low + k * spacing));
        if (trial.residual < fit.residual) {
            fit = trial;
            best = k;
        }
    }

    // An optimum on either end of the grid means the window shows no decay that a time constant describes:
    // a jump with nothing after it, or a drift that does not bend.
    if (best == 0 || best == grid_points - 1)
        throw MeasError("settling: no decaying step in the window");

    // golden section between the grid neighbours
    const double ratio = 0.5 * (std::sqrt(5.0) - 1);
    double a = low + (best - 1) * spacing;
    double b = low + (best + 1) * spacing;
    double x1 = b - ratio * (b - a);
    double x2 = a + ratio * (b - a);
    Fit f1 = fit_at(y, std::exp(x1));
    Fit f2 = fit_at(y, std::exp(x2));
    for (int k = 0; k < 60; ++k) {
        if (f1.residual < f2.residual) {
            b = x2;
            x2 = x1;
            f2 = f1;
            x1 = b - ratio * (b - a);
            f1 = fit_at(y, std::exp(x1));
        } else {
            a = x1;
            x1 = x2;
            f1 = f2;
            x2 = a + ratio * (b - a);
            f2 = fit_at(y, std::exp(x2));
        }
    }
    if (f1.residual < fit.residual) fit = f1;
    if (f2.residual < fit.residual) fit = f2;

    // The decay seen inside the window must stand well clear of what the fit leaves over.
    const double decay = std::fabs(fit.a) * (1 - std::exp(-static_cast<double>(count - 1) / fit.tau));
    const double rms = std::sqrt(fit.residual / count);
    if (!(decay > 4 * rms) || !(decay > 1e-9))
        throw MeasError("settling: no decaying step in the window");
    return fit.tau;
}

}  // namespace maadll
