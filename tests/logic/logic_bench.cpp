// Self-checking bench of the loop logic
#include "calibration.hpp"
#include "logic/bench_loop.hpp"
#include "logic/vco_table.hpp"
#include "logic/verilated_logic.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double us = 1e-6;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double reference_hz = 32e6;
constexpr double one_degree = 87e-12;
constexpr int drift_pct = 3;
constexpr double release_time = 0.1 * us;
constexpr double acquire_time = 320 / reference_hz;

int failures = 0;
int cases = 0;
bool fault_flagged = false;

void fail(const std::string& name, const std::string& what)
{
    ++failures;
    std::printf("failure: %s: %s\n", name.c_str(), what.c_str());
    std::fflush(stdout);
}

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// Ideal counts of the architecture's calibration. A count taken between two samples of a running
// counter may read one more than the floor, so the rules are also worked with that extra edge.
long search_count(double hertz, int window, int extra = 0)
{
    return static_cast<long>(std::floor(hertz / 8.0 * window / reference_hz)) + extra;
}
long gain_count(double hertz, int extra = 0) { return static_cast<long>(std::floor(hertz / 4.0 * 32.0 / reference_hz)) + extra; }

struct Expected {
    int band = 0;
    bool cal_fail = false;
    int searched = 0;
};

// The band that the calibration rules give for this table, worked out apart from the RTL
Expected expected_band(const logic::VcoTable& table, int n, double scale, int extra)
{
    const int window = n < 24 ? 32 : 16;
    auto reaches = [&](int band) {
        return 100 * search_count(scale * table.frequency(band, table.vhi), window, extra) >= (104L + drift_pct) * 2 * n * window / 16;
    };
    int x = 0;
    for (int bit = 2; bit >= 0; --bit) {
        const int candidate = x | (1 << bit);
        if (!reaches(candidate - 1)) x = candidate;
    }

    const long target = 8L * n;
    auto low = [&](int band) { return gain_count(scale * table.frequency(band, table.vlo), extra); };
    auto high = [&](int band) { return gain_count(scale * table.frequency(band, table.vhi), extra); };
    auto above = [&](int band) { return 100 * target > (98L - drift_pct) * high(band); };
    auto below = [&](int band) { return 100 * target < (102L + drift_pct) * low(band); };
    auto margin = [&](int band) { return std::min(target - low(band), high(band) - target); };

    if (!above(x) && !below(x)) return {x, false, x};
    if ((above(x) && x == 7) || (below(x) && x == 0)) return {x, true, x};
    const int step = above(x) ? x + 1 : x - 1;
    if (!above(step) && !below(step)) return {step, false, x};
    const int better = margin(x) > margin(step) ? x : step;
    return {better, margin(better) < 0, x};
}

// Pump code and tap from the logic's own counts
int expected_icp(int n, int count_low, int count_high)
{
    return static_cast<int>(std::lround(calibration::pump_constant * n / (count_high - count_low))) - 12;
}

int expected_tap(int n, int count_low, int count_high)
{
    return static_cast<int>(calibration::preset_tap(8L * n, count_low, count_high));
}

// Build a loop of either kind around the logic, and watch its rising reference edges
std::unique_ptr<model::Loop> make_loop(const model::Params& params, model::Logic& chip)
{
    return std::make_unique<model::Loop>(params, chip);
}

std::unique_ptr<bench::BenchLoop> make_loop(const logic::VcoTable& table, model::Logic& chip)
{
    return std::make_unique<bench::BenchLoop>(table, chip);
}

void watch(model::Loop& loop, std::function<void(double, const model::Controls&)> action)
{
    loop.observer = [action](const model::Loop& where, model::Event event) {
        if (event == model::Event::ref_rise) action(where.time(), where.controls());
    };
}

void watch(bench::BenchLoop& loop, std::function<void(double, const model::Controls&)> action)
{
    loop.observer = [action](const bench::BenchLoop& where) { action(where.time(), where.controls()); };
}

double vctrl_of(const model::Loop& loop) { return loop.filter().vctrl; }

// One closed-loop run of the Verilated logic
template <class Loop>
struct Run {
    std::unique_ptr<model::Logic> chip;
    std::unique_ptr<Loop> loop;
    double lock_flag_at = -1.0;
    int lock_drops = 0;
    bool lost_seen = false;
    bool cal_fail_seen = false;
    bool was_locked = false;
    double pump_enabled_at = -1.0;
    double first_enable_at = -1.0;
    double lost_at = -1.0;

