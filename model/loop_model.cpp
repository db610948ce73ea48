#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <string>

#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double unknown = std::numeric_limits<double>::quiet_NaN();

// Longest integration step while a pump switch is on: the pump current is held over each step.
constexpr double pump_step = 10e-12;

// How far back the sampler looks for the flight that set a tap
constexpr long sampler_reach = 4096;

void check_band(int band)
{
    if (band < 0 || band >= band_count) throw MeasError("loop model: band " + std::to_string(band) + " out of range");
}

void check_params(const BlockParams& params)
{
    const std::size_t size = params.vctrl.size();
    if (size < 2) throw MeasError("loop model: the vctrl grid needs two points or more");
    for (std::size_t k = 1; k < size; ++k)
        if (!(params.vctrl[k] > params.vctrl[k - 1])) throw MeasError("loop model: vctrl is not ascending");
    for (int band = 0; band < band_count; ++band) {
        if (params.line_delay[band].size() != size) throw MeasError("loop model: line_delay table of the wrong length");
        for (double delay : params.line_delay[band])
            if (!(delay > 0) || !std::isfinite(delay)) throw MeasError("loop model: line delay not positive");
    }
    for (int band = 0; band < band_count && params.pulse_loss; ++band)
        if (!(params.loss_tap8[band] > 0) || !(params.loss_tap6[band] >= params.loss_tap8[band]))
            throw MeasError("loop model: pulse-loss lengths not positive or tap 6's below tap 8's");
    for (int band = 0; band < band_count && params.pulse_loss; ++band)
        if (!(params.loss_floor8[band] >= 0) || !(params.loss_floor6[band] >= 0))
            throw MeasError("loop model: negative pulse-loss floor");
    if (params.pump_up.size() != size || params.pump_down.size() != size)
        throw MeasError("loop model: pump table of the wrong length");
    if (!(params.vdd > 0)) throw MeasError("loop model: vdd not positive");
    if (!(params.filter_full > 0) || !(params.filter_half > 0)) throw MeasError("loop model: filter not positive");
    if (!(params.bias_tau >= 0)) throw MeasError("loop model: negative bias_tau");
    if (!(params.hold_conductance >= 0)) throw MeasError("loop model: negative hold_conductance");
    if (!(params.plate_clamp > 0)) throw MeasError("loop model: plate_clamp not positive");
    if (!(params.tau_init > 0) || !(params.tau_cal > 0)) throw MeasError("loop model: preset time constant not positive");
    if (!(params.pfd_reset >= 0) || !(params.pfd_dead_zone >= 0) || !(params.aperture >= 0))
        throw MeasError("loop model: negative PFD or sampler time");
}

// Segment k of the grid holds vctrl in [vctrl[k - 1], vctrl[k]], clamped to the ends.
std::size_t segment(const std::vector<double>& grid, double vctrl)
{
    std::size_t k = 1;
    while (k + 1 < grid.size() && grid[k] < vctrl) ++k;
    return k;
}

// Response of the bias pole (time constant tau) to a vctrl ramp from v0 to v1 over h, exact.
double follow_ramp(double vline, double v0, double v1, double h, double tau)
{
    if (tau <= 0) return v1;
    const double decay = std::exp(-h / tau);
    const double slope = (v1 - v0) / h;
    return v1 - slope * tau * (1 - decay) + (vline - v0) * decay;
}

// Response of the bias pole to vctrl relaxing from v0 toward target with time constant tau_v, exact.
double follow_relaxation(double vline, double v0, double target, double tau_v, double h, double tau)
{
    const double v1 = target + (v0 - target) * std::exp(-h / tau_v);
    if (tau <= 0) return v1;
    const double start = v0 - target;
    const double decay = std::exp(-h / tau);
    if (std::fabs(tau_v - tau) < 1e-6 * tau) return target + ((vline - target) + start * h / tau) * decay;
    const double share = start * tau_v / (tau_v - tau);
    return target + share * std::exp(-h / tau_v) + (vline - target - share) * decay;
}

}  // namespace

// Line

double line_delay(const BlockParams& params, int band, double vctrl)
{
    check_band(band);
    const auto& grid = params.vctrl;
    const auto& delay = params.line_delay[band];
    if (grid.size() < 2 || delay.size() != grid.size()) throw MeasError("loop model: no line table");
    if (vctrl <= grid.front()) return delay.front();
    if (vctrl >= grid.back()) return delay.back();
    const std::size_t k = segment(grid, vctrl);
    const double share = (vctrl - grid[k - 1]) / (grid[k] - grid[k - 1]);
    const double speed = 1 / delay[k - 1] + share * (1 / delay[k] - 1 / delay[k - 1]);
    return 1 / speed;
}

