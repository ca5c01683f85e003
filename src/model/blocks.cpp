// Block equations of the loop
#include "model/blocks.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

namespace {

// Linear interpolation on rising x, held at the ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const std::size_t k = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    return y[k] + (y[k + 1] - y[k]) * (at - x[k]) / (x[k + 1] - x[k]);
}

// (exp(lambda t) - 1) / lambda, which is t at lambda = 0
double grow(double lambda, double t) {
    if (std::abs(lambda * t) < 1e-12)
        return t;
    return std::expm1(lambda * t) / lambda;
}

}

// Curve

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const std::size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::runtime_error("a curve needs two points or more");
    for (std::size_t k = 1; k < n; ++k)
        if (!(x_[k] > x_[k - 1]))
            throw std::runtime_error("curve points must rise in x");

    // Secant slopes, then Fritsch-Carlson tangents that keep each segment monotone
    std::vector<double> secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k)
        secant[k] = (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);
    d_.assign(n, 0.0);
    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (std::size_t k = 1; k + 1 < n; ++k)
        d_[k] = secant[k - 1] * secant[k] <= 0.0 ? 0.0 : 0.5 * (secant[k - 1] + secant[k]);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        if (secant[k] == 0.0) {
            d_[k] = d_[k + 1] = 0.0;
            continue;
        }
        const double alpha = d_[k] / secant[k];
        const double beta = d_[k + 1] / secant[k];
        const double size = alpha * alpha + beta * beta;
        if (size > 9.0) {
            const double tau = 3.0 / std::sqrt(size);
            d_[k] = tau * alpha * secant[k];
            d_[k + 1] = tau * beta * secant[k];
        }
    }
}

std::size_t Curve::segment(double x) const {
    if (x <= x_.front())
        return 0;
    if (x >= x_.back())
        return x_.size() - 2;
    return std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
}

double Curve::value(double x) const {
    if (x <= x_.front())
        return y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back())
        return y_.back() + d_.back() * (x - x_.back());
    const std::size_t k = segment(x);
    const double h = x_[k + 1] - x_[k];
    const double s = (x - x_[k]) / h;
    const double h00 = (1 + 2 * s) * (1 - s) * (1 - s);
    const double h10 = s * (1 - s) * (1 - s);
    const double h01 = s * s * (3 - 2 * s);
    const double h11 = s * s * (s - 1);
    return h00 * y_[k] + h10 * h * d_[k] + h01 * y_[k + 1] + h11 * h * d_[k + 1];
}

double Curve::slope(double x) const {
    if (x <= x_.front())
        return d_.front();
    if (x >= x_.back())
        return d_.back();
    const std::size_t k = segment(x);
    const double h = x_[k + 1] - x_[k];
    const double s = (x - x_[k]) / h;
    const double g00 = 6 * s * (s - 1);
    const double g10 = (1 - s) * (1 - 3 * s);
    const double g01 = -6 * s * (s - 1);
    const double g11 = s * (3 * s - 2);
    return (g00 * y_[k] + g01 * y_[k + 1]) / h + g10 * d_[k] + g11 * d_[k + 1];
}

