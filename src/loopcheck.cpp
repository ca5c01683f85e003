// Transistor loop checks
#include "loop/check.hpp"
#include "measure/timing.hpp"
#include "measure/waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: loopcheck follow REFERENCE_LIST CHECKED_LIST COUNT\n"
    "       loopcheck clock-counts FILE CLKCOL FBCOL T0 T1\n"
    "The lists are the output of leyphase phase-error. FILE is ngspice wrdata output, times in seconds.\n";

double number(const std::string& text, const char* name) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument(std::string(name) + " '" + text + "' is not a number");
    return value;
}

std::string figure(const std::string& name, double value) {
    char text[96];
    std::snprintf(text, sizeof text, "%s = %.6g\n", name.c_str(), value);
    return text;
}

std::string follow_command(const std::vector<std::string>& arguments) {
    if (arguments.size() != 4)
        throw std::invalid_argument("follow takes REFERENCE_LIST CHECKED_LIST COUNT");
    const double count = number(arguments[3], "COUNT");
    if (count < 1 || count != std::floor(count))
        throw std::invalid_argument("COUNT must be a positive whole number");
    const std::vector<double> reference = loop::read_error_list(arguments[1]);
    const std::vector<double> checked = loop::read_error_list(arguments[2]);
    const loop::Follow result = loop::follow(reference, checked, static_cast<int>(count));

    std::string out = "# cycle reference_ps checked_ps\n";
    for (int k = 0; k < static_cast<int>(count); ++k) {
        char line[96];
        std::snprintf(line, sizeof line, "# %d %.3f %.3f\n", k, reference[k] * 1e12, checked[k] * 1e12);
        out += line;
    }
    out += figure("initial_error_ps", result.initial * 1e12);
    out += figure("follow_deviation_pct", result.deviation * 100.0);
    out += figure("follow_worst_cycle", result.worst_cycle);
    return out;
}

std::string clock_counts_command(const std::vector<std::string>& arguments) {
    if (arguments.size() != 6)
        throw std::invalid_argument("clock-counts takes FILE CLKCOL FBCOL T0 T1");
    const double t0 = number(arguments[4], "T0");
    const double t1 = number(arguments[5], "T1");
    const measure::Waveform wave = measure::read_waveform(arguments[1]);
    measure::require_window(wave, t0, t1);
    const std::vector<int> counts = loop::clock_counts(measure::rising_edges(wave, arguments[2]),
                                                       measure::rising_edges(wave, arguments[3]), t0, t1);

    std::string out = "# clock_counts";
    int low = counts.front(), high = counts.front();
    for (int count : counts) {
        out += " " + std::to_string(count);
        low = std::min(low, count);
        high = std::max(high, count);
    }
    out += "\n";
    out += figure("feedback_intervals", static_cast<double>(counts.size()));
    out += figure("clock_count_min", low);
    out += figure("clock_count_max", high);
    return out;
}

}

int main(int argc, char** argv) {
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    try {
        if (arguments.empty())
            throw std::invalid_argument("no subcommand");
        if (arguments.front() == "follow")
            std::cout << follow_command(arguments);
        else if (arguments.front() == "clock-counts")
            std::cout << clock_counts_command(arguments);
        else
            throw std::invalid_argument("unknown subcommand " + arguments.front());
        return 0;
    } catch (const std::invalid_argument& error) {
        std::cerr << "loopcheck: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "loopcheck: error: " << error.what() << '\n';
        return 1;
    }
}
