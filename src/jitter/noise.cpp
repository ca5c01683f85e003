// Device noise from ngspice .noise
#include "jitter/noise.hpp"

#include "measure/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace jitter {

namespace {

constexpr double two_pi = 6.28318530717958647692;

// ngspice names a device's output noise in one of two ways: transistors as onoise.NAME with parts
// .id, .1overf and so on, resistors as onoise_NAME with parts _thermal and _1overf
const std::string transistor_prefix = "onoise.";
const std::string resistor_prefix = "onoise_";
const std::string total_column = "onoise_spectrum";

struct DeviceColumn {
    std::string column;
    std::string name;     // without the prefix
    std::string flicker;  // column of the flicker part
};

std::string block_of(const std::string& name) {
    // name is type.instance.rest, e.g. m.xring.xni1.msky130_fd_pr__nfet_01v8_lvt
    const std::size_t first = name.find('.');
    if (first == std::string::npos)
        return "top";
    const std::size_t second = name.find('.', first + 1);
    if (second == std::string::npos)
        return "top";
    return name.substr(first + 1, second - first - 1);
}

}

// wrdata of a whole plot repeats its scale as the first vector, so drop that copy
measure::Waveform read_noise_columns(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    std::ostringstream text;
    std::string line;
    bool repeated = false;
    for (std::size_t number = 0; std::getline(input, line); ++number) {
        std::istringstream fields(line);
        std::string first, second;
        fields >> first >> second;
        if (number == 0)
            repeated = first == "frequency" && second == "frequency";
        if (repeated) {
            std::string rest;
            std::getline(fields, rest);
            if (number > 0 && first != second)
                throw std::runtime_error(path + ":" + std::to_string(number + 1) + ": the two frequency columns differ");
            line = first + rest;
        }
        text << line << '\n';
    }
    std::istringstream copy(text.str());
    return measure::parse_waveform(copy, path);
}

NoiseRecord read_noise(const std::string& path) {
    const measure::Waveform wave = read_noise_columns(path);
    const std::vector<std::string>& names = wave.names();
    if (names.front() != "frequency")
        throw std::runtime_error(path + ": first column is " + names.front() + ", not frequency");

    // A device column is one that no other column extends by a part suffix
    std::set<std::string> all(names.begin(), names.end());
    std::vector<DeviceColumn> columns;
    for (const std::string& column : names) {
        if (column.rfind(transistor_prefix, 0) == 0) {
            const std::size_t dot = column.rfind('.');
            if (dot > transistor_prefix.size() && all.count(column.substr(0, dot)))
                continue;
            columns.push_back({column, column.substr(transistor_prefix.size()), column + ".1overf"});
        } else if (column.rfind(resistor_prefix, 0) == 0 && column != total_column) {
            const std::string name = column.substr(resistor_prefix.size());
            bool part = false;
            for (const std::string suffix : {"_thermal", "_1overf"})
                if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0 &&
                    all.count(column.substr(0, column.size() - suffix.size())))
                    part = true;
            if (part)
                continue;

            // Stop on a diode or other device of this naming, whose parts are not split here
            if (name.front() != 'r')
                throw std::runtime_error(path + ": noise column " + column + " is not a resistor's");
            columns.push_back({column, name, column + "_1overf"});
        }
    }

    NoiseRecord record;
    record.frequency = wave.time();
    for (const DeviceColumn& entry : columns) {
        DeviceNoise device;
        device.name = entry.name;
        device.block = block_of(device.name);
        const std::vector<double>& total = wave.column(entry.column);
        const std::vector<double> none(total.size(), 0.0);
        const std::vector<double>& flicker = all.count(entry.flicker) ? wave.column(entry.flicker) : none;
        for (std::size_t i = 0; i < total.size(); ++i) {
            const double whole = total[i] * total[i];
            const double part = flicker[i] * flicker[i];
            if (total[i] < 0 || flicker[i] < 0)
                throw std::runtime_error(path + ": negative noise density in " + entry.column);
            device.white.push_back(std::max(0.0, whole - part));
            device.flicker.push_back(part);
        }
        record.devices.push_back(device);
    }
    if (record.devices.empty())
        throw std::runtime_error(path + ": no device noise columns (onoise.* or onoise_*)");
    for (double f : record.frequency)
        if (!(f > 0))
            throw std::runtime_error(path + ": frequency must be positive");
    return record;
}

