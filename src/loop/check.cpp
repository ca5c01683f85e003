// Checks of the transistor loop run
#include "loop/check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace loop {

Follow follow(const std::vector<double>& reference, const std::vector<double>& checked, int count) {
    if (count < 1)
        throw std::runtime_error("follow needs a positive cycle count");
    if (static_cast<int>(reference.size()) < count || static_cast<int>(checked.size()) < count)
        throw std::runtime_error("follow needs " + std::to_string(count) + " cycles, the runs hold " +
                                 std::to_string(reference.size()) + " and " + std::to_string(checked.size()));
    const double initial = reference.front();
    if (!(std::abs(initial) > 1e-15))
        throw std::runtime_error("the initial error is zero, so no share can be taken");

    Follow result{initial, 0.0, 0};
    for (int k = 0; k < count; ++k) {
        const double share = std::abs(checked[k] - reference[k]) / std::abs(initial);
        if (share > result.deviation) {
            result.deviation = share;
            result.worst_cycle = k;
        }
    }
    return result;
}

std::vector<int> clock_counts(const std::vector<double>& clock_rising, const std::vector<double>& feedback_rising,
                              double t0, double t1) {
    std::vector<double> feedback;
    for (double t : feedback_rising)
        if (t >= t0 && t <= t1)
            feedback.push_back(t);
    if (feedback.size() < 2)
        throw std::runtime_error("fewer than two feedback edges in the window, no clock count");

    std::vector<int> counts;
    for (std::size_t k = 0; k + 1 < feedback.size(); ++k) {
        const auto first = std::lower_bound(clock_rising.begin(), clock_rising.end(), feedback[k]);
        const auto last = std::lower_bound(clock_rising.begin(), clock_rising.end(), feedback[k + 1]);
        counts.push_back(static_cast<int>(last - first));
    }
    return counts;
}

std::vector<double> read_error_list(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);

    std::vector<double> errors;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.rfind("# ", 0) != 0)
            continue;

        // Skip the column heading, take every line that starts with a time
        std::istringstream fields(line.substr(2));
        std::string time_text, error_text, extra;
        fields >> time_text >> error_text;
        char* end = nullptr;
        std::strtod(time_text.c_str(), &end);
        if (time_text.empty() || *end != '\0')
            continue;
        const double error_ps = std::strtod(error_text.c_str(), &end);
        if (error_text.empty() || *end != '\0' || !std::isfinite(error_ps) || (fields >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected '# time error_ps'");
        errors.push_back(error_ps * 1e-12);
    }
    if (errors.empty())
        throw std::runtime_error(path + " lists no cycle");
    return errors;
}

}
