// Impulse sensitivity from charge kicks
#include "jitter/isf.hpp"

#include "jitter/table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jitter {

namespace {

constexpr double two_pi = 6.28318530717958647692;

std::vector<IsfPoint> node_points(const std::vector<IsfPoint>& isf, int node) {
    std::vector<IsfPoint> points;
    for (const IsfPoint& point : isf)
        if (point.node == node)
            points.push_back(point);
    if (points.size() < 4)
        throw std::runtime_error("ISF of node " + std::to_string(node) + " has fewer than four kicks");
    std::sort(points.begin(), points.end(),
              [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    return points;
}

}

std::vector<Kick> plan_kicks(const KickPlan& plan) {
    if (!(plan.period > 0 && plan.per_node > 0 && plan.gap >= 4 && plan.charge != 0 && plan.width > 0))
        throw std::runtime_error("kick plan needs a period, at least one kick a node, a gap of four cycles and a charge");
    std::vector<Kick> kicks;
    const int count = 3 * plan.per_node;
    for (int j = 0; j < count; ++j) {
        const int node = j % 3 + 1;
        const double phase = (j / 3 + (node - 1) / 3.0) / plan.per_node;
        kicks.push_back({node, plan.start + (j * plan.gap + phase) * plan.period, plan.charge});
    }
    return kicks;
}

std::string kick_sources(const std::vector<Kick>& kicks, double width) {
    std::ostringstream text;
    text.precision(12);
    for (int node = 1; node <= 3; ++node) {
        text << "ikick" << node << " 0 n" << node << " pwl(0 0";
        for (const Kick& kick : kicks) {
            if (kick.node != node)
                continue;
            const double peak = 2.0 * kick.charge / width;
            text << "\n+ " << kick.time - 0.5 * width << " 0 " << kick.time << ' ' << peak << ' '
                 << kick.time + 0.5 * width << " 0";
        }
        text << ")\n";
    }
    return text.str();
}

void write_kicks(const std::string& path, const std::vector<Kick>& kicks) {
    std::ofstream out(path);
    out.precision(12);
    out << "node time charge\n";
    for (const Kick& kick : kicks)
        out << kick.node << ' ' << kick.time << ' ' << kick.charge << '\n';
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

std::vector<Kick> read_kicks(const std::string& path) {
    std::vector<Kick> kicks;
    for (const std::vector<double>& row : read_table(path, 3)) {
        if (row[0] != 1 && row[0] != 2 && row[0] != 3)
            throw std::runtime_error(path + ": node must be 1, 2 or 3");
        kicks.push_back({static_cast<int>(row[0]), row[1], row[2]});
    }
    if (kicks.empty())
        throw std::runtime_error(path + ": no kicks");
    return kicks;
}

std::vector<IsfPoint> isf_from_edges(const std::vector<double>& edges, const std::vector<Kick>& kicks) {
    std::vector<IsfPoint> isf;
    for (std::size_t j = 0; j < kicks.size(); ++j) {
        const Kick& kick = kicks[j];
        const auto after = std::upper_bound(edges.begin(), edges.end(), kick.time);
        const long c = static_cast<long>(after - edges.begin()) - 1;
        if (c < 1 || c + 3 >= static_cast<long>(edges.size()))
            throw std::runtime_error("kick at " + std::to_string(kick.time) + " s lacks two clk edges before it or three after it");

        // Require the neighbouring kicks to stay outside the measured edges
        if (j > 0 && kicks[j - 1].time > edges[c - 1])
            throw std::runtime_error("kicks closer than the measured edges allow");
        if (j + 1 < kicks.size() && kicks[j + 1].time < edges[c + 3])
            throw std::runtime_error("kicks closer than the measured edges allow");

        // Fit the edge line before and after the kick, and skip the first edge after it
        const double period = 0.5 * ((edges[c] - edges[c - 1]) + (edges[c + 3] - edges[c + 2]));
        const double before = 0.5 * (edges[c - 1] + period + edges[c]);
        const double later = 0.5 * (edges[c + 2] - 2 * period + edges[c + 3] - 3 * period);
        const double advance = -two_pi * (later - before) / period;
        const double phase = (kick.time - edges[c]) / period;
        isf.push_back({kick.node, phase, advance / kick.charge});
    }
    return isf;
}

double isf_at(const std::vector<IsfPoint>& isf, int node, double phase) {
    const std::vector<IsfPoint> points = node_points(isf, node);
    phase -= std::floor(phase);

    // Find the measured pair around the phase, wrapping from the last kick to the first
    const auto next = std::upper_bound(points.begin(), points.end(), phase,
                                       [](double p, const IsfPoint& point) { return p < point.phase; });
    const IsfPoint& b = next == points.end() ? points.front() : *next;
    const IsfPoint& a = next == points.begin() ? points.back() : *(next - 1);
    double span = b.phase - a.phase;
    double offset = phase - a.phase;
    if (span <= 0)
        span += 1.0;
    if (offset < 0)
        offset += 1.0;
    return a.gamma + offset / span * (b.gamma - a.gamma);
}

double isf_mean(const std::vector<IsfPoint>& isf, int node, int samples) {
    double sum = 0;
    for (int i = 0; i < samples; ++i)
        sum += isf_at(isf, node, (i + 0.5) / samples);
    return sum / samples;
}

double isf_rms(const std::vector<IsfPoint>& isf, int node, int samples) {
    double sum = 0;
    for (int i = 0; i < samples; ++i) {
        const double gamma = isf_at(isf, node, (i + 0.5) / samples);
        sum += gamma * gamma;
    }
    return std::sqrt(sum / samples);
}

double largest_rms_change(const std::vector<IsfPoint>& first, const std::vector<IsfPoint>& second) {
    double change = 0;
    for (int node = 1; node <= 3; ++node)
        change = std::max(change, std::abs(isf_rms(second, node) / isf_rms(first, node) - 1.0));
    return change;
}

double largest_phase_offset(const std::vector<IsfPoint>& first, const std::vector<IsfPoint>& second) {
    if (first.size() != second.size())
        throw std::runtime_error("the two kick runs differ in their number of kicks");
    double offset = 0;
    for (std::size_t k = 0; k < first.size(); ++k) {
        if (first[k].node != second[k].node)
            throw std::runtime_error("kick " + std::to_string(k + 1) + " hits different nodes in the two runs");
        const double apart = second[k].phase - first[k].phase;
        offset = std::max(offset, std::abs(apart - std::round(apart)));
    }
    return offset;
}

void write_isf(const std::string& path, const std::vector<IsfPoint>& isf) {
    std::ofstream out(path);
    out.precision(10);
    out << "node phase gamma_rad_per_c\n";
    for (const IsfPoint& point : isf)
        out << point.node << ' ' << point.phase << ' ' << point.gamma << '\n';
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

std::vector<IsfPoint> read_isf(const std::string& path) {
    std::vector<IsfPoint> isf;
    for (const std::vector<double>& row : read_table(path, 3)) {
        if ((row[0] != 1 && row[0] != 2 && row[0] != 3) || row[1] < 0 || row[1] >= 1)
            throw std::runtime_error(path + ": node must be 1 to 3 and phase in [0, 1)");
        isf.push_back({static_cast<int>(row[0]), row[1], row[2]});
    }
    return isf;
}

}
