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
        top_->clk_logic = 0;
        top_->rst_n = 0;
        top_->eval();
    }

    ~RtlController() override { top_->final(); }

    ControlOutputs cycle(const ControlInputs& in) override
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
        top_->clk_logic = 1;
        top_->eval();

        ControlOutputs out;
        out.reg_rdata = top_->reg_rdata;
        out.band = top_->band;
        out.enable = top_->enable;
        out.init = top_->init;
        out.cal_hold = top_->cal_hold;
        out.sel_a = top_->sel_a;
        out.sel_b = top_->sel_b;
        out.copy_sel = top_->copy_sel;
        out.coarse_sel = top_->coarse_sel;
        out.load_pick = top_->load_pick;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmaadll_ctrl> top_;
};

}  // namespace

std::unique_ptr<Controller> make_rtl_controller()
{
    return std::make_unique<RtlController>();
}

}  // namespace maadll
