// Charge-pump loop transfer
#pragma once

#include <complex>

namespace jitter {

// R in series with C1, C2 across both, pump current Icp, VCO gain in Hz/V
struct Loop {
    double n;
    double icp;
    double r;
    double c1;
    double c2;
    double kvco;
    double f_reference;
};

void check_loop(const Loop& loop);

// Filter impedance seen by the pump
std::complex<double> filter_impedance(const Loop& loop, double frequency);

// Open-loop gain Icp Z Kvco / (s N), with Kvco in Hz/V and s = j 2 pi f
std::complex<double> open_loop(const Loop& loop, double frequency);

// Closed loop from reference phase to VCO phase over N, so that H(0) = 1
std::complex<double> closed_loop(const Loop& loop, double frequency);

// Transfer from a voltage in series with R to vctrl, pump open
std::complex<double> resistor_to_vctrl(const Loop& loop, double frequency);

}
