// Event-driven loop around the logic
#pragma once

#include "model/blocks.hpp"
#include "model/logic.hpp"
#include "model/params.hpp"

#include <functional>
#include <map>
#include <vector>

namespace model {

enum class Event { ref_rise, ref_fall, fb_rise, fb_fall, pcnt_rise, pcnt_fall, pfd_reset, bias_ready, action };

// The analog loop, advanced from event to event. The filter is solved exactly between events and the
// VCO phase is integrated over sub-steps of at most max_step, so only ref, fb and pcnt edges, PFD resets
// and scheduled actions cost time. Time 0 is the start of the run; rising ref edges fall at
// reference_start + k / reference_hz.
class Loop {
public:
    // Closed around the logic, which sees every ref, fb and pcnt edge
    Loop(const Params& params, Logic& logic);
    // Fixed controls and no logic, as in a transistor run with its codes forced
    Loop(const Params& params, const Controls& fixed);

    // Initial conditions, before the first run_until
    void set_filter(double vctrl, double vint);
    void set_reference_start(double time);
    void set_vco_scale(double scale);
    void set_vco_phase(double cycles);
    // Release the divider as if at VCO phase cycles, so its first fb crossing comes at first_fb_cycles
    void set_divider_phase(double first_fb_cycles);
    // Die temperature (C) through (time, temperature) points, linear between them and held outside them.
    // Without it the VCO runs at the temperature of its table.
    void set_die_temperature(std::vector<std::pair<double, double>> profile);

    // Call action at time, then evaluate the logic and apply its controls
    void schedule(double time, std::function<void(Logic&)> action);
    void run_until(double time);

    double time() const { return time_; }
    FilterState filter() const { return state_; }
    const Controls& controls() const { return controls_; }
    int n() const { return 16 + controls_.p; }
    double vco_hz() const;
    double die_temperature(double time) const;
    // vctrl as the ring sees it, behind the V-to-I lag
    double lagged_vctrl() const { return lagged_; }
    bool bias_ready() const { return bias_ready_; }
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }

    // fb minus ref at each rising ref edge in [t0, t1] that has fb edges around it
    std::vector<std::pair<double, double>> phase_errors(double t0, double t1) const;

    // Called after every event, for benches that watch the loop
    std::function<void(const Loop&, Event)> observer;

    double max_step = 0.5e-9;

private:
    struct Pending {
        double time;
        Event event;
    };

    void begin();
    void step_to(double t_stop);
    double lagged_after(double dt, const FilterState& x0) const;
    double phase_after(double dt, const FilterState& x0) const;
    double crossing(double target, double t_stop, const FilterState& x0) const;
    double frequency_at(double vctrl, double time) const;
    FilterDrive drive() const;
    double next_fixed(double t_end, Event& event) const;
    void handle(Event event);
    void vco_edge(bool feedback);
    void set_logic_input(Event event);
    void apply_controls();
    void notify(Event event);

    const Params& params_;
    Filter filter_;
    Pump pump_;
    Vco vco_;
    Logic* logic_ = nullptr;

    Controls controls_;
    double time_ = 0.0;
    FilterState state_;
    double lagged_ = 0.0;
    double phase_ = 0.0;
    double vco_scale_ = 1.0;
    std::vector<std::pair<double, double>> die_profile_;
    double reference_start_ = 0.0;
    long reference_index_ = 0;
    bool reference_level_ = false;
    bool started_ = false;

    bool bias_ready_ = false;
    double bias_ready_time_ = -1.0;

    bool divider_running_ = false;
    double fb_target_ = 0.0;
    bool fb_level_ = false;
    double fb_fall_target_ = -1.0;
    bool forced_divider_ = false;

    bool pcnt_running_ = false;
    bool pcnt_level_ = false;
    double pcnt_target_ = 0.0;

    bool up_ = false;
    bool down_ = false;
    double up_time_ = 0.0;
    double down_time_ = 0.0;
    double reset_time_ = -1.0;
    // Reference edge on which the gear last dropped with the pump enabled, or negative
    double drop_time_ = -1.0;

    std::vector<Pending> pending_;
    std::multimap<double, std::function<void(Logic&)>> actions_;
    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
};

}
