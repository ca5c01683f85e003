// Frequency, PFD phase error and lock
#include "measure/timing.hpp"

#include "measure/edges.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace measure {

namespace {

double nearest_edge(const std::vector<double>& edges, double t) {
    const auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        return *after;
    if (after == edges.end())
        return *(after - 1);
    return (*after - t) < (t - *(after - 1)) ? *after : *(after - 1);
}

}

double mean_frequency(const std::vector<double>& rising, double t0, double t1) {
    const std::vector<double> inside = edges_between(rising, t0, t1);
    if (inside.size() < 2)
        throw std::runtime_error("fewer than two rising edges in the window, no frequency");
    return static_cast<double>(inside.size() - 1) / (inside.back() - inside.front());
}

std::vector<PhaseError> phase_errors(const std::vector<double>& reference_rising,
                                     const std::vector<double>& feedback_rising, double t0, double t1) {
    const std::vector<double> reference = edges_between(reference_rising, t0, t1);
    if (reference.empty())
        throw std::runtime_error("no reference edge in the window");
    if (feedback_rising.empty())
        throw std::runtime_error("feedback has no rising edge");

    std::vector<PhaseError> errors;
    for (double t : reference)
        errors.push_back({t, nearest_edge(feedback_rising, t) - t});
    return errors;
}

Lock judge_lock(const std::vector<PhaseError>& errors, double tolerance, int count) {
    if (count < 1 || !(tolerance > 0.0))
        throw std::runtime_error("lock needs a positive tolerance and count");
    if (static_cast<int>(errors.size()) < count)
        throw std::runtime_error("the window holds " + std::to_string(errors.size()) +
                                 " reference edges, fewer than the lock count " + std::to_string(count));

    // Find where the final settled stretch begins
    std::size_t settled = errors.size();
    while (settled > 0 && std::abs(errors[settled - 1].error) <= tolerance)
        --settled;
    const std::size_t stretch = errors.size() - settled;

    // Give a lock time only once the stretch spans the count, since a shorter tail has not shown it holds
    Lock lock{stretch >= static_cast<std::size_t>(count), std::nullopt};
    if (lock.locked)
        lock.time = errors[settled].reference;
    return lock;
}

PhaseError peak_error(const std::vector<PhaseError>& errors) {
    if (errors.empty())
        throw std::runtime_error("no phase error to take a peak of");
    PhaseError peak = errors.front();
    for (const PhaseError& e : errors)
        if (std::abs(e.error) > std::abs(peak.error))
            peak = e;
    return peak;
}

std::vector<double> rising_edges(const Waveform& wave, const std::string& column) {
    const std::vector<double>& values = wave.column(column);
    return crossings(wave.time(), values, half_scale(values), Slope::rising);
}

}
