// Supply power
#include "measure/power.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace measure {

namespace {

double value_at(const std::vector<double>& time, const std::vector<double>& values, double t) {
    const auto after = std::lower_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(after - time.begin());
    if (i == 0)
        return values.front();
    return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

}

double mean_value(const std::vector<double>& time, const std::vector<double>& values, double t0, double t1) {
    if (time.size() != values.size() || time.size() < 2)
        throw std::runtime_error("mean needs matching time and value columns");
    if (!(t0 < t1) || t0 < time.front() || t1 > time.back())
        throw std::runtime_error("mean window lies outside the record");

    // Integrate the interior samples, then the two interpolated ends
    double area = 0.0;
    double t_last = t0;
    double v_last = value_at(time, values, t0);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= t0 || time[i] >= t1)
            continue;
        area += 0.5 * (values[i] + v_last) * (time[i] - t_last);
        t_last = time[i];
        v_last = values[i];
    }
    area += 0.5 * (value_at(time, values, t1) + v_last) * (t1 - t_last);
    return area / (t1 - t0);
}

double supply_power(const std::vector<double>& time, const std::vector<double>& current, double volts, double t0,
                    double t1) {
    return std::abs(volts * mean_value(time, current, t0, t1));
}

}
