// Verilated loop logic
#include "logic/verilated_logic.hpp"

#include "Vleyphase_logic.h"
#include "verilated.h"

#include <deque>
#include <utility>

namespace logic {

namespace {

class VerilatedLogic final : public model::Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vleyphase_logic>(context_.get()))
    {
        top_->ref_clk = 0;
        top_->rstb = 0;
        top_->fb = 0;
        top_->pcnt = 0;
        top_->write = 0;
        top_->address = 0;
        top_->wdata = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    void set_reset(bool asserted) override
    {
        top_->rstb = asserted ? 0 : 1;
        if (asserted) released_edges_ = 0;
    }
    void set_ref(bool level) override { top_->ref_clk = level ? 1 : 0; }
    void set_fb(bool level) override { top_->fb = level ? 1 : 0; }
    void set_pcnt(bool level) override { top_->pcnt = level ? 1 : 0; }

    // Queue writes made before the bus is free, one taken on each rising edge
    void write(int address, int data) override
    {
        writes_.emplace_back(address & 0x7, data & 0xffff);
        if (writes_.size() == 1) present();
    }

    // Select the address only for the read, so that a pending write keeps its own
    int read(int address) override
    {
        top_->address = static_cast<uint8_t>(address & 0x7);
        top_->eval();
        const int value = top_->rdata;
        top_->address = static_cast<uint8_t>(bus_address_);
        top_->eval();
        return value;
    }

    // Drop the write strobe once a rising reference edge has taken it. The register file leaves
    // reset on the third rising edge after release, behind its synchronizer.
    void eval() override
    {
        const bool rising = top_->ref_clk && !last_ref_;
        last_ref_ = top_->ref_clk;
        top_->eval();
        if (!rising || !top_->rstb) return;
        if (released_edges_ < 3) ++released_edges_;
        if (!writes_.empty() && released_edges_ == 3) {
            writes_.pop_front();
            present();
            top_->eval();
        }
    }

    model::Controls controls() const override
    {
        model::Controls pins;
        pins.bias_en = top_->bias_en;
        pins.hold = top_->hold;
        pins.tap = top_->tap;
        pins.gear = top_->gear;
        pins.band = top_->band;
        pins.icp = top_->icp;
        pins.pump_en = top_->pump_en;
        pins.div_rstb = top_->div_rstb;
        pins.pfd_rstb = top_->pfd_rstb;
        pins.phase_rstb = top_->phase_rstb;
        pins.p = top_->p;
        return pins;
    }

    model::Status status() const override
    {
        model::Status bits;
        bits.locked = top_->locked;
        bits.lost = top_->lost;
        bits.cal_fail = top_->cal_fail;
        bits.busy = top_->busy;
        bits.refused = top_->refused;
        return bits;
    }

private:
    void present()
    {
        top_->write = writes_.empty() ? 0 : 1;
        if (writes_.empty()) return;
        bus_address_ = writes_.front().first;
        top_->address = static_cast<uint8_t>(bus_address_);
        top_->wdata = static_cast<uint16_t>(writes_.front().second);
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vleyphase_logic> top_;
    bool last_ref_ = false;
    std::deque<std::pair<int, int>> writes_;
    int bus_address_ = 0;
    int released_edges_ = 0;
};

}

std::unique_ptr<model::Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}
