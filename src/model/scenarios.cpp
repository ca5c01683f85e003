// Cold start and N steps around the logic
#include "model/scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>

namespace model {

namespace {

// Release reset and write N, then the ctrl bits, with the band override in place of the search if one is given
void start(Loop& loop, Logic& logic, int n, int band = search_band, int extra_bits = 0) {
    logic.set_reset(true);
    loop.schedule(reset_release, [n, band](Logic& l) {
        l.set_reset(false);
        l.write(ndiv, n);
        if (band != search_band)
            l.write(band_override, band);
    });
    const int bits = (band == search_band ? ctrl_enable | ctrl_auto_band | ctrl_auto_pump : ctrl_enable | ctrl_auto_pump) |
                     extra_bits;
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

SweepResult temperature_sweep(const Params& params, Logic& logic, const SweepSetup& setup) {
    if (!(setup.rate > 0.0))
        throw std::runtime_error("the sweep rate must be positive");
    Loop loop(params, logic);
    start(loop, logic, setup.n, search_band, setup.relock ? ctrl_relock : 0);

    // Hold the start temperature through the cold start, then ramp out and back
    const double sweep_start = reset_release + setup.settle;
    const double ramp = std::abs(setup.end_c - setup.start_c) / setup.rate;
    const double sweep_end = sweep_start + 2.0 * ramp + setup.hold;
    loop.set_die_temperature({{sweep_start, setup.start_c},
                              {sweep_start + ramp, setup.end_c},
                              {sweep_start + 2.0 * ramp, setup.start_c}});

    // Sample the status at every rising reference edge, and vctrl during the sweep
    SweepResult result;
    std::map<double, Status> status;
    result.vctrl_low = params.pump.vctrl.back();
    result.vctrl_high = params.pump.vctrl.front();
    loop.observer = [&status, &logic, &result, sweep_start](const Loop& l, Event event) {
        if (event != Event::ref_rise)
            return;
        status[l.time()] = logic.status();
        if (l.time() >= sweep_start) {
            result.vctrl_low = std::min(result.vctrl_low, l.filter().vctrl);
            result.vctrl_high = std::max(result.vctrl_high, l.filter().vctrl);
        }
    };
    loop.run_until(sweep_end);
    result.vctrl_margin =
        std::min(result.vctrl_low - params.pump.vctrl.front(), params.pump.vctrl.back() - result.vctrl_high);

    result.last_status = logic.status();
    const auto errors = loop.phase_errors(reset_release, sweep_end);
    const std::size_t first = std::lower_bound(errors.begin(), errors.end(), std::make_pair(sweep_start, -1.0)) -
                              errors.begin();
    auto within = [&errors](std::size_t k) { return std::abs(errors[k].second) <= sweep_tolerance; };
    auto status_at = [&status](double time) {
        const auto found = status.find(time);
        if (found == status.end())
            throw std::runtime_error("no status sampled at a reference edge");
        return found->second;
    };

    // Require lock at the sweep start, by the last lock_count errors and by the status
    bool settled = first >= static_cast<std::size_t>(lock_count) && first < errors.size();
    for (std::size_t k = first - std::min<std::size_t>(first, lock_count); settled && k < first; ++k)
        settled = std::abs(errors[k].second) <= lock_tolerance;
    result.initial_lock = settled && status_at(errors[first].first).locked && !status_at(errors[first].first).lost;
    result.band = loop.controls().band;
    if (!result.initial_lock) {
        result.failed = true;
        return result;
    }

    // Walk the edges, ending each loss at lock_count errors in a row within tolerance
    double last_lock = sweep_start;
    std::size_t k = first;
    while (k < errors.size()) {
        if (within(k)) {
            result.tracking_error = std::max(result.tracking_error, std::abs(errors[k].second));
            ++k;
            continue;
        }
        SweepLoss loss;
        const double t_loss = errors[k].first;
        loss.time = t_loss - sweep_start;
        loss.temperature = loop.die_temperature(t_loss);

        std::size_t run = 0, j = k;
        for (; j < errors.size() && run < static_cast<std::size_t>(lock_count); ++j)
            run = within(j) ? run + 1 : 0;
        loss.regained = run == static_cast<std::size_t>(lock_count);
        const double t_regain = loss.regained ? errors[j - lock_count].first : sweep_end;
        loss.regain_delay = t_regain - t_loss;

        // The logic may flag the loss before the error leaves the tolerance, so look from the last lock
        const double t_from = last_lock;
        double t_flag = sweep_end;
        for (const auto& sample : status)
            if (sample.first >= t_from && sample.first <= t_regain && sample.second.lost && !sample.second.locked) {
                t_flag = sample.first;
                break;
            }
        loss.flagged = t_flag < sweep_end;
        loss.flag_delay = std::max(0.0, t_flag - t_loss);
        loss.recovery = loss.regained && loss.flagged ? std::max(loss.regain_delay, loss.flag_delay) : sweep_end - t_loss;
        result.failed = result.failed || !loss.regained || !loss.flagged || loss.recovery > sweep_recovery_limit;
        if (!result.worst || loss.recovery > result.worst->recovery)
            result.worst = loss;
        result.losses.push_back(loss);

        last_lock = t_regain;
        k = j;
    }
    return result;
}

}
