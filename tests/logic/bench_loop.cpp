// Closed loop around the logic for its bench
#include "logic/bench_loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace bench {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double divider_delay = 1e-9;

enum class Next { step, reference, pfd, feedback, action, pcnt, fb_rise, fb_fall };

}

BenchLoop::BenchLoop(const logic::VcoTable& table, model::Logic& logic, const LoopSettings& settings)
    : table_(table), logic_(logic), settings_(settings)
{
    vctrl_ = vint_ = table.vlo;
}

void BenchLoop::set_jitter(double reference_rms, double feedback_rms, unsigned seed)
{
    reference_jitter_ = reference_rms;
    feedback_jitter_ = feedback_rms;
    random_.seed(seed);
}

double BenchLoop::vco_hz() const
{
    if (!controls_.bias_en || bias_ready_at_ < 0.0 || time_ < bias_ready_at_) return 0.0;
    return vco_scale_ * table_.frequency(controls_.band, vctrl_);
}

double BenchLoop::next_reference_edge() const
{
    return reference_index_ * 0.5 / settings_.reference_hz + this_jitter_;
}

void BenchLoop::advance(double dt, double hertz)
{
    if (dt <= 0.0) return;
    cycles_ += hertz * dt;

    // Preset drives both nodes while hold is high
    if (controls_.hold) {
        const double tap = table_.tap_volts(controls_.tap);
        const double pull = std::min(1.0, dt / settings_.preset_tau);
        vctrl_ += (tap - vctrl_) * pull;
        vint_ += (tap - vint_) * pull;
        return;
    }

    // Pump into C2, R to C1, half of R shorted in gear
    const bool pumping = controls_.pump_en && hertz > 0.0;
    const double unit = settings_.unit_current * (12 + controls_.icp) * (controls_.gear ? 4.0 : 1.0);
    const double current = pumping ? unit * ((up_ ? 1.0 : 0.0) - (down_ ? 1.0 : 0.0)) : 0.0;
    const double r = controls_.gear ? 0.5 * settings_.filter_r : settings_.filter_r;
    const double through = (vctrl_ - vint_) / r;
    const double floor = settings_.compliance_low * table_.vdd;
    const double ceiling = settings_.compliance_high * table_.vdd;
    vctrl_ = std::clamp(vctrl_ + (current - through) / settings_.filter_c2 * dt, floor, ceiling);
    vint_ = std::clamp(vint_ + through / settings_.filter_c1 * dt, floor, ceiling);
}

void BenchLoop::pfd_up()
{
    if (!controls_.pfd_rstb) return;
    up_ = true;
    if (down_) up_ = down_ = false;
}

void BenchLoop::pfd_down()
{
    if (!controls_.pfd_rstb) return;
    down_ = true;
    if (up_) up_ = down_ = false;
}

void BenchLoop::apply_controls()
{
    for (int settle = 0; settle < 4; ++settle) {
        const model::Controls last = controls_;
        controls_ = logic_.controls();

        if (controls_.bias_en && !last.bias_en) bias_ready_at_ = time_ + settings_.bias_start;
        if (!controls_.bias_en) bias_ready_at_ = -1.0;

        // The pfd reset clears both flops
        if (!controls_.pfd_rstb && last.pfd_rstb) up_ = down_ = false;

        // The divider starts a whole count after its release
        if (controls_.div_rstb && !last.div_rstb) {
            divider_running_ = true;
            fb_rise_target_ = std::floor(cycles_) + 16 + controls_.p;
            fb_fall_target_ = -1.0;
        }
        bool inputs_changed = false;
        if (!controls_.div_rstb && last.div_rstb) {
            divider_running_ = false;
            fb_pending_.clear();
            if (fb_level_) {
                fb_level_ = false;
                logic_.set_fb(false);
                inputs_changed = true;
            }
        }

        // The phase generator parks pcnt low in reset
        if (controls_.phase_rstb && !last.phase_rstb) {
            pcnt_running_ = true;
            pcnt_target_ = std::floor(cycles_) + 4.0;
        }
        if (!controls_.phase_rstb && last.phase_rstb) {
            pcnt_running_ = false;
            if (pcnt_level_) {
                pcnt_level_ = false;
                logic_.set_pcnt(false);
                inputs_changed = true;
            }
        }
        if (!inputs_changed) return;
        logic_.eval();
    }
}