    template <class Setup>
    Run(const Setup& setup, int n) : chip(logic::make_verilated_logic()), loop(make_loop(setup, *chip))
    {
        chip->set_reset(true);
        loop->schedule(release_time, [](model::Logic& logic) { logic.set_reset(false); });
        loop->schedule(release_time + 1 * ns, [n](model::Logic& logic) { logic.write(model::ndiv, n); });
        watch(*loop, [this](double time, const model::Controls& pins) {
            const model::Status status = chip->status();
            if (pins.pump_en && pump_enabled_at < 0.0) pump_enabled_at = time;
            if (pins.pump_en && first_enable_at < 0.0) first_enable_at = time;
            if (status.lost && lost_at < 0.0) lost_at = time;
            if (!pins.pump_en) pump_enabled_at = -1.0;
            if (status.locked && !was_locked && lock_flag_at < 0.0) lock_flag_at = time;
            if (!status.locked && was_locked) ++lock_drops;
            was_locked = status.locked;
            lost_seen = lost_seen || status.lost;
            cal_fail_seen = cal_fail_seen || status.cal_fail;
        });
    }

    void write_at(double time, int address, int data)
    {
        loop->schedule(time, [address, data](model::Logic& logic) { logic.write(address, data); });
    }

    // Time after start from which the phase error stays within one degree, or a negative value
    double settled_after(double start, double end) const
    {
        const auto errors = loop->phase_errors(start, end);
        if (errors.size() < 32) return -1.0;
        std::size_t first_good = errors.size();
        for (std::size_t k = errors.size(); k-- > 0;) {
            if (std::fabs(errors[k].second) > one_degree) break;
            first_good = k;
        }
        if (errors.size() - first_good < 32) return -1.0;
        return errors[first_good].first - start;
    }
};

using ModelRun = Run<model::Loop>;
using BenchRun = Run<bench::BenchLoop>;

// Check the band, code and tap against the rules and the table
template <class Loop>
void check_calibration(const std::string& name, Run<Loop>& run, const logic::VcoTable& table, int n, double scale)
{
    const int result = run.chip->read(model::result);
    const int band = logic::result_band(result);
    const int icp = logic::result_icp(result);
    const int tap = logic::result_tap(result);
    const int count_low = run.chip->read(logic::count_low_register);
    const int count_high = run.chip->read(logic::count_high_register);
    const Expected floor_counts = expected_band(table, n, scale, 0);
    const Expected extra_counts = expected_band(table, n, scale, 1);

    std::printf("  band %d, icp %d, tap %d, counts %d to %d, target %d\n", band, icp, tap, count_low, count_high, 8 * n);
    if (band != floor_counts.band && band != extra_counts.band)
        fail(name, format("band %.0f, expected %.0f or %.0f", band, floor_counts.band, extra_counts.band));
    const long ideal_low = gain_count(scale * table.frequency(band, table.vlo));
    const long ideal_high = gain_count(scale * table.frequency(band, table.vhi));
    if (std::labs(count_low - ideal_low) > 2 || std::labs(count_high - ideal_high) > 2)
        fail(name, format("counts %.0f and %.0f, expected %.0f", count_low, count_high, ideal_low) +
                       format(" and %.0f", ideal_high));
    if (count_high <= count_low) return;
    const int icp_rule = std::clamp(expected_icp(n, count_low, count_high), 0, 15);
    if (icp != icp_rule) fail(name, format("icp %.0f, expected %.0f", icp, icp_rule));
    if (tap != expected_tap(n, count_low, count_high))
        fail(name, format("tap %.0f, expected %.0f", tap, expected_tap(n, count_low, count_high)));
}

void begin_case(const std::string& name)
{
    ++cases;
    std::printf("case %s\n", name.c_str());
    std::fflush(stdout);
}

