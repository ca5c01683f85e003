// Eight-phase spacing and duty
#include "measure/phases.hpp"

#include "measure/edges.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::vector<double> edges_from(const std::vector<double>& edges, double start) {
    std::vector<double> kept;
    for (double t : edges)
        if (t >= start)
            kept.push_back(t);
    return kept;
}

// Exactly one edge of the list must fall in [a, b)
double only_edge(const std::vector<double>& edges, double a, double b, const std::string& what) {
    const auto first = std::lower_bound(edges.begin(), edges.end(), a);
    const auto last = std::lower_bound(edges.begin(), edges.end(), b);
    if (last - first != 1) {
        std::ostringstream message;
        message << what << " has " << (last - first) << " edges in the cycle from " << a << " to " << b
                << " s, expected exactly one";
        throw std::runtime_error(message.str());
    }
    return *first;
}

void require_cycles(int cycles, const std::string& what) {
    if (cycles < minimum_cycles)
        throw std::runtime_error(what + " has " + std::to_string(cycles) + " complete cycles in the record, needs " +
                                 std::to_string(minimum_cycles));
}

}

std::string clock_column() {
    return "v(clk)";
}

std::string phase_column(int k) {
    return "v(ph" + std::to_string(k) + ")";
}

double mean_period(const std::vector<double>& rising) {
    if (rising.size() < 2)
        throw std::runtime_error("fewer than two rising edges, no period");
    return (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
}

double duty_cycle(const PhaseEdges& phase, double window_start) {
    const std::vector<double> rising = edges_from(phase.rising, window_start);
    const int cycles = static_cast<int>(rising.size()) - 1;
    require_cycles(std::max(cycles, 0), "the phase");

    // Sum high times, each ended by the falling edge inside its cycle
    double high = 0.0;
    for (int c = 0; c < cycles; ++c)
        high += only_edge(phase.falling, rising[c], rising[c + 1], "falling edge") - rising[c];
    return high / (rising.back() - rising.front());
}

std::array<double, phase_count> adjacent_spacing(const std::array<PhaseEdges, phase_count>& phases,
                                                 double window_start, int& cycles) {
    const std::vector<double> starts = edges_from(phases[0].rising, window_start);
    cycles = std::max(static_cast<int>(starts.size()) - 1, 0);
    require_cycles(cycles, phase_column(0));

    // Accumulate t(ph[k+1]) - t(ph[k]), closing on the next cycle's ph0
    std::array<double, phase_count> sum{};
    for (int c = 0; c < cycles; ++c) {
        std::array<double, phase_count + 1> t{};
        t[0] = starts[c];
        t[phase_count] = starts[c + 1];
        for (int k = 1; k < phase_count; ++k)
            t[k] = only_edge(phases[k].rising, starts[c], starts[c + 1], phase_column(k));
        for (int k = 0; k < phase_count; ++k)
            sum[k] += t[k + 1] - t[k];
    }

    for (double& s : sum)
        s /= cycles;
    return sum;
}

PhaseReport measure_phases(const std::vector<double>& clock_rising,
                           const std::array<PhaseEdges, phase_count>& phases, double window_start) {
    PhaseReport report{};

    // Take the VCO period from the clock
    const std::vector<double> clock = edges_from(clock_rising, window_start);
    require_cycles(std::max(static_cast<int>(clock.size()) - 1, 0), clock_column());
    report.period = mean_period(clock);

    // Compare adjacent spacings with one period
    report.spacing = adjacent_spacing(phases, window_start, report.cycles);
    report.spacing_error = 0.0;
    for (double s : report.spacing)
        report.spacing_error = std::max(report.spacing_error, std::abs(s - report.period));

    // Find the duty extremes
    for (int k = 0; k < phase_count; ++k) {
        try {
            report.duty[k] = duty_cycle(phases[k], window_start);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(phase_column(k) + ": " + error.what());
        }
    }
    report.duty_min = *std::min_element(report.duty.begin(), report.duty.end());
    report.duty_max = *std::max_element(report.duty.begin(), report.duty.end());
    return report;
}

PhaseReport measure_phases(const Waveform& wave, std::optional<double> level) {
    const std::vector<double>& clock = wave.column(clock_column());
    const Threshold threshold = level ? at_level(*level, clock) : half_scale(clock);
    std::array<PhaseEdges, phase_count> phases;
    for (int k = 0; k < phase_count; ++k) {
        const std::vector<double>& values = wave.column(phase_column(k));
        phases[k].rising = crossings(wave.time(), values, threshold, Slope::rising);
        phases[k].falling = crossings(wave.time(), values, threshold, Slope::falling);
    }
    const std::vector<double> clock_rising = crossings(wave.time(), clock, threshold, Slope::rising);
    return measure_phases(clock_rising, phases, wave.start());
}

}
