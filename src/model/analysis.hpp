// Linear loop analysis
#pragma once

#include "model/blocks.hpp"
#include "model/params.hpp"

#include <vector>

namespace model {

// Loop values at the lock point of one N, band and code
struct OperatingPoint {
    int n = 0;
    int band = 0;
    int icp = 0;
    bool gear = false;
    double vctrl = 0.0;
    double kvco = 0.0;
    // DC mean of UP and DN, and the small-signal gain of the pfd and pump that sets the loop
    double pump_current = 0.0;
    double pump_gain = 0.0;
    double r = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double reset_charge = 0.0;
    double v2i_delay = 0.0;
};

OperatingPoint operating_point(const Params& params, int n, int band, int icp, bool gear);

struct Response {
    double bandwidth_hz = 0.0;
    double peaking_db = 0.0;
    double zeta = 0.0;
    double natural_hz = 0.0;
};

// Closed-loop transfer of the continuous-time third-order loop, normalised to 1 at DC
double closed_loop_gain(const OperatingPoint& point, double hz);
Response closed_loop(const OperatingPoint& point);

// Lowest and highest of a figure over operating points, with the N and band where each falls
struct Pick {
    double value = 0.0;
    int n = 0;
    int band = 0;
};

class Spread {
public:
    void add(double value, int n, int band);
    bool empty() const { return count_ == 0; }
    const Pick& low() const { return low_; }
    const Pick& high() const { return high_; }

private:
    Pick low_, high_;
    int count_ = 0;
};

// Filter impedance at vctrl
double filter_impedance(const OperatingPoint& point, double hz);

// Reference spur from a net charge per cycle into the filter, narrowband FM
double spur_dbc(const OperatingPoint& point, double reference_hz, double charge);

}
