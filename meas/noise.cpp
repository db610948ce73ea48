#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double pi = 3.14159265358979323846;

double trapezoid(const std::vector<double>& x, const std::vector<double>& y)
{
    double sum = 0;
    for (std::size_t k = 1; k < x.size(); ++k) sum += 0.5 * (y[k] + y[k - 1]) * (x[k] - x[k - 1]);
    return sum;
}

void check_isf(const Isf& isf)
{
    if (isf.time.size() < 2 || isf.time.size() != isf.shift.size()) throw MeasError("noise: ISF needs two or more samples");
    for (std::size_t k = 1; k < isf.time.size(); ++k)
        if (!(isf.time[k] > isf.time[k - 1])) throw MeasError("noise: ISF kick times must ascend");
    for (double s : isf.shift)
        if (!std::isfinite(s)) throw MeasError("noise: ISF sample is not a number");
    if (isf.carry.empty()) return;
    if (isf.carry.size() != isf.time.size()) throw MeasError("noise: ISF carry needs one sample per kick");
    if (!(isf.memory >= 0 && isf.memory < 1)) throw MeasError("noise: ISF memory must lie in [0, 1)");
    for (double s : isf.carry)
        if (!std::isfinite(s)) throw MeasError("noise: ISF carry sample is not a number");
}

}  // namespace

double Isf::integral() const
{
    check_isf(*this);
    if (carry.empty()) return trapezoid(time, shift);
    return trapezoid(time, shift) + trapezoid(time, carry) / (1 - memory);
}

double Isf::square_integral() const
{
    check_isf(*this);
    std::vector<double> square;
    for (double s : shift) square.push_back(s * s);
    if (carry.empty()) return trapezoid(time, square);
    std::vector<double> carried;
    for (double s : carry) carried.push_back(s * s);
    return trapezoid(time, square) + trapezoid(time, carried) / (1 - memory * memory);
}

double NoiseDensity::flicker_at(double f) const
{
    if (frequency.size() < 2 || !(f > 0)) throw MeasError("noise: flicker density needs a grid and f > 0");
    if (f <= frequency.front()) return flicker.front() * frequency.front() / f;
    if (f >= frequency.back()) return flicker.back() * frequency.back() / f;
    const auto upper = std::upper_bound(frequency.begin(), frequency.end(), f);
    const std::size_t k = upper - frequency.begin();
    const double low = flicker[k - 1];
    const double high = flicker[k];
    if (!(low > 0) || !(high > 0)) return low + (high - low) * (f - frequency[k - 1]) / (frequency[k] - frequency[k - 1]);
    const double t = std::log(f / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    return std::exp(std::log(low) + t * (std::log(high) - std::log(low)));
}

double NoiseDensity::thermal_level() const
{
    double sum = 0;
    int count = 0;
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (frequency[k] >= 10e6 && frequency[k] <= 320e6) {
            sum += thermal[k];
            ++count;
        }
    if (count == 0) throw MeasError("noise: the density has no point between 10 and 320 MHz");
    return sum / count;
}

NoiseDensity read_noise_raw(std::istream& in)
{
    std::string line;
    std::size_t variables = 0;
    std::size_t points = 0;
    std::vector<std::string> names;
    bool values = false;
    while (std::getline(in, line)) {
        if (line.rfind("No. Variables:", 0) == 0) variables = std::stoul(line.substr(14));
        if (line.rfind("No. Points:", 0) == 0) points = std::stoul(line.substr(11));
        if (line == "Variables:") {
            for (std::size_t k = 0; k < variables && std::getline(in, line); ++k) {
                std::istringstream fields(line);
                std::size_t index = 0;
                std::string name;
                if (!(fields >> index >> name) || index != k) throw MeasError("noise: bad variable line in raw file");
                names.push_back(name);
            }
        }
        if (line == "Values:") {
            values = true;
            break;
        }
    }
    if (!values || variables == 0 || points == 0 || names.size() != variables)
        throw MeasError("noise: raw file has no complete header");

    const auto number = [&](double& value) {
        std::string token;
        if (!(in >> token)) return false;
        char* end = nullptr;
        value = std::strtod(token.c_str(), &end);
        return end != token.c_str() && *end == '\0' && std::isfinite(value);
    };
    std::vector<std::vector<double>> rows(points, std::vector<double>(variables));
    for (std::size_t p = 0; p < points; ++p) {
        double index = 0;
        if (!number(index) || index != static_cast<double>(p)) throw MeasError("noise: raw file ends early or is out of order");
        for (std::size_t v = 0; v < variables; ++v)
            if (!number(rows[p][v])) throw MeasError("noise: bad value in raw file");
    }
    double extra = 0;
    if (number(extra)) throw MeasError("noise: raw file has more points than its header says");

    const auto find = [&](const std::string& name) {
        const auto found = std::find(names.begin(), names.end(), name);
        if (found == names.end()) throw MeasError("noise: raw file has no " + name);
        return static_cast<std::size_t>(found - names.begin());
    };
    const std::size_t frequency = find("frequency");
    const std::size_t total = find("onoise_spectrum");
    std::vector<std::size_t> flicker;
    for (std::size_t v = 0; v < names.size(); ++v)
        if (names[v].size() > 7 && names[v].compare(names[v].size() - 6, 6, "1overf") == 0 &&
            (names[v][names[v].size() - 7] == '_' || names[v][names[v].size() - 7] == '.'))
            flicker.push_back(v);
    if (flicker.empty()) throw MeasError("noise: raw file has no flicker contributions");

    NoiseDensity density;
    for (const auto& row : rows) {
        double pink = 0;
        for (std::size_t v : flicker) pink += row[v] * row[v];
        const double all = row[total] * row[total];
        if (!density.frequency.empty() && !(row[frequency] > density.frequency.back()))
            throw MeasError("noise: raw file frequencies do not ascend");
        density.frequency.push_back(row[frequency]);
        density.flicker.push_back(pink);
        density.thermal.push_back(std::max(0.0, all - pink));
    }
    return density;
}

NoiseDensity read_noise_raw_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw MeasError("noise: can't read " + path);
    try {
        return read_noise_raw(in);
    } catch (const MeasError& error) {
        throw MeasError(std::string(error.what()) + " (" + path + ")");
    }
}

