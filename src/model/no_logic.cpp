// Build without the Verilated logic
#include "model/scenarios.hpp"

namespace model {

std::unique_ptr<Logic> make_logic() { return nullptr; }

}
