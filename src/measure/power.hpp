// Supply power
#pragma once

#include <vector>

namespace measure {

// Trapezoidal mean over [t0, t1], with the ends interpolated
double mean_value(const std::vector<double>& time, const std::vector<double>& values, double t0, double t1);

// ngspice reads a delivering source as negative current, so the magnitude is returned
double supply_power(const std::vector<double>& time, const std::vector<double>& current, double volts, double t0,
                    double t1);

}
