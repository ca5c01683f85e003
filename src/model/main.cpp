// Leyphase loop model tool
#include "model/analysis.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"
#include "model/scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* const usage =
    "usage: model check PARAMS [step]\n"
    "       model analyze PARAMS TABLE\n"
    "       model point PARAMS N\n"
    "       model step PARAMS n=N band=B code=C gear=G vctrl=V vint=V ppm=F phase_ps=P cycles=K\n"
    "       model lock PARAMS TABLE\n"
    "       model trace PARAMS N\n"
    "       model sweep PARAMS TABLE\n"
    "\n"
    "PARAMS is the parameter file that the model bench writes (name = value lines).\n"
    "check reads it as every command but step does, or as step does when step is given.\n"
    "analyze runs the Verilated logic's calibration at every N and prints the linear figures:\n"
    "bandwidth and peaking on the band, code and tap that the logic chooses, the same over every band\n"
    "that the logic keeps without cal_fail when given it (usable_*), the spur at the largest gain of\n"
    "those bands, and the logic's choice at each N. It writes one row per N and band to TABLE.\n"
    "point prints the loop values at the lock point of N on the logic's choice, for the jitter estimate.\n"
    "analyze and point exit with status 3 when the tool was built without the logic.\n"
    "step runs the loop with fixed controls and the pump enabled, from vctrl and vint, the VCO scaled\n"
    "to run F ppm off N x fref, and fb P ps late at the first reference edge (t = 0). It prints the\n"
    "phase error at the PFD (fb minus ref, ps) at each of K reference edges, one a line.\n"
    "lock runs cold starts at every N and N steps around the Verilated logic and prints lock and\n"
    "retune times; it exits with status 3 when the tool was built without the logic.\n"
    "trace runs one cold start at N around the Verilated logic, as lock does, and prints one line at\n"
    "each rising reference edge: time from the reset release, VCO frequency, filter voltages, the\n"
    "logic's controls and status, and the phase error at the PFD (nan while the pfd is held).\n"
    "sweep needs the VCO band ends over temperature. At N = 16, 23 and 31 it locks from a cold start at\n"
    "the coldest and at the hottest measured temperature, sweeps the die to the other end at 1 C/us and\n"
    "back, with relock clear and set, and prints how many sweeps lose lock (phase error past 1 ns) without\n"
    "both a regain and the lost flag within 10 us. It writes one row per sweep to TABLE.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

double number(const std::string& text, const std::string& name) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError(name + " '" + text + "' is not a number");
    return value;
}

