// maadll_ctrl as the loop model sees it, one clk_logic cycle at a time
#pragma once

#include <cstdint>
#include <memory>

#include "loop_model.hpp"

namespace maadll {

struct ControlInputs {
    bool rst_n = false;
    bool half_rate = false;
    unsigned reg_addr = 0;
    unsigned reg_wdata = 0;
    bool reg_write = false;
    SamplerOutputs sampler;
};

struct ControlOutputs {
    unsigned reg_rdata = 0;
    int band = 0;
    bool enable = false;
    bool init = false;
    bool cal_hold = false;
    bool locked = false;  // the divider counts tap 6 while it is high, clk_in otherwise
    unsigned sel_a = 0;
    unsigned sel_b = 0;
    bool copy_sel = false;
    unsigned coarse_sel = 0;
    bool load_pick = false;
};

class Controller {
public:
    virtual ~Controller() = default;

    // Inputs are applied with clk_logic low, then one rising edge; the outputs are read after it.
    virtual ControlOutputs cycle(const ControlInputs& inputs) = 0;

    // Inputs are applied with clk_logic held low and no edge follows, as while the line has lost its pulses.
    // Only asynchronous paths (rst_n, the register read) can move the outputs, so by default they hold.
    virtual ControlOutputs hold(const ControlInputs& inputs, const ControlOutputs& outputs)
    {
        (void)inputs;
        return outputs;
    }
};

// The Verilated rtl/maadll_ctrl.sv (model/ctrl_rtl.cpp, linked into maadll_bench only)
std::unique_ptr<Controller> make_rtl_controller();

// Status register bits (address 3)
namespace status {
constexpr unsigned locked = 1u << 0;
constexpr unsigned calibrated = 1u << 1;
constexpr unsigned cal_failed = 1u << 2;
constexpr unsigned false_lock_seen = 1u << 3;
constexpr unsigned lock_lost = 1u << 4;
constexpr unsigned half_rate = 1u << 5;
}  // namespace status

// Register addresses
namespace reg {
constexpr unsigned control = 0;
constexpr unsigned band = 1;
constexpr unsigned phase = 2;
constexpr unsigned status = 3;
}  // namespace reg

// The loop model closed around a controller. clk_logic is tap 6 divided by 16 (8 at half rate); the sampler
// is read on the reference edge half a clk_logic period before each rising clk_logic edge, which is where its
// strobe lets it update, and the controller's band, enable, init and cal_hold reach the model on that edge.
// A cycle whose line lost most of its pulses before tap 6 has no rising edge: the reference, vctrl and time
// go on, and the controller only sees rst_n.
class ClosedLoop {
public:
    ClosedLoop(const BlockParams& params, Controller& controller, bool half_rate, double period,
               std::uint32_t seed = 1);

    // Host port and reset for the next cycle
    ControlInputs host;

    const ControlOutputs& cycle();

    // Host helpers: each takes one clk_logic cycle
    void write(unsigned address, unsigned data);
    unsigned read(unsigned address);

    // rst_n low for a few cycles, then released; time() is then the release
    void reset(int cycles = 4);

    void set_period(double period) { period_ = period; }
    void pause(double gap) { gap_ += gap; }

    LoopModel& model() { return model_; }
    const ControlOutputs& outputs() const { return outputs_; }
    int divide() const { return divide_; }
    double period() const { return period_; }
    long cycles() const { return cycles_; }
    long stopped_cycles() const { return stopped_; }
    double time() const { return model_.time(); }

private:
    LoopModel model_;
    Controller& controller_;
    ControlOutputs outputs_;
    bool half_rate_;
    int divide_;
    double period_;
    double gap_ = 0;
    long cycles_ = 0;
    long stopped_ = 0;
};

// Runs with the host polling status until lock or cal_failed, or for max_cycles.
struct StartResult {
    bool locked = false;
    bool failed = false;
    double lock_time = 0;  // s from the call to the first cycle that reads locked
    long cycles = 0;
    unsigned status = 0;
};

StartResult run_to_lock(ClosedLoop& loop, long max_cycles);

}  // namespace maadll