double line_slope(const BlockParams& params, int band, double vctrl)
{
    check_band(band);
    const auto& grid = params.vctrl;
    const auto& delay = params.line_delay[band];
    if (grid.size() < 2 || delay.size() != grid.size()) throw MeasError("loop model: no line table");
    if (vctrl < grid.front() || vctrl > grid.back()) return 0;
    const std::size_t k = segment(grid, vctrl);
    const double speed_slope = (1 / delay[k] - 1 / delay[k - 1]) / (grid[k] - grid[k - 1]);
    const double d = line_delay(params, band, vctrl);
    return std::fabs(speed_slope) * d * d;
}

double vctrl_for_delay(const BlockParams& params, int band, double delay)
{
    check_band(band);
    if (!(delay > 0)) throw MeasError("loop model: delay not positive");
    const auto& grid = params.vctrl;
    const auto& table = params.line_delay[band];
    if (grid.size() < 2 || table.size() != grid.size()) throw MeasError("loop model: no line table");

    // The loop starts short at the top of the window, so the first crossing from the top is the lock point.
    const double speed = 1 / delay;
    for (std::size_t k = grid.size() - 1; k >= 1; --k) {
        const double low = 1 / table[k - 1];
        const double high = 1 / table[k];
        if (speed < std::min(low, high) || speed > std::max(low, high)) continue;
        if (high == low) return grid[k];
        return grid[k - 1] + (speed - low) / (high - low) * (grid[k] - grid[k - 1]);
    }
    throw MeasError("loop model: band " + std::to_string(band) + " never reaches " + std::to_string(delay * 1e12) +
                    " ps on the vctrl grid");
}

double filter_capacitance(const BlockParams& params, bool half_rate)
{
    return half_rate ? params.filter_half : params.filter_full;
}

// Small-signal loop

double LockPoint::bandwidth() const
{
    if (!(alpha > 0) || !(alpha < 1)) return unknown;
    return std::log(1 / (1 - alpha)) / (2 * pi * period);
}

LockPoint lock_point(const BlockParams& params, int band, double period, bool half_rate)
{
    LockPoint lock;
    lock.band = band;
    lock.period = period;
    lock.vctrl = vctrl_for_delay(params, band, period);
    lock.kdl = line_slope(params, band, lock.vctrl);
    lock.pump_current = (interpolate(params.vctrl, params.pump_up, lock.vctrl) +
                         interpolate(params.vctrl, params.pump_down, lock.vctrl)) / 2;
    lock.capacitance = filter_capacitance(params, half_rate);
    lock.alpha = lock.pump_current * lock.kdl / lock.capacitance;
    return lock;
}

std::vector<int> covering_bands(const BlockParams& params, double period)
{
    std::vector<int> bands;
    for (int band = 0; band < band_count; ++band) {
        double vctrl = 0;
        try {
            vctrl = vctrl_for_delay(params, band, period);
        } catch (const MeasError&) {
            continue;
        }
        if (vctrl >= window_low && vctrl <= window_high) bands.push_back(band);
    }
    return bands;
}

double lowest_frequency(const BlockParams& params)
{
    double lowest = std::numeric_limits<double>::infinity();
    for (int band = 0; band < band_count; ++band)
        lowest = std::min(lowest, 1 / line_delay(params, band, window_low));
    return lowest;
}

double highest_frequency(const BlockParams& params)
{
    double highest = 0;
    for (int band = 0; band < band_count; ++band)
        highest = std::max(highest, 1 / line_delay(params, band, window_high));
    return highest;
}

// At the window top the sampler reads tap 6 high once band 0 passes 2T/3, and the search is skipped.
int calibrated_band(const BlockParams& params, double period)
{
    if (!(line_delay(params, 0, params.vtop) < 2.0 * period / 3.0)) return 0;
    for (int band = 0; band < band_count; ++band)
        if (!(line_delay(params, band, params.vcal) < period)) return std::max(band - 1, 0);
    return band_count - 1;
}

// Only taps 6 and 8 are measured. A line past tap 8's limit is taken to lose tap 7 as well, and one past tap
// 6's limit to keep taps 1 to 5, which nothing reads while clk_logic is stopped. The loss window of tap k is
//   D >= loss_tapk * T  and  vctrl >= loss_floork,
// and below the floor line_bias's floor current carries the pulses through a line of any length. Without loss
// tables every pulse reaches tap 8.
int pulse_reach(const BlockParams& params, int band, double delay, double period, double vctrl)
{
    check_band(band);
    if (!params.pulse_loss) return 8;
    if (delay < params.loss_tap8[band] * period || vctrl < params.loss_floor8[band]) return 8;
    if (delay < params.loss_tap6[band] * period || vctrl < params.loss_floor6[band]) return 6;
    return 5;
}