LoopResponse::LoopResponse(std::vector<double> impulse) : impulse_(std::move(impulse))
{
    if (impulse_.size() < 4) throw MeasError("noise: loop impulse response too short");
    double sum = 0;
    for (double h : impulse_) {
        if (!std::isfinite(h)) throw MeasError("noise: loop impulse response is not a number");
        sum += h;
    }
    if (!(std::fabs(sum - 1) < 0.1)) throw MeasError("noise: the loop does not follow a step (gain " + std::to_string(sum) + ")");
    for (double& h : impulse_) h /= sum;

    // The tail past the loop's memory only adds rounding, so it is cut where the step response has settled.
    double step = 0;
    for (double h : impulse_) {
        step += h;
        residue_.push_back(1 - step);
    }
    std::size_t length = impulse_.size();
    while (length > 4 && std::fabs(residue_[length - 1]) < 1e-9 && std::fabs(impulse_[length - 1]) < 1e-9) --length;
    impulse_.resize(length);
    residue_.resize(length);
}

std::complex<double> LoopResponse::at(double omega) const
{
    std::complex<double> sum = 0;
    for (std::size_t n = 0; n < impulse_.size(); ++n) sum += impulse_[n] * std::polar(1.0, -omega * static_cast<double>(n));
    return sum;
}

std::complex<double> LoopResponse::held_charge(double omega) const
{
    std::complex<double> sum = 0;
    for (std::size_t n = 0; n < residue_.size(); ++n) sum += residue_[n] * std::polar(1.0, -omega * static_cast<double>(n));
    return sum;
}

double LoopResponse::corner() const
{
    const double level = 1 / std::sqrt(2.0);
    constexpr int scan = 2000;
    double low = 0;
    double high = -1;
    for (int k = 1; k <= scan; ++k) {
        const double omega = pi * k / scan;
        if (std::abs(at(omega)) < level) {
            high = omega;
            break;
        }
        low = omega;
    }
    if (high < 0) return -1;
    for (int k = 0; k < 40; ++k) {
        const double middle = (low + high) / 2;
        (std::abs(at(middle)) < level ? high : low) = middle;
    }
    return (low + high) / 2;
}

std::vector<double> first_order_impulse(double alpha, std::size_t length)
{
    std::vector<double> impulse(length, 0.0);
    for (std::size_t n = 1; n < length; ++n) impulse[n] = alpha * std::pow(1 - alpha, static_cast<double>(n - 1));
    return impulse;
}

double cell_weight(int cell, int code)
{
    if (cell < 1 || cell > 8 || code < 0 || code > 15) throw MeasError("noise: cell or code out of range");
    const int k = code / 2;
    const int h = code % 2;
    return 0.5 * (cell <= k ? 1 : 0) + 0.5 * (cell <= k + h ? 1 : 0);
}

