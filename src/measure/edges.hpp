// Threshold crossings
#pragma once

#include <vector>

namespace measure {

enum class Slope { rising, falling };

// A crossing of level counts only after the signal has been beyond level -+ band on the near side,
// and only once it goes on to level +- band on the far side, so a runt pulse gives none
struct Threshold {
    double level;
    double band;
};

Threshold half_scale(const std::vector<double>& values);
Threshold at_level(double level, const std::vector<double>& values);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              Threshold threshold, Slope slope);

// Edges in the closed window [t0, t1]
std::vector<double> edges_between(const std::vector<double>& edges, double t0, double t1);

}