// The event model

LoopModel::LoopModel(const BlockParams& params, bool half_rate, std::uint32_t seed)
    : params_(params), half_rate_(half_rate), random_(seed)
{
    check_params(params);
    capacitance_ = filter_capacitance(params, half_rate);
}

void LoopModel::set_band(int band)
{
    check_band(band);
    band_ = band;
}

void LoopModel::set_enable(bool on)
{
    if (on == enable_) return;
    enable_ = on;
    armed_ = false;
    up_ = false;
    down_ = false;
    resetting_ = false;
    ++generation_;
    if (on) armed_flight_ = -1;
}

void LoopModel::set_init(bool on)
{
    init_ = on;
}

void LoopModel::set_cal_hold(bool on)
{
    cal_hold_ = on;
}

// The switched plates are taken to rest at 0 V under a preset, as they do after a long time at one vctrl.
void LoopModel::preset_vctrl(double volts)
{
    vctrl_ = volts;
    vline_ = volts;
    plate_ = 0;
}

void LoopModel::schedule(double time, Kind kind, long flight)
{
    events_.push(Event{time, order_++, kind, flight, generation_});
}

long LoopModel::reference_edge(double period, double gap)
{
    if (!(period > 0) || !(gap >= 0)) throw MeasError("loop model: bad reference period or gap");
    const double time = reference_.empty() ? 0 : reference_.back().time + period + gap;
    run_until(time);
    integrate(time);

    const long index = static_cast<long>(reference_.size());
    reference_.push_back(Reference{time, period / 2, vctrl_});
    flights_.push_back(Flight{unknown, unknown, -1});
    on_reference(index);
    return index;
}

void LoopModel::run_to(double time)
{
    if (time < now_) throw MeasError("loop model: time runs backwards");
    run_until(time);
    integrate(time);
}

void LoopModel::run_until(double time)
{
    while (!events_.empty() && events_.top().time <= time) {
        const Event event = events_.top();
        events_.pop();
        integrate(event.time);
        switch (event.kind) {
        case Kind::middle:
            on_middle(event.flight);
            break;
        case Kind::feedback:
            on_feedback(event.flight);
            break;
        case Kind::reset:
            if (event.generation == generation_) on_reset();
            break;
        }
    }
}

// vctrl follows dv/dt = I(v_line)/C + (vtop - v)/tau_init + (vcal - v)/tau_cal, each term while its switch is
// on, and v_line follows vctrl through the bias pole. The pump mirrors line_bias's ipump, so its current is
// read at v_line, behind the same pole as the cells. At full rate C is filter_half while the pump pulls vctrl
// down with the switched plates clamped, and filter_full otherwise.
void LoopModel::integrate(double until)
{
    while (now_ < until) {
        double step = until - now_;
        if (up_ || down_) step = std::min(step, pump_step);
        const double end = step == until - now_ ? until : now_ + step;

        double current = 0;
        if (up_) current += interpolate(params_.vctrl, params_.pump_up, vline_);
        if (down_) current -= down_current();
        const bool plates = !half_rate_ && plate_ <= -params_.plate_clamp && current < 0;
        double drive = current / (plates ? params_.filter_half : capacitance_);
        double rate = 0;
        if (init_) {
            drive += params_.vtop / params_.tau_init;
            rate += 1 / params_.tau_init;
        }
        if (cal_hold_) {
            drive += params_.vcal / params_.tau_cal;
            rate += 1 / params_.tau_cal;
        }

        const double start = vctrl_;
        if (rate == 0) {
            vctrl_ = start + drive * step;
            vline_ = follow_ramp(vline_, start, vctrl_, step, params_.bias_tau);
        } else {
            const double target = drive / rate;
            vctrl_ = target + (start - target) * std::exp(-step * rate);
            vline_ = follow_relaxation(vline_, start, target, 1 / rate, step, params_.bias_tau);
        }
        vctrl_ = std::clamp(vctrl_, 0.0, params_.vdd);
        if (!half_rate_) plate_ = std::max(plate_ + vctrl_ - start, -params_.plate_clamp);
        now_ = end;
    }
}

