// Measurement tests
#include "measure/cli.hpp"
#include "measure/edges.hpp"
#include "measure/phases.hpp"
#include "measure/power.hpp"
#include "measure/spur.hpp"
#include "measure/timing.hpp"
#include "measure/waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace measure;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 1.8;
constexpr double reference_frequency = 32e6;

std::string cases_dir;
std::filesystem::path scratch_dir;
int passed = 0;
int failed = 0;

// Run one test and report it at once
void run_test(const std::string& name, const std::function<bool()>& body) {
    bool ok = false;
    try {
        ok = body();
    } catch (const std::exception& error) {
        std::cout << "  unexpected error: " << error.what() << '\n';
    }
    std::cout << name << ": " << (ok ? "ok" : "FAIL") << std::endl;
    (ok ? passed : failed) += 1;
}

bool near(double got, double want, double tolerance, const std::string& what) {
    if (std::abs(got - want) <= tolerance)
        return true;
    std::cout << "  " << what << " = " << got << ", expected " << want << " +- " << tolerance << '\n';
    return false;
}

bool rejects(const std::function<void()>& body, const std::string& hint = "") {
    try {
        body();
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        if (message.find(hint) != std::string::npos) {
            std::cout << "  rejected: " << message << '\n';
            return true;
        }
        std::cout << "  message lacks '" << hint << "': " << message << '\n';
        return false;
    }
    std::cout << "  accepted a bad input\n";
    return false;
}

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

std::string case_file(const std::string& name) {
    return cases_dir + "/" + name;
}

// Synthetic signals

std::vector<double> time_grid(double end, double step) {
    std::vector<double> time;
    const long count = std::lround(end / step);
    for (long i = 0; i <= count; ++i)
        time.push_back(static_cast<double>(i) * step);
    return time;
}

// Sample a pulse train with linear ramps centred on each edge, so mid-swing falls exactly on it
std::vector<double> sample_pulses(const std::vector<double>& time, const PhaseEdges& edges, double ramp,
                                  double high = vdd) {
    std::vector<std::pair<double, bool>> merged;
    for (double t : edges.rising)
        merged.push_back({t, true});
    for (double t : edges.falling)
        merged.push_back({t, false});
    std::sort(merged.begin(), merged.end());

    std::vector<double> values;
    std::size_t next = 0;
    for (double t : time) {
        while (next < merged.size() && merged[next].first - 0.5 * ramp <= t)
            ++next;
        if (next == 0) {
            values.push_back(0.0);
            continue;
        }
        const auto& edge = merged[next - 1];
        const double progress = std::clamp((t - edge.first) / ramp + 0.5, 0.0, 1.0);
        values.push_back(high * (edge.second ? progress : 1.0 - progress));
    }
    return values;
}

PhaseEdges periodic_pulses(double first, double period, double duty, double end) {
    PhaseEdges edges;
    for (double t = first; t + duty * period < end; t += period) {
        edges.rising.push_back(t);
        edges.falling.push_back(t + duty * period);
    }
    return edges;
}

std::vector<double> edge_times(const std::function<double(int)>& time_of, int count) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(time_of(k));
    return times;
}

// Eight phases, ph[k] rising on VCO edge k plus its own skew
struct PhaseSetup {
    double period = 1.0 / 992e6;
    int cycles = 16;
    std::array<double, phase_count> skew{};
    std::array<double, phase_count> duty{0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5};
};

Waveform phase_record(const PhaseSetup& setup, std::array<int, phase_count> order = {0, 1, 2, 3, 4, 5, 6, 7}) {
    const double t = setup.period;
    const double end = (setup.cycles * phase_count + 2) * t;
    const std::vector<double> time = time_grid(end, t / 20.0);
    const double ramp = t / 5.0;

    std::vector<std::string> names{"time", "v(clk)"};
    std::vector<std::vector<double>> columns{time, sample_pulses(time, periodic_pulses(0.5 * t, t, 0.5, end), ramp)};
    for (int k = 0; k < phase_count; ++k) {
        const int source = order[k];
        const double first = (source + 1) * t + setup.skew[source];
        names.push_back(phase_column(k));
        columns.push_back(sample_pulses(time, periodic_pulses(first, phase_count * t, setup.duty[source], end), ramp));
    }
    return Waveform("phase record", names, columns);
}

void write_wrdata(const std::filesystem::path& path, const Waveform& wave) {
    std::ofstream output(path);
    for (const std::string& name : wave.names())
        output << ' ' << name;
    output << '\n';
    char field[32];
    for (std::size_t r = 0; r < wave.rows(); ++r) {
        for (const std::string& name : wave.names()) {
            std::snprintf(field, sizeof field, " %.12e", wave.column(name)[r]);
            output << field;
        }
        output << '\n';
    }
}

struct Run {
    int status;
    std::string out;
    std::map<std::string, double> figures;
    int comments;
};

