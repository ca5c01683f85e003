// Loop model parameters
#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

using Values = std::vector<double>;

std::string pump_key(const char* side, int gear, int code) {
    return std::string("pump_") + side + "_a_gear" + std::to_string(gear) + "_code" + std::to_string(code);
}

std::string transfer_key(int gear, int code) {
    return "pump_transfer_c_gear" + std::to_string(gear) + "_code" + std::to_string(code);
}

std::string drop_key(int code) { return "pump_drop_excess_c_code" + std::to_string(code); }

std::string band_key(int band) { return "vco_band" + std::to_string(band) + "_hz"; }

std::string ends_key(int band) { return "vco_ends_band" + std::to_string(band) + "_hz"; }

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {
        std::ifstream in(path);
        if (!in)
            throw std::runtime_error("cannot open parameter file " + path);
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            const std::size_t start = line.find_first_not_of(" \t\r");
            if (start == std::string::npos || line[start] == '#')
                continue;
            const std::size_t equals = line.find('=');
            if (equals == std::string::npos)
                fail(number, "expected 'name = value'");
            std::istringstream name_field(line.substr(0, equals));
            std::string name, extra;
            if (!(name_field >> name) || (name_field >> extra))
                fail(number, "expected one name before '='");
            if (values_.count(name))
                fail(number, "'" + name + "' is given twice");

            std::istringstream value_field(line.substr(equals + 1));
            Values values;
            std::string word;
            while (value_field >> word) {
                char* end = nullptr;
                const double value = std::strtod(word.c_str(), &end);
                if (*end != '\0' || !std::isfinite(value))
                    fail(number, "'" + word + "' is not a number");
                values.push_back(value);
            }
            if (values.empty())
                fail(number, "'" + name + "' has no value");
            values_[name] = values;
        }
    }

    Values list(const std::string& name, std::size_t size = 0) {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw std::runtime_error(path_ + ": '" + name + "' is missing");
        if (size != 0 && found->second.size() != size)
            throw std::runtime_error(path_ + ": '" + name + "' has " + std::to_string(found->second.size()) +
                                     " values, expected " + std::to_string(size));
        used_[name] = true;
        return found->second;
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    double scalar(const std::string& name) { return list(name, 1).front(); }

    double positive(const std::string& name) {
        const double value = scalar(name);
        if (!(value > 0.0))
            throw std::runtime_error(path_ + ": '" + name + "' must be positive");
        return value;
    }

    std::vector<int> whole(const std::string& name, int low, int high) {
        std::vector<int> result;
        for (double value : list(name)) {
            if (value != std::floor(value) || value < low || value > high)
                throw std::runtime_error(path_ + ": '" + name + "' needs whole numbers from " + std::to_string(low) +
                                         " to " + std::to_string(high));
            if (!result.empty() && value <= result.back())
                throw std::runtime_error(path_ + ": '" + name + "' must rise");
            result.push_back(static_cast<int>(value));
        }
        return result;
    }

    void finish() const {
        for (const auto& entry : values_)
            if (!used_.count(entry.first))
                throw std::runtime_error(path_ + ": unknown parameter '" + entry.first + "'");
    }

    [[noreturn]] void fail(int number, const std::string& what) const {
        throw std::runtime_error(path_ + ":" + std::to_string(number) + ": " + what);
    }

    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, Values> values_;
    std::map<std::string, bool> used_;
};

void require_rising(const Values& values, const std::string& what) {
    for (std::size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1]))
            throw std::runtime_error(what + " must rise");
}

void require_positive(const Values& values, const std::string& what) {
    for (double value : values)
        if (!(value > 0.0))
            throw std::runtime_error(what + " must be positive");
}

void put(std::ostream& out, const std::string& name, const Values& values) {
    out << name << " =";
    for (double value : values) {
        char text[32];
        std::snprintf(text, sizeof text, " %.9g", value);
        out << text;
    }
    out << '\n';
}

Values as_values(const std::vector<int>& numbers) { return Values(numbers.begin(), numbers.end()); }