// Cold start at N: lock with the band and code of the rules
double cold_start(const model::Params& params, const logic::VcoTable& table, int n)
{
    const std::string name = "cold_start_n" + std::to_string(n);
    begin_case(name);
    ModelRun run(params, n);
    const double end = 30 * us;
    run.loop->run_until(end);

    const model::Status status = run.chip->status();
    const model::Controls pins = run.loop->controls();
    check_calibration(name, run, table, n, 1.0);
    if (status.cal_fail) fail(name, "cal_fail is set");
    if (run.lock_flag_at < 0.0) fail(name, "locked never asserted");
    if (run.lock_drops > 0 || status.lost) fail(name, "locked dropped after it asserted");
    if (pins.p != n - 16) fail(name, format("p = %.0f, expected %.0f", pins.p, n - 16));
    if (pins.gear || pins.hold || !pins.pump_en || !pins.div_rstb || !pins.pfd_rstb) fail(name, "pins are not in the tracking state");
    const double settled = run.settled_after(release_time, end);
    if (settled < 0.0) fail(name, "the phase error did not settle within one degree");
    std::printf("  pump enabled at %.2f us, locked flag at %.2f us, phase within one degree %.2f us after reset\n",
                (run.pump_enabled_at - release_time) / us, (run.lock_flag_at - release_time) / us, settled / us);
    return settled;
}

// Move one measured point of a band in both the model and the table
void set_point(model::Params& params, logic::VcoTable& table, int band, std::size_t k, double hertz)
{
    params.vco_hz[band][k] = hertz;
    table.bands[band].hertz[k] = hertz;
}

// N = 23 with band 2 flattened at the bottom, so that the target lies under its bottom guard and
// the calibration steps down to band 1. With the top of band 1 at 778 MHz, inside its guard but under
// the search threshold, the step is kept. With it at 750 MHz band 2 is better centred and is taken
// back. The top of band 2 is raised too, so that its gain keeps the pump code within 0 to 15. N stays
// under 24 because the 16-cycle search leaves no room between the guard and the threshold.
void band_step(model::Params params, logic::VcoTable table, bool keep_step)
{
    const std::string name = keep_step ? "band_step_down" : "band_step_back";
    begin_case(name);
    const int n = 23;
    for (std::size_t k = 0; k < 3; ++k)
        set_point(params, table, 2, k, std::max(table.bands[2].hertz[k], 710e6 + 0.5e6 * static_cast<double>(k)));
    set_point(params, table, 2, table.bands[2].hertz.size() - 1, 1050e6);
    set_point(params, table, 1, table.bands[1].hertz.size() - 1, keep_step ? 778e6 : 750e6);

    const Expected expected = expected_band(table, n, 1.0, 0);
    ModelRun run(params, n);
    const double end = 30 * us;
    run.loop->run_until(end);
    const model::Status status = run.chip->status();
    std::printf("  searched band %d, rules give band %d\n", expected.searched, expected.band);
    if (expected.searched != 2 || expected.band != (keep_step ? 1 : 2))
        fail(name, "the edited table does not make the calibration step as intended");
    check_calibration(name, run, table, n, 1.0);
    const double settled = run.settled_after(release_time, end);
    std::printf("  pump enabled at %.2f us, locked flag %.2f us after it, phase within one degree %.2f us after reset\n",
                (run.pump_enabled_at - release_time) / us, (run.lock_flag_at - run.pump_enabled_at) / us, settled / us);
    if (run.pump_enabled_at - release_time < 7 * us) fail(name, "the pump was enabled before a second gain count could run");
    if (status.cal_fail) fail(name, "cal_fail is set");
    if (status.lost) fail(name, "lost is set");
    if (!status.locked) fail(name, "not locked");
    if (settled < 0.0) fail(name, "the phase error did not settle within one degree");
}

// N = 31 with every band 45 % slow, so that even band 7 can't reach the target
void calibration_fault(const model::Params& params)
{
    const std::string name = "cal_fail_n31_slow_vco";
    begin_case(name);
    ModelRun run(params, 31);
    run.loop->set_vco_scale(0.55);
    const double end = 20 * us;
    run.loop->run_until(end);
    const model::Status status = run.chip->status();
    const int band = logic::result_band(run.chip->read(model::result));
    std::printf("  cal_fail %d, band %d, busy %d, locked %d, vctrl %.3f V\n", status.cal_fail, band, status.busy,
                status.locked, vctrl_of(*run.loop));
    fault_flagged = status.cal_fail;
    if (!status.cal_fail) fail(name, "cal_fail is clear");
    if (band != 7) fail(name, format("band %.0f kept, expected the nearest band 7", band));
    if (status.busy) fail(name, "busy is still set after the failed calibration");
    if (status.locked) fail(name, "locked is set although no band reaches the target");
}

