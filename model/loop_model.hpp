// Event-driven loop model: line, bias pole, PFD, pump and filter, cycle by cycle
#pragma once

#include <cstdint>
#include <queue>
#include <random>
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

// Band that the calibration's search picks at this period. The search steps up from band 0 at vcal and keeps
// the band below the first long one (band 0 if band 0 is long, band 7 if none is), and a line already long at
// the window top in band 0 stays in band 0 unsearched.
int calibrated_band(const BlockParams& params, double period);

// Last tap that a clk_in pulse of this period reaches through a line of this delay in this band, biased
// at vctrl (8 when the whole line passes it)
int pulse_reach(const BlockParams& params, int band, double delay, double period, double vctrl);

// vctrl at which the line delay of the band equals delay, from the fitted line; throws MeasError outside the grid.
double vctrl_for_delay(const BlockParams& params, int band, double delay);

// Pump window (V). A lock point counts for the bandwidth rows only inside it.
constexpr double window_low = 0.5;
constexpr double window_high = 1.3;

// Line delay, tap 0 to tap 8. 1/D is interpolated linearly in vctrl between grid points, because the cell
// current is linear in vctrl; outside the grid the end value holds.
double line_delay(const BlockParams& params, int band, double vctrl);

// |dD/dv| of the same interpolation (s/V)
double line_slope(const BlockParams& params, int band, double vctrl);

double filter_capacitance(const BlockParams& params, bool half_rate);

// Small-signal loop at a lock point. A first-order DLL corrects a fraction alpha of its error each cycle.
struct LockPoint {
    int band = 0;
    double period = 0;        // s
    double vctrl = 0;         // V
    double kdl = 0;           // s/V
    double pump_current = 0;  // A, mean of up and down at the lock point
    double capacitance = 0;   // F
    double alpha = 0;

    double next_error(double error) const { return (1 - alpha) * error; }
    double bandwidth() const;  // Hz, F ln(1/(1 - alpha)) / 2 pi
};

LockPoint lock_point(const BlockParams& params, int band, double period, bool half_rate);

// Bands whose lock point at this period lies inside the pump window, lowest band first.
std::vector<int> covering_bands(const BlockParams& params, double period);

// Closed-loop -3 dB frequency (Hz) of line delay against input period, from the model's own response to a
// small frequency step at the lock point (see model_bandwidth in loop_model.cpp).
double model_bandwidth(const BlockParams& params, int band, double period, bool half_rate);

// Lowest and highest input frequency with vctrl inside the pump window, over all bands (Hz).
double lowest_frequency(const BlockParams& params);
double highest_frequency(const BlockParams& params);

struct SamplerOutputs {
    std::uint8_t pattern = 0;  // bit k-1 is tap k
    bool early = false;
    bool late = false;
    bool vlow = false;
    bool vhigh = false;
};

class LoopModel {
public:
    LoopModel(const BlockParams& params, bool half_rate, std::uint32_t seed = 1);

    // Controls, effective from the model's present time
    void set_band(int band);
    void set_enable(bool on);
    void set_init(bool on);
    void set_cal_hold(bool on);
    void preset_vctrl(double volts);

    // Next rising reference edge, period (plus any gap in clk_in) after the last one; the first is at time 0.
    // Everything before it is run first. Returns the edge's index.
    long reference_edge(double period, double gap = 0);

    // Runs to a time before the next reference edge, for controls that change inside a cycle.
    void run_to(double time);

    // Sampler as it read on reference edge index; the edge must be a few cycles in the past.
    SamplerOutputs sample(long index);

    double time() const { return now_; }
    double vctrl() const { return vctrl_; }
    double vline() const { return vline_; }
    int band() const { return band_; }
    bool pump_up() const { return up_; }
    bool pump_down() const { return down_; }
    long edges() const { return static_cast<long>(reference_.size()); }

    // Per-cycle errors by count from the flight whose feedback edge first armed the PFD after enable:
    // error n is feedback edge (first + n) minus reference edge (first + n + 1).
    std::vector<double> errors() const;
    long first_flight() const { return armed_flight_; }

    // Delay of the line for the edge launched at reference edge index (NaN until it is known)
    double flight_delay(long index) const { return flights_[index].delay; }

    // Last tap that edge's pulse reaches (-1 until it is known)
    int flight_reach(long index) const { return flights_[index].reach; }

private:
    enum class Kind { middle, feedback, reset };
    struct Event {
        double time;
        long order;
        Kind kind;
        long flight;
        long generation;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    struct Reference {
        double time;
        double high;   // s, clk_in high time after this edge
        double vctrl;  // V, at this edge
    };
    struct Flight {
        double delay;     // s, NaN until the middle of the flight
        double feedback;  // s, tap 8 edge time, NaN until known
        int reach;        // last tap the pulse reaches, -1 until the middle of the flight
    };

    void schedule(double time, Kind kind, long flight = -1);
    void run_until(double time);
    void integrate(double until);
    void on_reference(long index);
    void on_middle(long flight);
    void on_feedback(long flight);
    void on_reset();
    double down_current() const;
    bool random_bit();

    const BlockParams& params_;
    bool half_rate_;
    double capacitance_;

    double now_ = 0;
    double vctrl_ = 0;
    double vline_ = 0;
    double plate_ = 0;  // V, lower node of the switched plates at full rate
    int band_ = 0;
    bool enable_ = false;
    bool init_ = false;
    bool cal_hold_ = false;

    bool armed_ = false;
    long armed_flight_ = -1;
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;
    double up_rise_ = 0;
    double down_rise_ = 0;
    long generation_ = 0;

    std::vector<Reference> reference_;
    std::vector<Flight> flights_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;
    std::mt19937 random_;
};

}  // namespace maadll
