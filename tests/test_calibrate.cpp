// Pump code and tap rule tests
#include "calibration.hpp"

#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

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
};

// Run the tool in process
Run run_tool(const std::vector<std::string>& arguments) {
    std::ostringstream out;
    std::ostringstream log;
    const int status = calibration::run(arguments, out, log);
    return {status, out.str(), log.str()};
}

// Check the code, tap and failure of one count pair, printed as the tool prints them
bool gives(int n, long low, long high, long icp, long tap, bool fail) {
    const Run run = run_tool({std::to_string(n), std::to_string(low), std::to_string(high)});
    const std::string expected =
        "icp = " + std::to_string(icp) + "\ntap = " + std::to_string(tap) + "\ncal_fail = " + (fail ? "1" : "0") + "\n";
    if (run.status == 0 && run.out == expected)
        return true;
    std::cout << "  N = " << n << ", counts " << low << " and " << high << ": status " << run.status << ", printed\n"
              << run.out << run.log;
    return false;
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

// Codes and taps worked by hand. The tap rounds u = 128 (8N - low) / span, bends it to
// u - 11 u (128 - u) / 8192, and rounds 31 / 128 of that.

void rule_tests() {
    run_test("rules: N = 20 on counts 105 and 172", [] {
        // 12 + icp = 1600 / 67 = 23.9, u = 105 / 128 bent to 101.76, tap = 24.6
        return gives(20, 105, 172, 12, 25, false);
    });

    run_test("rules: N = 16 rounds the pump code up", [] {
        // 12 + icp = 1280 / 50 = 25.6, u = 72 / 128 bent to 66.59, tap = 16.1
        return gives(16, 100, 150, 14, 16, false);
    });

    run_test("rules: a code of exactly one half rounds up", [] {
        // 12 + icp = 1600 / 128 = 12.5, u = 60 / 128 bent to 54.52, tap = 13.7
        return gives(20, 100, 228, 1, 13, false);
    });

    run_test("rules: N = 31 and N = 25 near the top of the window", [] {
        // 2480 / 102 = 24.3 with u = 110 bent to 107.34 (tap 26.0), and 2000 / 76 = 26.3 with u = 115 (tap 27.4)
        return gives(31, 160, 262, 12, 26, false) && gives(25, 132, 208, 14, 27, false) &&
               gives(24, 120, 197, 13, 29, false);
    });

    run_test("rules: codes outside 0 to 15 fail and clamp", [] {
        // 1920 / 37 = 51.9 clamps to 15 with u = 7 (tap 1.4), and 1280 / 150 = 8.5 clamps to 0 with u = 67 (tap 14.9)
        return gives(24, 190, 227, 15, 1, true) && gives(16, 50, 200, 0, 15, true);
    });

    run_test("rules: a target outside the counts takes an end tap", [] {
        // 128 lies under 135 (1280 / 15 fails), and 248 over 240 (2480 / 140 = 17.7)
        return gives(16, 135, 150, 15, 0, true) && gives(31, 100, 240, 6, 31, false);
    });

    run_test("rules: no span fails with code 15 and tap 31", [] {
        return gives(20, 150, 150, 15, 31, true) && gives(20, 0, 0, 15, 31, true) && gives(20, 170, 160, 15, 31, true);
    });

    run_test("rules: the tap rises with the target over a window", [] {
        long last = -1;
        for (long target = 100; target <= 200; ++target) {
            const long tap = calibration::preset_tap(target, 100, 200);
            if (tap < last) {
                std::cout << "  tap " << tap << " at " << target << " after " << last << '\n';
                return false;
            }
            last = tap;
        }
        return calibration::preset_tap(100, 100, 200) == 0 && calibration::preset_tap(200, 100, 200) == 31;
    });
}

// Missing and garbled input

void input_tests() {
    run_test("input: N out of range or garbled fails", [] {
        return refuses(run_tool({"15", "100", "150"}), 1, "N must lie") &&
               refuses(run_tool({"32", "100", "150"}), 1, "N must lie") &&
               refuses(run_tool({"20x", "100", "150"}), 1, "N '20x'") &&
               refuses(run_tool({"", "100", "150"}), 1, "N ''");
    });

    run_test("input: counts out of range or garbled fail", [] {
        return refuses(run_tool({"20", "-1", "150"}), 1, "from 0 to 1023") &&
               refuses(run_tool({"20", "100", "1024"}), 1, "from 0 to 1023") &&
               refuses(run_tool({"20", "100.5", "150"}), 1, "COUNT_LOW '100.5'") &&
               refuses(run_tool({"20", "100", "1e3"}), 1, "COUNT_HIGH '1e3'");
    });

    run_test("input: a wrong argument count prints the usage", [] {
        const Run run = run_tool({"20", "100"});
        return run.status == 2 && run.out.empty() && run.log.rfind("usage: calibrate N COUNT_LOW COUNT_HIGH", 0) == 0;
    });
}

}

// The rules need no case files, so an argument naming them is not read
int main() {
    rule_tests();
    input_tests();

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
