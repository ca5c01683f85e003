// Frequency, PFD phase error and lock
#pragma once

#include "measure/waveform.hpp"

#include <optional>
#include <string>
#include <vector>

namespace measure {

struct PhaseError {
    double reference;
    double error;
};

struct Lock {
    bool locked;
    std::optional<double> time;
};

double mean_frequency(const std::vector<double>& rising, double t0, double t1);

// Positive when feedback is late
std::vector<PhaseError> phase_errors(const std::vector<double>& reference_rising,
                                     const std::vector<double>& feedback_rising, double t0, double t1);

Lock judge_lock(const std::vector<PhaseError>& errors, double tolerance, int count);

// Error of the largest magnitude, with its sign; an empty list throws
PhaseError peak_error(const std::vector<PhaseError>& errors);

std::vector<double> rising_edges(const Waveform& wave, const std::string& column);

}
