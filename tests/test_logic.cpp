// Logic tool tests
#include "logic/vco_table.hpp"
#include "logic/verilated_logic.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>

namespace {

std::string cases_dir;
std::string tool;
int passed = 0;
int failed = 0;

void run_test(const std::string& name, const std::function<bool()>& body)
{
    bool ok = false;
    try {
        ok = body();
    } catch (const std::exception& error) {
        std::cout << "  unexpected error: " << error.what() << '\n';
    }
    std::cout << name << ": " << (ok ? "ok" : "FAIL") << std::endl;
    (ok ? passed : failed) += 1;
}

bool near(double got, double want, double tolerance, const std::string& what)
{
    if (std::fabs(got - want) <= tolerance) return true;
    std::cout << "  " << what << " = " << got << ", expected " << want << " +- " << tolerance << '\n';
    return false;
}

bool rejects(const std::string& file)
{
    try {
        logic::read_vco_table(cases_dir + "/" + file, 1.8);
    } catch (const std::runtime_error&) {
        return true;
    }
    std::cout << "  " << file << " was accepted\n";
    return false;
}

// Run logic_calibrate and keep its figures and exit status
struct ToolRun {
    int status = -1;
    std::map<std::string, double> figures;
};

ToolRun calibrate(const std::string& table, int n)
{
    const std::string command = tool + " " + cases_dir + "/" + table + " " + std::to_string(n) + " 1.8 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + tool);
    ToolRun run;
    char line[256];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value;
        if (fields >> name >> equals >> value && equals == "=") run.figures[name] = value;
    }
    const int raw = pclose(pipe);
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return run;
}

bool figure_is(const ToolRun& run, const std::string& name, double want, double tolerance = 0.0)
{
    const auto found = run.figures.find(name);
    if (found == run.figures.end()) {
        std::cout << "  no " << name << '\n';
        return false;
    }
    return near(found->second, want, tolerance, name);
}

// Clock the logic for some reference cycles with pcnt and fb still
void clock(model::Logic& chip, int cycles)
{
    for (int k = 0; k < cycles; ++k) {
        chip.set_ref(true);
        chip.eval();
        chip.set_ref(false);
        chip.eval();
    }
}

// One pcnt cycle
void tick(model::Logic& chip)
{
    chip.set_pcnt(true);
    chip.eval();
    chip.set_pcnt(false);
    chip.eval();
}