// Jitter on ref and fb, with the pfd's ref moved so that fb lands offset after the logic's ref. The
// model has one ref and one fb for the pfd and the logic, so this case runs on the bench's own loop.
void jitter_case(const logic::VcoTable& table, double offset)
{
    const std::string name = "jitter_offset_" + format("%+.1f", offset / ns) + "ns";
    begin_case(name);
    const int n = 24;
    BenchRun run(table, n);
    run.loop->set_jitter(30 * ps, 30 * ps, 17u);
    run.loop->set_reference_offset(offset);
    run.loop->run_until(40 * us);
    const model::Status status = run.chip->status();
    std::printf("  locked flag at %.2f us, drops %d, lost %d\n", (run.lock_flag_at - release_time) / us,
                run.lock_drops, status.lost);
    if (run.lock_flag_at < 0.0) fail(name, "locked never asserted");
    if (run.lock_drops > 0) fail(name, format("locked dropped %.0f times", run.lock_drops));
    if (status.lost) fail(name, "lost is set");
}

// Write N in the field across a band edge, and relock within 10 us
void retune(const model::Params& params, const logic::VcoTable& table, int from, int to)
{
    const std::string name = "retune_n" + std::to_string(from) + "_to_n" + std::to_string(to);
    begin_case(name);
    ModelRun run(params, from);
    const double write_time = 20 * us;
    run.loop->run_until(write_time);
    const int band_before = logic::result_band(run.chip->read(model::result));
    if (!run.chip->status().locked) fail(name, "not locked before the write");
    run.write_at(write_time + 5 * ns, model::ndiv, to);
    const double end = write_time + 20 * us;
    run.loop->run_until(end);

    const model::Status status = run.chip->status();
    const int band_after = logic::result_band(run.chip->read(model::result));
    check_calibration(name, run, table, to, 1.0);
    const double settled = run.settled_after(write_time, end);
    std::printf("  band %d to %d, pump enabled %.2f us and phase within one degree %.2f us after the write\n",
                band_before, band_after, (run.pump_enabled_at - write_time) / us, settled / us);
    if (band_after == band_before) fail(name, "the write did not cross a band edge");
    if (!status.locked) fail(name, "not locked after the write");
    if (status.lost) fail(name, "lost is set after the write");
    if (settled < 0.0 || settled > 10 * us) fail(name, format("relock took %.2f us, over 10 us", settled / us));
    if (run.loop->controls().p != to - 16) fail(name, "p does not follow the new N");
}

// Scale the VCO slowly after lock; the loop must hold lock or flag lost
void drift(const model::Params& params, int n, double final_scale)
{
    const std::string name = "drift_n" + std::to_string(n) + format("_scale_%.2f", final_scale);
    begin_case(name);
    ModelRun run(params, n);
    const double start = 15 * us;
    const double ramp = 40 * us;
    run.loop->run_until(start);
    if (!run.chip->status().locked) fail(name, "not locked before the drift");
    const int steps = 400;
    for (int k = 1; k <= steps; ++k) {
        run.loop->set_vco_scale(1.0 + (final_scale - 1.0) * k / steps);
        run.loop->run_until(start + ramp * k / steps);
    }
    run.loop->run_until(start + ramp + 5 * us);
    const model::Status status = run.chip->status();
    const double end = run.loop->time();
    const double settled = run.settled_after(end - 3 * us, end);
    std::printf("  vctrl %.3f V, locked %d, lost %d, phase %s\n", vctrl_of(*run.loop), status.locked, status.lost,
                settled >= 0.0 ? "held" : "not held");
    if (status.locked && settled < 0.0) fail(name, "locked is set while the phase error is beyond one degree");
    if (!status.locked && !status.lost) fail(name, "lock was lost without the lost flag");
}

// Band and pump code from their override registers, taken by the next write of N
void overrides(const model::Params& params)
{
    const std::string name = "override_band_and_code";
    begin_case(name);
    const int n = 24;
    ModelRun run(params, 20);
    run.write_at(1 * us, model::band_override, 4);
    run.write_at(1 * us, model::icp_override, 9);
    run.write_at(1 * us, model::ctrl, 1);
    run.write_at(15 * us, model::ndiv, n);
    const double end = 35 * us;
    run.loop->run_until(end);
    const model::Status status = run.chip->status();
    const int result = run.chip->read(model::result);
    const int count_low = run.chip->read(logic::count_low_register);
    const int count_high = run.chip->read(logic::count_high_register);
    std::printf("  band %d, icp %d, tap %d, locked %d\n", logic::result_band(result), logic::result_icp(result),
                logic::result_tap(result), status.locked);
    if (logic::result_band(result) != 4 || logic::result_icp(result) != 9) fail(name, "the overrides were not used");
    if (count_high > count_low && logic::result_tap(result) != expected_tap(n, count_low, count_high))
        fail(name, "the tap does not follow the counts of the override band");
    if (!status.locked || status.cal_fail) fail(name, "not locked on the override band");
    if (status.lost) fail(name, "lost is set");
    if (run.settled_after(15 * us, end) < 0.0) fail(name, "the phase error did not settle within one degree");
}

