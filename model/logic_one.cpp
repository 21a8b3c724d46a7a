#include "verilated_logic.hpp"

#include "Vrobslip_logic.h"

namespace robslip {

std::unique_ptr<Logic> make_one_lane_logic(const std::string& name)
{
    return std::make_unique<VerilatedLogic<Vrobslip_logic, 1>>(name);
}

}
