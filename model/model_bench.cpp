#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "benches.hpp"
#include "characterise.hpp"
#include "controller.hpp"
#include "loop_model.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double pi = 3.14159265358979323846;

// Cold start and out-of-band runs stop after this many clk_logic cycles. The sequence from reset to
// cal_failed takes about 270 (init 20, search 72, preset 16, time-out 160), and at 40 MHz the limit is 25 us,
// two and a half times the cold-start row. A limit in seconds would cut the slow clk_logic of a low input short.
constexpr long run_limit_cycles = 1000;

struct Mode {
    const char* name;
    double period;
    bool half_rate;
};

const Mode modes[] = {{"640", 1 / 640e6, false}, {"320", 1 / 320e6, true}};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

StartResult cold_start(const BlockParams& params, bool half_rate, double period, long* stopped = nullptr)
{
    auto controller = make_rtl_controller();
    ClosedLoop loop(params, *controller, half_rate, period);
    loop.model().preset_vctrl(0);
    loop.reset();
    const StartResult result = run_to_lock(loop, run_limit_cycles);
    if (stopped != nullptr) *stopped = loop.stopped_cycles();
    return result;
}

int report(const BlockParams& params)
{
    if (!(params.bias_tau > 0)) throw MeasError("model bench: characterisation gave no bias pole");
    int status = 0;

    // Bandwidth at every covering band's lock point. The closed form holds for a first-order loop; where the
    // bias pole moves the model's simulated response more than 5% away from it, the simulated figure is used.
    const double pole = 1 / (2 * pi * params.bias_tau);
    double highest = 0;
    for (const Mode& mode : modes) {
        const auto bands = covering_bands(params, mode.period);
        if (bands.empty()) {
            std::fprintf(stderr, "model bench: no band covers %s MHz inside the window\n", mode.name);
            status = 1;
        }
        for (int band : bands) {
            const LockPoint lock = lock_point(params, band, mode.period, mode.half_rate);
            const double first_order = lock.bandwidth();
            const double simulated = model_bandwidth(params, band, mode.period, mode.half_rate);
            const bool pole_matters = !(std::fabs(simulated / first_order - 1) <= 0.05);
            const double bandwidth = pole_matters ? simulated : first_order;
            const std::string suffix = std::string(mode.name) + "_b" + std::to_string(band);
            print("lock_vctrl_" + suffix, lock.vctrl);
            print("kdl_ps_per_v_" + suffix, lock.kdl * 1e12);
            print("pump_ua_" + suffix, lock.pump_current * 1e6);
            print("alpha_" + suffix, lock.alpha);
            print("bandwidth_first_order_mhz_" + suffix, first_order / 1e6);
            print("bandwidth_simulated_mhz_" + suffix, simulated / 1e6);
            if (!std::isfinite(bandwidth)) {
                std::fprintf(stderr, "model bench: no bandwidth for band %d at %s MHz\n", band, mode.name);
                status = 1;
                continue;
            }
            print(std::string("bandwidth_") + mode.name + "_mhz", bandwidth / 1e6);
            highest = std::max(highest, bandwidth);
        }
    }
    if (highest > 0) print("bias_pole_ratio", pole / highest);
    print("bias_pole_mhz", pole / 1e6);

    // Cold start through maadll_ctrl
    for (const Mode& mode : modes) {
        long stopped = 0;
        const StartResult start = cold_start(params, mode.half_rate, mode.period, &stopped);
        if (!start.locked) {
            std::fprintf(stderr,
                         "model bench: no lock at %s MHz within %ld clk_logic cycles of reset (%s, clk_logic stopped "
                         "for %ld)\n",
                         mode.name, run_limit_cycles, start.failed ? "cal_failed" : "still trying", stopped);
            status = 1;
            continue;
        }
        print("lock_time_us", start.lock_time * 1e6);
        print(std::string("lock_time_us_") + mode.name, start.lock_time * 1e6);
    }

    // Out-of-band inputs from reset must end in cal_failed.
    const double high_input = 1.1 * highest_frequency(params);
    const double low_input = 0.9 * lowest_frequency(params);
    print("out_of_band_high_mhz", high_input / 1e6);
    print("out_of_band_low_mhz", low_input / 1e6);
    int misses = 0;
    for (const Mode& mode : {Mode{"high", 1 / high_input, false}, Mode{"low", 1 / low_input, true}}) {
        long stopped = 0;
        const StartResult start = cold_start(params, mode.half_rate, mode.period, &stopped);
        if (!start.failed) {
            std::fprintf(stderr, "model bench: the %s out-of-band input ended %s, not in cal_failed (clk_logic stopped for %ld)\n",
                         mode.name, start.locked ? "locked" : "still trying", stopped);
            ++misses;
        }
    }
    print("out_of_band_failures", misses);
    return status;
}

}  // namespace

int model_bench(const BenchEnv& env)
{
    const BlockParams params = characterise(env);
    std::ofstream out(env.dir + "/block_params.txt");
    write_params(out, params);
    if (!out) throw MeasError("model bench: can't write block_params.txt");
    return report(params);
}

int model_report(const std::string& params_file)
{
    std::ifstream in(params_file);
    if (!in) throw MeasError("model bench: can't read " + params_file);
    return report(read_params(in));
}

}  // namespace maadll
