// Threshold crossings
#include "measure/edges.hpp"

#include <algorithm>
#include <optional>
#include <stdexcept>

namespace measure {

namespace {

constexpr double band_fraction = 0.1;

double full_scale(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("empty column");
    const double maximum = *std::max_element(values.begin(), values.end());
    if (!(maximum > 0.0))
        throw std::runtime_error("column never goes positive, so it has no threshold");
    return maximum;
}

double interpolate_time(double t0, double v0, double t1, double v1, double level) {
    if (v1 == v0)
        return t1;
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

}

Threshold half_scale(const std::vector<double>& values) {
    const double maximum = full_scale(values);
    return {0.5 * maximum, band_fraction * maximum};
}

Threshold at_level(double level, const std::vector<double>& values) {
    const double maximum = full_scale(values);
    if (!(level > 0.0 && level < maximum))
        throw std::runtime_error("threshold lies outside the swing of the column");
    return {level, band_fraction * maximum};
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              Threshold threshold, Slope slope) {
    if (time.size() != values.size())
        throw std::runtime_error("time and value columns differ in length");

    // Mirror a falling edge into a rising one
    const double sign = slope == Slope::rising ? 1.0 : -1.0;
    const double level = sign * threshold.level;
    const double arm = level - threshold.band;
    const double commit = level + threshold.band;

    // Keep the last crossing of level, and count it once the signal reaches the far band
    std::vector<double> times;
    bool armed = false;
    std::optional<double> candidate;
    for (std::size_t i = 0; i < values.size(); ++i) {
        const double value = sign * values[i];
        if (value < arm) {
            armed = true;
            candidate.reset();
        } else if (armed && i > 0 && sign * values[i - 1] < level && value >= level) {
            candidate = interpolate_time(time[i - 1], sign * values[i - 1], time[i], value, level);
        }
        if (candidate && value >= commit) {
            times.push_back(*candidate);
            armed = false;
            candidate.reset();
        }
    }
    return times;
}

std::vector<double> edges_between(const std::vector<double>& edges, double t0, double t1) {
    std::vector<double> inside;
    for (double t : edges)
        if (t >= t0 && t <= t1)
            inside.push_back(t);
    return inside;
}

}
