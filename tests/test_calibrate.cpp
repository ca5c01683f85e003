// Calibration tests
#include "calibration.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

std::string cases_dir;
int passed = 0;
int failed = 0;

// Run one test and report it at once
void run_test(const std::string& name, const std::function<bool()>& body) {
    bool ok = false;
    try {
        ok = body();
    } catch (const std::exception& error) {
        std::cout << "  unexpected error: " << error.what() << '\n';
    }
    std::cout << name << ": " << (ok ? "ok" : "FAIL") << std::endl;
    (ok ? passed : failed) += 1;
}

struct Run {
    int status;
    std::string out;
    std::string log;
    std::map<std::string, std::string> figures;
};

// Run the tool in process on a table of tests/cases
Run run_tool(const std::string& table, const std::string& n, const std::string& vdd = "1.8") {
    std::ostringstream out;
    std::ostringstream log;
    const std::vector<std::string> arguments{cases_dir + "/" + table, n, vdd};
    Run run{calibration::run(arguments, out, log), out.str(), log.str(), {}};
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            throw std::runtime_error("stray output line: " + line);
        run.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return run;
}

// Compare the printed figures, as text, with the expected ones
bool prints(const Run& run, int status, const std::map<std::string, std::string>& expected) {
    bool ok = run.status == status;
    if (!ok)
        std::cout << "  status " << run.status << ", expected " << status << '\n' << run.log;
    for (const auto& [name, value] : expected) {
        const auto found = run.figures.find(name);
        if (found == run.figures.end()) {
            std::cout << "  no figure " << name << '\n';
            ok = false;
        } else if (found->second != value) {
            std::cout << "  " << name << " = " << found->second << ", expected " << value << '\n';
            ok = false;
        }
    }
    return ok;
}

// An error prints nothing on stdout and names its cause on stderr
bool refuses(const Run& run, int status, const std::string& hint) {
    if (run.status == status && run.out.empty() && run.log.find(hint) != std::string::npos) {
        std::cout << "  refused: " << run.log.substr(0, run.log.find('\n')) << '\n';
        return true;
    }
    std::cout << "  status " << run.status << ", stdout '" << run.out << "', stderr '" << run.log << "'\n";
    return false;
}

// Counts

void count_tests() {
    run_test("counts: search and gain counts truncate", [] {
        // 672 MHz gives 42 pcnt edges in 16 reference cycles, and 639.9 MHz 159.9 gain edges in 32
        return calibration::search_count(672e6) == 42 && calibration::search_count(671.9e6) == 41 &&
               calibration::gain_count(640e6) == 160 && calibration::gain_count(639.9e6) == 159;
    });
}

// Band, pump code and tap

