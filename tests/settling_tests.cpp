// Settling time constant on synthetic step responses
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "settling.hpp"

using namespace maadll;

namespace {

using test::check;
using test::near;
using test::throws;

constexpr double ps = 1e-12;

// a * exp(-(n - delay) / tau) + c, held at a + c for the first `delay` cycles
std::vector<double> response(double a, double tau, double c, int count, int delay = 0)
{
    std::vector<double> errors;
    for (int n = 0; n < count; ++n) errors.push_back(a * std::exp(-std::fmax(n - delay, 0) / tau) + c);
    return errors;
}

// Fixed pseudo-random wander in [-amplitude, amplitude]
std::vector<double> wander(std::vector<double> errors, double amplitude)
{
    unsigned state = 12345;
    for (double& e : errors) {
        state = state * 1103515245u + 12345u;
        e += amplitude * (((state >> 16) & 0x7fff) / 16383.5 - 1);
    }
    return errors;
}

void run_all(const std::string&)
{
    // known exponentials, both signs, with and without an offset
    near(settling_time_constant(response(-100 * ps, 5.5, 0, 40), 0, 40), 5.5, 1e-3, "tau: phase step, no offset");
    near(settling_time_constant(response(15.6 * ps, 8.0, 0, 40), 0, 40), 8.0, 1e-3, "tau: positive step");
    near(settling_time_constant(response(-96 * ps, 3.0, 4 * ps, 30), 0, 30), 3.0, 1e-3, "tau: offset kept out of tau");
    near(settling_time_constant(response(20 * ps, 12.0, -7 * ps, 48), 0, 48), 12.0, 1e-2, "tau: slow step with offset");

    // The window starts where the caller says; cycles before it do not count.
    const auto held = response(-100 * ps, 6.0, 3 * ps, 50, 5);
    near(settling_time_constant(held, 5, 45), 6.0, 1e-3, "tau: window after a hold");
    check(std::fabs(settling_time_constant(held, 0, 50) - 6.0) > 0.3, "tau: a hold inside the window moves tau");

    // A factor of 2 in tau is seen both ways.
    const double slow = settling_time_constant(response(-100 * ps, 10.0, 0, 40), 0, 40);
    const double fast = settling_time_constant(response(-100 * ps, 5.0, 0, 40), 0, 40);
    near(slow / fast, 2.0, 1e-3, "tau: factor of 2 between two responses");
    check(std::fabs(fast - 10.0) > 4 && std::fabs(slow - 5.0) > 4, "tau: halved and doubled tau are told apart");

    // Wander of 10% of the step moves tau by a few percent only.
    near(settling_time_constant(wander(response(-100 * ps, 6.0, 2 * ps, 40), 10 * ps), 0, 40), 6.0, 0.6,
         "tau: step with wander");

    // no step, too short, past the end
    throws([] { settling_time_constant(std::vector<double>(30, 3 * ps), 0, 30); }, "tau: flat window fails");
    throws([] { settling_time_constant(wander(std::vector<double>(30, 0.0), 5 * ps), 0, 30); },
           "tau: wander alone fails");
    throws([] { settling_time_constant(response(-100 * ps, 5.0, 0, 40), 0, 5); }, "tau: five cycles fail");
    throws([] { settling_time_constant(response(-100 * ps, 5.0, 0, 40), 30, 20); }, "tau: window past the end fails");
    throws([] { settling_time_constant({}, 0, 0); }, "tau: empty input fails");

    // drift without a bend, and a growing error (a lagging start running off)
    std::vector<double> ramp;
    for (int n = 0; n < 30; ++n) ramp.push_back(n * 2 * ps);
    throws([&] { settling_time_constant(ramp, 0, 30); }, "tau: straight drift fails");
    std::vector<double> growing;
    for (int n = 0; n < 30; ++n) growing.push_back(100 * ps * std::exp(n / 8.0));
    throws([&] { settling_time_constant(growing, 0, 30); }, "tau: growing error fails");

    // garbage
    auto garbled = response(-100 * ps, 5.0, 0, 30);
    garbled[12] = NAN;
    throws([&] { settling_time_constant(garbled, 0, 30); }, "tau: NaN in the window fails");
    garbled[12] = INFINITY;
    throws([&] { settling_time_constant(garbled, 0, 30); }, "tau: infinity in the window fails");
}

const test::Case settling_case("settling", run_all);

}  // namespace
