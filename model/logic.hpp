#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>

namespace robslip {

constexpr int max_lanes = 8;

// the ports of robslip_logic, lane k's fields at index k
struct LogicPins {
    bool clk_hw = false;
    bool clk_cfg = false;
    bool clk_tx = false;
    bool rst_n = true;
    bool cfg_write = false;
    std::uint8_t cfg_addr = 0;
    std::uint16_t cfg_wdata = 0;
    bool present = false;
    std::array<std::uint8_t, max_lanes> tree_q{};

    std::uint16_t rdata = 0;
    std::array<std::uint16_t, max_lanes> tx_word{};
    bool skp = false;
    std::uint8_t dly = 0;
    std::uint8_t en = 0;
    std::array<std::uint16_t, max_lanes> word{};
    bool word_clk = false;
    bool up = false;
    bool fail = false;
};

// one Verilated build of the top, driven through its pins
class Logic {
public:
    virtual ~Logic() = default;
    virtual int lanes() const = 0;
    virtual void eval() = 0;
    virtual int assertion_errors() const = 0;

    LogicPins pins;
};

// the one-lane and the eight-lane build of the same RTL
std::unique_ptr<Logic> make_logic(int lanes, const std::string& name);

}
