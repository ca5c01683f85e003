// Jitter estimate tool
#include "jitter/isf.hpp"
#include "jitter/loop.hpp"
#include "jitter/noise.hpp"
#include "jitter/spectrum.hpp"
#include "jitter/table.hpp"
#include "measure/edges.hpp"
#include "measure/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jitter;

namespace {

constexpr double two_pi = 6.28318530717958647692;
constexpr double boltzmann = 1.380649e-23;
constexpr double band_low = 10e3;
constexpr double band_high = 16e6;
constexpr double phase_division = 8.0;

const char* const usage =
    "usage: jitter plan --start S --period S --per-node K --gap CYCLES --charge C --width S --kicks OUT --sources OUT\n"
    "       jitter isf --wave FILE --kicks FILE [--wave2 FILE --kicks2 FILE] --vdd V --points P --isf OUT --bias OUT\n"
    "       jitter estimate --values FILE --isf FILE --held FILE --current FILE --pump FILE --table OUT\n"
    "                       [--nstarve FILE --dfdvn HZ_PER_V]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Options = std::map<std::string, std::string>;

Options parse_options(int argc, char** argv) {
    Options options;
    for (int i = 2; i < argc; i += 2) {
        const std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc)
            throw UsageError("expected --name value pairs at '" + key + "'");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

const std::string& option(const Options& options, const std::string& name) {
    const auto found = options.find(name);
    if (found == options.end())
        throw UsageError("--" + name + " is required");
    return found->second;
}

double number_option(const Options& options, const std::string& name) {
    return parse_number(option(options, name), "--" + name);
}

void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not finite");
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::cout << name << " = " << text << '\n';
}

double value(const std::map<std::string, double>& values, const std::string& key) {
    const auto found = values.find(key);
    if (found == values.end())
        throw std::runtime_error("loop values lack " + key);
    return found->second;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& signal, double t) {
    const auto next = std::upper_bound(time.begin(), time.end(), t);
    if (next == time.begin() || next == time.end())
        throw std::runtime_error("time outside the record");
    const std::size_t i = next - time.begin();
    const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return signal[i - 1] + share * (signal[i] - signal[i - 1]);
}

int plan_command(const Options& options) {
    KickPlan plan;
    plan.start = number_option(options, "start");
    plan.period = number_option(options, "period");
    plan.per_node = static_cast<int>(number_option(options, "per-node"));
    plan.gap = static_cast<int>(number_option(options, "gap"));
    plan.charge = number_option(options, "charge");
    plan.width = number_option(options, "width");
    const std::vector<Kick> kicks = plan_kicks(plan);
    write_kicks(option(options, "kicks"), kicks);
    std::ofstream sources(option(options, "sources"));
    sources << kick_sources(kicks, plan.width);
    if (!sources)
        throw std::runtime_error("cannot write " + option(options, "sources"));
    std::cerr << "jitter: planned " << kicks.size() << " kicks of " << plan.charge * 1e15 << " fC, last at "
              << kicks.back().time * 1e9 << " ns\n";
    return 0;
}

std::vector<IsfPoint> measure_isf(const std::string& wave_path, const std::string& kicks_path, double vdd,
                                  measure::Waveform& wave, std::vector<double>& edges) {
    wave = measure::read_waveform(wave_path);
    const std::vector<double>& clk = wave.column("v(clk)");
    edges = measure::crossings(wave.time(), clk, measure::at_level(0.5 * vdd, clk), measure::Slope::rising);
    const std::vector<Kick> kicks = read_kicks(kicks_path);
    std::cerr << "jitter: " << wave_path << ", " << edges.size() << " clk edges, " << kicks.size() << " kicks\n";
    return isf_from_edges(edges, kicks);
}

int isf_command(const Options& options) {
    const double vdd = number_option(options, "vdd");
    const int points = static_cast<int>(number_option(options, "points"));
    if (points < 4)
        throw UsageError("--points must be at least 4");
    measure::Waveform wave({}, {"time", "x"}, {{0, 1}, {0, 0}});
    std::vector<double> edges;
    std::vector<IsfPoint> isf = measure_isf(option(options, "wave"), option(options, "kicks"), vdd, wave, edges);

    // Pool the second kick run with the first
    // Its plan repeats the first one's phases, so the pool holds two samples near each phase and
    // not a finer grid. The kicks themselves move the ring's phase, so the two runs drift apart by
    // the phase that the earlier kicks added, and isf_phase_offset_max gives how far.
    if (options.count("wave2")) {
        measure::Waveform wave2 = wave;
        std::vector<double> edges2;
        const std::vector<IsfPoint> large = measure_isf(option(options, "wave2"), option(options, "kicks2"), vdd,
                                                        wave2, edges2);
        print_figure("isf_rms_change_pct", 100.0 * largest_rms_change(isf, large));
        print_figure("isf_phase_offset_max", largest_phase_offset(isf, large));
        isf.insert(isf.end(), large.begin(), large.end());
    }
    write_isf(option(options, "isf"), isf);

    // Take the bias points from the last whole cycle before the first kick
    const std::vector<Kick> kicks = read_kicks(option(options, "kicks"));
    const auto first_kick = std::upper_bound(edges.begin(), edges.end(), kicks.front().time);
    const long c = static_cast<long>(first_kick - edges.begin()) - 2;
    if (c < 4)
        throw std::runtime_error("fewer than five clk edges before the first kick");
    const double period = edges[c + 1] - edges[c];
    std::ofstream bias(option(options, "bias"));
    bias.precision(8);
    bias << "phase v1 v2 v3\n";
    for (int p = 0; p < points; ++p) {
        const double t = edges[c] + period * p / points;
        bias << static_cast<double>(p) / points;
        for (const char* node : {"v(n1)", "v(n2)", "v(n3)"})
            bias << ' ' << interpolate(wave.time(), wave.column(node), t);
        bias << '\n';
    }
    for (const char* line : {"pstarve", "nstarve", "ib_ring"}) {
        double sum = 0;
        const int steps = 200;
        for (int k = 0; k < steps; ++k)
            sum += interpolate(wave.time(), wave.column(std::string("v(") + line + ")"), edges[c] + period * k / steps);
        print_figure(std::string("line_") + line + "_v", sum / steps);
    }
    if (!bias)
        throw std::runtime_error("cannot write " + option(options, "bias"));

    print_figure("vco_frequency_mhz", 1e-6 / period);
    print_figure("isf_kicks", static_cast<double>(isf.size()));
    for (int node = 1; node <= 3; ++node) {
        const std::string name = "n" + std::to_string(node);
        print_figure("gamma_rms_" + name + "_rad_per_fc", isf_rms(isf, node) * 1e-15);
        print_figure("gamma_mean_" + name + "_rad_per_fc", isf_mean(isf, node) * 1e-15);
    }
    return 0;
}

std::vector<HeldNoise> read_held(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    std::vector<HeldNoise> held;
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        std::string node, phase, file;
        if (!(fields >> node >> phase >> file))
            continue;
        held.push_back({static_cast<int>(parse_number(node, path)), parse_number(phase, path), read_noise(file)});
    }
    if (held.empty())
        throw std::runtime_error(path + ": no held noise records");
    return held;
}

