// ---------------------------------------------------------------- logic.cpp  Verilated loop logic behind one interface

#include "logic.hpp"

#include "Vpeglock_integral.h"
#include "Vpeglock_logic.h"
#include "verilated.h"

namespace model {

namespace {

// ---------------------------------------------------------------- chip logic
class ChipLogic : public Logic {
public:
    ChipLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vpeglock_logic>(context_.get()))
    {
    }

    ~ChipLogic() override { top_->final(); }

    void evaluate(const LogicInputs& in) override
    {
        top_->ref_clk = in.ref;
        top_->div_clk = in.div;
        top_->cnt_clk = in.count;
        top_->rst_n = in.reset_n;
        top_->pclk = in.pclk;
        top_->presetn = in.presetn;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr;
        top_->pwdata = in.pwdata;
        top_->early = in.early;
        top_->eval();
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.band = top_->band;
        out.code = top_->code;
        out.pump_en = top_->pump_en;
        out.gain = top_->gain;
        out.inj_en = top_->inj_en;
        out.width = top_->width;
        out.align = top_->align;
        out.rate = top_->rate;
        out.lock = top_->lock;
        out.prdata = top_->prdata;
        out.pready = top_->pready;
        out.pslverr = top_->pslverr;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpeglock_logic> top_;
};

// ---------------------------------------------------------------- tracking alone
class TrackingLogic : public Logic {
public:
    explicit TrackingLogic(const TrackingSetting& setting)
        : setting_(setting), context_(std::make_unique<VerilatedContext>()),
          integral_(std::make_unique<Vpeglock_integral>(context_.get()))
    {
        integral_->freeze = 0;
        integral_->track = 1;
        integral_->gain_shift = setting.shift;
        integral_->track_drop = setting.drop;
        integral_->preset = setting.code;
    }

    ~TrackingLogic() override { integral_->final(); }

    // The restore is held across the one reference edge that loads it, as the
    // sequencer's restore_load is, and the level stays at the preset until then,
    // as the chip's bypassed outputs hold the restored code. Verilator applies the ports' declared
    // defaults at the first eval, so the level is set on every call.
    void evaluate(const LogicInputs& in) override
    {
        integral_->restore_level = static_cast<uint16_t>(setting_.code << 8 | setting_.fraction);
        if (!in.reset_n)
            edges_ = 0;
        else if (in.ref && !integral_->ref_clk)
            ++edges_;
        if (!in.ref) {
            integral_->restore = in.reset_n && edges_ == setting_.restore_edge;
            integral_->freeze = edges_ < setting_.restore_edge;
        }
        integral_->ref_clk = in.ref;
        integral_->rst_n = in.reset_n;
        integral_->early = in.early;
        integral_->eval();
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.band = setting_.band;
        out.code = integral_->code;
        out.pump_en = false;
        out.gain = 0;
        out.inj_en = true;
        out.width = setting_.width;
        out.align = setting_.align;
        out.rate = setting_.rate;
        out.lock = true;
        return out;
    }

private:
    TrackingSetting setting_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpeglock_integral> integral_;
    int edges_ = 0;
};

}  // namespace

std::unique_ptr<Logic> make_chip_logic()
{
    return std::make_unique<ChipLogic>();
}

std::unique_ptr<Logic> make_tracking_logic(const TrackingSetting& setting)
{
    return std::make_unique<TrackingLogic>(setting);
}

}  // namespace model
