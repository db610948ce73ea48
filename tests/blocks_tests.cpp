// Block parameter files: round trip, interpolation, and files that must be refused
#include <sstream>
#include <string>

#include "blocks.hpp"
#include "check.hpp"

using namespace maadll;
using test::check;
using test::near;
using test::throws;

namespace {

BlockParams sample()
{
    BlockParams params;
    params.corner = "ss";
    params.vdd = 1.71;
    params.temp = 85;
    params.vctrl = {0.5, 0.9, 1.3};
    for (int band = 0; band < band_count; ++band)
        params.line_delay[band] = {3e-9 + band * 1e-10, 1.6e-9 + band * 1e-10, 1e-9 + band * 1e-10};
    params.bias_current = {4e-6, 20e-6, 36e-6};
    params.pump_up = {4.1e-6, 20.2e-6, 36.5e-6};
    params.pump_down = {3.9e-6, 19.8e-6, 35.1e-6};
    params.bias_tau = 0.7e-9;
    params.hold_conductance = 36e-6;
    params.filter_full = 0.31e-12;
    params.filter_half = 0.62e-12;
    params.plate_clamp = 0.49;
    params.pfd_reset = 220e-12;
    params.pfd_dead_zone = 0;
    params.window_early = 90e-12;
    params.window_late = 110e-12;
    params.aperture = 10e-12;
    params.vlow = 0.52;
    params.vhigh = 1.27;
    params.vtop = 1.23;
    params.vcal = 0.9;
    params.tau_init = 40e-9;
    params.tau_cal = 45e-9;
    params.loss_tap8 = {1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8};
    params.loss_tap6 = {2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8};
    params.loss_floor8 = {0.3, 0.3, 0.1, 0, 0, 0, 0, 0.45};
    params.loss_floor6 = {0.35, 0.3, 0.3, 0.1, 0, 0, 0, 0.45};
    return params;
}

std::string text_of(const BlockParams& params)
{
    std::ostringstream out;
    write_params(out, params);
    return out.str();
}

BlockParams parse(const std::string& text)
{
    std::istringstream in(text);
    return read_params(in);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

void round_trip(const std::string&)
{
    const BlockParams written = sample();
    const BlockParams read = parse(text_of(written));
    check(read.corner == "ss", "blocks: corner survives");
    near(read.vdd, 1.71, 1e-12, "blocks: vdd survives");
    near(read.line_delay[7][2], 1.7e-9, 1e-20, "blocks: last band's last delay survives");
    near(read.line_delay[0][0], 3e-9, 1e-20, "blocks: first band's first delay survives");
    near(read.pump_up[1] - read.pump_down[1], 0.4e-6, 1e-15, "blocks: up and down kept apart");
    near(read.window_late - read.window_early, 20e-12, 1e-18, "blocks: late and early kept apart");
    near(read.filter_half / read.filter_full, 2, 1e-9, "blocks: both filters survive");
    near(read.bias_tau, 0.7e-9, 1e-20, "blocks: bias pole survives");
    near(read.hold_conductance, 36e-6, 1e-18, "blocks: held dn conductance survives");
    near(read.plate_clamp, 0.49, 1e-12, "blocks: plate clamp survives");
    near(read.loss_tap8[7], 1.8, 1e-12, "blocks: last band's tap 8 loss survives");
    near(read.loss_tap6[0], 2.1, 1e-12, "blocks: first band's tap 6 loss survives");
    near(read.loss_floor8[7], 0.45, 1e-12, "blocks: last band's tap 8 floor survives");
    near(read.loss_floor6[3], 0.1, 1e-12, "blocks: tap 6 floors kept apart from tap 8's");
    check(read.pulse_loss, "blocks: measured pulse loss survives");
    BlockParams unmeasured = written;
    unmeasured.pulse_loss = false;
    check(!parse(text_of(unmeasured)).pulse_loss, "blocks: unmeasured pulse loss survives");
}

void refused(const std::string&)
{
    const std::string good = text_of(sample());
    throws([&] { parse(replaced(good, "bias_tau", "bias_pole")); }, "blocks: missing key refused");
    throws([&] { parse(replaced(good, "loss_floor6", "loss_floor")); }, "blocks: missing loss floor refused");
    throws([&] { parse(replaced(good, "hold_conductance", "hold")); }, "blocks: missing held dn conductance refused");
    throws([&] { parse(replaced(good, "plate_clamp", "plate")); }, "blocks: missing plate clamp refused");
    throws([&] { parse(replaced(good, "pulse_loss 1", "pulse_loss 0.5")); }, "blocks: pulse_loss neither 0 nor 1 refused");
    throws([&] { parse(replaced(good, "vlow 0.52", "vlow low")); }, "blocks: non-numeric value refused");
    throws([&] { parse(replaced(good, "vtop 1.23", "vtop 1.23 1.25")); }, "blocks: two values for a figure refused");
    throws([&] { parse(replaced(good, "pump_up 4.1e-06", "pump_up")); }, "blocks: short table refused");
    throws([&] { parse(replaced(good, "vctrl 0.5 0.9", "vctrl 0.9 0.5")); }, "blocks: descending grid refused");
    throws([&] { parse(""); }, "blocks: empty file refused");
}

void interpolation(const std::string&)
{
    const std::vector<double> x = {0.5, 0.9, 1.3};
    const std::vector<double> y = {10, 30, 20};
    near(interpolate(x, y, 0.7), 20, 1e-12, "interpolate: rising segment");
    near(interpolate(x, y, 1.1), 25, 1e-12, "interpolate: falling segment");
    near(interpolate(x, y, 0.1), 10, 1e-12, "interpolate: clamped below");
    near(interpolate(x, y, 2.0), 20, 1e-12, "interpolate: clamped above");
    throws([&] { interpolate(x, {1, 2}, 0.7); }, "interpolate: unequal tables refused");
}

const test::Case round_trip_case("blocks_round_trip", round_trip);
const test::Case refused_case("blocks_refused", refused);
const test::Case interpolation_case("blocks_interpolation", interpolation);

}  // namespace
