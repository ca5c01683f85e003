// Reference spur from edge timing
#include "measure/spur.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int minimum_edges = 8;

struct Line {
    double offset;
    double slope;
};

// Fit t_k = offset + k slope by least squares
Line fit_edges(const std::vector<double>& t) {
    const double n = static_cast<double>(t.size());
    const double k_mean = 0.5 * (n - 1.0);
    double t_mean = 0.0;
    for (double value : t)
        t_mean += value;
    t_mean /= n;

    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double dk = static_cast<double>(k) - k_mean;
        covariance += dk * (t[k] - t_mean);
        variance += dk * dk;
    }
    const double slope = covariance / variance;
    return {t_mean - slope * k_mean, slope};
}

// Take the amplitude of the residual at frequency f
double tone_amplitude(const std::vector<double>& t, const Line& line, double f) {
    std::complex<double> sum = 0.0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double ideal = line.offset + static_cast<double>(k) * line.slope;
        sum += (t[k] - ideal) * std::polar(1.0, -2.0 * pi * f * ideal);
    }
    return 2.0 / static_cast<double>(t.size()) * std::abs(sum);
}

}

Spur reference_spur(const std::vector<double>& rising, double reference_frequency, double t0, double t1) {
    if (!(reference_frequency > 0.0) || !(t0 < t1))
        throw std::runtime_error("spur needs a positive reference frequency and a window");

    // Require whole reference periods
    const double periods = (t1 - t0) * reference_frequency;
    if (periods < 1.0 - 1e-6 || std::abs(periods - std::round(periods)) > 1e-3)
        throw std::runtime_error("the window holds " + std::to_string(periods) +
                                 " reference periods, not a whole number");

    std::vector<double> t;
    for (double edge : rising)
        if (edge >= t0 && edge < t1)
            t.push_back(edge);
    if (static_cast<int>(t.size()) < minimum_edges)
        throw std::runtime_error("fewer than " + std::to_string(minimum_edges) + " clock edges in the spur window");

    Spur spur{};
    spur.edges = static_cast<int>(t.size());
    const Line line = fit_edges(t);
    spur.period = line.slope;
    spur.amplitude = tone_amplitude(t, line, reference_frequency);

    // Convert timing amplitude to phase modulation, one sideband
    spur.beta = 2.0 * pi * spur.amplitude / spur.period;
    if (!(spur.beta > 0.0))
        throw std::runtime_error("no timing component at the reference frequency, the spur has no level");
    spur.dbc = 20.0 * std::log10(spur.beta / 2.0);
    return spur;
}

}
