#include "verilated_logic.hpp"

#include "Vrobslip_logic8.h"

#include <stdexcept>

namespace robslip {

std::unique_ptr<Logic> make_one_lane_logic(const std::string& name);

std::unique_ptr<Logic> make_eight_lane_logic(const std::string& name)
{
    return std::make_unique<VerilatedLogic<Vrobslip_logic8, 8>>(name);
}

std::unique_ptr<Logic> make_logic(int lanes, const std::string& name)
{
    if (lanes == 1)
        return make_one_lane_logic(name);
    if (lanes == 8)
        return make_eight_lane_logic(name);
    throw std::invalid_argument("the logic is built for 1 or 8 lanes, not " + std::to_string(lanes));
}

}
