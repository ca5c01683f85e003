// Block equations of the loop
#pragma once

#include "model/params.hpp"

#include <array>
#include <optional>
#include <vector>

namespace model {

// Monotone cubic (Fritsch-Carlson) through measured points, extended by the end slopes
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);
    double value(double x) const;
    double slope(double x) const;
    // x where value(x) = y, on the rising curve
    double inverse(double y) const;
    double x_front() const { return x_.front(); }
    double x_back() const { return x_.back(); }

private:
    std::size_t segment(double x) const;
    std::vector<double> x_, y_, d_;
};

// Node voltages of the filter: vctrl on C2 and vint on C1
struct FilterState {
    double vctrl = 0.0;
    double vint = 0.0;
};

// Constant drive of the filter over one stretch of time
struct FilterDrive {
    double current = 0.0;
    bool gear = false;
    bool hold = false;
    double tap_volts = 0.0;
};

// Linear two-node filter, solved exactly: x' = A x + b between events
class Filter {
public:
    explicit Filter(const Params& params);
    void set_drive(const FilterDrive& drive);
    // State after dt from x0, with the drive held
    FilterState advance(const FilterState& x0, double dt) const;
    // Step vctrl by a charge dumped into C2
    FilterState inject(const FilterState& x, double charge) const;
    double resistance(bool gear) const { return gear ? r_gear_ : r_; }
    // Range of vctrl that the pump can drive
    double floor() const { return floor_; }
    double ceiling() const { return ceiling_; }

private:
    double r_, r_gear_, c1_, c2_, r_vint_, r_vctrl_;
    double floor_, ceiling_;
    std::array<double, 4> a_{};
    std::array<double, 2> b_{};
    double lambda1_ = 0.0, lambda2_ = 0.0;
};

// Pump currents, interpolated over vctrl and linearly over the code between measured codes
class Pump {
public:
    explicit Pump(const Params& params);
    double up(int code, bool gear, double vctrl) const;
    double down(int code, bool gear, double vctrl) const;
    double mean(int code, bool gear, double vctrl) const {
        return 0.5 * (up(code, gear, vctrl) + down(code, gear, vctrl));
    }
    // Small-signal charge per second of phase error, the slope of the pfd and pump transfer near zero
    double gain(int code, bool gear, double vctrl) const;
    // Charge of one compare at offset (fb minus ref) beyond the currents over the pulse widths
    double excess(int code, bool gear, double vctrl, double offset) const;
    // Slope of the transfer over the DC mean current at one measured code
    double ratio(std::size_t measured, bool gear) const { return ratio_[gear][measured]; }
    // Charge of a compare beyond the settled normal gear, since seconds after the gear drop
    double drop_excess(int code, double since) const;

private:
    // Stop at a gear that a table of one gear lacks
    void require(bool gear) const;
    double lookup(const std::array<std::vector<std::vector<double>>, 2>& table, int code, bool gear, double vctrl) const;
    double measured_excess(std::size_t measured, bool gear, double offset) const;
    PumpTable table_;
    double reset_ = 0.0;
    std::array<std::vector<double>, 2> ratio_;
};

// VCO frequency per band over vctrl, at the table's temperature unless a die temperature is given
class Vco {
public:
    explicit Vco(const Params& params);
    double frequency(int band, double vctrl) const;
    double frequency(int band, double vctrl, double temperature) const;
    // Measured drift of the band over its value at the table's temperature
    double drift(int band, double vctrl, double temperature) const;
    // Stop at a temperature outside the measured band ends
    void require_temperature(double temperature) const;
    double gain(int band, double vctrl) const;
    double vctrl_for(int band, double hz) const;
    const Curve& curve(int band) const;

private:
    std::array<Curve, band_count> curves_;
    std::array<bool, band_count> present_{};
    double vlo_ = 0.0, vhi_ = 0.0;
    std::optional<VcoTemperatures> temperatures_;
    std::size_t table_index_ = 0;
};

double tap_volts(const Params& params, int tap);
double divider_latency(const Params& params, int n);
// Time from bias_en to a running bias; only the loop around the logic needs it
double bias_start(const Params& params);
double v2i_delay(const Params& params, double vctrl);

}