double Curve::inverse(double y) const {
    // Bisect over a bracket widened past the table by its end slopes
    double low = x_.front(), high = x_.back();
    const double span = high - low;
    for (int k = 0; k < 60 && value(low) > y; ++k)
        low -= span;
    for (int k = 0; k < 60 && value(high) < y; ++k)
        high += span;
    if (value(low) > y || value(high) < y)
        throw std::runtime_error("curve does not reach the value asked for");
    for (int k = 0; k < 100; ++k) {
        const double middle = 0.5 * (low + high);
        (value(middle) < y ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// Filter

Filter::Filter(const Params& params)
    : r_(params.filter_r), r_gear_(params.filter_r_gear), c1_(params.filter_c1), c2_(params.filter_c2),
      r_vint_(params.preset_r_vint), r_vctrl_(params.preset_r_vctrl), floor_(params.pump.vctrl.front()),
      ceiling_(params.pump.vctrl.back()) {
    set_drive(FilterDrive{});
}

void Filter::set_drive(const FilterDrive& drive) {
    const double held = drive.hold ? 1.0 : 0.0;
    const double g = 1.0 / (drive.gear ? r_gear_ : r_) + held / r_vctrl_;
    const double g_tap = held / r_vint_;
    a_ = {-g / c2_, g / c2_, g / c1_, -(g + g_tap) / c1_};
    b_ = {drive.current / c2_, g_tap * drive.tap_volts / c1_};

    // Both eigenvalues are real and not positive for an RC network
    const double trace = a_[0] + a_[3];
    const double determinant = a_[0] * a_[3] - a_[1] * a_[2];
    const double root = std::sqrt(std::max(0.0, 0.25 * trace * trace - determinant));
    lambda1_ = 0.5 * trace - root;
    lambda2_ = 0.5 * trace + root;
    if (std::abs(lambda2_) < 1e-9 * std::abs(lambda1_))
        lambda2_ = 0.0;
    // Split a repeated root slightly, which keeps the closed form below
    if (lambda2_ - lambda1_ < 1e-9 * std::abs(lambda1_))
        lambda1_ -= 1e-6 * std::abs(lambda1_);
}

FilterState Filter::advance(const FilterState& x0, double dt) const {
    if (dt <= 0.0)
        return x0;

    // exp(A t) = c0 I + c1 A and its integral f0 I + f1 A, from the two eigenvalues
    const double e1 = std::exp(lambda1_ * dt), e2 = std::exp(lambda2_ * dt);
    const double gap = lambda1_ - lambda2_;
    const double c0 = (lambda1_ * e2 - lambda2_ * e1) / gap;
    const double c1 = (e1 - e2) / gap;
    const double g1 = grow(lambda1_, dt), g2 = grow(lambda2_, dt);
    const double f0 = (lambda1_ * g2 - lambda2_ * g1) / gap;
    const double f1 = (g1 - g2) / gap;

    const double x[2] = {x0.vctrl, x0.vint};
    double out[2];
    for (int r = 0; r < 2; ++r) {
        const double ax = a_[2 * r] * x[0] + a_[2 * r + 1] * x[1];
        const double ab = a_[2 * r] * b_[0] + a_[2 * r + 1] * b_[1];
        out[r] = c0 * x[r] + c1 * ax + f0 * b_[r] + f1 * ab;
    }
    // Hold vctrl within the pump's measured range, where its compliance ends in the model, so that a
    // frequency beyond the window can't be reached by extrapolating the tables
    return {std::clamp(out[0], floor_, ceiling_), out[1]};
}

FilterState Filter::inject(const FilterState& x, double charge) const {
    return {std::clamp(x.vctrl + charge / c2_, floor_, ceiling_), x.vint};
}

// Pump

Pump::Pump(const Params& params) : table_(params.pump), reset_(params.pfd_reset) {
    if (!table_.has_transfer())
        return;

    // Fit a line through the transfer within the gain span of zero
    const std::vector<double>& offsets = table_.transfer_offset;
    for (int gear : table_.gears)
        for (std::size_t k = 0; k < table_.transfer_codes.size(); ++k) {
            const std::vector<double>& charges = table_.transfer[gear][k];
            double count = 0.0, sum_x = 0.0, sum_y = 0.0, sum_xx = 0.0, sum_xy = 0.0;
            for (std::size_t j = 0; j < offsets.size(); ++j)
                if (std::abs(offsets[j]) <= gain_span) {
                    count += 1.0;
                    sum_x += offsets[j];
                    sum_y += charges[j];
                    sum_xx += offsets[j] * offsets[j];
                    sum_xy += offsets[j] * charges[j];
                }
            const double slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
            ratio_[gear].push_back(slope / mean(table_.transfer_codes[k], gear, table_.transfer_vctrl));
        }
}

void Pump::require(bool gear) const {
    if (!table_.has_gear(gear))
        throw std::runtime_error("gear " + std::to_string(gear ? 1 : 0) + " is not in the pump table");
}

double Pump::lookup(const std::array<std::vector<std::vector<double>>, 2>& table, int code, bool gear,
                    double vctrl) const {
    require(gear);
    const std::vector<int>& codes = table_.codes;
    code = std::clamp(code, 0, code_count - 1);
    const std::size_t k = std::min<std::size_t>(
        std::upper_bound(codes.begin(), codes.end(), code) - codes.begin() - 1, codes.size() - 2);
    const double low = interpolate(table_.vctrl, table[gear][k], vctrl);
    const double high = interpolate(table_.vctrl, table[gear][k + 1], vctrl);
    return low + (high - low) * (code - codes[k]) / static_cast<double>(codes[k + 1] - codes[k]);
}

double Pump::up(int code, bool gear, double vctrl) const { return lookup(table_.up, code, gear, vctrl); }

double Pump::down(int code, bool gear, double vctrl) const { return lookup(table_.down, code, gear, vctrl); }

double Pump::gain(int code, bool gear, double vctrl) const {
    require(gear);
    if (!table_.has_transfer())
        return mean(code, gear, vctrl);
    const std::vector<double> codes(table_.transfer_codes.begin(), table_.transfer_codes.end());
    return interpolate(codes, ratio_[gear], std::clamp(code, 0, code_count - 1)) * mean(code, gear, vctrl);
}

// Beyond the measured offsets both pulses are long, so the excess holds its end value
double Pump::measured_excess(std::size_t measured, bool gear, double offset) const {
    const std::vector<double>& offsets = table_.transfer_offset;
    const double at = std::clamp(offset, offsets.front(), offsets.back());
    const int code = table_.transfer_codes[measured];
    const double v = table_.transfer_vctrl;
    const double pulses =
        up(code, gear, v) * (std::max(at, 0.0) + reset_) - down(code, gear, v) * (std::max(-at, 0.0) + reset_);
    return interpolate(offsets, table_.transfer[gear][measured], at) - pulses;
}

double Pump::excess(int code, bool gear, double vctrl, double offset) const {
    require(gear);
    code = std::clamp(code, 0, code_count - 1);
    if (!table_.has_transfer()) {
        // Only the normal gear's reset event is known
        std::vector<double> codes, charges;
        for (std::size_t k = 0; k < table_.event_codes.size(); ++k) {
            const int measured = table_.event_codes[k];
            const double v = table_.event_vctrl;
            const double overlap = (up(measured, false, v) - down(measured, false, v)) * table_.event_width;
            codes.push_back(measured);
            charges.push_back(table_.event_charge[k] - overlap);
        }
        return codes.size() == 1 ? charges.front() : interpolate(codes, charges, code);
    }

    // Interpolate over the code at the transfer's vctrl, then scale with the mean current
    const std::vector<int>& measured = table_.transfer_codes;
    if (measured.size() == 1)
        return measured_excess(0, gear, offset) * mean(code, gear, vctrl) /
               mean(measured.front(), gear, table_.transfer_vctrl);
    const std::size_t k = std::min<std::size_t>(
        std::upper_bound(measured.begin(), measured.end(), code) - measured.begin() - 1, measured.size() - 2);
    const double low = measured_excess(k, gear, offset), high = measured_excess(k + 1, gear, offset);
    const double at_transfer =
        low + (high - low) * (code - measured[k]) / static_cast<double>(measured[k + 1] - measured[k]);
    return at_transfer * mean(code, gear, vctrl) / mean(code, gear, table_.transfer_vctrl);
}

// Linear over the time since the drop and over the code, and nothing beyond the end of the table
double Pump::drop_excess(int code, double since) const {
    if (!table_.has_drop())
        throw std::runtime_error("the parameter file has no pump_drop keys, which the loop around the logic needs");
    const std::vector<double>& times = table_.drop_time;
    if (since > times.back())
        return 0.0;
    const std::vector<double> codes(table_.drop_codes.begin(), table_.drop_codes.end());
    std::vector<double> at_codes;
    for (const std::vector<double>& row : table_.drop_excess)
        at_codes.push_back(interpolate(times, row, since));
    return interpolate(codes, at_codes, std::clamp(code, 0, code_count - 1));
}

// VCO

Vco::Vco(const Params& params)
    : vlo_(params.vco_vctrl.front()), vhi_(params.vco_vctrl.back()), temperatures_(params.vco_temperatures) {
    if (temperatures_) {
        const auto& temps = temperatures_->temps;
        table_index_ = std::find(temps.begin(), temps.end(), temperatures_->table_temp) - temps.begin();
    }
    for (int band : params.vco_bands) {
        curves_[band] = Curve(params.vco_vctrl, params.vco_hz[band]);
        present_[band] = true;
    }
}

const Curve& Vco::curve(int band) const {
    band = std::clamp(band, 0, band_count - 1);
    if (!present_[band])
        throw std::runtime_error("band " + std::to_string(band) + " is not in the VCO table");
    return curves_[band];
}

double Vco::frequency(int band, double vctrl) const {
    const Curve& table = curve(band);
    // Keep a stalled ring slow but running, below the table's reach
    return std::max(table.value(vctrl), 0.05 * table.value(table.x_front()));
}

double Vco::frequency(int band, double vctrl, double temperature) const {
    return frequency(band, vctrl) * drift(band, vctrl, temperature);
}

void Vco::require_temperature(double temperature) const {
    if (!temperatures_)
        throw std::runtime_error("the parameter file has no VCO band ends over temperature");
    const std::array<double, 3>& temps = temperatures_->temps;
    if (!(temperature >= temps.front() && temperature <= temps.back()))
        throw std::runtime_error("die temperature " + std::to_string(temperature) + " C lies outside the measured " +
                                 std::to_string(temps.front()) + " to " + std::to_string(temps.back()) + " C");
}

// Each end scales by its measured frequency over the one at the table's temperature, piecewise linear in
// temperature, and the scale runs linearly in vctrl between the two ends
double Vco::drift(int band, double vctrl, double temperature) const {
    require_temperature(temperature);
    const std::array<double, 3>& temps = temperatures_->temps;
    const auto& ends = temperatures_->ends[std::clamp(band, 0, band_count - 1)];
    curve(band);

    const std::size_t k = temperature <= temps[1] ? 0 : 1;
    const double share = (temperature - temps[k]) / (temps[k + 1] - temps[k]);
    std::array<double, 2> scale{};
    for (int end = 0; end < 2; ++end) {
        const double hz = ends[k][end] + share * (ends[k + 1][end] - ends[k][end]);
        scale[end] = hz / ends[table_index_][end];
    }
    return scale[0] + (scale[1] - scale[0]) * (vctrl - vlo_) / (vhi_ - vlo_);
}

double Vco::gain(int band, double vctrl) const { return curve(band).slope(vctrl); }

double Vco::vctrl_for(int band, double hz) const { return curve(band).inverse(hz); }

// Preset and divider

double tap_volts(const Params& params, int tap) {
    const std::vector<double> taps(params.preset_taps.begin(), params.preset_taps.end());
    const double at = std::clamp(tap, 0, tap_count - 1);
    return interpolate(taps, params.preset_tap_v, at);
}

double v2i_delay(const Params& params, double vctrl) { return interpolate(params.v2i_vctrl, params.v2i_delay, vctrl); }

double divider_latency(const Params& params, int n) {
    const std::vector<double> ns(params.divider_latency_n.begin(), params.divider_latency_n.end());
    return std::round(interpolate(ns, params.divider_latency_cycles, n));
}

double bias_start(const Params& params) {
    if (!params.bias_start)
        throw std::runtime_error("the parameter file has no bias_start_s, which the loop around the logic needs");
    return *params.bias_start;
}

}
