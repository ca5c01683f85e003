// Cold start and N steps around the logic
#include "model/scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

namespace {

// Release reset and write N, then the ctrl bits, with the band override in place of the search if one is given
void start(Loop& loop, Logic& logic, int n, int band = search_band) {
    logic.set_reset(true);
    loop.schedule(reset_release, [n, band](Logic& l) {
        l.set_reset(false);
        l.write(ndiv, n);
        if (band != search_band)
            l.write(band_override, band);
    });
    const int bits = band == search_band ? ctrl_enable | ctrl_auto_band | ctrl_auto_pump : ctrl_enable | ctrl_auto_pump;
    loop.schedule(reset_release + 1.0 / 32e6, [bits](Logic& l) { l.write(ctrl, bits); });
}

}

Calibration calibrate(const Params& params, Logic& logic, int n, int band) {
    if (band < search_band || band >= band_count)
        throw std::runtime_error("band " + std::to_string(band) + " is out of range");
    Loop loop(params, logic);
    start(loop, logic, n, band);

    // Step a reference cycle at a time until the pump is enabled
    const double period = 1.0 / params.reference_hz;
    constexpr double limit = 20e-6;
    while (!loop.controls().pump_en) {
        if (loop.time() > reset_release + limit)
            throw std::runtime_error("the logic did not enable the pump within 20 us at N = " + std::to_string(n));
        loop.run_until(loop.time() + period);
    }

    Calibration cal;
    const int chosen = logic.read(result);
    cal.n = n;
    cal.band = result_band(chosen);
    cal.icp = result_icp(chosen);
    cal.tap = result_tap(chosen);
    cal.count_low = logic.read(count_low);
    cal.count_high = logic.read(count_high);
    cal.count_target = 8L * n;
    cal.failed = logic.status().cal_fail;
    cal.pump_enabled = loop.time() - reset_release;
    return cal;
}

LockResult judge_errors(const std::vector<std::pair<double, double>>& errors, double t_from, double t_end) {
    LockResult result;
    std::size_t settled = errors.size();
    while (settled > 0 && std::abs(errors[settled - 1].second) <= lock_tolerance)
        --settled;
    result.locked = errors.size() - settled >= static_cast<std::size_t>(lock_count);
    result.lock_time = result.locked ? errors[settled].first - t_from : t_end - t_from;
    result.last_error = errors.empty() ? 0.0 : errors.back().second;
    return result;
}

LockResult judge(const Loop& loop, double t_from) {
    LockResult result = judge_errors(loop.phase_errors(t_from, loop.time()), t_from, loop.time());
    result.band = loop.controls().band;
    result.icp = loop.controls().icp;
    return result;
}

LockResult cold_start(const Params& params, Logic& logic, int n, double t_stop) {
    Loop loop(params, logic);
    start(loop, logic, n);
    loop.run_until(reset_release + t_stop);
    LockResult result = judge(loop, reset_release);
    result.status = logic.status();
    return result;
}

std::vector<std::pair<double, double>> step_response(const Params& params, const StepSetup& setup) {
    Controls controls;
    controls.band = setup.band;
    controls.icp = setup.code;
    controls.gear = setup.gear;
    controls.p = setup.n - 16;
    controls.bias_en = controls.pump_en = controls.div_rstb = controls.pfd_rstb = controls.phase_rstb = true;

    // Scale the VCO onto the measured lead-in frequency at the starting vctrl
    const Vco vco(params);
    const double start_hz = setup.n * params.reference_hz * (1.0 + setup.frequency_offset);
    Loop loop(params, controls);
    loop.set_filter(setup.vctrl, setup.vint);
    loop.set_vco_scale(start_hz / vco.frequency(setup.band, setup.vctrl));

    // Start half a period ahead of the first reference edge, with the first fb crossing placed so that fb
    // is phase_offset late at that edge
    const double period = 1.0 / params.reference_hz;
    const double lead = 0.5 * period;
    loop.set_reference_start(lead);
    double first = (lead + setup.phase_offset - params.divider_delay) * start_hz;
    if (first < 0.0)
        first += setup.n;
    loop.set_divider_phase(first);
    loop.run_until(lead + (setup.cycles - 0.5) * period);

    auto errors = loop.phase_errors(lead - 1e-15, loop.time());
    if (static_cast<int>(errors.size()) != setup.cycles)
        throw std::runtime_error("the step run gave " + std::to_string(errors.size()) + " reference edges, not " +
                                 std::to_string(setup.cycles));
    for (auto& error : errors)
        error.first -= lead;
    return errors;
}

LockResult retune(const Params& params, Logic& logic, int n_from, int n_to, double settle, double run_time) {
    Loop loop(params, logic);
    start(loop, logic, n_from);
    const double t_write = reset_release + settle;
    loop.schedule(t_write, [n_to](Logic& l) { l.write(ndiv, n_to); });
    loop.run_until(t_write + run_time);
    LockResult result = judge(loop, t_write);
    result.status = logic.status();
    return result;
}

}
