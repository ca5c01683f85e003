// Reference spur from edge timing
#pragma once

#include <vector>

namespace measure {

struct Spur {
    int edges;
    double period;
    double amplitude;
    double beta;
    double dbc;
};

// Edges in [t0, t1), which must hold a whole number of reference periods
Spur reference_spur(const std::vector<double>& rising, double reference_frequency, double t0, double t1);

}