void calibration_tests() {
    // Bands of tests/cases/calibration_bands.txt in MHz at vlo and vhi (0.45 and 1.26 V at 1.8 V):
    // 0 300 450, 1 350 520, 2 400 600, 3 420 690, 4 530 832, 5 610 910, 6 640 1050, 7 800 1200.
    // Search counts at vhi (f / 16 MHz) are 28 32 37 43 52 56 65 75, gain counts are f / 4 MHz.
    // The tap rounds u = 128 (8N - low) / span, bends it to u - 11 u (128 - u) / 8192, and rounds 31 / 128 of that.
    run_test("calibrate: N = 20 prints exactly the known result", [] {
        // Search needs 41.6, so band 3 (43). Counts 105 and 172 against 160, span 67:
        // 12 + icp = 1600 / 67 = 23.9, u = 105 / 128 bent to 101.76, tap = 24.6, Kvco = 270 MHz / 0.81 V
        const Run run = run_tool("calibration_bands.txt", "20");
        const std::string expected = "band = 3\nicp = 12\ntap = 25\ncount_low = 105\ncount_high = 172\n"
                                     "count_target = 160\nkvco_mhz_per_v = 333.333\nv_target = 1.11000\ncal_fail = 0\n";
        if (run.out != expected)
            std::cout << "  printed:\n" << run.out;
        return run.status == 0 && run.out == expected;
    });

    run_test("calibrate: N = 16 rounds the pump code up", [] {
        // Search needs 33.3, so band 2 (37). Counts 100 and 150 against 128:
        // 12 + icp = 1280 / 50 = 25.6, u = 72 / 128 bent to 66.59, tap = 16.1, v = 0.45 + 112 x 0.81 / 200
        return prints(run_tool("calibration_bands.txt", "16"), 0,
                      {{"band", "2"}, {"icp", "14"}, {"tap", "16"}, {"count_low", "100"}, {"count_high", "150"},
                       {"count_target", "128"}, {"kvco_mhz_per_v", "246.914"}, {"v_target", "0.90360"},
                       {"cal_fail", "0"}});
    });

    run_test("calibrate: N = 31 takes band 6", [] {
        // Search needs 64.5, so band 6 (65). Counts 160 and 262 against 248:
        // 12 + icp = 2480 / 102 = 24.3, u = 110 / 128 bent to 107.34, tap = 26.0
        return prints(run_tool("calibration_bands.txt", "31"), 0,
                      {{"band", "6"}, {"icp", "12"}, {"tap", "26"}, {"count_low", "160"}, {"count_high", "262"},
                       {"count_target", "248"}, {"kvco_mhz_per_v", "506.173"}, {"v_target", "1.14541"},
                       {"cal_fail", "0"}});
    });

    run_test("calibrate: a count of exactly 1.04 x 2N is enough", [] {
        // N = 25 needs 52, which band 4 gives exactly. Counts 132 and 208 against 200:
        // 12 + icp = 2000 / 76 = 26.3, u = 115 / 128 bent to 112.99, tap = 27.4
        return prints(run_tool("calibration_bands.txt", "25"), 0,
                      {{"band", "4"}, {"icp", "14"}, {"tap", "27"}, {"count_low", "132"}, {"count_high", "208"},
                       {"cal_fail", "0"}});
    });

    run_test("calibrate: only vhi counted asks for the searched band", [] {
        const Run run = run_tool("calibration_vhi_only.txt", "20");
        return run.status == 3 && run.out == "need_band = 3\n";
    });
}

// Band steps and the end bands

void step_tests() {
    // calibration_step.txt has band 4 at 480 to 790 MHz and band 5 at 760 to 910 MHz
    run_test("step: target under the guard of band 5 steps down to band 4", [] {
        // N = 24 needs 49.9, so band 5 (56, band 4 gives 49). Its low count 190 x 1.02 passes 192,
        // so band 4 is counted: 120 and 197, and 192 lies under 0.98 x 197 = 193.1.
        // 12 + icp = 1920 / 77 = 24.9, u = 120 / 128 bent to 118.71, tap = 28.7, v = 0.45 + 288 x 0.81 / 310
        return prints(run_tool("calibration_step.txt", "24"), 0,
                      {{"band", "4"}, {"icp", "13"}, {"tap", "29"}, {"count_low", "120"}, {"count_high", "197"},
                       {"count_target", "192"}, {"kvco_mhz_per_v", "382.716"}, {"v_target", "1.20252"},
                       {"cal_fail", "0"}});
    });

    run_test("step: a band stepped into and not yet swept is asked for", [] {
        const Run run = run_tool("calibration_step_no_low.txt", "24");
        return run.status == 3 && run.out == "need_band = 4\n";
    });

    run_test("step: a target between two guards fails on the band counted last", [] {
        // calibration_gap.txt tops band 4 at 780 MHz (195), and 192 > 0.98 x 195 = 191.1,
        // so the search goes 5, 4, 5 and stops on its third count with band 5: 190 and 227.
        // 12 + icp = 1920 / 37 = 51.9 prints as 15, u = 7 / 128 bent to 5.86, tap = 1.4
        return prints(run_tool("calibration_gap.txt", "24"), 0,
                      {{"band", "5"}, {"icp", "15"}, {"tap", "1"}, {"count_low", "190"}, {"count_high", "227"},
                       {"kvco_mhz_per_v", "185.185"}, {"v_target", "0.49320"}, {"cal_fail", "1"}});
    });

    // calibration_narrow.txt spans 540 MHz (band 0 at vlo) to 1000 MHz (band 7 at vhi)
    run_test("step: a target below band 0 fails and keeps band 0", [] {
        // N = 16: every band reaches 34, so band 0. 128 < 1.02 x 135, and no band lies below.
        // The tap clamps at 0 from 31 x -7 / 15.
        return prints(run_tool("calibration_narrow.txt", "16"), 0,
                      {{"band", "0"}, {"icp", "15"}, {"tap", "0"}, {"count_low", "135"}, {"count_high", "150"},
                       {"count_target", "128"}, {"v_target", "0.07200"}, {"cal_fail", "1"}});
    });

    run_test("step: a target above band 7 fails and keeps band 7", [] {
        // N = 31 needs 64.5 and band 7 gives 62. 248 > 0.98 x 250, and no band lies above.
        // 12 + icp = 2480 / 33 = 75.2 prints as 15, u = 120 / 128 bent to 118.71, tap = 28.7
        return prints(run_tool("calibration_narrow.txt", "31"), 0,
                      {{"band", "7"}, {"icp", "15"}, {"tap", "29"}, {"count_low", "217"}, {"count_high", "250"},
                       {"count_target", "248"}, {"kvco_mhz_per_v", "160.494"}, {"v_target", "1.21015"},
                       {"cal_fail", "1"}});
    });

    run_test("step: a pump code under 0 fails", [] {
        // calibration_steep.txt band 0 runs 200 to 800 MHz: counts 50 and 200, 12 + icp = 1280 / 150 = 8.5,
        // u = 67 / 128 bent to 61.51, tap = 14.9
        return prints(run_tool("calibration_steep.txt", "16"), 0,
                      {{"band", "0"}, {"icp", "0"}, {"tap", "15"}, {"count_low", "50"}, {"count_high", "200"},
                       {"kvco_mhz_per_v", "740.741"}, {"v_target", "0.87120"}, {"cal_fail", "1"}});
    });
}

