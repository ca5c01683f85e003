// Event-driven loop around the logic
#include "model/loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

enum class Crossing { none, fb_rise, fb_fall, pcnt };

}

Loop::Loop(const Params& params, Logic& logic)
    : params_(params), filter_(params), pump_(params), vco_(params), logic_(&logic) {
    reference_start_ = 0.5 / params.reference_hz;
}

Loop::Loop(const Params& params, const Controls& fixed)
    : params_(params), filter_(params), pump_(params), vco_(params), controls_(fixed) {
    reference_start_ = 0.5 / params.reference_hz;
    bias_ready_ = fixed.bias_en;
    divider_running_ = fixed.div_rstb;
    fb_target_ = divider_latency(params, n());
    pcnt_running_ = fixed.phase_rstb;
    pcnt_target_ = 4.0;
}

void Loop::set_filter(double vctrl, double vint) {
    state_ = {vctrl, vint};
    lagged_ = vctrl;
}

void Loop::set_reference_start(double time) { reference_start_ = time; }

void Loop::set_vco_scale(double scale) {
    if (!(scale > 0.0))
        throw std::runtime_error("the VCO scale must be positive");
    vco_scale_ = scale;
}

void Loop::set_vco_phase(double cycles) { phase_ = cycles; }

void Loop::set_divider_phase(double first_fb_cycles) {
    divider_running_ = true;
    fb_target_ = first_fb_cycles;
    forced_divider_ = true;
}

void Loop::schedule(double time, std::function<void(Logic&)> action) {
    if (logic_ == nullptr)
        throw std::runtime_error("a loop with fixed controls takes no logic actions");
    actions_.emplace(time, std::move(action));
}

void Loop::set_die_temperature(std::vector<std::pair<double, double>> profile) {
    if (profile.empty())
        throw std::runtime_error("a die temperature profile needs a point or more");
    for (std::size_t k = 1; k < profile.size(); ++k)
        if (!(profile[k].first > profile[k - 1].first))
            throw std::runtime_error("die temperature points must rise in time");
    for (const auto& point : profile)
        vco_.require_temperature(point.second);
    die_profile_ = std::move(profile);
}

double Loop::die_temperature(double time) const {
    const auto& p = die_profile_;
    if (time <= p.front().first)
        return p.front().second;
    if (time >= p.back().first)
        return p.back().second;
    const std::size_t k = std::upper_bound(p.begin(), p.end(), std::make_pair(time, -infinity)) - p.begin() - 1;
    return p[k].second + (p[k + 1].second - p[k].second) * (time - p[k].first) / (p[k + 1].first - p[k].first);
}

double Loop::vco_hz() const { return frequency_at(lagged_, time_); }

double Loop::frequency_at(double vctrl, double time) const {
    if (!bias_ready_)
        return 0.0;
    if (die_profile_.empty())
        return vco_scale_ * vco_.frequency(controls_.band, vctrl);
    return vco_scale_ * vco_.frequency(controls_.band, vctrl, die_temperature(time));
}

FilterDrive Loop::drive() const {
    FilterDrive drive;
    drive.gear = controls_.gear;
    drive.hold = controls_.hold;
    drive.tap_volts = tap_volts(params_, controls_.tap);
    if (controls_.pump_en && bias_ready_) {
        if (up_)
            drive.current += pump_.up(controls_.icp, controls_.gear, state_.vctrl);
        if (down_)
            drive.current -= pump_.down(controls_.icp, controls_.gear, state_.vctrl);
    }

    // At the end of its range the pump gives only what R draws, which holds vctrl there
    const double through = (state_.vctrl - state_.vint) / filter_.resistance(controls_.gear);
    if (state_.vctrl >= filter_.ceiling() && drive.current > 0.0)
        drive.current = std::clamp(through, 0.0, drive.current);
    if (state_.vctrl <= filter_.floor() && drive.current < 0.0)
        drive.current = std::clamp(through, drive.current, 0.0);
    return drive;
}

// One pole behind vctrl, exact while vctrl runs straight from x0 to its value at dt
double Loop::lagged_after(double dt, const FilterState& x0) const {
    const double end = filter_.advance(x0, dt).vctrl;
    const double tau = v2i_delay(params_, lagged_);
    if (tau <= 0.0 || dt <= 0.0)
        return dt <= 0.0 ? lagged_ : end;
    const double slope = (end - x0.vctrl) / dt;
    return end - slope * tau + (lagged_ - x0.vctrl + slope * tau) * std::exp(-dt / tau);
}

// Gauss-Legendre over the stretch, exact for the filter and smooth in f(vctrl)
double Loop::phase_after(double dt, const FilterState& x0) const {
    if (dt <= 0.0 || !bias_ready_)
        return 0.0;
    static const double node = std::sqrt(0.6);
    const double half = 0.5 * dt;
    const double t1 = half * (1.0 - node), t2 = half, t3 = half * (1.0 + node);
    const double f1 = frequency_at(lagged_after(t1, x0), time_ + t1);
    const double f2 = frequency_at(lagged_after(t2, x0), time_ + t2);
    const double f3 = frequency_at(lagged_after(t3, x0), time_ + t3);
    return half * (5.0 * f1 + 8.0 * f2 + 5.0 * f3) / 9.0;
}