// Run the tool in process and collect its "name = number" lines
Run run_tool(const std::vector<std::string>& arguments) {
    std::ostringstream out;
    std::ostringstream log;
    Run run{run_command(arguments, out, log), out.str(), {}, 0};
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("#", 0) == 0) {
            ++run.comments;
            continue;
        }
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            throw std::runtime_error("stray output line: " + line);
        run.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    std::istringstream log_lines(log.str());
    while (std::getline(log_lines, line))
        if (run.status != 0 && line.rfind("leyphase: ", 0) == 0 && line.rfind("leyphase: read ", 0) != 0)
            std::cout << "  " << line << '\n';
    return run;
}

bool has_figure(const Run& run, const std::string& name) {
    return run.figures.count(name) == 1;
}

double figure(const Run& run, const std::string& name) {
    if (!has_figure(run, name))
        throw std::runtime_error("no figure " + name + " in the output");
    return run.figures.at(name);
}

// Reader

void reader_tests() {
    run_test("reader takes ngspice wrdata by vector name", [] {
        const Waveform wave = read_waveform(case_file("ngspice_pulse.txt"));
        return wave.rows() == 97 && wave.names().size() == 3 && near(wave.end(), 4 * ns, 1e-15, "end") &&
               wave.column("v(clk)") == wave.column("clk") && wave.column("i(vdd)") == wave.column("vdd#branch") &&
               near(wave.column("i(vdd)").front(), -0.9e-3, 1e-12, "i(vdd)");
    });

    run_test("reader rejects a missing file", [] {
        return rejects([] { read_waveform(case_file("no_such_file.txt")); }, "cannot open");
    });

    run_test("reader rejects an empty file", [] {
        return rejects([] { read_waveform(case_file("empty.txt")); }, "empty.txt:1");
    });

    run_test("reader rejects a truncated line", [] {
        return rejects([] { read_waveform(case_file("truncated_line.txt")); }, "truncated_line.txt:5: 2 fields");
    });

    run_test("reader rejects a non-number", [] {
        return rejects([] { read_waveform(case_file("not_a_number.txt")); }, "not_a_number.txt:6");
    });

    run_test("reader rejects NaN", [] {
        return rejects([] { read_waveform(case_file("nan_value.txt")); }, "nan_value.txt:4");
    });

    run_test("reader rejects a file without vector names", [] {
        return rejects([] { read_waveform(case_file("no_header.txt")); }, "wr_vecnames");
    });

    run_test("reader rejects time running backwards", [] {
        return rejects([] { read_waveform(case_file("time_backwards.txt")); }, "backwards");
    });

    run_test("reader rejects a missing column", [] {
        const Waveform wave = read_waveform(case_file("ngspice_pulse.txt"));
        return rejects([&] { wave.column("v(ph0)"); }, "no column named v(ph0)");
    });
}

// Edges

void edge_tests() {
    run_test("edges: rising and falling at their own times", [] {
        const std::vector<double> time = time_grid(40 * ns, 0.05 * ns);
        const std::vector<double> values = sample_pulses(time, periodic_pulses(3 * ns, 10 * ns, 0.3, 40 * ns), 0.4 * ns);
        const std::vector<double> rising = crossings(time, values, half_scale(values), Slope::rising);
        const std::vector<double> falling = crossings(time, values, half_scale(values), Slope::falling);
        return rising.size() == 4 && falling.size() == 4 && near(rising[1], 13 * ns, 1e-15, "rising[1]") &&
               near(falling[1], 16 * ns, 1e-15, "falling[1]");
    });

    run_test("edges: a slow noisy edge gives one crossing", [] {
        const std::vector<double> time = time_grid(10 * ns, 1 * ps);
        std::vector<double> values;
        for (double t : time) {
            const double ramp = std::clamp((t - 2 * ns) / (4 * ns), 0.0, 1.0) * vdd;
            values.push_back(ramp + 0.05 * std::sin(2 * pi * 20e9 * t));
        }
        const Threshold threshold{0.9, 0.18};
        const std::vector<double> rising = crossings(time, values, threshold, Slope::rising);
        const std::vector<double> falling = crossings(time, values, threshold, Slope::falling);
        return rising.size() == 1 && falling.empty() && near(rising[0], 4 * ns, 120 * ps, "crossing");
    });

    run_test("edges: a runt pulse gives no crossing", [] {
        const std::vector<double> time{0, 1, 2, 3, 4, 5, 6, 7, 8};
        const std::vector<double> values{1.8, 1.8, 0.85, 1.8, 1.8, 0.0, 0.0, 0.95, 0.0};
        const Threshold threshold{0.9, 0.18};
        const std::vector<double> falling = crossings(time, values, threshold, Slope::falling);
        const std::vector<double> rising = crossings(time, values, threshold, Slope::rising);
        return falling.size() == 1 && near(falling[0], 4.5, 1e-12, "falling") && rising.empty();
    });
}

// Phases

PhaseReport phases_of(const PhaseSetup& setup, std::array<int, phase_count> order = {0, 1, 2, 3, 4, 5, 6, 7}) {
    return measure_phases(phase_record(setup, order));
}

