// Verilated loop logic
#pragma once

#include "model/logic.hpp"

#include <memory>

namespace logic {

// Gain counts of the band in use, and the fields of the result register
constexpr int count_low_register = model::count_low;
constexpr int count_high_register = model::count_high;
using model::result_band;
using model::result_icp;
using model::result_tap;

// The RTL of rtl/ behind model::Logic
std::unique_ptr<model::Logic> make_verilated_logic();

}