double correction_share(int code)
{
    if (code < 0 || code > 15) throw MeasError("noise: code out of range");
    return code / 16.0;
}

double path_gain(Path path, int cell, int code, double omega, const LoopResponse& loop,
                 const std::vector<double>& kick, double period)
{
    const double share = correction_share(code);
    const std::complex<double> h = loop.at(omega);
    const std::complex<double> advance = std::polar(1.0, omega);
    switch (path) {
    case Path::direct:
        return 1;
    case Path::common:
        return std::norm(1.0 - share * h * (1.0 - advance));
    case Path::cell:
        return std::norm(cell_weight(cell, code) - share * h);
    case Path::loop_only:
        return std::norm(share * h);
    case Path::all_cells: {
        if (kick.empty()) throw MeasError("noise: bias source without a kick response");
        std::complex<double> response = 0;
        for (std::size_t n = 0; n < kick.size(); ++n) response += kick[n] * std::polar(1.0, -omega * static_cast<double>(n));
        return std::norm(share * (1.0 - h) * response) * period * period;
    }
    case Path::held_charge:
        if (kick.empty()) throw MeasError("noise: vctrl source without its step per unit charge");
        return std::norm(share * kick.front() * loop.held_charge(omega)) * period * period;
    }
    throw MeasError("noise: unknown path");
}

Source isf_source(const std::string& group, const std::string& name, Path path, int cell, const Isf& isf,
                  const NoiseDensity& density, double period)
{
    Source source;
    source.group = group;
    source.name = name;
    source.path = path;
    source.cell = cell;
    source.density = &density;
    source.white_scale = period * isf.square_integral();
    const double slow = isf.integral();
    source.flicker_scale = slow * slow;
    return source;
}

double Jitter::rms() const
{
    return std::sqrt(flicker + thermal);
}

namespace {

struct Density {
    double flicker = 0;
    double thermal = 0;
};

Density shaped(const Source& source, int code, const LoopResponse& loop, double period, double f)
{
    if (source.density == nullptr) throw MeasError("noise: source " + source.name + " has no density");
    const double omega = 2 * pi * f * period;
    const double gain = path_gain(source.path, source.cell, code, omega, loop, source.kick, period);
    Density d;
    d.flicker = gain * source.flicker_scale * source.density->flicker_at(f);
    d.thermal = gain * source.white_scale * source.density->thermal_level();
    return d;
}

}  // namespace

CodeJitter code_jitter(const std::vector<Source>& sources, int code, const LoopResponse& loop, double period,
                       double f_low, double f_high)
{
    if (!(f_low > 0) || !(f_high > f_low)) throw MeasError("noise: bad integration band");
    if (f_high > 0.5 / period * (1 + 1e-9)) throw MeasError("noise: the band reaches past half the clock rate");
    constexpr int per_decade = 100;
    const int steps = std::max(2, static_cast<int>(std::ceil(std::log10(f_high / f_low) * per_decade)));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k) grid.push_back(f_low * std::pow(f_high / f_low, static_cast<double>(k) / steps));

    CodeJitter result;
    std::map<std::string, std::size_t> index;
    for (const auto& source : sources) {
        if (!index.count(source.group)) {
            index[source.group] = result.groups.size();
            result.groups.push_back({source.group, Jitter{}});
        }
        std::vector<double> flicker;
        std::vector<double> thermal;
        for (double f : grid) {
            const Density d = shaped(source, code, loop, period, f);
            flicker.push_back(d.flicker);
            thermal.push_back(d.thermal);
        }
        Jitter& group = result.groups[index[source.group]].second;
        const double pink = trapezoid(grid, flicker);
        const double white = trapezoid(grid, thermal);
        group.flicker += pink;
        group.thermal += white;
        result.total.flicker += pink;
        result.total.thermal += white;
    }
    return result;
}

std::vector<std::pair<std::string, double>> group_density(const std::vector<Source>& sources, int code,
                                                          const LoopResponse& loop, double period, double f)
{
    std::vector<std::pair<std::string, double>> result;
    std::map<std::string, std::size_t> index;
    for (const auto& source : sources) {
        if (!index.count(source.group)) {
            index[source.group] = result.size();
            result.push_back({source.group, 0.0});
        }
        const Density d = shaped(source, code, loop, period, f);
        result[index[source.group]].second += d.flicker + d.thermal;
    }
    return result;
}

}  // namespace maadll
