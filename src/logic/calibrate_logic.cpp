// Loop calibration by the Verilated logic
#include "logic/vco_table.hpp"
#include "logic/verilated_logic.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

namespace {

constexpr double reference_hz = 32e6;
constexpr long cycle_limit = 4000;

struct MissingBand {
    int band;
};

// Clock the logic with pcnt at the table's frequency until it enables the pump
void calibrate(model::Logic& logic, const logic::VcoTable& table, int n)
{
    const double half_period = 0.5 / reference_hz;
    double time = 0.0;
    double cycles = 0.0;
    double pcnt_at = 4.0;
    bool ref = false;
    bool pcnt = false;

    // Hold reset for four cycles, then ask for N
    logic.set_reset(true);
    for (int edge = 0; edge < 8; ++edge) {
        ref = !ref;
        logic.set_ref(ref);
        logic.eval();
    }
    logic.set_reset(false);
    logic.eval();
    logic.write(model::ndiv, n);

    for (long edge = 0; edge < 2 * cycle_limit; ++edge) {
        // The VCO runs at the table's frequency for the band and the held tap
        const model::Controls pins = logic.controls();
        if (pins.pump_en) return;
        double hertz = 0.0;
        if (pins.bias_en && pins.phase_rstb) {
            const double vctrl = pins.hold ? table.tap_volts(pins.tap) : table.vhi;
            if (pins.hold && pins.tap == 0 && !table.has_point(pins.band, table.vlo)) throw MissingBand{pins.band};
            hertz = table.frequency(pins.band, vctrl);
        } else {
            cycles = 0.0;
            pcnt_at = 4.0;
        }

        // Toggle pcnt every four VCO cycles up to the next reference edge
        const double next_edge = time + half_period;
        while (hertz > 0.0 && time + (pcnt_at - cycles) / hertz < next_edge) {
            time += (pcnt_at - cycles) / hertz;
            cycles = pcnt_at;
            pcnt_at += 4.0;
            pcnt = !pcnt;
            logic.set_pcnt(pcnt);
            logic.eval();
        }
        cycles += hertz * (next_edge - time);
        time = next_edge;
        ref = !ref;
        logic.set_ref(ref);
        logic.eval();
    }
    throw std::runtime_error("the logic did not finish its calibration in " + std::to_string(cycle_limit) + " cycles");
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: logic_calibrate TABLE N VDD\n"
                             "TABLE rows are: band vctrl frequency. Every band needs vhi; exit status 3 with\n"
                             "need_band = B asks for band B at vlo.\n");
        return 2;
    }
    try {
        const int n = std::atoi(argv[2]);
        const double vdd = std::atof(argv[3]);
        if (n < 16 || n > 31 || !(vdd > 1.0)) throw std::runtime_error("N or VDD out of range");
        const logic::VcoTable table = logic::read_vco_table(argv[1], vdd);
        for (int band = 0; band < logic::band_count; ++band)
            if (!table.has_point(band, table.vhi))
                throw std::runtime_error(std::string(argv[1]) + ": band " + std::to_string(band) + " lacks a count at vhi");

        // Run the logic and read what it chose
        auto chip = logic::make_verilated_logic();
        calibrate(*chip, table, n);
        const int result = chip->read(model::result);
        const int band = logic::result_band(result);
        const model::Status status = chip->status();

        // Start voltage for the bench, from the band's two end frequencies
        const double low_hz = table.frequency(band, table.vlo);
        const double high_hz = table.frequency(band, table.vhi);
        const double kvco = (high_hz - low_hz) / (table.vhi - table.vlo);
        const double v_target = table.vlo + (n * reference_hz - low_hz) / kvco;

        std::printf("band = %d\nicp = %d\ntap = %d\n", band, logic::result_icp(result), logic::result_tap(result));
        std::printf("count_low = %d\ncount_high = %d\ncount_target = %d\n", chip->read(logic::count_low_register),
                    chip->read(logic::count_high_register), 8 * n);
        std::printf("kvco_mhz_per_v = %.3f\nv_target = %.5f\ncal_fail = %d\n", kvco / 1e6, v_target,
                    status.cal_fail ? 1 : 0);
        return 0;
    } catch (const MissingBand& missing) {
        std::printf("need_band = %d\n", missing.band);
        return 3;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_calibrate: %s\n", error.what());
        return 1;
    }
}
