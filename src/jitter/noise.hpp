// Device noise from ngspice .noise
#pragma once

#include "jitter/isf.hpp"
#include "jitter/spectrum.hpp"

#include <set>
#include <string>
#include <vector>

namespace jitter {

// One device's contribution to the output, as power spectral densities (unit^2/Hz)
struct DeviceNoise {
    std::string name;   // as ngspice gives it, without the onoise. or onoise_ prefix
    std::string block;  // instance of the first level, e.g. xring, or top
    std::vector<double> white;
    std::vector<double> flicker;
};

struct NoiseRecord {
    std::vector<double> frequency;
    std::vector<DeviceNoise> devices;
};

// wrdata of the noise1 plot (all vectors, wr_singlescale, wr_vecnames)
NoiseRecord read_noise(const std::string& path);

// Summed power spectral density of the devices whose block is in blocks (all when empty)
std::vector<double> total_density(const NoiseRecord& record, const std::set<std::string>& blocks = {});

// The record of one ring node held at one phase of the cycle
struct HeldNoise {
    int node;
    double phase;
    NoiseRecord record;
};

struct RingNoise {
    Spectrum white;    // L(f) of the white parts through the rms of the ISF
    Spectrum flicker;  // L(f) of the flicker parts through the mean of the ISF
};

// Cyclostationary sum over nodes and devices: white noise by the mean of gamma^2 S,
// flicker noise by the square of the mean of gamma sqrt(S), each over the held phases
RingNoise ring_noise(const std::vector<IsfPoint>& isf, const std::vector<HeldNoise>& held,
                     const std::set<std::string>& blocks);

// L(f) of a frequency-noise density in Hz^2/Hz
Spectrum from_frequency_noise(const std::vector<double>& frequency, const std::vector<double>& density);

}
