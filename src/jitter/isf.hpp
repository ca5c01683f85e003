// Impulse sensitivity from charge kicks
#pragma once

#include <string>
#include <vector>

namespace jitter {

struct Kick {
    int node;       // ring node 1 to 3
    double time;    // centre of the pulse
    double charge;  // coulombs into the node
};

struct KickPlan {
    double start;   // first kick cycle
    double period;  // estimated VCO period
    int per_node;   // kicks on each node
    int gap;        // cycles from one kick to the next
    double charge;
    double width;   // base of the triangular pulse
};

// Kicks alternate over the three nodes, and each node's kicks step evenly over one cycle
std::vector<Kick> plan_kicks(const KickPlan& plan);
std::string kick_sources(const std::vector<Kick>& kicks, double width);
void write_kicks(const std::string& path, const std::vector<Kick>& kicks);
std::vector<Kick> read_kicks(const std::string& path);

struct IsfPoint {
    int node;
    double phase;      // 0 to 1 after a rising clk edge
    double gamma;      // phase advance per charge, rad/C
};

// Phase step of every kick from the clk edges around it, with the period taken locally
std::vector<IsfPoint> isf_from_edges(const std::vector<double>& edges, const std::vector<Kick>& kicks);

// A node's ISF sampled periodically at a phase, by linear interpolation between the measured phases
double isf_at(const std::vector<IsfPoint>& isf, int node, double phase);
double isf_mean(const std::vector<IsfPoint>& isf, int node, int samples = 400);
double isf_rms(const std::vector<IsfPoint>& isf, int node, int samples = 400);

// Largest relative change of a node's rms between two kick runs
double largest_rms_change(const std::vector<IsfPoint>& first, const std::vector<IsfPoint>& second);

// Largest distance in cycles between the phases at which the same kick of two runs landed
double largest_phase_offset(const std::vector<IsfPoint>& first, const std::vector<IsfPoint>& second);

void write_isf(const std::string& path, const std::vector<IsfPoint>& isf);
std::vector<IsfPoint> read_isf(const std::string& path);

}
