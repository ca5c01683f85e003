// Checks of the transistor loop run
#pragma once

#include <string>
#include <vector>

namespace loop {

struct Follow {
    double initial;
    double deviation;
    int worst_cycle;
};

// Largest difference of the checked errors from the reference errors over the first count cycles,
// as a share of the first reference error
Follow follow(const std::vector<double>& reference, const std::vector<double>& checked, int count);

// Clock edges in [fb(k), fb(k+1)) for every pair of successive feedback edges in [t0, t1]
std::vector<int> clock_counts(const std::vector<double>& clock_rising, const std::vector<double>& feedback_rising,
                              double t0, double t1);

// Errors in seconds from the cycle list of "leyphase phase-error"
std::vector<double> read_error_list(const std::string& path);

}