void BenchLoop::run_until(double t_end)
{
    const double period = 1.0 / settings_.reference_hz;
    while (time_ < t_end) {
        const double hertz = vco_hz();

        // Find the next event
        double best = std::min(t_end, time_ + settings_.max_step);
        Next next = Next::step;
        auto consider = [&](double t, Next kind) {
            if (t < best) {
                best = std::max(t, time_);
                next = kind;
            }
        };
        consider(next_reference_edge(), Next::reference);
        consider(next_pfd_ * period + reference_offset_ + pfd_jitter_, Next::pfd);
        if (!fb_pending_.empty()) consider(fb_pending_.begin()->first, Next::feedback);
        if (!actions_.empty()) consider(actions_.begin()->first, Next::action);
        if (hertz > 0.0) {
            if (pcnt_running_) consider(time_ + (pcnt_target_ - cycles_) / hertz, Next::pcnt);
            if (divider_running_) {
                consider(time_ + (fb_rise_target_ - cycles_) / hertz, Next::fb_rise);
                if (fb_fall_target_ >= 0.0) consider(time_ + (fb_fall_target_ - cycles_) / hertz, Next::fb_fall);
            }
        }

        advance(best - time_, hertz);
        time_ = best;

        switch (next) {
        case Next::step:
            break;
        case Next::reference:
            reference_level_ = reference_index_ % 2 == 0 && !in_gap();
            ++reference_index_;
            this_jitter_ = reference_jitter_ * normal_(random_);
            logic_.set_ref(reference_level_);
            logic_.eval();
            apply_controls();
            if (observer && reference_level_) observer(*this);
            break;
        case Next::pfd:
            ++next_pfd_;
            pfd_jitter_ = reference_jitter_ * normal_(random_);
            if (in_gap()) break;
            pfd_references_.push_back(time_);
            pfd_up();
            break;
        case Next::feedback: {
            const bool level = fb_pending_.begin()->second;
            fb_pending_.erase(fb_pending_.begin());
            fb_level_ = level;
            if (level) {
                pfd_feedbacks_.push_back(time_);
                pfd_down();
            }
            logic_.set_fb(level);
            logic_.eval();
            apply_controls();
            break;
        }
        case Next::action: {
            auto action = std::move(actions_.begin()->second);
            actions_.erase(actions_.begin());
            action(logic_);
            logic_.eval();
            apply_controls();
            break;
        }
        case Next::pcnt:
            cycles_ = pcnt_target_;
            pcnt_target_ += 4.0;
            pcnt_level_ = !pcnt_level_;
            logic_.set_pcnt(pcnt_level_);
            logic_.eval();
            apply_controls();
            break;
        case Next::fb_rise:
            cycles_ = fb_rise_target_;
            fb_fall_target_ = fb_rise_target_ + std::floor(0.5 * (16 + controls_.p));
            fb_rise_target_ += 16 + controls_.p;
            fb_pending_.emplace(time_ + divider_delay + feedback_jitter_ * normal_(random_), true);
            break;
        case Next::fb_fall:
            cycles_ = fb_fall_target_;
            fb_fall_target_ = -1.0;
            fb_pending_.emplace(time_ + divider_delay + feedback_jitter_ * normal_(random_), false);
            break;
        }
    }
}

std::vector<std::pair<double, double>> BenchLoop::phase_errors(double t0, double t1) const
{
    std::vector<std::pair<double, double>> errors;
    if (pfd_feedbacks_.empty()) return errors;
    for (double t : pfd_references_) {
        if (t < t0 || t > t1) continue;
        const auto after = std::lower_bound(pfd_feedbacks_.begin(), pfd_feedbacks_.end(), t);
        double nearest;
        if (after == pfd_feedbacks_.begin())
            nearest = *after;
        else if (after == pfd_feedbacks_.end())
            nearest = *(after - 1);
        else
            nearest = (*after - t) < (t - *(after - 1)) ? *after : *(after - 1);
        errors.emplace_back(t, nearest - t);
    }
    return errors;
}

}