// Clear enable while locked, then set it again
void disable(const model::Params& params)
{
    const std::string name = "disable_and_enable";
    begin_case(name);
    ModelRun run(params, 26);
    run.loop->run_until(15 * us);
    run.write_at(15 * us + 5 * ns, model::ctrl, 6);
    run.loop->run_until(16 * us);
    const model::Controls off = run.loop->controls();
    const model::Status idle = run.chip->status();
    std::printf("  off: bias_en %d, hold %d, pump_en %d, div_rstb %d, pfd_rstb %d, phase_rstb %d, locked %d, busy %d\n",
                off.bias_en, off.hold, off.pump_en, off.div_rstb, off.pfd_rstb, off.phase_rstb, idle.locked, idle.busy);
    if (off.bias_en || off.hold || off.pump_en || off.div_rstb || off.pfd_rstb || off.phase_rstb || off.gear)
        fail(name, "the pins are not all off with enable clear");
    if (idle.locked || idle.busy) fail(name, "locked or busy is set with enable clear");
    run.write_at(16 * us + 5 * ns, model::ctrl, 7);
    const double end = 35 * us;
    run.loop->run_until(end);
    const model::Status status = run.chip->status();
    std::printf("  on again: locked %d, cal_fail %d\n", status.locked, status.cal_fail);
    if (!status.locked || status.cal_fail) fail(name, "not locked after enable was set again");
    if (run.settled_after(16 * us, end) < 0.0) fail(name, "the phase error did not settle within one degree");
}

// Slow the VCO by 15 % at once while locked; lost must be set, and with relock set the loop must
// calibrate again and lock on the slower VCO
void loss(const model::Params& params, bool relock)
{
    const std::string name = relock ? "loss_with_relock" : "loss_flagged";
    begin_case(name);
    const int n = 26;
    ModelRun run(params, n);
    if (relock) run.write_at(1 * us, model::ctrl, 15);
    const double jump = 15 * us;
    run.loop->run_until(jump);
    if (!run.chip->status().locked) fail(name, "not locked before the jump");
    run.loop->set_vco_scale(0.85);
    const double end = jump + 20 * us;
    run.loop->run_until(end);
    const model::Status status = run.chip->status();
    const double settled = run.settled_after(jump, end);
    std::printf("  lost %d, locked %d, cal_fail %d, band %d, phase %s\n", status.lost, status.locked, status.cal_fail,
                logic::result_band(run.chip->read(model::result)), settled >= 0.0 ? "held" : "not held");
    if (!status.lost) fail(name, "lost is clear after the loop slipped");
    if (relock && (!status.locked || settled < 0.0)) fail(name, "the loop did not lock again");
    if (status.locked && settled < 0.0) fail(name, "locked is set while the phase error is beyond one degree");
}

