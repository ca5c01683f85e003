// Loop calibration from VCO counts
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <map>
#include <ostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace calibration {

constexpr double reference_hz = 32e6;
constexpr int bands = 8;
constexpr int taps = 32;

// Pump code constant: 12 + icp = K N / (count_hi - count_lo)
constexpr double pump_constant = 80.0;

// Bow of the ring's frequency above the straight line between the gain counts, in 1/64
constexpr long tap_bow = 11;

// Gain counts before the search gives up stepping bands
constexpr int maximum_counts = 3;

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

// Thrown when a band's count at vlo has not been measured yet
struct MissingBand {
    int band;
};

struct Result {
    int band = 0;
    long icp = 0;
    long tap = 0;
    long count_low = 0;
    long count_high = 0;
    long count_target = 0;
    double kvco_hz_per_v = 0.0;
    double v_target = 0.0;
    bool failed = false;
};

// Read "band vctrl frequency" rows. Rows at vlo and vhi give the band ends, and other points are skipped.
inline Table read_table(std::istream& in, const std::string& source, double vdd) {
    Table table;
    table.vlo = 0.25 * vdd;
    table.vhi = 0.70 * vdd;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int band;
        double vctrl, frequency;
        std::string extra;
        if (!(fields >> band >> vctrl >> frequency) || (fields >> extra))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": expected band vctrl frequency");
        if (band < 0 || band >= bands || !(frequency > 0.0) || !std::isfinite(frequency))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": band or frequency out of range");
        BandEnds& end = table.ends[band];
        if (std::fabs(vctrl - table.vlo) < 1e-3) {
            end.low_hz = frequency;
            end.has_low = true;
        } else if (std::fabs(vctrl - table.vhi) < 1e-3) {
            end.high_hz = frequency;
            end.has_high = true;
        }
    }
    if (in.bad())
        throw std::runtime_error(source + ": read error");
    for (int band = 0; band < bands; ++band)
        if (!table.ends[band].has_high)
            throw std::runtime_error(source + ": band " + std::to_string(band) + " lacks a count at vhi");
    return table;
}

inline Table read_table(const std::string& path, double vdd) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    return read_table(in, path, vdd);
}

// Preset tap for the target count, as the logic computes it. The target's place u in the window is
// rounded to 1/128 and bent back by (tap_bow / 64) u (1 - u) for the bow, then scaled to 31 and rounded.
inline long preset_tap(long target, long count_low, long count_high) {
    if (count_high <= count_low || target >= count_high)
        return taps - 1;
    if (target <= count_low)
        return 0;
    const long span = count_high - count_low;
    const long fraction = (256 * (target - count_low) + span) / (2 * span);
    const long weight = fraction * 8192 - tap_bow * fraction * (128 - fraction);
    const long tap = ((taps - 1) * weight + (1L << 19)) >> 20;
    return tap < 0 ? 0 : (tap > taps - 1 ? taps - 1 : tap);
}

// pcnt rising edges in 16 reference cycles
inline long search_count(double vco_hz) {
    return static_cast<long>(std::floor(vco_hz / 8.0 * 16.0 / reference_hz));
}

// Both pcnt edges in 32 reference cycles
inline long gain_count(double vco_hz) {
    return static_cast<long>(std::floor(vco_hz / 4.0 * 32.0 / reference_hz));
}

inline Result calibrate(const Table& table, int n) {
    Result result;

    // Search the lowest band reaching 1.04 x 2N at vhi
    int low = 0, high = bands - 1;
    bool reached = false;
    while (low <= high) {
        const int middle = (low + high) / 2;
        if (100 * search_count(table.ends.at(middle).high_hz) >= 208L * n) {
            reached = true;
            high = middle - 1;
        } else {
            low = middle + 1;
        }
    }
    int band = reached ? low : bands - 1;
    result.failed = !reached;

    // Count the gain and step a band when the target lies outside the guard.
    // The last count ends the search, so the band kept is always the band counted.
    const long target = 8L * n;
    for (int count = 1;; ++count) {
        if (!table.ends.at(band).has_low)
            throw MissingBand{band};
        result.count_low = gain_count(table.ends.at(band).low_hz);
        result.count_high = gain_count(table.ends.at(band).high_hz);
        if (result.count_high <= result.count_low) {
            result.failed = true;
            break;
        }
        int step = 0;
        if (100 * target > 98 * result.count_high)
            step = 1;
        else if (100 * target < 102 * result.count_low)
            step = -1;
        if (step == 0)
            break;
        if (band + step < 0 || band + step >= bands || count == maximum_counts) {
            result.failed = true;
            break;
        }
        band += step;
    }
    result.band = band;
    result.count_target = target;

    // Pump code and preset tap
    const long span = result.count_high - result.count_low;
    const long pump_units = std::lround(pump_constant * n / static_cast<double>(span));
    result.icp = pump_units - 12;
    if (result.icp < 0 || result.icp > 15)
        result.failed = true;
    result.tap = preset_tap(target, result.count_low, result.count_high);

    // Fine start voltage for the bench, from the two end frequencies
    const BandEnds& end = table.ends.at(band);
    const double target_hz = n * reference_hz;
    result.kvco_hz_per_v = (end.high_hz - end.low_hz) / (table.vhi - table.vlo);
    result.v_target = table.vlo + (target_hz - end.low_hz) / result.kvco_hz_per_v;
    return result;
}

inline void print_result(const Result& result, std::ostream& out) {
    const long icp = result.icp < 0 ? 0 : (result.icp > 15 ? 15 : result.icp);
    char text[256];
    std::snprintf(text, sizeof text, "band = %d\nicp = %ld\ntap = %ld\n", result.band, icp, result.tap);
    out << text;
    std::snprintf(text, sizeof text, "count_low = %ld\ncount_high = %ld\ncount_target = %ld\n", result.count_low,
                  result.count_high, result.count_target);
    out << text;
    std::snprintf(text, sizeof text, "kvco_mhz_per_v = %.3f\nv_target = %.5f\ncal_fail = %d\n",
                  result.kvco_hz_per_v / 1e6, result.v_target, result.failed ? 1 : 0);
    out << text;
}

// Parse a whole argument, since atoi and atof would take "20x" as 20
inline int whole_argument(const std::string& text, const char* name) {
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0)
        throw std::runtime_error(std::string(name) + " '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

inline double number_argument(const std::string& text, const char* name) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(std::string(name) + " '" + text + "' is not a number");
    return value;
}

// Command line: TABLE N VDD. Exit status 0 with the result, 3 with need_band, 1 on an error, 2 on usage.
inline int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    if (arguments.size() != 3) {
        log << "usage: calibrate TABLE N VDD\n"
               "TABLE rows are: band vctrl frequency. Every band needs vhi; exit status 3 with\n"
               "need_band = B asks for band B at vlo.\n";
        return 2;
    }
    try {
        const int n = whole_argument(arguments[1], "N");
        const double vdd = number_argument(arguments[2], "VDD");
        if (n < 16 || n > 31 || !(vdd > 1.0))
            throw std::runtime_error("N or VDD out of range");
        const Table table = read_table(arguments[0], vdd);
        print_result(calibrate(table, n), out);
        return 0;
    } catch (const MissingBand& missing) {
        out << "need_band = " << missing.band << '\n';
        return 3;
    } catch (const std::exception& error) {
        log << "calibrate: " << error.what() << '\n';
        return 1;
    }
}

}
