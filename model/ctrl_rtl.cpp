#include <memory>

#include "Vmaadll_ctrl.h"
#include "controller.hpp"
#include "verilated.h"

namespace maadll {

namespace {

class RtlController : public Controller {
public:
    RtlController() : context_(new VerilatedContext), top_(new Vmaadll_ctrl(context_.get()))
    {
        // Verilator starts every flop at zero and runs an asynchronous reset on its edge only. We release rst_n
        // for two clk_logic edges, so that the reset synchroniser's output goes high, and pull it low again:
        // its fall resets the logic before any cycle of ours, as power-up with rst_n low does.
        top_->rst_n = 1;
        for (int edge = 0; edge < 2; ++edge) {
            top_->clk_logic = 0;
            top_->eval();
            top_->clk_logic = 1;
            top_->eval();
        }
        top_->clk_logic = 0;
        top_->rst_n = 0;
        top_->eval();
    }

    ~RtlController() override { top_->final(); }

    ControlOutputs cycle(const ControlInputs& in) override
    {
        apply(in);
        top_->clk_logic = 1;
        top_->eval();
        return outputs();
    }

    // The register read is combinational, so the host still reads on a stopped cycle, but writes are lost.
    ControlOutputs hold(const ControlInputs& in, const ControlOutputs&) override
    {
        apply(in);
        return outputs();
    }

private:
    void apply(const ControlInputs& in)
    {
        top_->clk_logic = 0;
        top_->rst_n = in.rst_n;
        top_->half_rate = in.half_rate;
        top_->reg_addr = in.reg_addr & 3u;
        top_->reg_wdata = in.reg_wdata & 0xFFu;
        top_->reg_write = in.reg_write;
        top_->pattern = in.sampler.pattern;
        top_->early = in.sampler.early;
        top_->late = in.sampler.late;
        top_->vlow = in.sampler.vlow;
        top_->vhigh = in.sampler.vhigh;
        top_->eval();
    }

    ControlOutputs outputs() const
    {
        ControlOutputs out;
        out.reg_rdata = top_->reg_rdata;
        out.band = top_->band;
        out.enable = top_->enable;
        out.init = top_->init;
        out.cal_hold = top_->cal_hold;
        out.locked = top_->locked;
        out.sel_a = top_->sel_a;
        out.sel_b = top_->sel_b;
        out.copy_sel = top_->copy_sel;
        out.coarse_sel = top_->coarse_sel;
        out.load_pick = top_->load_pick;
        return out;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmaadll_ctrl> top_;
};

}  // namespace

std::unique_ptr<Controller> make_rtl_controller()
{
    return std::make_unique<RtlController>();
}

}  // namespace maadll