// Slow the VCO by 15 % from the pump enable at N = 26, as a temperature step just after the
// calibration would. The band can't reach the target, so the acquisition must give up after its
// time, and with relock set the search must run again and lock on a faster band.
void late_lock(const model::Params& params, bool relock)
{
    const std::string name = relock ? "late_lock_with_relock" : "late_lock_flagged";
    begin_case(name);
    const int n = 26;
    ModelRun run(params, n);
    if (relock) run.write_at(1 * us, model::ctrl, 15);
    while (run.first_enable_at < 0.0 && run.loop->time() < 20 * us)
        run.loop->run_until(run.loop->time() + 0.5 / reference_hz);
    if (run.first_enable_at < 0.0) {
        fail(name, "the pump was never enabled");
        return;
    }
    const double enabled = run.first_enable_at;
    const int band_before = logic::result_band(run.chip->read(model::result));
    run.loop->set_vco_scale(0.85);
    const double end = enabled + 40 * us;
    run.loop->run_until(end);

    const model::Status status = run.chip->status();
    const int band_after = logic::result_band(run.chip->read(model::result));
    const double settled = run.settled_after(end - 10 * us, end);
    const double given_up = run.lost_at < 0.0 ? -1.0 : run.lost_at - enabled;
    const std::string lost_when = given_up < 0.0 ? "lost never set" : format("lost %.2f us after it", given_up / us);
    std::printf("  pump enabled at %.2f us, %s, band %d to %d, locked %d, busy %d, cal_fail %d, vctrl %.3f V, phase %s\n",
                (enabled - release_time) / us, lost_when.c_str(), band_before, band_after, status.locked, status.busy,
                status.cal_fail, vctrl_of(*run.loop), settled >= 0.0 ? "held" : "not held");
    if (!status.lost) fail(name, "lost is clear after an acquisition that never locked");
    if (given_up >= 0.0 && std::fabs(given_up - acquire_time) > 1.5 / reference_hz)
        fail(name, format("lost came %.2f us after the pump enable, expected %.2f us", given_up / us, acquire_time / us));
    if (status.busy) fail(name, "busy is still set");
    if (status.cal_fail) fail(name, "cal_fail is set");
    if (status.locked && settled < 0.0) fail(name, "locked is set while the phase error is beyond one degree");
    if (!relock && status.locked) fail(name, "locked is set on a band that can't reach the target");
    if (relock && (!status.locked || settled < 0.0)) fail(name, "the loop did not lock again");
    if (relock && band_after <= band_before) fail(name, "the search again did not move to a faster band");
}

// Hold the reference low for 5 us at N = 23 while locked. The pfd then only sees fb and pulls the
// VCO down, so locked must clear and lost must set within the gap, with no reference edge to clock
// them. The model has one reference for the pfd and the logic, so this case runs on the bench's loop.
void reference_gap(const logic::VcoTable& table, bool relock)
{
    const std::string name = relock ? "reference_gap_with_relock" : "reference_gap_flagged";
    begin_case(name);
    const int n = 23;
    BenchRun run(table, n);
    if (relock) run.write_at(1 * us, model::ctrl, 15);
    const double start = 15 * us;
    const double length = 5 * us;
    run.loop->set_reference_gap(start, start + length);
    run.loop->run_until(start);
    if (!run.chip->status().locked) fail(name, "not locked before the gap");
    const double before_hz = run.loop->vco_hz();

    // Poll the pins through the gap, since no reference edge calls the observer
    double flagged = -1.0;
    bool claimed = false;
    for (double t = start + 10 * ns; t < start + length; t += 10 * ns) {
        run.loop->run_until(t);
        const model::Status status = run.chip->status();
        if (flagged < 0.0 && !status.locked && status.lost) flagged = t;
        if (flagged >= 0.0 && (status.locked || !status.lost)) claimed = true;
    }
    const double gap_hz = run.loop->vco_hz();
    const double end = start + length + 20 * us;
    run.loop->run_until(end);

    const model::Status status = run.chip->status();
    const double settled = run.settled_after(end - 5 * us, end);
    const std::string flagged_when = flagged < 0.0 ? "locked not cleared or lost not set in the gap"
                                                   : format("locked cleared and lost set %.0f ns into the gap",
                                                            (flagged - start) / ns);
    std::printf("  %s, VCO %.0f MHz at its end against %.0f MHz; after it lost %d, locked %d, busy %d, phase %s\n",
                flagged_when.c_str(), gap_hz / 1e6, before_hz / 1e6, status.lost, status.locked, status.busy,
                settled >= 0.0 ? "held" : "not held");
    if (flagged < 0.0) fail(name, "locked stayed set or lost stayed clear through the gap");
    if (flagged > start + 0.5 * us) fail(name, format("the watchdog took %.0f ns", (flagged - start) / ns));
    if (claimed) fail(name, "locked set or lost cleared again within the gap");
    if (!status.lost) fail(name, "lost did not stay set after the gap");
    if (status.locked && settled < 0.0) fail(name, "locked is set while the phase error is beyond one degree");
    if (relock && (!status.locked || status.busy || settled < 0.0)) fail(name, "the loop did not lock again");
}

