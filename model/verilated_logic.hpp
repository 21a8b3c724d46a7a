#pragma once

#include "logic.hpp"

#include "verilated.h"

#include <memory>
#include <string>

namespace robslip {

template <class Top, int Lanes>
class VerilatedLogic final : public Logic {
public:
    explicit VerilatedLogic(const std::string& name) : context_(std::make_unique<VerilatedContext>())
    {
        // Start every flop at 1, so the fall of the reset pin gives each synchronised reset a falling edge.
        // Verilator acts on an asynchronous reset only at its edge, and a synchronised reset that started
        // low would leave the flops it drives at their initial values.
        context_->randReset(1);
        context_->fatalOnError(false);
        context_->errorLimit(1000000);
        top_ = std::make_unique<Top>(context_.get(), name.c_str());
    }

    ~VerilatedLogic() override { top_->final(); }

    int lanes() const override { return Lanes; }
    int assertion_errors() const override { return context_->errorCount(); }

    void eval() override
    {
        Top& top = *top_;
        top.clk_hw = pins.clk_hw;
        top.clk_cfg = pins.clk_cfg;
        top.clk_tx = pins.clk_tx;
        top.rst_n = pins.rst_n;
        top.cfg_write = pins.cfg_write;
        top.cfg_addr = pins.cfg_addr;
        top.cfg_wdata = pins.cfg_wdata;
        top.present = pins.present;
        if constexpr (Lanes == 1) {
            top.tree_q = pins.tree_q[0];
        } else {
            std::uint64_t q = 0;
            for (int k = 0; k < Lanes; ++k)
                q |= static_cast<std::uint64_t>(pins.tree_q[k]) << (8 * k);
            top.tree_q = q;
        }

        top.eval();

        pins.rdata = top.rdata;
        pins.skp = top.skp;
        pins.dly = top.dly;
        pins.en = top.en;
        pins.word_clk = top.word_clk;
        pins.up = top.up;
        pins.fail = top.fail;
        if constexpr (Lanes == 1) {
            pins.tx_word[0] = top.tx_word;
            pins.word[0] = top.word;
        } else {
            for (int k = 0; k < Lanes; ++k) {
                pins.tx_word[k] = static_cast<std::uint16_t>(top.tx_word[k / 2] >> (16 * (k % 2)));
                pins.word[k] = static_cast<std::uint16_t>(top.word[k / 2] >> (16 * (k % 2)));
            }
        }
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Top> top_;
};

}
