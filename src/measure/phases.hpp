// Eight-phase spacing and duty
#pragma once

#include "measure/waveform.hpp"

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace measure {

constexpr int phase_count = 8;
constexpr int minimum_cycles = 1;

struct PhaseEdges {
    std::vector<double> rising;
    std::vector<double> falling;
};

struct PhaseReport {
    double period;
    std::array<double, phase_count> spacing;
    std::array<double, phase_count> duty;
    int cycles;
    double spacing_error;
    double duty_min;
    double duty_max;
};

std::string clock_column();
std::string phase_column(int k);

double mean_period(const std::vector<double>& rising);
double duty_cycle(const PhaseEdges& phase, double window_start);
std::array<double, phase_count> adjacent_spacing(const std::array<PhaseEdges, phase_count>& phases,
                                                 double window_start, int& cycles);

PhaseReport measure_phases(const std::vector<double>& clock_rising,
                           const std::array<PhaseEdges, phase_count>& phases, double window_start);

// Threshold defaults to half of the clock maximum. The whole record is measured, so the deck must
// write only the settled window.
PhaseReport measure_phases(const Waveform& wave, std::optional<double> level = std::nullopt);

}
