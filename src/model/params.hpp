// Loop model parameters
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace model {

constexpr int band_count = 8;
constexpr int code_count = 16;
constexpr int tap_count = 32;

// Offsets of the pfd and pump transfer within this span give the small-signal pump gain
constexpr double gain_span = 25e-12;

// Pump current magnitudes in amperes, [gear][measured code][vctrl point]
struct PumpTable {
    // Gears held in the tables; a gear left out has no rows
    std::vector<int> gears = {0, 1};
    std::vector<double> vctrl;
    std::vector<int> codes;
    std::array<std::vector<std::vector<double>>, 2> up;
    std::array<std::vector<std::vector<double>>, 2> down;

    // Net charge per compare through the pfd and pump at transfer_vctrl, [gear][transfer code][offset]
    std::vector<double> transfer_offset;
    std::vector<int> transfer_codes;
    double transfer_vctrl = 0.0;
    std::array<std::vector<std::vector<double>>, 2> transfer;

    // Net charge of one reset event per code in the normal gear, for a file without the transfer
    std::vector<int> event_codes;
    std::vector<double> event_charge;
    double event_width = 0.0;
    double event_vctrl = 0.0;

    // Charge of each compare after the gear drop beyond the settled normal gear, [drop code][time]
    std::vector<double> drop_time;
    std::vector<int> drop_codes;
    std::vector<std::vector<double>> drop_excess;

    bool has_transfer() const { return !transfer_codes.empty(); }
    bool has_gear(bool gear) const { return !up[gear].empty(); }
    bool has_drop() const { return !drop_codes.empty(); }
};

// The last excess of a gear drop table may not pass this, so that a table cut before the pump settles fails
constexpr double drop_settled = 0.05e-15;

// Band ends of the VCO at three temperatures, at the process and supply of the table
struct VcoTemperatures {
    // Temperature of the VCO table (C), one of the three
    double table_temp = 0.0;
    std::array<double, 3> temps{};
    // [band][temperature][end] in Hz, at the table's first and last vctrl
    std::array<std::array<std::array<double, 2>, 3>, band_count> ends{};
};

struct Params {
    double vdd = 0.0;
    double reference_hz = 0.0;

    double filter_r = 0.0;
    double filter_r_gear = 0.0;
    double filter_c1 = 0.0;
    double filter_c2 = 0.0;

    PumpTable pump;
    double pfd_reset = 0.0;

    double divider_delay = 0.0;
    std::vector<int> divider_latency_n;
    std::vector<double> divider_latency_cycles;

    std::vector<int> preset_taps;
    std::vector<double> preset_tap_v;
    double preset_r_vint = 0.0;
    double preset_r_vctrl = 0.0;

    // Read only for the loop around the logic, since a step run starts with the bias ready
    std::optional<double> bias_start;

    // Lag from vctrl to the ring's starve lines as one pole, over vctrl
    std::vector<double> v2i_vctrl;
    std::vector<double> v2i_delay;

    // Bands held in the VCO table; a band left out has an empty row
    std::vector<int> vco_bands;
    std::vector<double> vco_vctrl;
    std::array<std::vector<double>, band_count> vco_hz;

    // Optional: the drift of the band ends with the die temperature
    std::optional<VcoTemperatures> vco_temperatures;
};

// What the file must hold: every block for the loop around the logic, or the blocks of a step run
enum class Use { loop, step };

// Read "name = value [value ...]" lines; every key that the use needs must be present, and every key known,
// or this throws
Params read_params(const std::string& path, Use use = Use::loop);

// Write the same format back, for a run's record
void write_params(const Params& params, const std::string& path);

}