// Stop the reference for 1 us during the band search at N = 20. The counts in progress are spoiled,
// so the calibration must start again by itself and give the band of the rules.
void reference_gap_in_search(const logic::VcoTable& table)
{
    const std::string name = "reference_gap_in_search";
    begin_case(name);
    const int n = 20;
    BenchRun run(table, n);
    const double start = 2 * us;
    run.loop->set_reference_gap(start, start + 1 * us);
    const double end = 25 * us;
    run.loop->run_until(end);

    const model::Status status = run.chip->status();
    const double settled = run.settled_after(start, end);
    std::printf("  pump enabled at %.2f us, lost %d, locked %d, busy %d, cal_fail %d, phase within one degree %.2f us "
                "after the gap\n",
                (run.pump_enabled_at - release_time) / us, status.lost, status.locked, status.busy, status.cal_fail,
                (settled - 1 * us) / us);
    check_calibration(name, run, table, n, 1.0);
    if (run.pump_enabled_at < start + 1 * us) fail(name, "the calibration was not run again after the gap");
    if (!status.lost) fail(name, "lost is clear after the gap");
    if (!status.locked || status.busy || status.cal_fail) fail(name, "not locked after the calibration");
    if (settled < 0.0) fail(name, "the phase error did not settle within one degree");
}

// Refused write of N: the loop keeps its N and its lock
void refused(const model::Params& params, int bad)
{
    const std::string name = "refused_n" + std::to_string(bad);
    begin_case(name);
    const int n = 20;
    ModelRun run(params, n);
    run.loop->run_until(20 * us);
    run.write_at(20 * us + 5 * ns, model::ndiv, bad);
    run.loop->run_until(30 * us);
    const model::Status status = run.chip->status();
    const int kept = run.chip->read(model::ndiv);
    std::printf("  refused %d, ndiv %d, locked %d, busy %d\n", status.refused, kept, status.locked, status.busy);
    if (!status.refused) fail(name, "refused is clear");
    if (kept != n || run.loop->controls().p != n - 16) fail(name, format("N changed to %.0f", kept));
    if (!status.locked || status.busy || run.lock_drops > 0) fail(name, "the loop did not keep its lock");

    // A good write clears the error bit
    run.write_at(30 * us + 5 * ns, model::ndiv, n + 1);
    run.loop->run_until(31 * us);
    if (run.chip->status().refused) fail(name, "refused stays set after an accepted write");
}

// The calibration rules and the bench's own loop read the model's VCO points
logic::VcoTable table_of(const model::Params& params)
{
    logic::VcoTable table;
    table.vdd = params.vdd;
    table.vlo = 0.25 * params.vdd;
    table.vhi = 0.70 * params.vdd;
    for (int band = 0; band < logic::band_count; ++band) {
        table.bands[band].vctrl = params.vco_vctrl;
        table.bands[band].hertz = params.vco_hz[band];
    }
    return table;
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench MODEL_PARAMS\n");
        return 2;
    }
    try {
        const model::Params params = model::read_params(argv[1]);
        const logic::VcoTable table = table_of(params);
        for (int band = 0; band < logic::band_count; ++band)
            if (!table.has_point(band, table.vlo) || !table.has_point(band, table.vhi))
                throw std::runtime_error("band " + std::to_string(band) + " lacks vlo or vhi in " + argv[1]);
        std::printf("logic_bench: model parameters %s\n", argv[1]);

        // Cold starts at every N
        double worst_settle = 0.0;
        for (int n = 16; n <= 31; ++n) {
            const double settled = cold_start(params, table, n);
            worst_settle = std::max(worst_settle, settled < 0.0 ? 1.0 : settled);
        }

        calibration_fault(params);
        band_step(params, table, true);
        band_step(params, table, false);
        for (double offset : {-3 * ns, -1 * ns, -0.2 * ns, 0.0, 0.2 * ns, 1 * ns, 3 * ns})
            jitter_case(table, offset);
        retune(params, table, 20, 27);
        retune(params, table, 27, 20);
        drift(params, 28, 0.95);
        drift(params, 28, 1.05);
        refused(params, 15);
        refused(params, 32);
        overrides(params);
        disable(params);
        loss(params, false);
        loss(params, true);
        late_lock(params, false);
        late_lock(params, true);
        reference_gap(table, false);
        reference_gap(table, true);
        reference_gap_in_search(table);

        std::printf("cold_start_settle_worst_us = %.3f\n", worst_settle / us);
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", cases);
        std::printf("calibration_fault_flagged = %d\n", fault_flagged ? 1 : 0);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
