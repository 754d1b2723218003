// pll_logic Verilated from rtl/
#include "logic.h"

#include "Vpll_logic.h"
#include "verilated.h"

namespace pll {

namespace {

class RtlLogic : public Logic {
public:
    RtlLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vpll_logic>(context_.get()))
    {
    }

    ~RtlLogic() override { top_->final(); }

    LogicOut eval(const LogicIn& in) override
    {
        top_->ref_clk = in.ref_clk;
        top_->rst_n = in.rst_n;
        top_->div = in.div;
        top_->wide = in.wide;
        top_->q8 = in.q8;
        top_->q3 = in.q3;
        top_->we = in.we;
        top_->addr = in.addr & 0xF;
        top_->wdata = in.wdata & 0xFF;
        top_->eval();

        LogicOut out;
        out.band = top_->band;
        out.m = top_->m;
        out.ta = top_->ta;
        out.tb = top_->tb;
        out.trim_a = top_->trim_a;
        out.trim_b = top_->trim_b;
        out.s = top_->s;
        out.swap = top_->swap;
        out.ppm = top_->ppm;
        out.pr = top_->pr;
        out.code = top_->code;
        out.off = top_->off;
        out.hold = top_->hold;
        out.locked = top_->locked;
        out.band_fail = top_->band_fail;
        out.trim_fail = top_->trim_fail;
        out.rdata = top_->rdata;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_rtl_logic()
{
    return std::make_unique<RtlLogic>();
}

}  // namespace pll