std::vector<double> total_density(const NoiseRecord& record, const std::set<std::string>& blocks) {
    std::vector<double> sum(record.frequency.size(), 0.0);
    int used = 0;
    for (const DeviceNoise& device : record.devices) {
        if (!blocks.empty() && !blocks.count(device.block))
            continue;
        ++used;
        for (std::size_t i = 0; i < sum.size(); ++i)
            sum[i] += device.white[i] + device.flicker[i];
    }
    if (used == 0)
        throw std::runtime_error("no device of the named blocks in the noise record");
    return sum;
}

RingNoise ring_noise(const std::vector<IsfPoint>& isf, const std::vector<HeldNoise>& held,
                     const std::set<std::string>& blocks) {
    if (held.empty())
        throw std::runtime_error("no held noise records");
    const std::vector<double>& frequency = held.front().record.frequency;

    // Group the records by node and device, with the phases of the cycle in each group
    struct Samples {
        std::vector<double> gamma;
        std::vector<const std::vector<double>*> white;
        std::vector<const std::vector<double>*> flicker;
    };
    std::map<std::pair<int, std::string>, Samples> groups;
    std::map<int, std::set<double>> phases;
    for (const HeldNoise& point : held) {
        if (point.record.frequency != frequency)
            throw std::runtime_error("held noise records differ in their frequencies");
        phases[point.node].insert(point.phase);
        const double gamma = isf_at(isf, point.node, point.phase);
        for (const DeviceNoise& device : point.record.devices) {
            if (!blocks.count(device.block))
                continue;
            Samples& samples = groups[{point.node, device.name}];
            samples.gamma.push_back(gamma);
            samples.white.push_back(&device.white);
            samples.flicker.push_back(&device.flicker);
        }
    }
    if (groups.empty())
        throw std::runtime_error("no device of the ring's blocks in the held noise records");
    for (const auto& [key, samples] : groups)
        if (samples.gamma.size() != phases[key.first].size())
            throw std::runtime_error("device " + key.second + " is missing at some phases");

    RingNoise result;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        double white = 0, flicker = 0;
        for (const auto& [key, samples] : groups) {
            const double count = static_cast<double>(samples.gamma.size());
            double power = 0, coherent = 0;
            for (std::size_t p = 0; p < samples.gamma.size(); ++p) {
                const double gamma = samples.gamma[p];
                power += gamma * gamma * (*samples.white[p])[i];
                coherent += gamma * std::sqrt((*samples.flicker[p])[i]);
            }
            white += power / count;
            flicker += (coherent / count) * (coherent / count);
        }

        // Phase density over (2 pi f)^2, and L as half of it
        const double scale = 0.5 / std::pow(two_pi * frequency[i], 2);
        result.white.frequency.push_back(frequency[i]);
        result.flicker.frequency.push_back(frequency[i]);
        result.white.level.push_back(std::max(white * scale, 1e-300));
        result.flicker.level.push_back(std::max(flicker * scale, 1e-300));
    }
    return result;
}

Spectrum from_frequency_noise(const std::vector<double>& frequency, const std::vector<double>& density) {
    if (frequency.size() != density.size())
        throw std::runtime_error("frequency noise and its grid differ in length");
    Spectrum spectrum;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        spectrum.frequency.push_back(frequency[i]);
        spectrum.level.push_back(std::max(density[i] / (2.0 * frequency[i] * frequency[i]), 1e-300));
    }
    return spectrum;
}

}