// Missing and garbled input

void input_tests() {
    run_test("input: a missing table fails", [] {
        return refuses(run_tool("no_such_table.txt", "20"), 1, "cannot open");
    });

    run_test("input: a band without a vhi count fails", [] {
        return refuses(run_tool("calibration_no_vhi.txt", "20"), 1, "band 6 lacks a count at vhi");
    });

    run_test("input: an empty table fails", [] {
        return refuses(run_tool("empty.txt", "20"), 1, "band 0 lacks a count at vhi");
    });

    run_test("input: garbled rows fail with their line", [] {
        return refuses(run_tool("calibration_not_a_number.txt", "20"), 1, "calibration_not_a_number.txt:15:") &&
               refuses(run_tool("calibration_extra_field.txt", "20"), 1, "calibration_extra_field.txt:15:") &&
               refuses(run_tool("calibration_short_line.txt", "20"), 1, "calibration_short_line.txt:15:") &&
               refuses(run_tool("calibration_band_8.txt", "20"), 1, "calibration_band_8.txt:19: band or frequency") &&
               refuses(run_tool("calibration_negative.txt", "20"), 1, "calibration_negative.txt:6: band or frequency");
    });

    run_test("input: N and VDD out of range or garbled fail", [] {
        return refuses(run_tool("calibration_bands.txt", "15"), 1, "out of range") &&
               refuses(run_tool("calibration_bands.txt", "32"), 1, "out of range") &&
               refuses(run_tool("calibration_bands.txt", "20x"), 1, "N '20x'") &&
               refuses(run_tool("calibration_bands.txt", ""), 1, "N ''") &&
               refuses(run_tool("calibration_bands.txt", "20", "1.8V"), 1, "VDD '1.8V'") &&
               refuses(run_tool("calibration_bands.txt", "20", "0.9"), 1, "out of range");
    });

    run_test("input: a wrong argument count prints the usage", [] {
        std::ostringstream out;
        std::ostringstream log;
        const int status = calibration::run({cases_dir + "/calibration_bands.txt", "20"}, out, log);
        return status == 2 && out.str().empty() && log.str().rfind("usage: calibrate TABLE N VDD", 0) == 0;
    });
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_calibrate CASES_DIR\n";
        return 2;
    }
    cases_dir = argv[1];

    count_tests();
    calibration_tests();
    step_tests();
    input_tests();

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