void phase_tests() {
    run_test("phases: ideal counter at 992 MHz", [] {
        const PhaseSetup setup;
        const PhaseReport report = phases_of(setup);
        return near(report.period, setup.period, 0.01 * ps, "period") && report.cycles >= 4 &&
               near(report.spacing_error, 0.0, 0.01 * ps, "spacing error") &&
               near(report.duty_min, 0.5, 1e-5, "duty min") && near(report.duty_max, 0.5, 1e-5, "duty max");
    });

    run_test("phases: worst pair first", [] {
        PhaseSetup setup;
        setup.skew[1] = 9 * ps;
        setup.skew[5] = -3 * ps;
        const PhaseReport report = phases_of(setup);
        const double t = setup.period;
        return near(report.spacing[0], t + 9 * ps, 0.01 * ps, "s0") && near(report.spacing[1], t - 9 * ps, 0.01 * ps, "s1") &&
               near(report.spacing[4], t - 3 * ps, 0.01 * ps, "s4") && near(report.spacing[5], t + 3 * ps, 0.01 * ps, "s5") &&
               near(report.spacing_error, 9 * ps, 0.01 * ps, "spacing error");
    });

    run_test("phases: worst pair last, across the cycle boundary", [] {
        PhaseSetup setup;
        setup.skew[2] = 3 * ps;
        setup.skew[7] = -9 * ps;
        const PhaseReport report = phases_of(setup);
        const double t = setup.period;
        return near(report.spacing[6], t - 9 * ps, 0.01 * ps, "s6") && near(report.spacing[7], t + 9 * ps, 0.01 * ps, "s7") &&
               near(report.spacing[1], t + 3 * ps, 0.01 * ps, "s1") && near(report.spacing_error, 9 * ps, 0.01 * ps, "spacing error");
    });

    // Skew two neighbours unequally, so the worst error has one sign only
    run_test("phases: ph1 9 ps and ph2 4.5 ps late", [] {
        PhaseSetup setup;
        setup.skew[1] = 9 * ps;
        setup.skew[2] = 4.5 * ps;
        const PhaseReport report = phases_of(setup);
        const double t = setup.period;
        return near(report.spacing[0], t + 9 * ps, 0.01 * ps, "s0") && near(report.spacing[1], t - 4.5 * ps, 0.01 * ps, "s1") &&
               near(report.spacing[2], t - 4.5 * ps, 0.01 * ps, "s2") &&
               near(report.spacing_error, 9 * ps, 0.01 * ps, "spacing error");
    });

    run_test("phases: ph1 9 ps and ph2 4.5 ps early", [] {
        PhaseSetup setup;
        setup.skew[1] = -9 * ps;
        setup.skew[2] = -4.5 * ps;
        const PhaseReport report = phases_of(setup);
        const double t = setup.period;
        return near(report.spacing[0], t - 9 * ps, 0.01 * ps, "s0") && near(report.spacing[1], t + 4.5 * ps, 0.01 * ps, "s1") &&
               near(report.spacing[2], t + 4.5 * ps, 0.01 * ps, "s2") &&
               near(report.spacing_error, 9 * ps, 0.01 * ps, "spacing error");
    });

    run_test("phases: closing pair alone is worst", [] {
        PhaseSetup setup;
        setup.skew[6] = 4.5 * ps;
        setup.skew[7] = 9 * ps;
        const PhaseReport report = phases_of(setup);
        const double t = setup.period;
        return near(report.spacing[5], t + 4.5 * ps, 0.01 * ps, "s5") && near(report.spacing[6], t + 4.5 * ps, 0.01 * ps, "s6") &&
               near(report.spacing[7], t - 9 * ps, 0.01 * ps, "s7") &&
               near(report.spacing_error, 9 * ps, 0.01 * ps, "spacing error");
    });

    run_test("phases: two phases exchanged", [] {
        const PhaseSetup setup;
        const PhaseReport report = phases_of(setup, {0, 1, 2, 4, 3, 5, 6, 7});
        return near(report.spacing[3], -setup.period, 0.01 * ps, "s3") &&
               near(report.spacing_error, 2 * setup.period, 0.01 * ps, "spacing error");
    });

    run_test("phases: duty 45 % low and 55 % high", [] {
        PhaseSetup setup;
        setup.duty[0] = 0.45;
        setup.duty[7] = 0.55;
        const PhaseReport report = phases_of(setup);
        return near(report.duty[0], 0.45, 1e-5, "duty 0") && near(report.duty[7], 0.55, 1e-5, "duty 7") &&
               near(report.duty_min, 0.45, 1e-5, "duty min") && near(report.duty_max, 0.55, 1e-5, "duty max");
    });

    run_test("phases: duty 55 % first and 45 % last", [] {
        PhaseSetup setup;
        setup.duty[0] = 0.55;
        setup.duty[7] = 0.45;
        setup.duty[3] = 0.49;
        const PhaseReport report = phases_of(setup);
        return near(report.duty_min, 0.45, 1e-5, "duty min") && near(report.duty_max, 0.55, 1e-5, "duty max") &&
               near(report.duty[3], 0.49, 1e-5, "duty 3");
    });

    run_test("phases: spacing follows rising edges, not falling", [] {
        PhaseSetup setup;
        setup.duty[3] = 0.40;
        const PhaseReport report = phases_of(setup);
        return near(report.spacing_error, 0.0, 0.01 * ps, "spacing error") && near(report.duty_min, 0.40, 1e-5, "duty min");
    });

    run_test("phases: a record cut inside an edge is read from its start", [] {
        // Cut at 12 T, the middle of a ph3 edge, which leaves ph0 rising at 17 T to 121 T
        PhaseSetup setup;
        setup.skew[3] = 4 * ps;
        setup.duty[5] = 0.47;
        const Waveform wave = phase_record(setup);
        std::vector<std::vector<double>> columns;
        for (const std::string& name : wave.names()) {
            const std::vector<double>& column = wave.column(name);
            std::vector<double> kept;
            for (std::size_t r = 0; r < wave.rows(); ++r)
                if (wave.time()[r] >= 12 * setup.period - 1e-15)
                    kept.push_back(column[r]);
            columns.push_back(kept);
        }
        const PhaseReport report = measure_phases(Waveform("cut", wave.names(), columns));
        return report.cycles == 13 && near(report.spacing_error, 4 * ps, 0.01 * ps, "spacing error") &&
               near(report.spacing[2], setup.period + 4 * ps, 0.01 * ps, "s2") &&
               near(report.duty_min, 0.47, 1e-5, "duty min") && near(report.duty_max, 0.5, 1e-5, "duty max");
    });

    run_test("phases: one cycle of every phase passes, less fails", [] {
        // Only whole pulses are drawn, so 3 and 2 counter cycles leave the late phases 1 and 0 cycles
        PhaseSetup enough;
        enough.cycles = 3;
        enough.skew[4] = 3 * ps;
        PhaseSetup short_record;
        short_record.cycles = 2;
        PhaseSetup shorter;
        shorter.cycles = 1;
        const PhaseReport report = phases_of(enough);
        return report.cycles == 2 && near(report.spacing_error, 3 * ps, 0.01 * ps, "spacing error") &&
               near(report.duty_min, 0.5, 1e-5, "duty min") && near(report.duty_max, 0.5, 1e-5, "duty max") &&
               rejects([&] { phases_of(short_record); }, "the phase has 0 complete cycles") &&
               rejects([&] { phases_of(shorter); }, "v(ph0) has 0 complete cycles");
    });

    run_test("phases: any 17 periods hold a whole cycle of every phase", [] {
        // Cut the record at every quarter period across one output cycle, as the deck's window may fall
        PhaseSetup setup;
        setup.skew[2] = -6 * ps;
        setup.duty[6] = 0.52;
        const Waveform wave = phase_record(setup);
        const double t = setup.period;
        bool ok = true;
        for (int quarter = 0; quarter < 4 * phase_count; ++quarter) {
            const double start = (4.0 + 0.25 * quarter) * t;
            std::vector<std::vector<double>> columns(wave.names().size());
            for (std::size_t r = 0; r < wave.rows(); ++r) {
                const double time = wave.time()[r];
                if (time < start - 1e-15 || time > start + 17 * t + 1e-15)
                    continue;
                for (std::size_t c = 0; c < columns.size(); ++c)
                    columns[c].push_back(wave.column(wave.names()[c])[r]);
            }
            const PhaseReport report = measure_phases(Waveform("window", wave.names(), columns));
            ok = ok && report.cycles >= 1 && near(report.spacing_error, 6 * ps, 0.01 * ps, "spacing error") &&
                 near(report.duty_min, 0.5, 1e-5, "duty min") && near(report.duty_max, 0.52, 1e-5, "duty max");
        }
        return ok;
    });

    run_test("phases: a missing phase column fails", [] {
        const Waveform wave = phase_record(PhaseSetup());
        std::vector<std::string> names = wave.names();
        std::vector<std::vector<double>> columns;
        for (const std::string& name : names)
            columns.push_back(wave.column(name));
        names[6] = "v(ph8)";
        return rejects([&] { measure_phases(Waveform("no ph4", names, columns)); }, "v(ph4)");
    });
}