// Inside the window the servo holds the sink to its table. Below it, with dn held, the sink drains vctrl as
// hold_conductance would, because line_bias, the pump's reference and the servo's replica lag vctrl there. The
// model keeps the hold while vctrl stays below the window, but on transistors it ends once the replica has come
// down to vctrl, and the static table holds again after a long rest there.
double LoopModel::down_current() const
{
    const double table = interpolate(params_.vctrl, params_.pump_down, vline_);
    if (vctrl_ >= window_low) return table;
    return std::max(table, params_.hold_conductance * vctrl_);
}

void LoopModel::on_reference(long index)
{
    // Launch: the delay is read at the middle of the flight, after this cycle's pump pulse.
    schedule(now_ + line_delay(params_, band_, vline_) / 2, Kind::middle, index);

    if (!enable_ || !armed_ || resetting_ || up_) return;
    up_ = true;
    up_rise_ = now_;
    if (down_) {
        resetting_ = true;
        schedule(now_ + params_.pfd_reset, Kind::reset);
    }
}

void LoopModel::on_middle(long flight)
{
    const double launch = reference_[flight].time;
    const double arrival = std::max(now_, launch + line_delay(params_, band_, vline_));
    flights_[flight].delay = arrival - launch;

    // A pulse that dies in the line leaves tap 8 high, and the PFD sees no feedback edge.
    flights_[flight].reach = pulse_reach(params_, band_, arrival - launch, 2 * reference_[flight].high, vline_);
    if (flights_[flight].reach == 8) schedule(arrival, Kind::feedback, flight);
}

void LoopModel::on_feedback(long flight)
{
    flights_[flight].feedback = now_;
    if (!enable_) return;

    // Start rule: reference edges count only after the first feedback edge since enable.
    if (!armed_) {
        armed_ = true;
        armed_flight_ = flight;
    }
    if (resetting_ || down_) return;
    down_ = true;
    down_rise_ = now_;
    if (up_) {
        resetting_ = true;
        schedule(now_ + params_.pfd_reset, Kind::reset);
    }
}

void LoopModel::on_reset()
{
    // Inside the dead zone the leading pulse moves no net charge, so its extra width is taken back here.
    const double lead = down_rise_ - up_rise_;
    if (std::fabs(lead) < params_.pfd_dead_zone) {
        if (lead > 0)
            vctrl_ -= interpolate(params_.vctrl, params_.pump_up, vline_) * lead / capacitance_;
        else
            vctrl_ -= down_current() * lead / capacitance_;
        if (params_.bias_tau <= 0) vline_ = vctrl_;
    }
    up_ = false;
    down_ = false;
    resetting_ = false;
}

bool LoopModel::random_bit()
{
    return (random_() >> 31) & 1u;
}

std::vector<double> LoopModel::errors() const
{
    std::vector<double> result;
    if (armed_flight_ < 0) return result;
    for (std::size_t n = static_cast<std::size_t>(armed_flight_); n + 1 < reference_.size(); ++n) {
        if (std::isnan(flights_[n].feedback)) break;
        result.push_back(flights_[n].feedback - reference_[n + 1].time);
    }
    return result;
}

SamplerOutputs LoopModel::sample(long index)
{
    if (index < 0 || index >= static_cast<long>(reference_.size())) throw MeasError("loop model: no such reference edge");
    const double strobe = reference_[index].time;
    SamplerOutputs out;

    // Tap k of flight j rises at launch + k D / 8 and falls clk_in's high time later.
    for (int tap = 1; tap <= 8; ++tap) {
        long found = -1;
        for (long j = index; j >= 0 && j > index - sampler_reach; --j) {
            if (std::isnan(flights_[j].delay)) continue;
            if (reference_[j].time + tap * flights_[j].delay / 8 <= strobe) {
                found = j;
                break;
            }
        }
        if (found < 0) continue;
        if (flights_[found].reach < tap) {
            out.pattern |= static_cast<std::uint8_t>(1u << (tap - 1));
            continue;
        }
        const double rise = reference_[found].time + tap * flights_[found].delay / 8;
        const double fall = rise + reference_[found].high;
        double next = std::numeric_limits<double>::infinity();
        const long after = found + 1;
        if (after < static_cast<long>(flights_.size()) && !std::isnan(flights_[after].delay))
            next = reference_[after].time + tap * flights_[after].delay / 8;
        const double distance = std::min({strobe - rise, std::fabs(fall - strobe), next - strobe});
        const bool high = distance < params_.aperture ? random_bit() : strobe < fall;
        if (high) out.pattern |= static_cast<std::uint8_t>(1u << (tap - 1));
    }

    // Early and late from the tap 8 edge nearest the sampling edge
    double nearest = std::numeric_limits<double>::infinity();
    const long last = std::min<long>(index + 8, static_cast<long>(flights_.size()) - 1);
    for (long j = last; j >= 0 && j > index - sampler_reach; --j) {
        if (std::isnan(flights_[j].delay) || flights_[j].reach < 8) continue;
        const double error = reference_[j].time + flights_[j].delay - strobe;
        if (std::fabs(error) < std::fabs(nearest)) nearest = error;
    }
    if (std::isfinite(nearest)) {
        out.late = nearest > params_.window_late;
        out.early = nearest < -params_.window_early;
    }

    out.vlow = reference_[index].vctrl < params_.vlow;
    out.vhigh = reference_[index].vctrl > params_.vhigh;
    return out;
}