// Time in [time_, t_stop] where the phase reaches target, by guarded Newton steps
double Loop::crossing(double target, double t_stop, const FilterState& x0) const {
    double low = time_, high = t_stop;
    const double total = phase_after(t_stop - time_, x0);
    double t = time_ + (t_stop - time_) * std::clamp((target - phase_) / total, 0.0, 1.0);
    for (int k = 0; k < 20; ++k) {
        const double miss = phase_ + phase_after(t - time_, x0) - target;
        if (miss > 0.0)
            high = t;
        else
            low = t;
        const double rate = frequency_at(lagged_after(t - time_, x0), t);
        double next = rate > 0.0 ? t - miss / rate : 0.5 * (low + high);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        if (std::abs(next - t) < 1e-16)
            return next;
        t = next;
    }
    return t;
}

double Loop::next_fixed(double t_end, Event& event) const {
    const double half_period = 0.5 / params_.reference_hz;
    double best = t_end;
    auto consider = [&](double t, Event kind) {
        if (t >= 0.0 && t < best) {
            best = t;
            event = kind;
        }
    };
    event = Event::action;
    bool any = false;
    const double before = best;
    consider(reference_start_ + reference_index_ * half_period,
             reference_index_ % 2 == 0 ? Event::ref_rise : Event::ref_fall);
    if (reset_time_ >= 0.0)
        consider(reset_time_, Event::pfd_reset);
    if (!bias_ready_ && bias_ready_time_ >= 0.0)
        consider(bias_ready_time_, Event::bias_ready);
    if (!pending_.empty())
        consider(pending_.front().time, pending_.front().event);
    if (!actions_.empty())
        consider(actions_.begin()->first, Event::action);
    any = best < before;
    return any ? best : infinity;
}

void Loop::begin() {
    started_ = true;
    while (reference_start_ + reference_index_ * 0.5 / params_.reference_hz < time_)
        ++reference_index_;
    if (logic_ != nullptr) {
        logic_->set_ref(false);
        logic_->set_fb(false);
        logic_->set_pcnt(false);
        logic_->eval();
        apply_controls();
    }
}

void Loop::run_until(double t_end) {
    if (!started_)
        begin();
    while (time_ < t_end) {
        Event event = Event::action;
        const double t_fixed = next_fixed(t_end, event);
        const double t_stop = std::max(time_, std::min({t_fixed, t_end, time_ + max_step}));
        filter_.set_drive(drive());

        // Find the next VCO crossing that the divider or the phase generator waits for
        double target = infinity;
        Crossing kind = Crossing::none;
        if (divider_running_ && fb_target_ < target) {
            target = fb_target_;
            kind = Crossing::fb_rise;
        }
        if (divider_running_ && fb_fall_target_ >= 0.0 && fb_fall_target_ < target) {
            target = fb_fall_target_;
            kind = Crossing::fb_fall;
        }
        if (pcnt_running_ && pcnt_target_ < target) {
            target = pcnt_target_;
            kind = Crossing::pcnt;
        }

        const FilterState x0 = state_;
        const double gained = phase_after(t_stop - time_, x0);
        if (kind != Crossing::none && phase_ + gained >= target) {
            const double t_cross = crossing(target, t_stop, x0);
            lagged_ = lagged_after(t_cross - time_, x0);
            state_ = filter_.advance(x0, t_cross - time_);
            phase_ = target;
            time_ = t_cross;
            const int divide = n();
            if (kind == Crossing::fb_rise) {
                pending_.push_back({time_ + params_.divider_delay, Event::fb_rise});
                fb_fall_target_ = target + std::floor(0.5 * divide);
                fb_target_ += divide;
            } else if (kind == Crossing::fb_fall) {
                pending_.push_back({time_ + params_.divider_delay, Event::fb_fall});
                fb_fall_target_ = -1.0;
            } else {
                pcnt_target_ += 4.0;
                handle(pcnt_level_ ? Event::pcnt_fall : Event::pcnt_rise);
            }
            std::stable_sort(pending_.begin(), pending_.end(),
                             [](const Pending& a, const Pending& b) { return a.time < b.time; });
            continue;
        }

        lagged_ = lagged_after(t_stop - time_, x0);
        state_ = filter_.advance(x0, t_stop - time_);
        phase_ += gained;
        time_ = t_stop;
        // An action scheduled in the past runs now
        if (t_fixed <= t_stop && t_fixed < infinity)
            handle(event);
    }
}