// Frequency

void frequency_tests() {
    run_test("frequency: 700 MHz clock at 30 % duty", [] {
        const double period = 1.0 / 700e6;
        const std::vector<double> time = time_grid(60 * ns, period / 25);
        const std::vector<double> values = sample_pulses(time, periodic_pulses(0.3 * ns, period, 0.3, 60 * ns), period / 8);
        const std::vector<double> rising = crossings(time, values, half_scale(values), Slope::rising);
        return near(mean_frequency(rising, 5 * ns, 55 * ns), 700e6, 1.0, "frequency");
    });

    run_test("frequency: rising edges, not falling", [] {
        // Widen each pulse by 2 % of the period a cycle, so the falling edges run 2 % slow
        const double period = 2 * ns;
        PhaseEdges edges;
        for (int k = 0; k < 20; ++k) {
            edges.rising.push_back(1 * ns + k * period);
            edges.falling.push_back(edges.rising.back() + (0.2 + 0.02 * k) * period);
        }
        const std::vector<double> time = time_grid(42 * ns, 10 * ps);
        const std::vector<double> values = sample_pulses(time, edges, 60 * ps);
        const std::vector<double> rising = crossings(time, values, half_scale(values), Slope::rising);
        return near(mean_frequency(rising, 0, 42 * ns), 500e6, 1.0, "frequency");
    });

    run_test("frequency: only edges inside the window count", [] {
        std::vector<double> rising = edge_times([](int k) { return k * 1 * ns; }, 20);
        for (int k = 1; k <= 10; ++k)
            rising.push_back(19 * ns + k * 2 * ns);
        return near(mean_frequency(rising, 0.5 * ns, 18.5 * ns), 1e9, 1.0, "early") &&
               near(mean_frequency(rising, 19.5 * ns, 40 * ns), 0.5e9, 1.0, "late");
    });

    run_test("frequency: one edge in the window fails", [] {
        const std::vector<double> rising = edge_times([](int k) { return k * 1 * ns; }, 20);
        return rejects([&] { mean_frequency(rising, 2.5 * ns, 3.5 * ns); }, "fewer than two");
    });
}

