// Command line of the leyphase tool
#include "measure/cli.hpp"

#include "measure/edges.hpp"
#include "measure/phases.hpp"
#include "measure/power.hpp"
#include "measure/spur.hpp"
#include "measure/timing.hpp"
#include "measure/waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

constexpr double default_tolerance = 87e-12;
constexpr int default_count = 32;

const char* const usage =
    "usage: leyphase phases [FILE [THRESHOLD]]\n"
    "       leyphase frequency FILE COLUMN T0 T1\n"
    "       leyphase first-edge FILE COLUMN T0 T1\n"
    "       leyphase count FILE COLUMN T0 T1\n"
    "       leyphase phase-error FILE REFCOL FBCOL T0 T1 [TOL COUNT]\n"
    "       leyphase spur FILE COLUMN FREF T0 T1\n"
    "       leyphase power FILE COLUMN VOLTS T0 T1\n"
    "Times and TOL are in seconds, FREF in hertz. FILE is ngspice wrdata output.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double number_argument(const std::string& text, const char* name) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError(std::string(name) + " '" + text + "' is not a number");
    return value;
}

int count_argument(const std::string& text) {
    const double value = number_argument(text, "COUNT");
    if (value < 1.0 || value != std::floor(value))
        throw UsageError("COUNT '" + text + "' is not a positive whole number");
    return static_cast<int>(value);
}

void print_figure(std::ostream& out, const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not finite");
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    out << name << " = " << text << '\n';
}

Waveform load(const std::string& path, std::ostream& log) {
    Waveform wave = read_waveform(path);
    log << "leyphase: read " << path << ", " << wave.names().size() << " columns, " << wave.rows() << " rows\n";
    return wave;
}

void expect_arguments(const std::vector<std::string>& arguments, std::size_t least, std::size_t most) {
    if (arguments.size() < least || arguments.size() > most)
        throw UsageError("wrong number of arguments for " + arguments.front());
}

void phases_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 1, 3);
    std::string path;
    if (arguments.size() > 1) {
        path = arguments[1];
    } else {
        const char* directory = std::getenv("SIGNOFF_DIR");
        if (directory == nullptr || *directory == '\0')
            throw UsageError("no FILE given and SIGNOFF_DIR is not set");
        path = std::string(directory) + "/phases.txt";
    }
    std::optional<double> level;
    if (arguments.size() > 2)
        level = number_argument(arguments[2], "THRESHOLD");

    const PhaseReport report = measure_phases(load(path, log), level);
    log << "leyphase: " << report.cycles << " output cycles in the record\n";

    print_figure(out, "vco_period_ps", report.period * 1e12);
    for (int k = 0; k < phase_count; ++k)
        print_figure(out, "spacing_ps_" + std::to_string(k), report.spacing[k] * 1e12);
    for (int k = 0; k < phase_count; ++k)
        print_figure(out, "duty_pct_" + std::to_string(k), report.duty[k] * 100.0);
    print_figure(out, "spacing_error_ps", report.spacing_error * 1e12);
    print_figure(out, "duty_min_pct", report.duty_min * 100.0);
    print_figure(out, "duty_max_pct", report.duty_max * 100.0);
}

void frequency_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 5, 5);
    const double t0 = number_argument(arguments[3], "T0");
    const double t1 = number_argument(arguments[4], "T1");
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    print_figure(out, "frequency_hz", mean_frequency(rising_edges(wave, arguments[2]), t0, t1));
}

void first_edge_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 5, 5);
    const double t0 = number_argument(arguments[3], "T0");
    const double t1 = number_argument(arguments[4], "T1");
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    const std::vector<double> edges = edges_between(rising_edges(wave, arguments[2]), t0, t1);
    if (edges.empty())
        throw std::runtime_error("no rising edge of " + arguments[2] + " in the window");
    print_figure(out, "edge_s", edges.front());
}

void count_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 5, 5);
    const double t0 = number_argument(arguments[3], "T0");
    const double t1 = number_argument(arguments[4], "T1");
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    print_figure(out, "edge_count", static_cast<double>(edges_between(rising_edges(wave, arguments[2]), t0, t1).size()));
}

void phase_error_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    if (arguments.size() != 6 && arguments.size() != 8)
        throw UsageError("phase-error takes FILE REFCOL FBCOL T0 T1, then optionally TOL and COUNT together");
    const double t0 = number_argument(arguments[4], "T0");
    const double t1 = number_argument(arguments[5], "T1");
    const double tolerance = arguments.size() == 8 ? number_argument(arguments[6], "TOL") : default_tolerance;
    const int count = arguments.size() == 8 ? count_argument(arguments[7]) : default_count;
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    const std::vector<PhaseError> errors =
        phase_errors(rising_edges(wave, arguments[2]), rising_edges(wave, arguments[3]), t0, t1);
    const Lock lock = judge_lock(errors, tolerance, count);
    log << "leyphase: " << errors.size() << " reference edges, tolerance " << tolerance * 1e12 << " ps over the last "
        << count << "\n";

    // List every cycle as a comment
    out << "# t_ref_s error_ps\n";
    for (const PhaseError& e : errors) {
        char line[80];
        std::snprintf(line, sizeof line, "# %.9e %.3f\n", e.reference, e.error * 1e12);
        out << line;
    }

    print_figure(out, "error_first_ps", errors.front().error * 1e12);
    print_figure(out, "error_last_ps", errors.back().error * 1e12);
    print_figure(out, "error_peak_ps", peak_error(errors).error * 1e12);
    print_figure(out, "locked", lock.locked ? 1.0 : 0.0);
    if (lock.time)
        print_figure(out, "lock_time_us", *lock.time * 1e6);
}

void spur_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 6, 6);
    const double reference = number_argument(arguments[3], "FREF");
    const double t0 = number_argument(arguments[4], "T0");
    const double t1 = number_argument(arguments[5], "T1");
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    const Spur spur = reference_spur(rising_edges(wave, arguments[2]), reference, t0, t1);
    log << "leyphase: " << spur.edges << " clock edges, timing amplitude " << spur.amplitude * 1e12 << " ps\n";
    print_figure(out, "spur_dbc", spur.dbc);
}

void power_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    expect_arguments(arguments, 6, 6);
    const double volts = number_argument(arguments[3], "VOLTS");
    const double t0 = number_argument(arguments[4], "T0");
    const double t1 = number_argument(arguments[5], "T1");
    const Waveform wave = load(arguments[1], log);
    require_window(wave, t0, t1);

    print_figure(out, "power_mw", supply_power(wave.time(), wave.column(arguments[2]), volts, t0, t1) * 1e3);
}

}

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log) {
    // Hold the figures back until every one of them is known
    std::ostringstream figures;
    try {
        if (arguments.empty())
            throw UsageError("no subcommand");
        const std::string& name = arguments.front();
        if (name == "phases")
            phases_command(arguments, figures, log);
        else if (name == "frequency")
            frequency_command(arguments, figures, log);
        else if (name == "first-edge")
            first_edge_command(arguments, figures, log);
        else if (name == "count")
            count_command(arguments, figures, log);
        else if (name == "phase-error")
            phase_error_command(arguments, figures, log);
        else if (name == "spur")
            spur_command(arguments, figures, log);
        else if (name == "power")
            power_command(arguments, figures, log);
        else
            throw UsageError("unknown subcommand " + name);
        out << figures.str();
        return 0;
    } catch (const UsageError& error) {
        log << "leyphase: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        log << "leyphase: error: " << error.what() << '\n';
        return 1;
    }
}

}
