// Phase-noise spectra and their integral
#include "jitter/spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jitter {

namespace {

constexpr double two_pi = 6.28318530717958647692;

void check(const Spectrum& spectrum) {
    const std::size_t n = spectrum.frequency.size();
    if (n < 2 || spectrum.level.size() != n)
        throw std::runtime_error("spectrum needs at least two points");
    for (std::size_t i = 0; i < n; ++i) {
        if (!(spectrum.frequency[i] > 0) || !(spectrum.level[i] > 0) || !std::isfinite(spectrum.level[i]))
            throw std::runtime_error("spectrum holds a frequency or level that is not positive");
        if (i > 0 && !(spectrum.frequency[i] > spectrum.frequency[i - 1]))
            throw std::runtime_error("spectrum frequencies must rise");
    }
}

// Integral of L1 (f / f1)^a from fa to fb
double power_law_integral(double f1, double level1, double slope, double fa, double fb) {
    if (std::abs(slope + 1.0) < 1e-9)
        return level1 * f1 * std::log(fb / fa);
    return level1 * f1 / (slope + 1.0) * (std::pow(fb / f1, slope + 1.0) - std::pow(fa / f1, slope + 1.0));
}

}

double spectrum_at(const Spectrum& spectrum, double frequency) {
    check(spectrum);
    const auto& f = spectrum.frequency;
    const auto& l = spectrum.level;
    std::size_t i = std::upper_bound(f.begin(), f.end(), frequency) - f.begin();
    i = std::clamp<std::size_t>(i, 1, f.size() - 1);
    const double slope = std::log(l[i] / l[i - 1]) / std::log(f[i] / f[i - 1]);
    return l[i - 1] * std::pow(frequency / f[i - 1], slope);
}

double integrate(const Spectrum& spectrum, double f1, double f2) {
    check(spectrum);
    if (!(f1 > 0 && f2 > f1))
        throw std::runtime_error("integration band needs 0 < f1 < f2");
    const auto& f = spectrum.frequency;
    const auto& l = spectrum.level;

    // Sum each segment's power law over its part of the band, with the end segments extended
    double total = 0;
    for (std::size_t i = 1; i < f.size(); ++i) {
        const double low = (i == 1) ? f1 : std::max(f1, f[i - 1]);
        const double high = (i + 1 == f.size()) ? f2 : std::min(f2, f[i]);
        if (!(high > low))
            continue;
        const double slope = std::log(l[i] / l[i - 1]) / std::log(f[i] / f[i - 1]);
        total += power_law_integral(f[i - 1], l[i - 1], slope, low, high);
    }
    return total;
}

double jitter_seconds(const Spectrum& spectrum, double f1, double f2, double f_carrier) {
    if (!(f_carrier > 0))
        throw std::runtime_error("carrier frequency must be positive");
    return std::sqrt(2.0 * integrate(spectrum, f1, f2)) / (two_pi * f_carrier);
}

std::vector<double> log_grid(double f1, double f2, int per_decade) {
    if (!(f1 > 0 && f2 > f1 && per_decade > 0))
        throw std::runtime_error("log grid needs 0 < f1 < f2");
    const int count = static_cast<int>(std::ceil(std::log10(f2 / f1) * per_decade));
    std::vector<double> grid;
    for (int i = 0; i <= count; ++i)
        grid.push_back(f1 * std::pow(f2 / f1, static_cast<double>(i) / count));
    return grid;
}

double to_dbc(double level) {
    return 10.0 * std::log10(level);
}

}