// Phase error and lock

const double reference_period = 1.0 / reference_frequency;

std::vector<double> reference_edges(int count) {
    return edge_times([](int k) { return 100 * ns + k * reference_period; }, count);
}

std::vector<double> shifted(const std::vector<double>& edges, const std::function<double(int)>& error) {
    std::vector<double> moved;
    for (std::size_t k = 0; k < edges.size(); ++k)
        moved.push_back(edges[k] + error(static_cast<int>(k)));
    return moved;
}

std::vector<PhaseError> glitch_at(int index, double glitch = 150 * ps) {
    const std::vector<double> reference = reference_edges(50);
    const std::vector<double> feedback = shifted(reference, [&](int k) { return k == index ? glitch : 20 * ps; });
    return phase_errors(reference, feedback, 0, 1e-3);
}

void lock_tests() {
    run_test("phase error: feedback late is positive", [] {
        const std::vector<double> reference = reference_edges(10);
        const std::vector<PhaseError> errors = phase_errors(reference, shifted(reference, [](int) { return 100 * ps; }), 0, 1);
        return errors.size() == 10 && near(errors.front().error, 100 * ps, 1e-16, "late");
    });

    run_test("phase error: feedback early is negative", [] {
        const std::vector<double> reference = reference_edges(10);
        const std::vector<PhaseError> errors = phase_errors(reference, shifted(reference, [](int) { return -100 * ps; }), 0, 1);
        return near(errors.back().error, -100 * ps, 1e-16, "early");
    });

    run_test("lock: settling error gives its lock time", [] {
        // 2 ns times (-0.7)^k first stays within 87 ps at k = 9
        const std::vector<double> reference = reference_edges(50);
        const std::vector<double> feedback = shifted(reference, [](int k) { return 2 * ns * std::pow(-0.7, k); });
        const std::vector<PhaseError> errors = phase_errors(reference, feedback, 0, 1e-3);
        const Lock lock = judge_lock(errors, 87 * ps, 32);
        return lock.locked && lock.time && near(*lock.time, reference[9], 1e-15, "lock time") &&
               near(errors[1].error, -1.4 * ns, 1e-15, "second error");
    });

    run_test("lock: feedback settling from early gives its lock time", [] {
        // -2 ns times 0.7^k first stays within 87 ps at k = 9, with no overshoot
        const std::vector<double> reference = reference_edges(50);
        const std::vector<double> feedback = shifted(reference, [](int k) { return -2 * ns * std::pow(0.7, k); });
        const Lock lock = judge_lock(phase_errors(reference, feedback, 0, 1e-3), 87 * ps, 32);
        return lock.locked && lock.time && near(*lock.time, reference[9], 1e-15, "lock time");
    });

    run_test("lock: an outlier opening the last count is not locked", [] {
        const Lock lock = judge_lock(glitch_at(50 - 32), 87 * ps, 32);
        return !lock.locked && !lock.time;
    });

    run_test("lock: an outlier on the last edge is not locked", [] {
        const Lock lock = judge_lock(glitch_at(49), 87 * ps, 32);
        return !lock.locked && !lock.time;
    });

    run_test("lock: an early outlier on the last edge is not locked", [] {
        const Lock lock = judge_lock(glitch_at(49, -150 * ps), 87 * ps, 32);
        return !lock.locked && !lock.time;
    });

    run_test("lock: an outlier just before the last count is locked", [] {
        const std::vector<PhaseError> errors = glitch_at(50 - 33);
        const Lock lock = judge_lock(errors, 87 * ps, 32);
        return lock.locked && lock.time && near(*lock.time, errors[50 - 32].reference, 1e-15, "lock time");
    });

    run_test("lock: fewer edges than the count fail", [] {
        const std::vector<double> reference = reference_edges(20);
        const std::vector<PhaseError> errors = phase_errors(reference, reference, 0, 1);
        return rejects([&] { judge_lock(errors, 87 * ps, 32); }, "fewer than the lock count");
    });

    run_test("peak error: the largest magnitude keeps its sign", [] {
        const std::vector<double> reference = reference_edges(4);
        const std::vector<double> early_peak = shifted(reference, [](int k) { return k == 1 ? 50 * ps : k == 2 ? -80 * ps : 0.0; });
        const std::vector<double> late_peak = shifted(reference, [](int k) { return k == 1 ? -50 * ps : k == 2 ? 80 * ps : 0.0; });
        const PhaseError early = peak_error(phase_errors(reference, early_peak, 0, 1));
        const PhaseError late = peak_error(phase_errors(reference, late_peak, 0, 1));
        return near(early.error, -80 * ps, 1e-16, "early peak") && near(early.reference, reference[2], 1e-16, "early edge") &&
               near(late.error, 80 * ps, 1e-16, "late peak") && rejects([] { peak_error({}); }, "no phase error");
    });

    run_test("phase error: no edges fail", [] {
        const std::vector<double> reference = reference_edges(10);
        return rejects([&] { phase_errors(reference, {}, 0, 1); }, "feedback") &&
               rejects([&] { phase_errors(reference, reference, 0, 50 * ns); }, "no reference edge");
    });
}

