// Verilated loop logic
#pragma once

#include "model/logic.hpp"

#include <memory>

namespace logic {

// Read-only registers beyond model::Register: the gain counts of the band in use
constexpr int count_low_register = 6;
constexpr int count_high_register = 7;

// Fields of the result register
constexpr int result_band(int value) { return value & 0x7; }
constexpr int result_icp(int value) { return (value >> 4) & 0xf; }
constexpr int result_tap(int value) { return (value >> 8) & 0x1f; }

// The RTL of rtl/ behind model::Logic
std::unique_ptr<model::Logic> make_verilated_logic();

}