// List the largest devices of a record at one frequency, on the log
void report_largest(const NoiseRecord& record, const std::set<std::string>& blocks, double frequency,
                    const std::string& what) {
    const std::size_t i = std::lower_bound(record.frequency.begin(), record.frequency.end(), frequency) -
                          record.frequency.begin();
    if (i >= record.frequency.size())
        return;
    std::vector<std::pair<double, std::string>> ranked;
    double total = 0;
    for (const DeviceNoise& device : record.devices) {
        if (!blocks.count(device.block))
            continue;
        const double level = device.white[i] + device.flicker[i];
        total += level;
        ranked.push_back({level, device.name});
    }
    std::sort(ranked.rbegin(), ranked.rend());
    for (std::size_t k = 0; k < ranked.size() && k < 6; ++k)
        std::cerr << "jitter: " << what << " at " << record.frequency[i] << " Hz: " << ranked[k].second << " "
                  << std::lround(100 * ranked[k].first / total) << " %\n";
}

int estimate_command(const Options& options) {
    const std::map<std::string, double> values = read_values(option(options, "values"));
    Loop loop;
    loop.n = value(values, "n");
    loop.icp = value(values, "icp");
    loop.r = value(values, "r");
    loop.c1 = value(values, "c1");
    loop.c2 = value(values, "c2");
    loop.kvco = value(values, "kvco");
    loop.f_reference = value(values, "f_reference");
    check_loop(loop);
    const double f_vco = value(values, "f_vco");
    const double reset = value(values, "reset");
    const double temperature = value(values, "temp") + 273.15;
    const double reference_dbc = value(values, "reference_dbc");
    const double phasegen_ps = value(values, "phasegen_ps");
    if (!(f_vco > 0 && reset > 0 && reset < 1.0 / loop.f_reference))
        throw std::runtime_error("f_vco must be positive and the reset pulse shorter than the reference period");

    // Free-running VCO: ring by its ISF, current path through its line sensitivities
    const std::vector<IsfPoint> isf = read_isf(option(options, "isf"));
    const std::vector<HeldNoise> held = read_held(option(options, "held"));
    const RingNoise ring = ring_noise(isf, held, {"xring", "xbank", "xbuf"});
    const NoiseRecord current = read_noise(option(options, "current"));
    const Spectrum v2i = from_frequency_noise(current.frequency, total_density(current, {"xv2i", "xbias"}));
    report_largest(current, {"xv2i", "xbias"}, 1e6, "current path");
    const NoiseRecord pump = read_noise(option(options, "pump"));
    const std::vector<double> pump_density = total_density(pump);
    const Spectrum pump_spectrum{pump.frequency, pump_density};

    // Shape every source by the loop, on one grid
    const std::vector<double> grid = log_grid(1e3, 100e6, 20);
    const double duty = reset * loop.f_reference;
    const double reference_phase = 2.0 * std::pow(10.0, reference_dbc / 10.0);
    std::map<std::string, Spectrum> sources;
    Spectrum free_running;
    for (double f : grid) {
        const std::complex<double> h = closed_loop(loop, f);
        const double high_pass = std::norm(1.0 - h);
        const double low_pass = std::norm(h) * loop.n * loop.n;
        const double ring_level = spectrum_at(ring.white, f) + spectrum_at(ring.flicker, f);
        const double v2i_level = spectrum_at(v2i, f);
        free_running.frequency.push_back(f);
        free_running.level.push_back(ring_level + v2i_level);

        const double resistor = 4.0 * boltzmann * temperature * loop.r * std::norm(resistor_to_vctrl(loop, f)) *
                                loop.kvco * loop.kvco / (f * f);
        const double pump_phase = duty * spectrum_at(pump_spectrum, f) * std::pow(two_pi / loop.icp, 2);
        const std::map<std::string, double> levels = {
            {"ring", ring_level * high_pass},
            {"v2i", v2i_level * high_pass},
            {"filter", 0.5 * resistor * high_pass},
            {"pump", 0.5 * pump_phase * low_pass},
            {"reference", 0.5 * reference_phase * low_pass},
        };
        for (const auto& [name, level] : levels) {
            sources[name].frequency.push_back(f);
            sources[name].level.push_back(std::max(level, 1e-300));
        }
    }

    // Report the part of the ring row that the bank and clkbuf give
    const std::set<std::string> ring_loads = {"xbank", "xbuf"};
    bool loads_held = false;
    for (const DeviceNoise& device : held.front().record.devices)
        loads_held = loads_held || ring_loads.count(device.block);
    if (loads_held) {
        const RingNoise loads = ring_noise(isf, held, ring_loads);
        Spectrum shaped;
        for (double f : grid) {
            shaped.frequency.push_back(f);
            shaped.level.push_back(std::max((spectrum_at(loads.white, f) + spectrum_at(loads.flicker, f)) *
                                                std::norm(1.0 - closed_loop(loop, f)),
                                            1e-300));
        }
        std::cerr << "jitter: the bank and clkbuf alone give "
                  << 1e12 * jitter_seconds(shaped, band_low, band_high, f_vco) << " ps in the ring row\n";
    } else {
        std::cerr << "jitter: the held records have no bank or clkbuf devices\n";
    }

    // Integrate each source and the root sum with the phase generator's budget
    // phasegen_ps is the architecture's budget and not a simulation. Its device noise is estimated
    // at about 0.1 to 0.2 ps, and its delay moves by -0.21 ps per mV of its supply in simulation.
    double total_squared = phasegen_ps * phasegen_ps;
    for (const auto& [name, spectrum] : sources) {
        const double ps = 1e12 * jitter_seconds(spectrum, band_low, band_high, f_vco);
        print_figure("jitter_" + name + "_ps", ps);
        total_squared += ps * ps;
    }
    print_figure("jitter_phasegen_ps", phasegen_ps);
    print_figure("jitter_ps", std::sqrt(total_squared));
    print_figure("pn_1mhz_dbc", to_dbc(spectrum_at(free_running, 1e6)));
    print_figure("pn_ring_1mhz_dbc", to_dbc(spectrum_at(ring.white, 1e6) + spectrum_at(ring.flicker, 1e6)));
    print_figure("pn_ring_flicker_1mhz_dbc", to_dbc(spectrum_at(ring.flicker, 1e6)));
    print_figure("pn_v2i_1mhz_dbc", to_dbc(spectrum_at(v2i, 1e6)));
    print_figure("pump_noise_pa_per_rthz_1mhz", 1e12 * std::sqrt(spectrum_at(pump_spectrum, 1e6)));

    // Loop figures, to check the values given
    double bandwidth = 0, peak = 0;
    for (double f : log_grid(1e3, 100e6, 200)) {
        const double gain = std::abs(closed_loop(loop, f));
        peak = std::max(peak, gain);
        if (bandwidth == 0 && gain < std::sqrt(0.5))
            bandwidth = f;
    }
    print_figure("loop_bandwidth_mhz", bandwidth * 1e-6);

    // White edge jitter at the pfd, sampled at fref, reaches the output as sqrt(2 integral |H|^2 / fref)
    Spectrum passed;
    for (double f : grid) {
        passed.frequency.push_back(f);
        passed.level.push_back(std::norm(closed_loop(loop, f)));
    }
    print_figure("pfd_edge_to_output", std::sqrt(2.0 * integrate(passed, band_low, band_high) / loop.f_reference));
    print_figure("loop_peaking_db", 20.0 * std::log10(peak));

    // Review figures on nstarve alone
    if (options.count("nstarve")) {
        const NoiseRecord line = read_noise(option(options, "nstarve"));
        const std::vector<double> density = total_density(line, {"xv2i", "xbias"});
        const Spectrum volts{line.frequency, density};
        for (const auto& [label, f] : {std::pair<const char*, double>{"0p1", 1e5}, {"1", 1e6}, {"10", 1e7}})
            print_figure(std::string("nstarve_nv_per_rthz_") + label + "mhz", 1e9 * std::sqrt(spectrum_at(volts, f)));
        const double dfdvn = number_option(options, "dfdvn");
        Spectrum alone;
        for (double f : grid) {
            alone.frequency.push_back(f);
            alone.level.push_back(spectrum_at(volts, f) * dfdvn * dfdvn / (2 * f * f) * std::norm(1.0 - closed_loop(loop, f)));
        }
        print_figure("pn_nstarve_1mhz_dbc", to_dbc(spectrum_at(volts, 1e6) * dfdvn * dfdvn / 2e12));
        print_figure("jitter_nstarve_ps", 1e12 * jitter_seconds(alone, band_low, band_high, f_vco));
    }

    // Table at a phase output, which carries the VCO's phase over 8
    std::ofstream table(option(options, "table"));
    table << "# L(f) in dBc/Hz at a phase output (VCO less 20 log10 8), closed loop, estimate\n";
    table << "f_hz ring v2i filter pump reference total free_running_vco\n";
    const double shift = 20.0 * std::log10(phase_division);
    for (std::size_t i = 0; i < grid.size(); ++i) {
        double total = 0;
        char row[256];
        std::snprintf(row, sizeof row, "%.6g", grid[i]);
        table << row;
        for (const char* name : {"ring", "v2i", "filter", "pump", "reference"}) {
            total += sources[name].level[i];
            std::snprintf(row, sizeof row, " %.3f", to_dbc(sources[name].level[i]) - shift);
            table << row;
        }
        std::snprintf(row, sizeof row, " %.3f %.3f\n", to_dbc(total) - shift, to_dbc(free_running.level[i]) - shift);
        table << row;
    }
    if (!table)
        throw std::runtime_error("cannot write " + option(options, "table"));
    return 0;
}

}

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Options options = parse_options(argc, argv);
        if (command == "plan")
            return plan_command(options);
        if (command == "isf")
            return isf_command(options);
        if (command == "estimate")
            return estimate_command(options);
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "jitter: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "jitter: " << error.what() << '\n';
        return 1;
    }
}
