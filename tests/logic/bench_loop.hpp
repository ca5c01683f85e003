// Closed loop around the logic for its bench
#pragma once

#include "logic/vco_table.hpp"
#include "model/logic.hpp"

#include <functional>
#include <map>
#include <random>
#include <vector>

namespace bench {

// Analog side of the loop in the phase domain: pfd, pump, filter, preset, VCO from a measured table,
// divider and pcnt. Time 0 is the first reference edge.
struct LoopSettings {
    double reference_hz = 32e6;
    double unit_current = 0.81e-6;
    double filter_r = 33e3;
    double filter_c1 = 50e-12;
    double filter_c2 = 1e-12;
    double preset_tau = 50e-9;
    // The pump can't drive vctrl far beyond its matched range of 0.22 to 0.73 vdd
    double compliance_low = 0.20;
    double compliance_high = 0.75;
    double bias_start = 0.3e-6;
    double max_step = 100e-12;
};

class BenchLoop {
public:
    BenchLoop(const logic::VcoTable& table, model::Logic& logic, const LoopSettings& settings = {});

    // Jitter of every ref and fb edge, and a fixed delay of the pfd's reference behind the logic's
    void set_jitter(double reference_rms, double feedback_rms, unsigned seed);
    void set_reference_offset(double seconds)
    {
        reference_offset_ = seconds;
        next_pfd_ = seconds < 0.0 ? 1 : 0;
    }
    void set_vco_scale(double scale) { vco_scale_ = scale; }
    // Hold the reference low at the pfd and at the logic over [start, end)
    void set_reference_gap(double start, double end)
    {
        gap_start_ = start;
        gap_end_ = end;
    }
    void schedule(double time, std::function<void(model::Logic&)> action) { actions_.emplace(time, std::move(action)); }
    void run_until(double time);

    double time() const { return time_; }
    double vctrl() const { return vctrl_; }
    double vco_hz() const;
    const model::Controls& controls() const { return controls_; }

    // fb minus the pfd's ref at each pfd reference edge in [t0, t1]
    std::vector<std::pair<double, double>> phase_errors(double t0, double t1) const;

    // Called after each reference edge
    std::function<void(const BenchLoop&)> observer;

private:
    double next_reference_edge() const;
    bool in_gap() const { return time_ >= gap_start_ && time_ < gap_end_; }
    void apply_controls();
    void advance(double dt, double hertz);
    void pfd_up();
    void pfd_down();

    const logic::VcoTable& table_;
    model::Logic& logic_;
    LoopSettings settings_;
    model::Controls controls_;

    double time_ = 0.0;
    double vctrl_ = 0.0;
    double vint_ = 0.0;
    double cycles_ = 0.0;
    double vco_scale_ = 1.0;
    double bias_ready_at_ = -1.0;

    long reference_index_ = 0;
    bool reference_level_ = false;
    double reference_jitter_ = 0.0;
    double feedback_jitter_ = 0.0;
    double reference_offset_ = 0.0;
    double gap_start_ = 0.0;
    double gap_end_ = 0.0;
    std::mt19937 random_{1};
    std::normal_distribution<double> normal_{0.0, 1.0};
    double this_jitter_ = 0.0;
    long next_pfd_ = 0;
    double pfd_jitter_ = 0.0;

    bool pcnt_running_ = false;
    bool pcnt_level_ = false;
    double pcnt_target_ = 0.0;

    bool divider_running_ = false;
    bool fb_level_ = false;
    double fb_rise_target_ = 0.0;
    double fb_fall_target_ = -1.0;
    std::multimap<double, bool> fb_pending_;
    std::vector<double> pfd_references_;
    std::vector<double> pfd_feedbacks_;

    bool up_ = false;
    bool down_ = false;
    std::multimap<double, std::function<void(model::Logic&)>> actions_;
};

}
