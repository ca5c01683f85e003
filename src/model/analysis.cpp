// Linear loop analysis
#include "model/analysis.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace model {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

Complex impedance(const OperatingPoint& point, double hz) {
    const Complex s(0.0, 2.0 * pi * hz);
    const double series = point.c1 * point.c2 / (point.c1 + point.c2);
    return (1.0 + s * point.r * point.c1) / (s * (point.c1 + point.c2) * (1.0 + s * point.r * series));
}

Complex open_loop(const OperatingPoint& point, double hz) {
    const Complex s(0.0, 2.0 * pi * hz);
    return point.pump_gain * point.kvco * impedance(point, hz) / (s * static_cast<double>(point.n)) /
           (1.0 + s * point.v2i_delay);
}

}

OperatingPoint operating_point(const Params& params, int n, int band, int icp, bool gear) {
    const Vco vco(params);
    const Pump pump(params);
    OperatingPoint point;
    point.n = n;
    point.band = band;
    point.icp = icp;
    point.gear = gear;
    point.vctrl = vco.vctrl_for(band, n * params.reference_hz);
    point.kvco = vco.gain(band, point.vctrl);
    const double up = pump.up(icp, gear, point.vctrl), down = pump.down(icp, gear, point.vctrl);
    point.pump_current = 0.5 * (up + down);
    point.pump_gain = pump.gain(icp, gear, point.vctrl);
    point.r = gear ? params.filter_r_gear : params.filter_r;
    point.c1 = params.filter_c1;
    point.c2 = params.filter_c2;
    point.reset_charge = (up - down) * params.pfd_reset + pump.excess(icp, gear, point.vctrl, 0.0);
    point.v2i_delay = v2i_delay(params, point.vctrl);
    return point;
}

double filter_impedance(const OperatingPoint& point, double hz) { return std::abs(impedance(point, hz)); }

double closed_loop_gain(const OperatingPoint& point, double hz) {
    const Complex g = open_loop(point, hz);
    return std::abs(g / (1.0 + g));
}

Response closed_loop(const OperatingPoint& point) {
    if (!(point.pump_gain > 0.0 && point.kvco > 0.0 && point.n > 0))
        throw std::runtime_error("closed loop needs a positive pump gain, VCO gain and N");
    Response response;
    const double omega = std::sqrt(point.pump_gain * point.kvco / (point.n * point.c1));
    response.natural_hz = omega / (2.0 * pi);
    response.zeta = 0.5 * point.r * point.c1 * omega;

    // Scan 1 kHz to 1 GHz, 400 points a decade, for the peak and the first -3 dB crossing above it
    const double cutoff = 1.0 / std::sqrt(2.0);
    double peak = 0.0, last_hz = 0.0;
    bool found = false;
    for (int k = 0; k <= 2400 && !found; ++k) {
        const double hz = 1e3 * std::pow(10.0, k / 400.0);
        const double gain = closed_loop_gain(point, hz);
        peak = std::max(peak, gain);
        if (gain < cutoff) {
            double low = last_hz, high = hz;
            for (int j = 0; j < 80; ++j) {
                const double middle = std::sqrt(low * high);
                (closed_loop_gain(point, middle) < cutoff ? high : low) = middle;
            }
            response.bandwidth_hz = std::sqrt(low * high);
            found = true;
        }
        last_hz = hz;
    }
    if (!found)
        throw std::runtime_error("the closed loop has no -3 dB point below 1 GHz");
    response.peaking_db = 20.0 * std::log10(std::max(peak, 1.0));
    return response;
}

void Spread::add(double value, int n, int band) {
    if (count_ == 0 || value < low_.value)
        low_ = {value, n, band};
    if (count_ == 0 || value > high_.value)
        high_ = {value, n, band};
    ++count_;
}

double spur_dbc(const OperatingPoint& point, double reference_hz, double charge) {
    // An impulse train of q per cycle has a fundamental of 2 q fref; the ripple modulates the VCO
    const double ripple = 2.0 * std::abs(charge) * reference_hz * filter_impedance(point, reference_hz);
    const double index = point.kvco * ripple / reference_hz;
    return 20.0 * std::log10(0.5 * index);
}

}
