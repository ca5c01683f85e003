// Charge-pump loop transfer
#include "jitter/loop.hpp"

#include <cmath>
#include <stdexcept>

namespace jitter {

namespace {

constexpr double two_pi = 6.28318530717958647692;

std::complex<double> laplace(double frequency) {
    return {0.0, two_pi * frequency};
}

}

void check_loop(const Loop& loop) {
    if (!(loop.n >= 1 && loop.icp > 0 && loop.r > 0 && loop.c1 > 0 && loop.c2 > 0 && loop.kvco > 0 &&
          loop.f_reference > 0))
        throw std::runtime_error("loop values must all be positive (N, Icp, R, C1, C2, Kvco, fref)");
}

std::complex<double> filter_impedance(const Loop& loop, double frequency) {
    const std::complex<double> s = laplace(frequency);
    const std::complex<double> branch = loop.r + 1.0 / (s * loop.c1);
    const std::complex<double> across = 1.0 / (s * loop.c2);
    return branch * across / (branch + across);
}

std::complex<double> open_loop(const Loop& loop, double frequency) {
    return loop.icp * filter_impedance(loop, frequency) * loop.kvco / (laplace(frequency) * loop.n);
}

std::complex<double> closed_loop(const Loop& loop, double frequency) {
    const std::complex<double> gain = open_loop(loop, frequency);
    return gain / (1.0 + gain);
}

std::complex<double> resistor_to_vctrl(const Loop& loop, double frequency) {
    const std::complex<double> s = laplace(frequency);
    return loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2);
}

}