// Excess charge of each compare after the gear drop, at rising times from the drop, for codes 0 to 15
void read_drop(Reader& in, PumpTable& pump) {
    const std::string& path = in.path();
    pump.drop_time = in.list("pump_drop_time_s");
    if (pump.drop_time.size() < 2 || pump.drop_time.front() != 0.0)
        throw std::runtime_error(path + ": pump_drop_time_s needs two times or more, the first at 0");
    require_rising(pump.drop_time, path + ": pump_drop_time_s");
    pump.drop_codes = in.whole("pump_drop_codes", 0, code_count - 1);
    if (pump.drop_codes.front() != 0 || pump.drop_codes.back() != code_count - 1)
        throw std::runtime_error(path + ": pump_drop_codes must hold 0 and 15");
    for (int code : pump.drop_codes) {
        const std::string key = drop_key(code);
        pump.drop_excess.push_back(in.list(key, pump.drop_time.size()));
        const double last = pump.drop_excess.back().back();
        if (std::abs(last) > drop_settled) {
            char text[160];
            std::snprintf(text, sizeof text, ": %s ends at %+.3f fC, beyond %.2f fC, so the table stops before the "
                          "pump settles", key.c_str(), last * 1e15, drop_settled * 1e15);
            throw std::runtime_error(path + text);
        }
    }
}

// The table's temperature, three rising temperatures that hold it, and the ends of every band in the table
VcoTemperatures read_temperatures(Reader& in, const Params& p) {
    const std::string& path = in.path();
    VcoTemperatures drift;
    drift.table_temp = in.scalar("vco_table_temp_c");
    const Values temps = in.list("vco_temps_c", 3);
    require_rising(temps, path + ": vco_temps_c");
    std::copy(temps.begin(), temps.end(), drift.temps.begin());
    const auto table = std::find(drift.temps.begin(), drift.temps.end(), drift.table_temp);
    if (table == drift.temps.end())
        throw std::runtime_error(path + ": vco_temps_c must hold vco_table_temp_c");
    const std::size_t own = table - drift.temps.begin();

    for (int band : p.vco_bands) {
        const std::string key = ends_key(band);
        const Values ends = in.list(key, 6);
        require_positive(ends, path + ": " + key);
        for (std::size_t k = 0; k < 3; ++k) {
            drift.ends[band][k] = {ends[2 * k], ends[2 * k + 1]};
            if (!(ends[2 * k + 1] > ends[2 * k]))
                throw std::runtime_error(path + ": " + key + " must rise from vlo to vhi at each temperature");
        }

        // The model scales the table by the ends over their values at the table's temperature, so these
        // must be the table's own end points
        const std::vector<double>& row = p.vco_hz[band];
        const std::array<double, 2>& at_table = drift.ends[band][own];
        if (std::abs(at_table[0] / row.front() - 1.0) > 1e-6 || std::abs(at_table[1] / row.back() - 1.0) > 1e-6)
            throw std::runtime_error(path + ": " + key + " at vco_table_temp_c must equal the first and last points of " +
                                     band_key(band));
    }
    return drift;
}

}

