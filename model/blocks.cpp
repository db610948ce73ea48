#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <istream>
#include <map>
#include <ostream>
#include <sstream>

#include "waveform.hpp"

namespace maadll {

namespace {

void put(std::ostream& out, const std::string& key, double value)
{
    out << key << ' ' << std::setprecision(10) << value << '\n';
}

void put(std::ostream& out, const std::string& key, const std::vector<double>& values)
{
    out << key;
    for (double value : values) out << ' ' << std::setprecision(10) << value;
    out << '\n';
}

using Lines = std::map<std::string, std::vector<std::string>>;

const std::vector<std::string>& fields(const Lines& lines, const std::string& key)
{
    const auto found = lines.find(key);
    if (found == lines.end() || found->second.empty()) throw MeasError("block parameters: no value for " + key);
    return found->second;
}

double to_number(const std::string& key, const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw MeasError("block parameters: bad number for " + key);
    return value;
}

double scalar(const Lines& lines, const std::string& key)
{
    const auto& values = fields(lines, key);
    if (values.size() != 1) throw MeasError("block parameters: " + key + " wants one value");
    return to_number(key, values.front());
}

std::vector<double> table(const Lines& lines, const std::string& key, std::size_t size)
{
    const auto& values = fields(lines, key);
    if (size != 0 && values.size() != size) throw MeasError("block parameters: " + key + " has the wrong length");
    std::vector<double> result;
    for (const auto& text : values) result.push_back(to_number(key, text));
    return result;
}

}  // namespace

void write_params(std::ostream& out, const BlockParams& params)
{
    out << "corner " << params.corner << '\n';
    put(out, "vdd", params.vdd);
    put(out, "temp", params.temp);
    put(out, "vctrl", params.vctrl);
    for (int band = 0; band < band_count; ++band)
        put(out, "line_delay_" + std::to_string(band), params.line_delay[band]);
    put(out, "bias_current", params.bias_current);
    put(out, "pump_up", params.pump_up);
    put(out, "pump_down", params.pump_down);
    put(out, "bias_tau", params.bias_tau);
    put(out, "hold_conductance", params.hold_conductance);
    put(out, "pulse_loss", params.pulse_loss ? 1.0 : 0.0);
    put(out, "loss_tap8", std::vector<double>(params.loss_tap8.begin(), params.loss_tap8.end()));
    put(out, "loss_tap6", std::vector<double>(params.loss_tap6.begin(), params.loss_tap6.end()));
    put(out, "loss_floor8", std::vector<double>(params.loss_floor8.begin(), params.loss_floor8.end()));
    put(out, "loss_floor6", std::vector<double>(params.loss_floor6.begin(), params.loss_floor6.end()));
    put(out, "filter_full", params.filter_full);
    put(out, "filter_half", params.filter_half);
    put(out, "plate_clamp", params.plate_clamp);
    put(out, "pfd_reset", params.pfd_reset);
    put(out, "pfd_dead_zone", params.pfd_dead_zone);
    put(out, "window_early", params.window_early);
    put(out, "window_late", params.window_late);
    put(out, "aperture", params.aperture);
    put(out, "vlow", params.vlow);
    put(out, "vhigh", params.vhigh);
    put(out, "vtop", params.vtop);
    put(out, "vcal", params.vcal);
    put(out, "tau_init", params.tau_init);
    put(out, "tau_cal", params.tau_cal);
}

BlockParams read_params(std::istream& in)
{
    Lines lines;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::vector<std::string> values;
        for (std::string word; words >> word;) values.push_back(word);
        lines[key] = values;
    }

    BlockParams params;
    params.corner = fields(lines, "corner").front();
    params.vdd = scalar(lines, "vdd");
    params.temp = scalar(lines, "temp");
    params.vctrl = table(lines, "vctrl", 0);
    const std::size_t size = params.vctrl.size();
    if (size < 2) throw MeasError("block parameters: the vctrl grid needs two points or more");
    for (std::size_t k = 1; k < size; ++k)
        if (!(params.vctrl[k] > params.vctrl[k - 1])) throw MeasError("block parameters: vctrl is not ascending");
    for (int band = 0; band < band_count; ++band)
        params.line_delay[band] = table(lines, "line_delay_" + std::to_string(band), size);
    params.bias_current = table(lines, "bias_current", size);
    params.pump_up = table(lines, "pump_up", size);
    params.pump_down = table(lines, "pump_down", size);
    params.bias_tau = scalar(lines, "bias_tau");
    params.hold_conductance = scalar(lines, "hold_conductance");
    const double pulse_loss = scalar(lines, "pulse_loss");
    if (pulse_loss != 0 && pulse_loss != 1) throw MeasError("block parameters: pulse_loss is not 0 or 1");
    params.pulse_loss = pulse_loss == 1;
    const auto tap8 = table(lines, "loss_tap8", band_count);
    std::copy(tap8.begin(), tap8.end(), params.loss_tap8.begin());
    const auto tap6 = table(lines, "loss_tap6", band_count);
    std::copy(tap6.begin(), tap6.end(), params.loss_tap6.begin());
    const auto floor8 = table(lines, "loss_floor8", band_count);
    std::copy(floor8.begin(), floor8.end(), params.loss_floor8.begin());
    const auto floor6 = table(lines, "loss_floor6", band_count);
    std::copy(floor6.begin(), floor6.end(), params.loss_floor6.begin());
    params.filter_full = scalar(lines, "filter_full");
    params.filter_half = scalar(lines, "filter_half");
    params.plate_clamp = scalar(lines, "plate_clamp");
    params.pfd_reset = scalar(lines, "pfd_reset");
    params.pfd_dead_zone = scalar(lines, "pfd_dead_zone");
    params.window_early = scalar(lines, "window_early");
    params.window_late = scalar(lines, "window_late");
    params.aperture = scalar(lines, "aperture");
    params.vlow = scalar(lines, "vlow");
    params.vhigh = scalar(lines, "vhigh");
    params.vtop = scalar(lines, "vtop");
    params.vcal = scalar(lines, "vcal");
    params.tau_init = scalar(lines, "tau_init");
    params.tau_cal = scalar(lines, "tau_cal");
    return params;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.empty() || x.size() != y.size()) throw MeasError("interpolate: empty or unequal tables");
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    std::size_t k = 1;
    while (x[k] < at) ++k;
    const double share = (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + share * (y[k] - y[k - 1]);
}

}  // namespace maadll