// Spur

std::vector<double> modulated_edges(double beta, double tone, double phase, int periods) {
    const double t = reference_period / 16;
    const double amplitude = beta * t / (2 * pi);
    return edge_times([&](int k) { return 3 * ns + k * t - amplitude * std::sin(2 * pi * tone * k * t + phase); },
                      16 * periods + 40);
}

double spur_of(double beta, double tone = reference_frequency, double phase = 0.4) {
    const std::vector<double> rising = modulated_edges(beta, tone, phase, 40);
    return reference_spur(rising, reference_frequency, 20 * ns, 20 * ns + 32 * reference_period).dbc;
}

void spur_tests() {
    run_test("spur: beta 0.02 reads -40 dBc", [] {
        return near(spur_of(0.02), -40.0, 0.2, "spur");
    });

    run_test("spur: half the beta reads 6 dB lower", [] {
        return near(spur_of(0.01), -46.02, 0.2, "spur") && near(spur_of(0.02) - spur_of(0.01), 6.02, 0.05, "step");
    });

    run_test("spur: a tone at twice the reference is not counted", [] {
        return spur_of(0.02, 2 * reference_frequency) < -80.0;
    });

    run_test("spur: a partial reference period fails", [] {
        const std::vector<double> rising = modulated_edges(0.02, reference_frequency, 0, 40);
        return rejects([&] { reference_spur(rising, reference_frequency, 20 * ns, 20 * ns + 31.5 * reference_period); },
                       "not a whole number");
    });
}

// Power

void power_tests() {
    run_test("power: constant supply current", [] {
        const std::vector<double> time = time_grid(10 * ns, 1 * ns);
        const std::vector<double> current(time.size(), -0.9e-3);
        return near(supply_power(time, current, 1.8, 2 * ns, 8 * ns), 1.62e-3, 1e-12, "power") &&
               near(supply_power(time, current, 0.9, 2 * ns, 8 * ns), 0.81e-3, 1e-12, "half supply");
    });

    run_test("power: trapezoid over a window between samples", [] {
        // Step from -1 mA to 0 between 5 and 6 ns carries 5.5 pC over 10 ns
        const std::vector<double> time = time_grid(10 * ns, 1 * ns);
        std::vector<double> current;
        for (double t : time)
            current.push_back(t < 5.5 * ns ? -1e-3 : 0.0);
        return near(supply_power(time, current, 1.0, 0, 10 * ns), 0.55e-3, 1e-12, "whole") &&
               near(supply_power(time, current, 1.0, 5.25 * ns, 5.75 * ns), 0.5e-3, 1e-12, "ramp");
    });

    run_test("power: a source written the other way round reads the same", [] {
        const std::vector<double> time = time_grid(10 * ns, 1 * ns);
        const std::vector<double> current(time.size(), 0.9e-3);
        return near(supply_power(time, current, 1.8, 2 * ns, 8 * ns), 1.62e-3, 1e-12, "power");
    });

    run_test("power: a window outside the record fails", [] {
        const std::vector<double> time = time_grid(10 * ns, 1 * ns);
        const std::vector<double> current(time.size(), -1e-3);
        return rejects([&] { supply_power(time, current, 1.8, 5 * ns, 11 * ns); }, "outside") &&
               rejects([&] { supply_power(time, current, 1.8, 8 * ns, 2 * ns); }, "outside");
    });
}

