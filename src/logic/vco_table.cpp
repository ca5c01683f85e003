// Measured VCO frequencies
#include "logic/vco_table.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>
#include <stdexcept>

namespace logic {

bool VcoTable::has_point(int band, double vctrl) const
{
    if (band < 0 || band >= band_count) return false;
    for (double v : bands[band].vctrl)
        if (std::fabs(v - vctrl) < 1e-3) return true;
    return false;
}

double VcoTable::frequency(int band, double vctrl) const
{
    if (band < 0 || band >= band_count) return 0.0;
    const BandCurve& curve = bands[band];
    const std::size_t size = curve.vctrl.size();
    if (size == 0) return 0.0;
    if (size == 1) return curve.hertz[0];

    // Pick the segment, or an end one outside the points
    std::size_t k = 0;
    while (k + 2 < size && vctrl > curve.vctrl[k + 1]) ++k;
    const double slope = (curve.hertz[k + 1] - curve.hertz[k]) / (curve.vctrl[k + 1] - curve.vctrl[k]);
    return std::max(0.0, curve.hertz[k] + slope * (vctrl - curve.vctrl[k]));
}

double VcoTable::tap_volts(int tap) const
{
    return vlo + (vhi - vlo) * static_cast<double>(std::clamp(tap, 0, tap_count - 1)) / (tap_count - 1);
}

VcoTable read_vco_table(const std::string& path, double vdd)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);

    VcoTable table;
    table.vdd = vdd;
    table.vlo = 0.25 * vdd;
    table.vhi = 0.70 * vdd;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        std::istringstream fields(line);
        int band;
        double vctrl, frequency;
        std::string extra;
        if (!(fields >> band >> vctrl >> frequency) || (fields >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected band vctrl frequency");
        if (band < 0 || band >= band_count || !(frequency > 0.0) || !std::isfinite(vctrl))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": band or frequency out of range");
        table.bands[band].vctrl.push_back(vctrl);
        table.bands[band].hertz.push_back(frequency);
    }

    // Sort each band by vctrl and insist that it rises
    for (int band = 0; band < band_count; ++band) {
        BandCurve& curve = table.bands[band];
        std::vector<std::size_t> order(curve.vctrl.size());
        std::iota(order.begin(), order.end(), 0);
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return curve.vctrl[a] < curve.vctrl[b]; });
        BandCurve sorted;
        for (std::size_t k : order) {
            sorted.vctrl.push_back(curve.vctrl[k]);
            sorted.hertz.push_back(curve.hertz[k]);
        }
        for (std::size_t k = 1; k < sorted.vctrl.size(); ++k)
            if (!(sorted.vctrl[k] > sorted.vctrl[k - 1] && sorted.hertz[k] > sorted.hertz[k - 1]))
                throw std::runtime_error(path + ": band " + std::to_string(band) + " does not rise with vctrl");
        curve = sorted;
    }
    return table;
}

}