// Runs on a preset vctrl

std::vector<double> run_model_steps(const BlockParams& params, const LoopStimulus& stimulus)
{
    if (!(stimulus.period > 0) || stimulus.cycles_before_step < 0 || stimulus.cycles_after_step < 0)
        throw MeasError("loop model: bad stimulus");
    LoopModel model(params, stimulus.half_rate);
    model.set_band(stimulus.band);
    model.preset_vctrl(stimulus.start_vctrl);

    // A few edges with the pump off fill the line before enable.
    for (int k = 0; k < 4; ++k) model.reference_edge(stimulus.period);
    model.set_enable(true);

    const std::size_t total = static_cast<std::size_t>(stimulus.cycles_before_step + stimulus.cycles_after_step);
    const double stepped = stimulus.period / (1 + stimulus.frequency_step);
    const long guess = model.edges() - 1;
    std::vector<double> errors;
    for (long limit = 4 * static_cast<long>(total) + 64; limit > 0; --limit) {
        errors = model.errors();
        if (errors.size() >= total) break;
        const long first = model.first_flight() >= 0 ? model.first_flight() : guess;
        const long cycle = model.edges() - 1 - first;
        model.reference_edge(cycle >= stimulus.cycles_before_step ? stepped : stimulus.period);
    }
    if (errors.size() < total) throw MeasError("loop model: the line passed too few edges after enable");
    errors.resize(total);
    return errors;
}

// Closed-loop bandwidth from the model: settle at the lock point, step the input period, and take the line
// delay's step response as the transfer from input period to line delay. Its differences are the impulse
// response, whose spectrum is scanned for the first point below 1/sqrt(2).
double model_bandwidth(const BlockParams& params, int band, double period, bool half_rate)
{
    const LockPoint lock = lock_point(params, band, period, half_rate);
    constexpr int settle_cycles = 3000;
    constexpr int response_cycles = 4000;
    const double step = std::max(0.01 * period, 20 * params.pfd_dead_zone);
    const double stepped = period - step;

    LoopModel model(params, half_rate);
    model.set_band(band);
    model.preset_vctrl(lock.vctrl);
    for (int k = 0; k < 4; ++k) model.reference_edge(period);
    model.set_enable(true);
    for (int k = 0; k < settle_cycles; ++k) model.reference_edge(period);

    // The last launch before the step is the reference for the response.
    const long before = model.edges() - 1;
    for (int k = 0; k < response_cycles + 8; ++k) model.reference_edge(stepped);
    double settled = 0;
    constexpr int average = 100;
    for (long j = before - average + 1; j <= before; ++j) settled += model.flight_delay(j);
    settled /= average;

    std::vector<double> impulse;
    double previous = 0;
    for (long j = before + 1; j <= before + response_cycles; ++j) {
        const double response = (model.flight_delay(j) - settled) / (stepped - period);
        impulse.push_back(response - previous);
        previous = response;
    }
    if (std::fabs(previous - 1) > 0.1)
        throw MeasError("loop model: band " + std::to_string(band) + " does not follow a period step");

    auto gain = [&](double omega) {
        std::complex<double> sum = 0;
        for (std::size_t n = 0; n < impulse.size(); ++n)
            sum += impulse[n] * std::polar(1.0, -omega * static_cast<double>(n));
        return std::abs(sum);
    };
    const double corner = 1 / std::sqrt(2.0);
    constexpr int scan = 2000;
    double low = 0;
    double high = -1;
    for (int k = 1; k <= scan; ++k) {
        const double omega = pi * k / scan;
        if (gain(omega) < corner) {
            high = omega;
            break;
        }
        low = omega;
    }
    if (high < 0) throw MeasError("loop model: band " + std::to_string(band) + " has no -3 dB point below F/2");
    for (int k = 0; k < 40; ++k) {
        const double middle = (low + high) / 2;
        (gain(middle) < corner ? high : low) = middle;
    }
    return (low + high) / 2 / (2 * pi * period);
}

}  // namespace maadll
