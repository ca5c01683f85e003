// Measured VCO frequencies
#pragma once

#include <array>
#include <string>
#include <vector>

namespace logic {

constexpr int band_count = 8;
constexpr int tap_count = 32;

// One band's frequency against vctrl, rising
struct BandCurve {
    std::vector<double> vctrl;
    std::vector<double> hertz;
};

struct VcoTable {
    double vdd = 0.0;
    double vlo = 0.0;
    double vhi = 0.0;
    std::array<BandCurve, band_count> bands;

    bool has_point(int band, double vctrl) const;
    // Linear between points and along the end slopes beyond them; 0 when the band has no points
    double frequency(int band, double vctrl) const;
    double tap_volts(int tap) const;
};

// Read "band vctrl frequency" rows in hertz; '#' starts a comment line. Throws on a garbled row,
// a band outside 0 to 7, a frequency that is not positive, or a band that does not rise with vctrl.
VcoTable read_vco_table(const std::string& path, double vdd);

}