int whole(const std::string& text, const std::string& name, int low, int high) {
    const double value = number(text, name);
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError(name + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

Params load(const std::string& path, Use use = Use::loop) {
    Params params = read_params(path, use);
    std::fprintf(stderr, "model: read %s\n", path.c_str());
    return params;
}

// Band, code and tap that the logic chooses at every N
std::vector<Calibration> choose(const Params& params) {
    std::vector<Calibration> choices;
    for (int n = 16; n <= 31; ++n) {
        choices.push_back(calibrate(params, *make_logic(), n));
        const Calibration& c = choices.back();
        std::fprintf(stderr, "model: N = %d: band %d, code %d, tap %d, counts %ld and %ld%s\n", n, c.band, c.icp, c.tap,
                     c.count_low, c.count_high, c.failed ? ", cal_fail" : "");
    }
    return choices;
}

// Linear figures over every N, on the band that the logic chooses and on every band it can keep
int analyze(const std::vector<std::string>& args) {
    if (args.size() != 3)
        throw UsageError("analyze takes PARAMS TABLE");
    const Params params = load(args[1]);
    if (!make_logic()) {
        std::fprintf(stderr, "model: built without the Verilated logic, so no band, code or tap is chosen and the "
                             "linear figures are not judged\n");
        return 3;
    }
    std::ofstream table(args[2]);
    if (!table)
        throw std::runtime_error("cannot write " + args[2]);
    table << "# n band chosen icp tap vctrl_v kvco_mhz_per_v icp_ua gain_ua zeta bandwidth_mhz peaking_db spur_dbc\n";

    const std::vector<Calibration> choices = choose(params);
    Spread bandwidth, peaking, gain, chosen_bandwidth, chosen_peaking;
    std::map<std::pair<int, int>, std::pair<OperatingPoint, Response>> chosen_points;
    double charge_max = 0.0;
    int failures = 0, points = 0;
    OperatingPoint spur_point;
    for (const Calibration& chosen : choices) {
        const int n = chosen.n;
        if (chosen.failed) {
            std::fprintf(stderr, "model: calibration fails at N = %d (band %d, code %d)\n", n, chosen.band, chosen.icp);
            ++failures;
        }

        // Keep each band that the logic, given it by the override, holds without cal_fail
        for (int band = 0; band < band_count; ++band) {
            const bool is_chosen = band == chosen.band;
            const Calibration cal = is_chosen ? chosen : calibrate(params, *make_logic(), n, band);
            if (!is_chosen && cal.failed)
                continue;
            const OperatingPoint point = operating_point(params, n, band, cal.icp, false);
            const Response response = closed_loop(point);
            const double spur = spur_dbc(point, params.reference_hz, point.reset_charge);
            ++points;
            char line[256];
            std::snprintf(line, sizeof line, "%d %d %d %d %d %.4f %.1f %.3f %.3f %.3f %.4f %.3f %.1f\n", n, band,
                          is_chosen ? 1 : 0, cal.icp, cal.tap, point.vctrl, point.kvco / 1e6, point.pump_current * 1e6,
                          point.pump_gain * 1e6,
                          response.zeta, response.bandwidth_hz / 1e6, response.peaking_db, spur);
            table << line;

            bandwidth.add(response.bandwidth_hz, n, band);
            peaking.add(response.peaking_db, n, band);
            if (gain.empty() || point.kvco > gain.high().value)
                spur_point = point;
            gain.add(point.kvco, n, band);
            charge_max = std::max(charge_max, std::abs(point.reset_charge));
            if (is_chosen) {
                chosen_points[{n, band}] = {point, response};
                chosen_bandwidth.add(response.bandwidth_hz, n, band);
                chosen_peaking.add(response.peaking_db, n, band);
            }
        }
    }
    if (!table)
        throw std::runtime_error("failed writing " + args[2]);
    std::fprintf(stderr, "model: %d operating points over N = 16 to 31\n", points);

    // Spur at the largest gain with the largest charge of any code in use
    if (bandwidth.empty())
        throw std::runtime_error("no operating point to judge");
    const double spur = spur_dbc(spur_point, params.reference_hz, charge_max);

    figure("bandwidth_min_mhz", chosen_bandwidth.low().value / 1e6);
    figure("bandwidth_max_mhz", chosen_bandwidth.high().value / 1e6);
    figure("peaking_db", chosen_peaking.high().value);
    figure("spur_dbc", spur);
    figure("bandwidth_min_n", chosen_bandwidth.low().n);
    figure("bandwidth_min_band", chosen_bandwidth.low().band);
    figure("bandwidth_max_n", chosen_bandwidth.high().n);
    figure("bandwidth_max_band", chosen_bandwidth.high().band);
    figure("peaking_n", chosen_peaking.high().n);
    figure("peaking_band", chosen_peaking.high().band);

    // Loop values at the worst points of the rows
    auto explain = [&](const std::string& row, const Pick& pick) {
        const auto& found = chosen_points.at({pick.n, pick.band});
        figure(row + "_icp_ua", found.first.pump_current * 1e6);
        figure(row + "_gain_ua", found.first.pump_gain * 1e6);
        figure(row + "_kvco_mhz_per_v", found.first.kvco / 1e6);
        figure(row + "_zeta", found.second.zeta);
    };
    explain("bandwidth_min", chosen_bandwidth.low());
    explain("bandwidth_max", chosen_bandwidth.high());
    explain("peaking", chosen_peaking.high());
    figure("usable_bandwidth_min_mhz", bandwidth.low().value / 1e6);
    figure("usable_bandwidth_max_mhz", bandwidth.high().value / 1e6);
    figure("usable_bandwidth_max_n", bandwidth.high().n);
    figure("usable_bandwidth_max_band", bandwidth.high().band);
    figure("usable_peaking_db", peaking.high().value);
    figure("spur_kvco_mhz_per_v", gain.high().value / 1e6);
    figure("spur_n", gain.high().n);
    figure("spur_band", gain.high().band);
    figure("spur_charge_fc", charge_max * 1e15);
    figure("spur_ripple_mv", 2e3 * charge_max * params.reference_hz * filter_impedance(spur_point, params.reference_hz));
    figure("calibration_failures", failures);
    figure("operating_points", points);

    // The logic's choice at every N, and the figures that the rows take from it
    for (const Calibration& chosen : choices) {
        const std::string suffix = "_n" + std::to_string(chosen.n);
        const Response& response = chosen_points.at({chosen.n, chosen.band}).second;
        figure("band" + suffix, chosen.band);
        figure("icp" + suffix, chosen.icp);
        figure("tap" + suffix, chosen.tap);
        figure("bandwidth_mhz" + suffix, response.bandwidth_hz / 1e6);
        figure("peaking_db" + suffix, response.peaking_db);
    }
    return 0;
}

// Loop values for the jitter estimate
int point(const std::vector<std::string>& args) {
    if (args.size() != 3)
        throw UsageError("point takes PARAMS N");
    const Params params = load(args[1]);
    const int n = whole(args[2], "N", 16, 31);
    auto logic = make_logic();
    if (!logic) {
        std::fprintf(stderr, "model: built without the Verilated logic, so no band or code at N = %d\n", n);
        return 3;
    }
    const Calibration cal = calibrate(params, *logic, n);
    if (cal.failed)
        throw std::runtime_error("calibration fails at N = " + std::to_string(n));
    const OperatingPoint p = operating_point(params, n, cal.band, cal.icp, false);
    const Response response = closed_loop(p);
    figure("n", n);
    figure("band", p.band);
    figure("icp_code", p.icp);
    figure("vctrl_v", p.vctrl);
    // The jitter estimate shapes its loop with this current, so it is the small-signal gain
    figure("icp_a", p.pump_gain);
    figure("r_ohm", p.r);
    figure("c1_f", p.c1);
    figure("c2_f", p.c2);
    figure("kvco_hz_per_v", p.kvco);
    figure("reset_s", params.pfd_reset);
    figure("fvco_hz", n * params.reference_hz);
    figure("bandwidth_hz", response.bandwidth_hz);
    figure("zeta", response.zeta);
    return 0;
}

// Fixed-control response to a phase and frequency offset
int step(const std::vector<std::string>& args) {
    if (args.size() != 11)
        throw UsageError("step takes PARAMS and the nine settings n band code gear vctrl vint ppm phase_ps cycles");
    const Params params = load(args[1], Use::step);
    std::map<std::string, std::string> settings;
    for (std::size_t k = 2; k < args.size(); ++k) {
        const std::size_t equals = args[k].find('=');
        if (equals == std::string::npos)
            throw UsageError("setting '" + args[k] + "' is not name=value");
        if (!settings.emplace(args[k].substr(0, equals), args[k].substr(equals + 1)).second)
            throw UsageError("setting '" + args[k] + "' is given twice");
    }
    auto get = [&](const std::string& name) {
        const auto found = settings.find(name);
        if (found == settings.end())
            throw UsageError("step lacks " + name + "=");
        return found->second;
    };
    const int n = whole(get("n"), "n", 16, 31);
    Controls controls;
    controls.band = whole(get("band"), "band", 0, band_count - 1);
    controls.icp = whole(get("code"), "code", 0, code_count - 1);
    controls.gear = whole(get("gear"), "gear", 0, 1) == 1;
    const double vctrl = number(get("vctrl"), "vctrl");
    const double vint = number(get("vint"), "vint");
    const double ppm = number(get("ppm"), "ppm");
    const double phase = number(get("phase_ps"), "phase_ps") * 1e-12;
    const int cycles = whole(get("cycles"), "cycles", 1, 100000);
    if (settings.size() != 9)
        throw UsageError("step takes exactly the nine settings");

    StepSetup setup;
    setup.n = n;
    setup.band = controls.band;
    setup.code = controls.icp;
    setup.gear = controls.gear;
    setup.vctrl = vctrl;
    setup.vint = vint;
    setup.frequency_offset = ppm * 1e-6;
    setup.phase_offset = phase;
    setup.cycles = cycles;
    const auto errors = step_response(params, setup);
    std::printf("# t_ref_s error_ps\n");
    for (const auto& error : errors)
        std::printf("%.6e %.4f\n", error.first, error.second * 1e12);
    std::fprintf(stderr, "model: step at N = %d, band %d, code %d, gear %d, %d reference edges\n", n, controls.band,
                 controls.icp, controls.gear ? 1 : 0, cycles);
    return 0;
}

// Cold starts and N steps around the logic
int lock(const std::vector<std::string>& args) {
    if (args.size() != 3)
        throw UsageError("lock takes PARAMS TABLE");
    const Params params = load(args[1]);
    if (!make_logic()) {
        std::fprintf(stderr, "model: built without the Verilated logic, so no lock or retune time\n");
        return 3;
    }
    std::ofstream table(args[2]);
    if (!table)
        throw std::runtime_error("cannot write " + args[2]);
    table << "# case n_from n_to locked time_us band icp cal_fail\n";
    auto record = [&](const char* kind, int from, int to, const LockResult& r) {
        char line[160];
        std::snprintf(line, sizeof line, "%s %d %d %d %.3f %d %d %d\n", kind, from, to, r.locked ? 1 : 0,
                      r.lock_time * 1e6, r.band, r.icp, r.status.cal_fail ? 1 : 0);
        table << line;
        std::fprintf(stderr, "model: %s", line);
    };

    // Cold start at every N
    constexpr double run = 16e-6;
    Spread cold, step;
    int unlocked = 0;
    for (int n = 16; n <= 31; ++n) {
        auto logic = make_logic();
        const LockResult r = cold_start(params, *logic, n, run);
        record("cold", 0, n, r);
        unlocked += r.locked ? 0 : 1;
        cold.add(r.lock_time, n, r.band);
    }

    // N steps up, down and across a band edge
    std::vector<std::pair<int, int>> steps = {{16, 17}, {24, 23}, {16, 31}, {31, 16}};
    const std::vector<Calibration> choices = choose(params);
    for (std::size_t k = 0; k + 1 < choices.size(); ++k)
        if (choices[k].band != choices[k + 1].band) {
            steps.push_back({choices[k].n, choices[k + 1].n});
            steps.push_back({choices[k + 1].n, choices[k].n});
            break;
        }
    for (const auto& s : steps) {
        auto logic = make_logic();
        const LockResult r = retune(params, *logic, s.first, s.second, 14e-6, run);
        record("step", s.first, s.second, r);
        unlocked += r.locked ? 0 : 1;
        // Keep the step's two N in the pick, in place of N and band
        step.add(r.lock_time, s.first, s.second);
    }
    if (!table)
        throw std::runtime_error("failed writing " + args[2]);

    // A run that never locks counts as its whole length, so it fails the row
    figure("lock_time_us", cold.high().value * 1e6);
    figure("lock_time_n", cold.high().n);
    figure("retune_time_us", step.high().value * 1e6);
    figure("retune_from_n", step.high().n);
    figure("retune_to_n", step.high().band);
    figure("unlocked_runs", unlocked);
    return 0;
}

// One cold start, sampled at every rising reference edge
int trace(const std::vector<std::string>& args) {
    if (args.size() != 3)
        throw UsageError("trace takes PARAMS N");
    const Params params = load(args[1]);
    const int n = whole(args[2], "N", 16, 31);
    auto logic = make_logic();
    if (!logic) {
        std::fprintf(stderr, "model: built without the Verilated logic, so no cold start to trace\n");
        return 3;
    }

    struct Sample {
        double time;
        double vco_hz;
        FilterState filter;
        Controls controls;
        bool locked;
    };
    std::vector<Sample> samples;
    Loop loop(params, *logic);
    Logic& watched = *logic;
    loop.observer = [&samples, &watched](const Loop& l, Event event) {
        if (event == Event::ref_rise)
            samples.push_back({l.time(), l.vco_hz(), l.filter(), l.controls(), watched.status().locked});
    };

    // Start as the lock command does
    logic->set_reset(true);
    loop.schedule(reset_release, [n](Logic& l) {
        l.set_reset(false);
        l.write(ndiv, n);
    });
    loop.schedule(reset_release + 1.0 / params.reference_hz,
                  [](Logic& l) { l.write(ctrl, ctrl_enable | ctrl_auto_band | ctrl_auto_pump); });
    constexpr double run = 16e-6;
    loop.run_until(reset_release + run);

    // Match the phase errors to their reference edges
    std::map<double, double> errors;
    for (const auto& error : loop.phase_errors(reset_release, loop.time()))
        errors[error.first] = error.second;
    const LockResult result = judge(loop, reset_release);

    std::printf("# t_us f_vco_mhz vctrl_v vint_v band icp tap hold gear pump_en locked error_ps\n");
    for (const Sample& s : samples) {
        if (s.time < reset_release)
            continue;
        const auto found = errors.find(s.time);
        const double error = s.controls.pfd_rstb && found != errors.end() ? found->second * 1e12 : std::nan("");
        std::printf("%.5f %.4f %.5f %.5f %d %d %d %d %d %d %d %.2f\n", (s.time - reset_release) * 1e6, s.vco_hz / 1e6,
                    s.filter.vctrl, s.filter.vint, s.controls.band, s.controls.icp, s.controls.tap, s.controls.hold ? 1 : 0,
                    s.controls.gear ? 1 : 0, s.controls.pump_en ? 1 : 0, s.locked ? 1 : 0, error);
    }
    std::fprintf(stderr, "model: cold start at N = %d, band %d, code %d, %s %.3f us after the reset release\n", n,
                 result.band, result.icp, result.locked ? "within one degree from" : "not settled by",
                 result.lock_time * 1e6);
    return 0;
}

// Die temperature swept out and back after a cold start at either end
int sweep(const std::vector<std::string>& args) {
    if (args.size() != 3)
        throw UsageError("sweep takes PARAMS TABLE");
    const Params params = load(args[1]);
    if (!params.vco_temperatures)
        throw std::runtime_error(args[1] + " has no VCO band ends over temperature (vco_temps_c)");
    if (!make_logic()) {
        std::fprintf(stderr, "model: built without the Verilated logic, so no temperature sweep\n");
        return 3;
    }
    std::ofstream table(args[2]);
    if (!table)
        throw std::runtime_error("cannot write " + args[2]);
    table << "# n start_c end_c relock initial_lock band losses lost_us lost_c regained regain_us flagged flag_us "
             "recovery_us failed end_locked end_lost tracking_ps vctrl_low_v vctrl_high_v\n";

    const auto& temps = params.vco_temperatures->temps;
    int sweeps = 0, failed = 0, unlocked = 0, losses = 0;
    double tracking = 0.0;
    double margin = params.pump.vctrl.back() - params.pump.vctrl.front();
    std::optional<SweepLoss> worst;
    SweepSetup worst_setup;
    for (int n : {16, 23, 31})
        for (bool cold : {true, false})
            for (bool relock : {false, true}) {
                SweepSetup setup;
                setup.n = n;
                setup.start_c = cold ? temps.front() : temps.back();
                setup.end_c = cold ? temps.back() : temps.front();
                setup.relock = relock;
                auto logic = make_logic();
                const SweepResult r = temperature_sweep(params, *logic, setup);
                ++sweeps;
                failed += r.failed ? 1 : 0;
                unlocked += r.initial_lock ? 0 : 1;
                losses += static_cast<int>(r.losses.size());

                char line[320];
                int used = std::snprintf(line, sizeof line, "%d %.0f %.0f %d %d %d %zu", n, setup.start_c, setup.end_c,
                                         relock ? 1 : 0, r.initial_lock ? 1 : 0, r.band, r.losses.size());
                if (r.worst) {
                    const SweepLoss& w = *r.worst;
                    used += std::snprintf(line + used, sizeof line - used, " %.3f %.1f %d %.3f %d %.3f %.3f", w.time * 1e6,
                                          w.temperature, w.regained ? 1 : 0, w.regain_delay * 1e6, w.flagged ? 1 : 0,
                                          w.flag_delay * 1e6, w.recovery * 1e6);
                } else {
                    used += std::snprintf(line + used, sizeof line - used, " - - - - - - -");
                }
                std::snprintf(line + used, sizeof line - used, " %d %d %d %.1f %.4f %.4f\n", r.failed ? 1 : 0,
                              r.last_status.locked ? 1 : 0, r.last_status.lost ? 1 : 0, r.tracking_error * 1e12,
                              r.vctrl_low, r.vctrl_high);
                tracking = std::max(tracking, r.tracking_error);
                if (r.initial_lock)
                    margin = std::min(margin, r.vctrl_margin);
                table << line;
                std::fprintf(stderr, "model: sweep %s", line);

                if (r.worst && (!worst || r.worst->recovery > worst->recovery)) {
                    worst = r.worst;
                    worst_setup = setup;
                }
            }
    if (!table)
        throw std::runtime_error("failed writing " + args[2]);

    figure("temperature_sweeps", sweeps);
    figure("temperature_sweeps_failed", failed);
    figure("temperature_sweeps_unlocked", unlocked);
    figure("temperature_sweep_losses", losses);
    figure("temperature_sweep_tracking_ps", tracking * 1e12);
    figure("temperature_sweep_vctrl_margin_mv", margin * 1e3);
    // With no loss there is no worst case to name
    figure("temperature_sweep_worst_us", worst ? worst->recovery * 1e6 : 0.0);
    if (worst) {
        figure("temperature_sweep_worst_n", worst_setup.n);
        figure("temperature_sweep_worst_start_c", worst_setup.start_c);
        figure("temperature_sweep_worst_relock", worst_setup.relock ? 1 : 0);
        figure("temperature_sweep_worst_lost_c", worst->temperature);
    }
    return 0;
}

int check(const std::vector<std::string>& args) {
    const bool step_only = args.size() == 3 && args[2] == "step";
    if (args.size() != 2 && !step_only)
        throw UsageError("check takes PARAMS [step]");
    const Params params = load(args[1], step_only ? Use::step : Use::loop);
    figure("vco_points", static_cast<double>(params.vco_vctrl.size()));
    return 0;
}

}

int main(int argc, char** argv) {
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty())
            throw UsageError("no command");
        if (args[0] == "check")
            return check(args);
        if (args[0] == "analyze")
            return analyze(args);
        if (args[0] == "point")
            return point(args);
        if (args[0] == "step")
            return step(args);
        if (args[0] == "lock")
            return lock(args);
        if (args[0] == "trace")
            return trace(args);
        if (args[0] == "sweep")
            return sweep(args);
        throw UsageError("unknown command '" + args[0] + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model: %s\n", error.what());
        return 1;
    }
}
