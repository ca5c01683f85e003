// Loop check tests
#include "loop/check.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::string cases_dir;
int passed = 0;
int failed = 0;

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

bool near(double got, double want, double tolerance, const std::string& what) {
    if (std::abs(got - want) <= tolerance)
        return true;
    std::cout << "  " << what << " = " << got << ", expected " << want << " +- " << tolerance << '\n';
    return false;
}

bool rejects(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::runtime_error& error) {
        std::cout << "  rejected: " << error.what() << '\n';
        return true;
    }
    std::cout << "  accepted a bad input\n";
    return false;
}

// Settle from 1 ns by 0.8 a cycle
std::vector<double> decay(int count) {
    std::vector<double> errors;
    for (int k = 0; k < count; ++k)
        errors.push_back(1e-9 * std::pow(0.8, k));
    return errors;
}

// Clock at 1 ns from 0.5 ns, feedback 300 ps after every ratios[k]-th clock edge
void divided(const std::vector<int>& ratios, std::vector<double>& clock, std::vector<double>& feedback) {
    clock.clear();
    feedback.clear();
    int edge = 0;
    for (int ratio : ratios) {
        feedback.push_back(0.5e-9 + edge * 1e-9 + 300e-12);
        edge += ratio;
    }
    feedback.push_back(0.5e-9 + edge * 1e-9 + 300e-12);
    for (int k = 0; k <= edge + 2; ++k)
        clock.push_back(0.5e-9 + k * 1e-9);
}

void follow_tests() {
    run_test("follow: equal runs give zero", [] {
        const loop::Follow result = loop::follow(decay(10), decay(10), 10);
        return near(result.deviation, 0.0, 1e-12, "deviation") && near(result.initial, 1e-9, 1e-18, "initial");
    });

    run_test("follow: the worst cycle wins in either order", [] {
        std::vector<double> early = decay(10), late = decay(10);
        early[1] += 150e-12;
        early[7] += 100e-12;
        late[1] += 100e-12;
        late[7] -= 150e-12;
        const loop::Follow first = loop::follow(decay(10), early, 10);
        const loop::Follow second = loop::follow(decay(10), late, 10);
        return near(first.deviation, 0.15, 1e-9, "early") && first.worst_cycle == 1 &&
               near(second.deviation, 0.15, 1e-9, "late") && second.worst_cycle == 7;
    });

    run_test("follow: a doubled or inverted response fails by far", [] {
        std::vector<double> doubled = decay(10), inverted = decay(10);
        for (double& e : doubled)
            e *= 2;
        for (double& e : inverted)
            e = -e;
        return near(loop::follow(decay(10), doubled, 10).deviation, 1.0, 1e-9, "doubled") &&
               near(loop::follow(decay(10), inverted, 10).deviation, 2.0, 1e-9, "inverted");
    });

    run_test("follow: cycles beyond the count are ignored", [] {
        std::vector<double> checked = decay(12);
        checked[11] = 5e-9;
        return near(loop::follow(decay(12), checked, 10).deviation, 0.0, 1e-12, "deviation");
    });

    run_test("follow: short runs and a zero start fail", [] {
        std::vector<double> zero = decay(10);
        zero[0] = 0.0;
        return rejects([] { loop::follow(decay(9), decay(10), 10); }) &&
               rejects([] { loop::follow(decay(10), decay(9), 10); }) &&
               rejects([&] { loop::follow(zero, decay(10), 10); });
    });
}

void count_tests() {
    run_test("clock counts: exact division", [] {
        std::vector<double> clock, feedback;
        divided(std::vector<int>(10, 16), clock, feedback);
        const std::vector<int> counts = loop::clock_counts(clock, feedback, 0.0, 1e-6);
        return counts.size() == 10 && counts.front() == 16 && counts.back() == 16;
    });

    run_test("clock counts: a slip shows in either order", [] {
        std::vector<double> clock, feedback;
        divided({17, 16, 16, 16}, clock, feedback);
        const std::vector<int> first = loop::clock_counts(clock, feedback, 0.0, 1e-6);
        divided({16, 16, 16, 15}, clock, feedback);
        const std::vector<int> last = loop::clock_counts(clock, feedback, 0.0, 1e-6);
        return first == std::vector<int>{17, 16, 16, 16} && last == std::vector<int>{16, 16, 16, 15};
    });

    run_test("clock counts: the window selects feedback edges", [] {
        std::vector<double> clock, feedback;
        divided({31, 31, 31}, clock, feedback);
        const std::vector<int> counts = loop::clock_counts(clock, feedback, 1e-9, 70e-9);
        return counts == std::vector<int>{31};
    });

    run_test("clock counts: fewer than two feedback edges fail", [] {
        std::vector<double> clock, feedback;
        divided({16, 16}, clock, feedback);
        return rejects([&] { loop::clock_counts(clock, feedback, 10e-9, 30e-9); });
    });
}

void list_tests() {
    run_test("error list: reads the cycles in ps", [] {
        const std::vector<double> errors = loop::read_error_list(cases_dir + "/loop_errors.txt");
        return errors.size() == 3 && near(errors[0], 940.5e-12, 1e-18, "first") &&
               near(errors[2], -12e-12, 1e-18, "last");
    });

    run_test("error list: garbled, empty or missing input fails", [] {
        return rejects([] { loop::read_error_list(cases_dir + "/loop_errors_garbled.txt"); }) &&
               rejects([] { loop::read_error_list(cases_dir + "/empty.txt"); }) &&
               rejects([] { loop::read_error_list(cases_dir + "/no_such_file.txt"); });
    });
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_loop_check CASES_DIR\n";
        return 2;
    }
    cases_dir = argv[1];

    follow_tests();
    count_tests();
    list_tests();

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
