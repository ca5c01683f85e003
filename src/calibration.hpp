// Pump code and preset tap rules
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace calibration {

constexpr int taps = 32;

// Pump code constant: 12 + icp = K N / (count_hi - count_lo)
constexpr double pump_constant = 80.0;

// Bow of the ring's frequency above the straight line between the gain counts, in 1/64
constexpr long tap_bow = 11;

// Pump units 12 + icp for codes 0 to 15
constexpr long lowest_units = 12;
constexpr long highest_units = 27;

// These rules repeat the logic's arithmetic on a pair of gain counts, so that a bench can hold the
// logic to them. The band itself is only ever chosen by the logic.
inline long pump_units(int n, long count_low, long count_high) {
    return std::lround(pump_constant * n / static_cast<double>(count_high - count_low));
}

// Preset tap for the target count. The target's place u in the window is rounded to 1/128 and bent
// back by (tap_bow / 64) u (1 - u) for the bow, then scaled to 31 and rounded.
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

struct Result {
    long icp = 0;
    long tap = 0;
    bool failed = false;
};

// Code and tap for N from the two gain counts. A span that is not positive, or a code outside
// 0 to 15, fails, and the code is clamped as the logic clamps it (15 without a span).
inline Result code_and_tap(int n, long count_low, long count_high) {
    Result result;
    result.tap = preset_tap(8L * n, count_low, count_high);
    if (count_high <= count_low) {
        result.icp = 15;
        result.failed = true;
        return result;
    }
    const long units = pump_units(n, count_low, count_high);
    result.failed = units < lowest_units || units > highest_units;
    result.icp = units < lowest_units ? 0 : (units > highest_units ? 15 : units - lowest_units);
    return result;
}

// Parse a whole argument, since atoi would take "20x" as 20
inline long whole_argument(const std::string& text, const char* name) {
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0)
        throw std::runtime_error(std::string(name) + " '" + text + "' is not a whole number");
    return value;
}

// Command line: N COUNT_LOW COUNT_HIGH. Exit status 0 with the result, 1 on an error, 2 on usage.
inline int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    if (arguments.size() != 3) {
        log << "usage: calibrate N COUNT_LOW COUNT_HIGH\n"
               "prints the pump code and preset tap that the rules give for N from the two gain counts\n"
               "(both pcnt edges over 32 reference cycles at vlo and vhi).\n";
        return 2;
    }
    try {
        const long n = whole_argument(arguments[0], "N");
        const long count_low = whole_argument(arguments[1], "COUNT_LOW");
        const long count_high = whole_argument(arguments[2], "COUNT_HIGH");
        if (n < 16 || n > 31)
            throw std::runtime_error("N must lie from 16 to 31");
        if (count_low < 0 || count_high < 0 || count_low > 1023 || count_high > 1023)
            throw std::runtime_error("a count must lie from 0 to 1023");
        const Result result = code_and_tap(static_cast<int>(n), count_low, count_high);
        char text[128];
        std::snprintf(text, sizeof text, "icp = %ld\ntap = %ld\ncal_fail = %d\n", result.icp, result.tap,
                      result.failed ? 1 : 0);
        out << text;
        return 0;
    } catch (const std::exception& error) {
        log << "calibrate: " << error.what() << '\n';
        return 1;
    }
}

}
