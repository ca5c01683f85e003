// Cold start and N steps around the logic
#pragma once

#include "model/logic.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"

#include <memory>
#include <optional>
#include <vector>

namespace model {

// Bits of the ctrl register
constexpr int ctrl_enable = 1;
constexpr int ctrl_auto_band = 2;
constexpr int ctrl_auto_pump = 4;
constexpr int ctrl_relock = 8;

// Lock: the phase error at the PFD stays within one degree of the reference for lock_count cycles
constexpr double lock_tolerance = 87e-12;
constexpr int lock_count = 64;

struct LockResult {
    bool locked = false;
    double lock_time = 0.0;
    int band = 0;
    int icp = 0;
    Status status;
    double last_error = 0.0;
};

// Time from t_from until the error settles within the tolerance for good, from (ref time, error) pairs
LockResult judge_errors(const std::vector<std::pair<double, double>>& errors, double t_from, double t_end);
LockResult judge(const Loop& loop, double t_from);

// Reset is held for four reference cycles and released at reset_release; then N and the ctrl bits
// (enable, auto band, auto pump) are written on two reference cycles.
constexpr double reset_release = 4.25 / 32e6;

// Cold start to t_stop after reset release; lock time counts from the release
LockResult cold_start(const Params& params, Logic& logic, int n, double t_stop);

// Cold start at n_from, a write of n_to at settle after the release, and run_time more; lock time counts
// from the write
LockResult retune(const Params& params, Logic& logic, int n_from, int n_to, double settle, double run_time);

// Die temperature swept at a steady rate after a cold start has locked, from start_c to end_c and back to
// start_c, then held there
struct SweepSetup {
    int n = 16;
    double start_c = -40.0;
    double end_c = 125.0;
    bool relock = false;
    // From the reset release to the start of the sweep
    double settle = 16e-6;
    // C per second
    double rate = 1e6;
    double hold = 12e-6;
};

// A loss is the phase error at the PFD passing sweep_tolerance after lock. The loop regains lock when the
// error stays within it for lock_count cycles, and the logic flags the loss with lost set and locked clear.
// The tolerance is wider than the lock tolerance, because at 1 C/us the loop tracks the drifting VCO with a
// steady error of up to about 260 ps at tt and no slip. Real dies warm far more slowly.
constexpr double sweep_tolerance = 1e-9;

struct SweepLoss {
    // From the start of the sweep
    double time = 0.0;
    double temperature = 0.0;
    bool regained = false;
    double regain_delay = 0.0;
    bool flagged = false;
    double flag_delay = 0.0;
    // From the loss to the later of regain and flag, or to the end of the run when either is missing
    double recovery = 0.0;
};

struct SweepResult {
    // Locked by the phase error and by the status register when the sweep starts
    bool initial_lock = false;
    int band = 0;
    std::vector<SweepLoss> losses;
    // The loss with the longest recovery, if any
    std::optional<SweepLoss> worst;
    // Largest phase error while the loop holds lock during the sweep
    double tracking_error = 0.0;
    // Range of vctrl during the sweep, and its least distance from the ends of the pump's range
    double vctrl_low = 0.0;
    double vctrl_high = 0.0;
    double vctrl_margin = 0.0;
    Status last_status;
    bool failed = false;
};

// Both a regain and the flag must come within this time of every loss
constexpr double sweep_recovery_limit = 10e-6;

SweepResult temperature_sweep(const Params& params, Logic& logic, const SweepSetup& setup);

// What the logic holds when it enables the pump: band, pump code, tap and the gain counts of the band
struct Calibration {
    int n = 0;
    int band = 0;
    int icp = 0;
    int tap = 0;
    long count_low = 0;
    long count_high = 0;
    long count_target = 0;
    bool failed = false;
    // Seconds from the reset release
    double pump_enabled = 0.0;
};

// Cold start at N until the pump is enabled. With band from 0 to 7 the band is written to the override
// register and auto_band is cleared, so the logic counts that band and sets its code and tap from the counts.
constexpr int search_band = -1;
Calibration calibrate(const Params& params, Logic& logic, int n, int band = search_band);

// Fixed controls with the pump enabled, started from a lead-in's frequency and phase
struct StepSetup {
    int n = 16;
    int band = 0;
    int code = 0;
    bool gear = false;
    double vctrl = 0.0;
    double vint = 0.0;
    // VCO frequency against N fref at the start, as a fraction
    double frequency_offset = 0.0;
    // fb minus ref at the first reference edge, seconds
    double phase_offset = 0.0;
    int cycles = 1;
};

// Phase error at the PFD at each reference edge, the first at t = 0
std::vector<std::pair<double, double>> step_response(const Params& params, const StepSetup& setup);

// The Verilated logic, or null when the tool was built without it
std::unique_ptr<Logic> make_logic();

}
