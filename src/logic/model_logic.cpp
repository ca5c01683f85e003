// Verilated logic for the model tool
#include "logic/verilated_logic.hpp"
#include "model/scenarios.hpp"

namespace model {

std::unique_ptr<Logic> make_logic() { return logic::make_verilated_logic(); }

}