// Clock the logic with some pcnt cycles in each reference cycle
void clock_with_pcnt(model::Logic& chip, int cycles, int pcnt_cycles)
{
    for (int k = 0; k < cycles; ++k) {
        chip.set_ref(true);
        chip.eval();
        for (int j = 0; j < pcnt_cycles; ++j) {
            if (j == pcnt_cycles / 2) {
                chip.set_ref(false);
                chip.eval();
            }
            tick(chip);
        }
    }
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_logic CASES_DIR LOGIC_CALIBRATE\n";
        return 2;
    }
    cases_dir = argv[1];
    tool = argv[2];

    // VCO table
    run_test("table interpolates between points", [] {
        const auto table = logic::read_vco_table(cases_dir + "/two_bands.txt", 1.8);
        return near(table.frequency(0, 0.855), 481e6, 1e3, "band 0 at 0.855 V") &&
               near(table.frequency(1, 1.0575), 670e6, 1e3, "band 1 at 1.0575 V") &&
               near(table.frequency(1, 0.6525), 550e6, 1e3, "band 1 at 0.6525 V");
    });
    run_test("table extends the end slopes", [] {
        const auto table = logic::read_vco_table(cases_dir + "/two_bands.txt", 1.8);
        return near(table.frequency(0, 1.35), 580e6, 1e3, "band 0 at 1.35 V") &&
               near(table.frequency(0, 0.36), 382e6, 1e3, "band 0 at 0.36 V") &&
               near(table.frequency(2, 0.9), 0.0, 0.0, "a band without points");
    });
    run_test("table window and taps", [] {
        const auto table = logic::read_vco_table(cases_dir + "/two_bands.txt", 1.8);
        return near(table.vlo, 0.45, 1e-12, "vlo") && near(table.vhi, 1.26, 1e-12, "vhi") &&
               near(table.tap_volts(0), 0.45, 1e-12, "tap 0") && near(table.tap_volts(31), 1.26, 1e-12, "tap 31") &&
               near(table.tap_volts(16), 0.45 + 0.81 * 16 / 31, 1e-12, "tap 16") && table.has_point(1, 0.855) &&
               !table.has_point(0, 0.855);
    });
    run_test("table rejects bad input", [] {
        return rejects("no_such_table.txt") && rejects("garbled_table.txt") && rejects("band_out_of_range.txt") &&
               rejects("falling_band.txt") && rejects("extra_field.txt");
    });

    // Registers of the Verilated logic
    run_test("logic resets its registers", [] {
        auto chip = logic::make_verilated_logic();
        chip->set_reset(true);
        clock(*chip, 4);
        chip->set_reset(false);
        clock(*chip, 3);
        return near(chip->read(model::ctrl), 7, 0, "ctrl") && near(chip->read(model::ndiv), 16, 0, "ndiv") &&
               near(chip->read(model::status) & 0x17, 0, 0, "status but busy");
    });
    run_test("logic refuses N outside 16 to 31", [] {
        auto chip = logic::make_verilated_logic();
        chip->set_reset(true);
        clock(*chip, 4);
        chip->set_reset(false);
        chip->write(model::ndiv, 25);
        chip->write(model::ndiv, 32);
        clock(*chip, 6);
        const bool high = chip->status().refused && chip->read(model::ndiv) == 25 && chip->controls().p == 9;
        chip->write(model::ndiv, 15);
        clock(*chip, 2);
        const bool low = chip->status().refused && chip->read(model::ndiv) == 25;
        chip->write(model::ndiv, 31);
        clock(*chip, 2);
        const bool good = !chip->status().refused && chip->read(model::ndiv) == 31;
        if (!(high && low && good)) std::cout << "  refused " << high << low << good << '\n';
        return high && low && good;
    });

    run_test("logic flags a silent reference from pcnt", [] {
        auto chip = logic::make_verilated_logic();
        chip->set_reset(true);
        clock(*chip, 4);
        chip->set_reset(false);
        clock(*chip, 25);
        if (!chip->controls().phase_rstb) {
            std::cout << "  the phase generator is still held\n";
            return false;
        }

        // Run pcnt at its fastest, 9 cycles a reference cycle, then stop the reference
        clock_with_pcnt(*chip, 40, 9);
        const bool quiet = !chip->status().lost;
        int fired = -1;
        for (int j = 1; j <= 40 && fired < 0; ++j) {
            tick(*chip);
            if (chip->status().lost) fired = 9 + j;
        }

        // Let the reference return
        clock_with_pcnt(*chip, 4, 4);
        const model::Status after = chip->status();
        std::cout << "  lost set " << fired << " pcnt cycles after the last reference edge\n";
        return near(quiet ? 1 : 0, 1, 0, "lost clear with the reference running") &&
               fired > 12 && fired <= 20 && near(after.lost ? 1 : 0, 1, 0, "lost after the reference returned") &&
               near(after.locked ? 1 : 0, 0, 0, "locked after the reference returned");
    });

    // Calibration by the logic
    run_test("logic_calibrate at N = 16", [] {
        const ToolRun run = calibrate("vco_tt.txt", 16);
        return near(run.status, 0, 0, "exit status") && figure_is(run, "band", 0) && figure_is(run, "icp", 6) &&
               figure_is(run, "tap", 15) && figure_is(run, "count_low", 91, 1) && figure_is(run, "count_high", 161, 1) &&
               figure_is(run, "count_target", 128) && figure_is(run, "cal_fail", 0) &&
               figure_is(run, "kvco_mhz_per_v", 343.71, 0.01);
    });
    run_test("logic_calibrate at N = 31", [] {
        const ToolRun run = calibrate("vco_tt.txt", 31);
        return near(run.status, 0, 0, "exit status") && figure_is(run, "band", 3) && figure_is(run, "icp", 10) &&
               figure_is(run, "tap", 25) && figure_is(run, "count_target", 248) && figure_is(run, "cal_fail", 0) &&
               figure_is(run, "v_target", 1.12749, 1e-4);
    });
    run_test("logic_calibrate flags a VCO too slow for N = 31", [] {
        const ToolRun run = calibrate("half_speed.txt", 31);
        return near(run.status, 0, 0, "exit status") && figure_is(run, "band", 7) && figure_is(run, "cal_fail", 1);
    });
    run_test("logic_calibrate asks for a band at vlo", [] {
        const ToolRun run = calibrate("vhi_only.txt", 31);
        return near(run.status, 3, 0, "exit status") && figure_is(run, "need_band", 3);
    });
    run_test("logic_calibrate fails on bad input", [] {
        return near(calibrate("no_such_table.txt", 20).status, 1, 0, "missing table") &&
               near(calibrate("garbled_table.txt", 20).status, 1, 0, "garbled table") &&
               near(calibrate("two_bands.txt", 20).status, 1, 0, "bands without vhi") &&
               near(calibrate("vco_tt.txt", 32).status, 1, 0, "N = 32");
    });

    std::cout << "test_logic: " << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