Params read_params(const std::string& path, Use use) {
    Reader in(path);
    Params p;

    // Supply and filter
    p.vdd = in.positive("vdd");
    p.reference_hz = in.positive("reference_hz");
    p.filter_r = in.positive("filter_r_ohm");
    p.filter_r_gear = in.positive("filter_r_gear_ohm");
    p.filter_c1 = in.positive("filter_c1_f");
    p.filter_c2 = in.positive("filter_c2_f");
    if (p.filter_r_gear >= p.filter_r)
        throw std::runtime_error(path + ": filter_r_gear_ohm must be below filter_r_ohm");

    // Pump currents per gear and code over vctrl
    p.pump.vctrl = in.list("pump_vctrl_v");
    require_rising(p.pump.vctrl, path + ": pump_vctrl_v");
    if (p.pump.vctrl.size() < 2)
        throw std::runtime_error(path + ": pump_vctrl_v needs two points or more");
    p.pump.codes = in.whole("pump_codes", 0, code_count - 1);
    if (p.pump.codes.size() < 2 || p.pump.codes.front() != 0 || p.pump.codes.back() != code_count - 1)
        throw std::runtime_error(path + ": pump_codes must hold 0 and 15");
    // A file for the step command may hold one gear, which pump_gears lists
    if (in.has("pump_gears"))
        p.pump.gears = in.whole("pump_gears", 0, 1);
    if (use == Use::loop && p.pump.gears != std::vector<int>{0, 1})
        throw std::runtime_error(path + ": pump_gears must be 0 1, since the loop around the logic runs both gears");
    for (int gear : p.pump.gears)
        for (int code : p.pump.codes) {
            p.pump.up[gear].push_back(in.list(pump_key("up", gear, code), p.pump.vctrl.size()));
            p.pump.down[gear].push_back(in.list(pump_key("down", gear, code), p.pump.vctrl.size()));
            require_positive(p.pump.up[gear].back(), path + ": " + pump_key("up", gear, code));
            require_positive(p.pump.down[gear].back(), path + ": " + pump_key("down", gear, code));
        }

    // Charge per compare through the pfd and pump, or the reset event alone in a file without it
    if (in.has("pump_transfer_codes")) {
        p.pump.transfer_offset = in.list("pump_transfer_offset_s");
        require_rising(p.pump.transfer_offset, path + ": pump_transfer_offset_s");
        int below = 0, above = 0;
        for (double offset : p.pump.transfer_offset) {
            below += offset < 0.0 && offset >= -gain_span;
            above += offset > 0.0 && offset <= gain_span;
        }
        if (below == 0 || above == 0)
            throw std::runtime_error(path + ": pump_transfer_offset_s needs an offset on each side of 0 within 25 ps");
        p.pump.transfer_codes = in.whole("pump_transfer_codes", 0, code_count - 1);
        p.pump.transfer_vctrl = in.positive("pump_transfer_vctrl_v");
        for (int gear : p.pump.gears)
            for (int code : p.pump.transfer_codes) {
                p.pump.transfer[gear].push_back(in.list(transfer_key(gear, code), p.pump.transfer_offset.size()));
                require_rising(p.pump.transfer[gear].back(), path + ": " + transfer_key(gear, code));
            }
    } else {
        p.pump.event_codes = in.whole("pump_event_codes", 0, code_count - 1);
        p.pump.event_charge = in.list("pump_event_charge_c", p.pump.event_codes.size());
        p.pump.event_width = in.positive("pump_event_width_s");
        p.pump.event_vctrl = in.positive("pump_event_vctrl_v");
    }

    // Pump settling after the gear drop, which a file for the step command may leave out
    if (use == Use::loop || in.has("pump_drop_time_s") || in.has("pump_drop_codes"))
        read_drop(in, p.pump);

    // PFD, divider, preset and bias
    p.pfd_reset = in.positive("pfd_reset_s");
    p.divider_delay = in.positive("divider_delay_s");
    p.divider_latency_n = in.whole("divider_latency_n", 16, 31);
    p.divider_latency_cycles = in.list("divider_latency_cycles", p.divider_latency_n.size());
    require_positive(p.divider_latency_cycles, path + ": divider_latency_cycles");
    p.preset_taps = in.whole("preset_taps", 0, tap_count - 1);
    if (p.preset_taps.size() < 2 || p.preset_taps.front() != 0 || p.preset_taps.back() != tap_count - 1)
        throw std::runtime_error(path + ": preset_taps must hold 0 and 31");
    p.preset_tap_v = in.list("preset_tap_v", p.preset_taps.size());
    require_rising(p.preset_tap_v, path + ": preset_tap_v");
    p.preset_r_vint = in.positive("preset_r_vint_ohm");
    p.preset_r_vctrl = in.positive("preset_r_vctrl_ohm");
    if (use == Use::loop || in.has("bias_start_s"))
        p.bias_start = in.positive("bias_start_s");
    p.v2i_vctrl = in.list("v2i_vctrl_v");
    require_rising(p.v2i_vctrl, path + ": v2i_vctrl_v");
    p.v2i_delay = in.list("v2i_delay_s", p.v2i_vctrl.size());
    for (double delay : p.v2i_delay)
        if (!(delay >= 0.0 && delay < 1e-6))
            throw std::runtime_error(path + ": 'v2i_delay_s' must lie from 0 to 1 us");

    // VCO table per band
    p.vco_vctrl = in.list("vco_vctrl_v");
    if (p.vco_vctrl.size() < 3)
        throw std::runtime_error(path + ": vco_vctrl_v needs three points or more");
    require_rising(p.vco_vctrl, path + ": vco_vctrl_v");
    // A file for the step command may hold only some bands, which vco_bands lists
    if (in.has("vco_bands")) {
        p.vco_bands = in.whole("vco_bands", 0, band_count - 1);
    } else {
        for (int band = 0; band < band_count; ++band)
            p.vco_bands.push_back(band);
    }
    for (int band : p.vco_bands) {
        p.vco_hz[band] = in.list(band_key(band), p.vco_vctrl.size());
        require_positive(p.vco_hz[band], path + ": " + band_key(band));
        require_rising(p.vco_hz[band], path + ": " + band_key(band));
    }

    // Band ends at three temperatures, all of them or none
    bool any_temperature = in.has("vco_table_temp_c") || in.has("vco_temps_c");
    for (int band = 0; band < band_count; ++band)
        any_temperature = any_temperature || in.has(ends_key(band));
    if (any_temperature)
        p.vco_temperatures = read_temperatures(in, p);

    in.finish();
    return p;
}

