#include "controller.hpp"

namespace maadll {

ClosedLoop::ClosedLoop(const BlockParams& params, Controller& controller, bool half_rate, double period,
                       std::uint32_t seed)
    : model_(params, half_rate, seed),
      controller_(controller),
      half_rate_(half_rate),
      divide_(half_rate ? 8 : 16),
      period_(period)
{
    host.half_rate = half_rate;
}

const ControlOutputs& ClosedLoop::cycle()
{
    long last = 0;
    for (int edge = 0; edge < divide_; ++edge) {
        last = model_.reference_edge(period_, gap_);
        gap_ = 0;
    }

    // The divider counts tap 6 in lock and clk_in otherwise, so out of lock the logic is clocked whatever the
    // line does. In lock, clk_logic needs the tap 6 pulses of at least half of this cycle's flights that are
    // past the middle of the line.
    const bool from_clk_in = !outputs_.locked;
    int known = 0;
    int passed = 0;
    for (long index = last - divide_ + 1; index <= last; ++index) {
        const int reach = model_.flight_reach(index);
        if (reach < 0) continue;
        ++known;
        if (reach >= 6) ++passed;
    }

    ControlInputs inputs = host;
    inputs.half_rate = half_rate_;
    if (from_clk_in || (known > 0 && 2 * passed >= known)) {
        const long strobe = last - divide_ / 2;
        if (strobe >= 0) inputs.sampler = model_.sample(strobe);
        outputs_ = controller_.cycle(inputs);
    } else {
        outputs_ = controller_.hold(inputs, outputs_);
        ++stopped_;
    }

    model_.set_band(outputs_.band);
    model_.set_enable(outputs_.enable);
    model_.set_init(outputs_.init);
    model_.set_cal_hold(outputs_.cal_hold);
    ++cycles_;
    return outputs_;
}

void ClosedLoop::write(unsigned address, unsigned data)
{
    host.reg_addr = address;
    host.reg_wdata = data;
    host.reg_write = true;
    cycle();
    host.reg_write = false;
}

unsigned ClosedLoop::read(unsigned address)
{
    host.reg_addr = address;
    return cycle().reg_rdata;
}

void ClosedLoop::reset(int cycles)
{
    host.rst_n = false;
    for (int k = 0; k < cycles; ++k) cycle();
    host.rst_n = true;
}

StartResult run_to_lock(ClosedLoop& loop, long max_cycles)
{
    StartResult result;
    const double start = loop.time();
    for (; result.cycles < max_cycles; ++result.cycles) {
        result.status = loop.read(reg::status);
        if (result.status & status::locked) {
            result.locked = true;
            result.lock_time = loop.time() - start;
            ++result.cycles;
            break;
        }
        if (result.status & status::cal_failed) {
            result.failed = true;
            ++result.cycles;
            break;
        }
    }
    return result;
}

}  // namespace maadll
