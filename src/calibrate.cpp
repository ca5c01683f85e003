// Loop calibration from VCO counts
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

namespace {

constexpr double reference_hz = 32e6;
constexpr int bands = 8;
constexpr int taps = 32;

// Pump code constant: 12 + icp = K N / (count_hi - count_lo)
constexpr double pump_constant = 52.0;

struct BandEnds {
    double low_hz = 0.0;
    double high_hz = 0.0;
    bool has_low = false;
    bool has_high = false;
};

struct Table {
    double vlo = 0.0;
    double vhi = 0.0;
    std::map<int, BandEnds> ends;
};

// Read "band vctrl frequency" rows; the lower vctrl of a band is vlo
Table read_table(const std::string& path, double vdd)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);

    Table table;
    table.vlo = 0.25 * vdd;
    table.vhi = 0.70 * vdd;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        int band;
        double vctrl, frequency;
        std::string extra;
        if (!(fields >> band >> vctrl >> frequency) || (fields >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected band vctrl frequency");
        if (band < 0 || band >= bands || !(frequency > 0.0))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": band or frequency out of range");
        BandEnds& end = table.ends[band];
        if (std::fabs(vctrl - table.vlo) < 1e-3) { end.low_hz = frequency; end.has_low = true; }
        else if (std::fabs(vctrl - table.vhi) < 1e-3) { end.high_hz = frequency; end.has_high = true; }
    }
    return table;
}

// Thrown when a count that the search needs has not been measured yet
struct MissingBand {
    int band;
    const char* point;
};

bool has_high(const Table& table, int band)
{
    const auto end = table.ends.find(band);
    return end != table.ends.end() && end->second.has_high;
}

bool has_low(const Table& table, int band)
{
    const auto end = table.ends.find(band);
    return end != table.ends.end() && end->second.has_low;
}

// pcnt rising edges in 16 reference cycles
long search_count(double vco_hz) { return static_cast<long>(std::floor(vco_hz / 8.0 * 16.0 / reference_hz)); }

// Both pcnt edges in 32 reference cycles
long gain_count(double vco_hz) { return static_cast<long>(std::floor(vco_hz / 4.0 * 32.0 / reference_hz)); }

} // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: calibrate TABLE N VDD\n"
                             "TABLE rows are: band vctrl frequency. Exit status 3 with need_band = B and\n"
                             "need_point = vhi or vlo asks for the count that the search needs next.\n");
        return 2;
    }
    try {
        const int n = std::atoi(argv[2]);
        const double vdd = std::atof(argv[3]);
        if (n < 16 || n > 31 || !(vdd > 1.0)) throw std::runtime_error("N or VDD out of range");
        const Table table = read_table(argv[1], vdd);

        // Search the lowest band reaching 1.04 x 2N at vhi
        int low = 0, high = bands - 1;
        bool reached = false;
        while (low <= high) {
            const int middle = (low + high) / 2;
            if (!has_high(table, middle)) throw MissingBand{middle, "vhi"};
            if (100 * search_count(table.ends.at(middle).high_hz) >= 208L * n) { reached = true; high = middle - 1; }
            else low = middle + 1;
        }
        int band = reached ? low : bands - 1;
        bool failed = !reached;

        // Count the gain and step a band when the target lies outside the guard
        const long target = 8L * n;
        long count_low = 0, count_high = 0;
        for (int step = 0; step < 3; ++step) {
            if (!has_low(table, band) || !has_high(table, band)) throw MissingBand{band, "vlo"};
            count_low = gain_count(table.ends.at(band).low_hz);
            count_high = gain_count(table.ends.at(band).high_hz);
            if (count_high <= count_low) { failed = true; break; }
            if (100 * target > 98 * count_high) {
                if (band == bands - 1) { failed = true; break; }
                ++band;
            } else if (100 * target < 102 * count_low) {
                if (band == 0) { failed = true; break; }
                --band;
            } else break;
        }

        // Pump code and preset tap
        const long span = count_high - count_low;
        const long pump_units = std::lround(pump_constant * n / static_cast<double>(span));
        const long icp = pump_units - 12;
        if (icp < 0 || icp > 15) failed = true;
        long tap = std::lround((taps - 1) * static_cast<double>(target - count_low) / span);
        if (tap < 0) tap = 0;
        if (tap > taps - 1) tap = taps - 1;

        // Fine start voltage for the bench, from the two end frequencies
        const BandEnds& end = table.ends.at(band);
        const double target_hz = n * reference_hz;
        const double kvco = (end.high_hz - end.low_hz) / (table.vhi - table.vlo);
        const double v_target = table.vlo + (target_hz - end.low_hz) / kvco;

        std::printf("band = %d\nicp = %ld\ntap = %ld\n", band, icp < 0 ? 0 : (icp > 15 ? 15 : icp), tap);
        std::printf("count_low = %ld\ncount_high = %ld\ncount_target = %ld\n", count_low, count_high, target);
        std::printf("kvco_mhz_per_v = %.3f\nv_target = %.5f\ncal_fail = %d\n", kvco / 1e6, v_target, failed ? 1 : 0);
        return 0;
    } catch (const MissingBand& missing) {
        std::printf("need_band = %d\nneed_point = %s\n", missing.band, missing.point);
        return 3;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "calibrate: %s\n", error.what());
        return 1;
    }
}