// Command line

void command_tests() {
    run_test("tool: phases prints every figure", [] {
        PhaseSetup setup;
        setup.skew[6] = 5 * ps;
        setup.duty[2] = 0.48;
        const std::filesystem::path path = scratch_dir / "phases.txt";
        write_wrdata(path, phase_record(setup));
        const Run run = run_tool({"phases", path.string()});
        bool ok = run.status == 0 && run.figures.size() == 20 && run.comments == 0;
        for (int k = 0; k < phase_count; ++k)
            ok = ok && has_figure(run, "spacing_ps_" + std::to_string(k)) && has_figure(run, "duty_pct_" + std::to_string(k));
        return ok && near(figure(run, "spacing_error_ps"), 5.0, 0.01, "spacing_error_ps") &&
               near(figure(run, "duty_min_pct"), 48.0, 0.001, "duty_min_pct") &&
               near(figure(run, "duty_max_pct"), 50.0, 0.001, "duty_max_pct") &&
               near(figure(run, "vco_period_ps"), 1e12 / 992e6, 0.01, "vco_period_ps") &&
               near(figure(run, "spacing_ps_6"), 1e12 / 992e6 - 5.0, 0.01, "spacing_ps_6");
    });

    run_test("tool: phases reads a record of one whole cycle", [] {
        PhaseSetup setup;
        setup.cycles = 3;
        setup.skew[5] = 7 * ps;
        const std::filesystem::path path = scratch_dir / "one_cycle.txt";
        write_wrdata(path, phase_record(setup));
        PhaseSetup shorter = setup;
        shorter.cycles = 2;
        const std::filesystem::path short_path = scratch_dir / "short.txt";
        write_wrdata(short_path, phase_record(shorter));
        const Run run = run_tool({"phases", path.string()});
        const Run rejected = run_tool({"phases", short_path.string()});
        return run.status == 0 && run.figures.size() == 20 &&
               near(figure(run, "spacing_error_ps"), 7.0, 0.01, "spacing_error_ps") &&
               near(figure(run, "duty_min_pct"), 50.0, 0.001, "duty_min_pct") &&
               rejected.status == 1 && rejected.out.empty();
    });

    run_test("tool: phases threshold moves the duty, not the spacing", [] {
        // At 0.3 vdd each crossing moves by 0.2 of the T/5 ramp, so the high time grows by 0.08 T, 1 % of 8 T
        PhaseSetup setup;
        setup.skew[3] = 4 * ps;
        const std::filesystem::path path = scratch_dir / "threshold.txt";
        write_wrdata(path, phase_record(setup));
        const Run low = run_tool({"phases", path.string(), text(0.3 * vdd)});
        const Run high = run_tool({"phases", path.string(), text(0.7 * vdd)});
        const Run outside = run_tool({"phases", path.string(), text(1.1 * vdd)});
        return low.status == 0 && near(figure(low, "duty_min_pct"), 51.0, 0.001, "duty_min_pct at 0.3 vdd") &&
               near(figure(low, "spacing_error_ps"), 4.0, 0.01, "spacing_error_ps at 0.3 vdd") &&
               high.status == 0 && near(figure(high, "duty_max_pct"), 49.0, 0.001, "duty_max_pct at 0.7 vdd") &&
               near(figure(high, "spacing_ps_3"), 1e12 / 992e6 - 4.0, 0.01, "spacing_ps_3 at 0.7 vdd") &&
               outside.status == 1 && outside.out.empty();
    });

    run_test("tool: frequency and power of the ngspice reference", [] {
        const std::string file = case_file("ngspice_pulse.txt");
        const Run frequency = run_tool({"frequency", file, "v(clk)", "0", "4e-9"});
        const Run power = run_tool({"power", file, "i(vdd)", "1.8", "0", "4e-9"});
        return frequency.status == 0 && near(figure(frequency, "frequency_hz"), 1e9, 1.0, "frequency_hz") &&
               power.status == 0 && near(figure(power, "power_mw"), 1.62, 1e-9, "power_mw");
    });

    run_test("tool: first-edge takes the first rising edge in the window", [] {
        const std::string file = case_file("ngspice_pulse.txt");
        const Run whole = run_tool({"first-edge", file, "v(clk)", "0", "4e-9"});
        const Run later = run_tool({"first-edge", file, "v(clk)", "1e-9", "4e-9"});
        const Run none = run_tool({"first-edge", file, "v(clk)", "0.5e-9", "1.1e-9"});
        return whole.status == 0 && near(figure(whole, "edge_s"), 0.25 * ns, 1e-3 * ns, "whole") &&
               later.status == 0 && near(figure(later, "edge_s"), 1.25 * ns, 1e-3 * ns, "later") &&
               none.status == 1 && none.out.empty();
    });

    run_test("tool: count takes the rising edges in the window", [] {
        const std::string file = case_file("ngspice_pulse.txt");
        const Run whole = run_tool({"count", file, "v(clk)", "0", "4e-9"});
        const Run part = run_tool({"count", file, "v(clk)", "1e-9", "2.5e-9"});
        const Run none = run_tool({"count", file, "v(clk)", "0.5e-9", "1.1e-9"});
        return whole.status == 0 && figure(whole, "edge_count") == 4.0 && part.status == 0 &&
               figure(part, "edge_count") == 2.0 && none.status == 0 && figure(none, "edge_count") == 0.0;
    });

    run_test("tool: phase-error lists cycles and reports lock", [] {
        // Settle 1 ns late by 0.8 a cycle, then hold, with the feedback at 30 % duty
        const std::vector<double> reference = reference_edges(50);
        const std::vector<double> feedback = shifted(reference, [](int k) { return 1 * ns * std::pow(0.8, k); });
        const double end = 100 * ns + 50 * reference_period;
        const std::vector<double> time = time_grid(end, 50 * ps);
        PhaseEdges ref_pulses;
        PhaseEdges fb_pulses;
        for (std::size_t k = 0; k < reference.size(); ++k) {
            ref_pulses.rising.push_back(reference[k]);
            ref_pulses.falling.push_back(reference[k] + 0.5 * reference_period);
            fb_pulses.rising.push_back(feedback[k]);
            fb_pulses.falling.push_back(feedback[k] + 0.3 * reference_period);
        }
        const Waveform wave("lock", {"time", "v(ref)", "v(fb)"},
                            {time, sample_pulses(time, ref_pulses, 200 * ps), sample_pulses(time, fb_pulses, 200 * ps)});
        const std::filesystem::path path = scratch_dir / "lock.txt";
        write_wrdata(path, wave);

        // 0.8^k first stays within 87 ps at k = 11
        const Run locked = run_tool({"phase-error", path.string(), "v(ref)", "v(fb)", "50e-9", text(end)});
        const Run tight = run_tool({"phase-error", path.string(), "v(ref)", "v(fb)", "50e-9", text(end),
                                    "1e-12", "32"});
        return locked.status == 0 && locked.comments == 51 && near(figure(locked, "locked"), 1, 0, "locked") &&
               near(figure(locked, "error_first_ps"), 1000, 0.01, "error_first_ps") &&
               near(figure(locked, "error_last_ps"), 1000 * std::pow(0.8, 49), 0.01, "error_last_ps") &&
               near(figure(locked, "error_peak_ps"), 1000, 0.01, "error_peak_ps") &&
               near(figure(locked, "lock_time_us"), reference[11] * 1e6, 1e-9, "lock_time_us") &&
               tight.status == 0 && near(figure(tight, "locked"), 0, 0, "locked") && !has_figure(tight, "lock_time_us");
    });

    run_test("tool: spur of a sampled clock", [] {
        const double t = reference_period / 16;
        const std::vector<double> rising = modulated_edges(0.02, reference_frequency, 1.1, 10);
        PhaseEdges edges;
        for (double edge : rising) {
            edges.rising.push_back(edge);
            edges.falling.push_back(edge + 0.5 * t);
        }
        const std::vector<double> time = time_grid(rising.back() + t, t / 20);
        const std::filesystem::path path = scratch_dir / "spur.txt";
        write_wrdata(path, Waveform("spur", {"time", "v(clk)"}, {time, sample_pulses(time, edges, t / 5)}));
        const Run run = run_tool({"spur", path.string(), "v(clk)", "32e6", "10e-9", text(10e-9 + 8 * reference_period)});
        return run.status == 0 && near(figure(run, "spur_dbc"), -40.0, 0.2, "spur_dbc");
    });

    run_test("tool: failures give a non-zero status and no figures", [] {
        const std::string file = case_file("ngspice_pulse.txt");
        const Run missing = run_tool({"phases", case_file("no_such_file.txt")});
        const Run column = run_tool({"frequency", file, "v(nothing)", "0", "4e-9"});
        const Run window = run_tool({"frequency", file, "v(clk)", "0", "4e-6"});
        const Run garbled = run_tool({"power", case_file("truncated_line.txt"), "i(vdd)", "1.8", "0", "1e-12"});
        const Run usage = run_tool({"spur", file, "v(clk)", "32MHz", "0", "4e-9"});
        const Run unknown = run_tool({"jitter", file});
        for (const Run* run : {&missing, &column, &window, &garbled, &usage, &unknown})
            if (run->status == 0 || !run->out.empty())
                return false;
        return usage.status == 2 && unknown.status == 2;
    });
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_measure CASES_DIR\n";
        return 2;
    }
    cases_dir = argv[1];
    scratch_dir = std::filesystem::temp_directory_path() / "leyphase-test-measure";
    std::filesystem::create_directories(scratch_dir);

    reader_tests();
    edge_tests();
    phase_tests();
    frequency_tests();
    lock_tests();
    spur_tests();
    power_tests();
    command_tests();

    std::filesystem::remove_all(scratch_dir);
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