void Loop::handle(Event event) {
    switch (event) {
    case Event::ref_rise:
    case Event::ref_fall:
        ++reference_index_;
        reference_level_ = event == Event::ref_rise;
        if (reference_level_) {
            reference_edges_.push_back(time_);
            if (controls_.pfd_rstb) {
                if (!up_)
                    up_time_ = time_;
                up_ = true;
                if (down_ && reset_time_ < 0.0)
                    reset_time_ = time_ + params_.pfd_reset;
            }
        }
        break;
    case Event::fb_rise:
    case Event::fb_fall:
        pending_.erase(pending_.begin());
        fb_level_ = event == Event::fb_rise;
        if (fb_level_) {
            feedback_edges_.push_back(time_);
            if (controls_.pfd_rstb) {
                if (!down_)
                    down_time_ = time_;
                down_ = true;
                if (up_ && reset_time_ < 0.0)
                    reset_time_ = time_ + params_.pfd_reset;
            }
        }
        break;
    case Event::pcnt_rise:
    case Event::pcnt_fall:
        if (!pending_.empty() && pending_.front().event == event && pending_.front().time <= time_)
            pending_.erase(pending_.begin());
        pcnt_level_ = event == Event::pcnt_rise;
        break;
    case Event::pfd_reset:
        if (controls_.pump_en && bias_ready_) {
            double charge = pump_.excess(controls_.icp, controls_.gear, state_.vctrl, down_time_ - up_time_);
            if (drop_time_ >= 0.0)
                charge += pump_.drop_excess(controls_.icp, std::max(up_time_, down_time_) - drop_time_);
            state_ = filter_.inject(state_, charge);
        }
        up_ = down_ = false;
        reset_time_ = -1.0;
        break;
    case Event::bias_ready:
        bias_ready_ = true;
        bias_ready_time_ = -1.0;
        break;
    case Event::action: {
        auto first = actions_.begin();
        auto action = std::move(first->second);
        actions_.erase(first);
        action(*logic_);
        break;
    }
    }
    set_logic_input(event);
    notify(event);
}

void Loop::set_logic_input(Event event) {
    if (logic_ == nullptr)
        return;
    switch (event) {
    case Event::ref_rise:
    case Event::ref_fall:
        logic_->set_ref(reference_level_);
        break;
    case Event::fb_rise:
    case Event::fb_fall:
        logic_->set_fb(fb_level_);
        break;
    case Event::pcnt_rise:
    case Event::pcnt_fall:
        logic_->set_pcnt(pcnt_level_);
        break;
    default:
        break;
    }
    logic_->eval();
    apply_controls();
}

void Loop::apply_controls() {
    const Controls last = controls_;
    const Controls& next = logic_->controls();
    controls_ = next;

    // Bias and the VCO
    if (next.bias_en && !last.bias_en)
        bias_ready_time_ = time_ + bias_start(params_);
    if (!next.bias_en && last.bias_en) {
        bias_ready_ = false;
        bias_ready_time_ = -1.0;
    }

    // Time the pump's settling from the gear drop, until the gear rises or the pump stops
    if (last.gear && !next.gear)
        drop_time_ = time_;
    if (next.gear || !next.pump_en)
        drop_time_ = -1.0;

    // The pfd reset clears both flops
    if (!next.pfd_rstb && last.pfd_rstb) {
        up_ = down_ = false;
        reset_time_ = -1.0;
    }

    // Divider reset pulls fb low at once
    if (!next.div_rstb && last.div_rstb) {
        divider_running_ = false;
        fb_fall_target_ = -1.0;
        pending_.erase(std::remove_if(pending_.begin(), pending_.end(),
                                      [](const Pending& p) { return p.event == Event::fb_rise || p.event == Event::fb_fall; }),
                       pending_.end());
        if (fb_level_)
            pending_.insert(pending_.begin(), {time_, Event::fb_fall});
    }
    if (next.div_rstb && !last.div_rstb) {
        divider_running_ = true;
        fb_fall_target_ = -1.0;
        fb_target_ = std::floor(phase_) + divider_latency(params_, 16 + next.p);
    }

    // Phase generator reset parks pcnt low
    if (!next.phase_rstb && last.phase_rstb) {
        pcnt_running_ = false;
        if (pcnt_level_)
            pending_.insert(pending_.begin(), {time_, Event::pcnt_fall});
    }
    if (next.phase_rstb && !last.phase_rstb) {
        pcnt_running_ = true;
        pcnt_target_ = std::floor(phase_) + 4.0;
    }
}

void Loop::notify(Event event) {
    if (observer)
        observer(*this, event);
}

std::vector<std::pair<double, double>> Loop::phase_errors(double t0, double t1) const {
    std::vector<std::pair<double, double>> errors;
    if (feedback_edges_.empty())
        return errors;
    for (double t : reference_edges_) {
        if (t < t0 || t > t1)
            continue;
        const auto after = std::lower_bound(feedback_edges_.begin(), feedback_edges_.end(), t);
        double nearest;
        if (after == feedback_edges_.begin())
            nearest = *after;
        else if (after == feedback_edges_.end())
            nearest = *(after - 1);
        else
            nearest = (*after - t) < (t - *(after - 1)) ? *after : *(after - 1);
        errors.emplace_back(t, nearest - t);
    }
    return errors;
}

}