void write_params(const Params& p, const std::string& path) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    put(out, "vdd", {p.vdd});
    put(out, "reference_hz", {p.reference_hz});
    put(out, "filter_r_ohm", {p.filter_r});
    put(out, "filter_r_gear_ohm", {p.filter_r_gear});
    put(out, "filter_c1_f", {p.filter_c1});
    put(out, "filter_c2_f", {p.filter_c2});
    put(out, "pump_vctrl_v", p.pump.vctrl);
    put(out, "pump_codes", as_values(p.pump.codes));
    if (p.pump.gears.size() != 2)
        put(out, "pump_gears", as_values(p.pump.gears));
    for (int gear : p.pump.gears)
        for (std::size_t k = 0; k < p.pump.codes.size(); ++k) {
            put(out, pump_key("up", gear, p.pump.codes[k]), p.pump.up[gear][k]);
            put(out, pump_key("down", gear, p.pump.codes[k]), p.pump.down[gear][k]);
        }
    if (p.pump.has_transfer()) {
        put(out, "pump_transfer_offset_s", p.pump.transfer_offset);
        put(out, "pump_transfer_codes", as_values(p.pump.transfer_codes));
        put(out, "pump_transfer_vctrl_v", {p.pump.transfer_vctrl});
        for (int gear : p.pump.gears)
            for (std::size_t k = 0; k < p.pump.transfer_codes.size(); ++k)
                put(out, transfer_key(gear, p.pump.transfer_codes[k]), p.pump.transfer[gear][k]);
    } else {
        put(out, "pump_event_codes", as_values(p.pump.event_codes));
        put(out, "pump_event_charge_c", p.pump.event_charge);
        put(out, "pump_event_width_s", {p.pump.event_width});
        put(out, "pump_event_vctrl_v", {p.pump.event_vctrl});
    }
    if (p.pump.has_drop()) {
        put(out, "pump_drop_time_s", p.pump.drop_time);
        put(out, "pump_drop_codes", as_values(p.pump.drop_codes));
        for (std::size_t k = 0; k < p.pump.drop_codes.size(); ++k)
            put(out, drop_key(p.pump.drop_codes[k]), p.pump.drop_excess[k]);
    }
    put(out, "pfd_reset_s", {p.pfd_reset});
    put(out, "divider_delay_s", {p.divider_delay});
    put(out, "divider_latency_n", as_values(p.divider_latency_n));
    put(out, "divider_latency_cycles", p.divider_latency_cycles);
    put(out, "preset_taps", as_values(p.preset_taps));
    put(out, "preset_tap_v", p.preset_tap_v);
    put(out, "preset_r_vint_ohm", {p.preset_r_vint});
    put(out, "preset_r_vctrl_ohm", {p.preset_r_vctrl});
    if (p.bias_start)
        put(out, "bias_start_s", {*p.bias_start});
    put(out, "v2i_vctrl_v", p.v2i_vctrl);
    put(out, "v2i_delay_s", p.v2i_delay);
    if (static_cast<int>(p.vco_bands.size()) != band_count)
        put(out, "vco_bands", as_values(p.vco_bands));
    put(out, "vco_vctrl_v", p.vco_vctrl);
    for (int band : p.vco_bands)
        put(out, band_key(band), p.vco_hz[band]);
    if (p.vco_temperatures) {
        const VcoTemperatures& drift = *p.vco_temperatures;
        put(out, "vco_table_temp_c", {drift.table_temp});
        put(out, "vco_temps_c", Values(drift.temps.begin(), drift.temps.end()));
        for (int band : p.vco_bands) {
            Values ends;
            for (const auto& at : drift.ends[band])
                ends.insert(ends.end(), at.begin(), at.end());
            put(out, ends_key(band), ends);
        }
    }
    if (!out)
        throw std::runtime_error("failed writing " + path);
}

}
