// Phase-noise spectra and their integral
#pragma once

#include <vector>

namespace jitter {

// One-sided single-sideband phase noise L(f) in 1/Hz (not dB), on rising frequencies
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> level;
};

// Log-log interpolation inside the table, power-law extension outside it
double spectrum_at(const Spectrum& spectrum, double frequency);

// Exact integral of the piecewise power law through the points, between f1 and f2
double integrate(const Spectrum& spectrum, double f1, double f2);

// rms jitter in seconds of a carrier at f_carrier from L(f) of that carrier
double jitter_seconds(const Spectrum& spectrum, double f1, double f2, double f_carrier);

std::vector<double> log_grid(double f1, double f2, int per_decade);

double to_dbc(double level);

}
