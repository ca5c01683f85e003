// Jitter estimate tests
#include "jitter/isf.hpp"
#include "jitter/loop.hpp"
#include "jitter/noise.hpp"
#include "jitter/spectrum.hpp"
#include "jitter/table.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jitter;

namespace {

constexpr double pi = 3.14159265358979323846;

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

bool rejects(const std::function<void()>& body, const std::string& hint) {
    try {
        body();
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        if (message.find(hint) != std::string::npos)
            return true;
        std::cout << "  message lacks '" << hint << "': " << message << '\n';
        return false;
    }
    std::cout << "  accepted a bad input\n";
    return false;
}

std::string case_file(const std::string& name) {
    return cases_dir + "/" + name;
}

Loop calibrated_loop(double c2) {
    return {31, 14.5e-6, 33e3, 50e-12, c2, 459e6, 32e6};
}

// A flat ISF, or a sine, sampled evenly on one node
std::vector<IsfPoint> sampled_isf(int node, int count, const std::function<double(double)>& shape) {
    std::vector<IsfPoint> isf;
    for (int k = 0; k < count; ++k) {
        const double phase = static_cast<double>(k) / count;
        isf.push_back({node, phase, shape(phase)});
    }
    return isf;
}

void spectrum_tests() {
    // -100 dBc/Hz at 1 MHz falling as 1/f^2: integral A (1/f1 - 1/f2) with A = 100
    const Spectrum slope{{1e3, 1e5, 1e8}, {1e2 / 1e6, 1e2 / 1e10, 1e2 / 1e16}};
    run_test("spectrum: 1/f^2 integrated over 10 kHz to 16 MHz by hand", [&] {
        return near(integrate(slope, 1e4, 16e6), 9.99375e-3, 1e-8, "integral") &&
               near(jitter_seconds(slope, 1e4, 16e6, 992e6) * 1e12, 22.6823, 0.001, "jitter ps");
    });
    run_test("spectrum: a flat floor gives its level times the band", [] {
        const Spectrum flat{{1e3, 1e9}, {1e-15, 1e-15}};
        return near(integrate(flat, 1e4, 16e6), 1e-15 * (16e6 - 1e4), 1e-20, "integral");
    });
    run_test("spectrum: log-log interpolation and extension", [&] {
        return near(to_dbc(spectrum_at(slope, 1e6)), -100.0, 1e-9, "L(1 MHz)") &&
               near(to_dbc(spectrum_at(slope, 1e9)), -160.0, 1e-9, "L(1 GHz), extended");
    });
    run_test("spectrum: bad tables and bands fail", [] {
        const Spectrum falling{{1e6, 1e3}, {1e-10, 1e-8}};
        const Spectrum negative{{1e3, 1e6}, {1e-10, -1e-8}};
        const Spectrum good{{1e3, 1e6}, {1e-10, 1e-12}};
        return rejects([&] { integrate(falling, 1e4, 1e5); }, "rise") &&
               rejects([&] { integrate(negative, 1e4, 1e5); }, "not positive") &&
               rejects([&] { integrate(good, 1e5, 1e4); }, "f1 < f2");
    });
}

void loop_tests() {
    // Without C2 the loop is the classic second order: fn = 329.8 kHz, zeta = 1.7095
    const Loop loop = calibrated_loop(1e-18);
    run_test("loop: H(f) of the second-order loop at fn, far below and far above", [&] {
        const double omega_n = std::sqrt(14.5e-6 * 459e6 / (31 * 50e-12));
        const double zeta = 14.5e-6 * 459e6 * 33e3 / 31 / (2 * omega_n);
        return near(omega_n / (2 * pi), 329795.4, 1.0, "fn") &&
               near(std::abs(closed_loop(loop, omega_n / (2 * pi))), 1.041894, 1e-5, "|H(fn)|") &&
               near(std::abs(closed_loop(loop, 10.0)), 1.0, 1e-6, "|H(10 Hz)|") &&
               near(std::abs(closed_loop(loop, 1e9)), 2 * zeta * omega_n / (2 * pi * 1e9), 1e-6, "|H(1 GHz)|") &&
               near(std::abs(1.0 - closed_loop(loop, 1e3)), 0.0, 1e-4, "|1 - H(1 kHz)|");
    });
    run_test("loop: C2 adds a pole and leaves the DC gain", [] {
        const Loop loop = calibrated_loop(1e-12);
        const double pole = (50e-12 + 1e-12) / (2 * pi * 33e3 * 50e-12 * 1e-12);
        const double at_pole = std::abs(resistor_to_vctrl(loop, pole));
        return near(std::abs(resistor_to_vctrl(loop, 1.0)), 50.0 / 51.0, 1e-6, "R to vctrl at DC") &&
               near(at_pole, 50.0 / 51.0 / std::sqrt(2.0), 1e-6, "R to vctrl at its pole") &&
               near(std::abs(filter_impedance(loop, 10e6)), 1.0 / std::hypot(1.0 / 33e3, 2 * pi * 10e6 * 1e-12),
                    150.0, "|Z| at 10 MHz");
    });
    run_test("loop: a zero or negative value fails", [] {
        Loop loop = calibrated_loop(1e-12);
        loop.icp = -14.5e-6;
        return rejects([&] { check_loop(loop); }, "positive");
    });
}

void isf_tests() {
    run_test("isf: a flat ISF has its value as rms and mean", [] {
        const auto isf = sampled_isf(2, 16, [](double) { return 3e13; });
        return near(isf_rms(isf, 2), 3e13, 1.0, "rms") && near(isf_mean(isf, 2), 3e13, 1.0, "mean");
    });
    run_test("isf: a sine has rms over root 2 and no mean", [] {
        const auto isf = sampled_isf(1, 32, [](double x) { return 1e13 * std::sin(2 * pi * x); });
        return near(isf_rms(isf, 1), 1e13 / std::sqrt(2.0), 0.01e13, "rms") && near(isf_mean(isf, 1), 0.0, 1e10, "mean");
    });
    run_test("isf: interpolation wraps over the cycle", [] {
        const std::vector<IsfPoint> isf = {{3, 0.1, 1.0}, {3, 0.4, 4.0}, {3, 0.6, 2.0}, {3, 0.9, 3.0}};
        return near(isf_at(isf, 3, 0.0), 2.0, 1e-12, "at 0") && near(isf_at(isf, 3, 0.25), 2.5, 1e-12, "at 0.25") &&
               near(isf_at(isf, 3, 0.95), 2.5, 1e-12, "at 0.95");
    });
    run_test("isf: edges that come 2 ps early after a 2 fC kick give +2 pi 2 ps / T / 2 fC", [] {
        const double period = 1e-9, step = 2e-12, charge = 2e-15;
        const std::vector<Kick> kicks = {{1, 10.3e-9, charge}, {2, 14.6e-9, -charge}};
        std::vector<double> edges;
        for (int c = 0; c < 20; ++c) {
            double t = c * period;
            if (t > kicks[0].time)
                t -= step;
            if (t > kicks[1].time)
                t -= step;
            edges.push_back(t);
        }
        const std::vector<IsfPoint> isf = isf_from_edges(edges, kicks);
        const double want = 2 * pi * step / period / charge;
        return near(isf[0].gamma, want, want * 1e-6, "gamma, advance") && near(isf[0].phase, 0.3, 1e-9, "phase") &&
               near(isf[1].gamma, -want, want * 1e-6, "gamma, negative kick") &&
               near(isf[1].phase, 0.6 + step / period, 1e-3, "second phase");
    });
    run_test("isf: kicks too close together or at the record's end fail", [] {
        std::vector<double> edges;
        for (int c = 0; c < 12; ++c)
            edges.push_back(c * 1e-9);
        const std::vector<Kick> close = {{1, 3.5e-9, 1e-15}, {2, 5.5e-9, 1e-15}};
        const std::vector<Kick> late = {{1, 9.5e-9, 1e-15}};
        return rejects([&] { isf_from_edges(edges, close); }, "closer") &&
               rejects([&] { isf_from_edges(edges, late); }, "lacks");
    });
    run_test("isf: the plan alternates nodes and spreads the phases", [] {
        const std::vector<Kick> kicks = plan_kicks({30e-9, 1e-9, 4, 4, 2e-15, 20e-12});
        return kicks.size() == 12 && kicks[1].node == 2 && kicks[3].node == 1 &&
               near(kicks[3].time, 30e-9 + 3 * 4e-9 + 0.25e-9, 1e-15, "fourth kick") &&
               near(kicks[1].time, 30e-9 + 4e-9 + 1e-9 / 12, 1e-15, "second kick");
    });
    run_test("isf: the phase offset between two runs wraps over the cycle", [] {
        const std::vector<IsfPoint> first = {{1, 0.10, 1.0}, {2, 0.98, 1.0}, {3, 0.50, 1.0}};
        const std::vector<IsfPoint> second = {{1, 0.13, 1.0}, {2, 0.02, 1.0}, {3, 0.45, 1.0}};
        const std::vector<IsfPoint> shuffled = {{2, 0.13, 1.0}, {1, 0.02, 1.0}, {3, 0.45, 1.0}};
        return near(largest_phase_offset(first, second), 0.05, 1e-12, "offset") &&
               rejects([&] { largest_phase_offset(first, shuffled); }, "different nodes") &&
               rejects([&] { largest_phase_offset(first, {first[0]}); }, "number of kicks");
    });
    run_test("isf: the largest rms change is found in either order and on any node", [] {
        std::vector<IsfPoint> small, large;
        for (int node = 1; node <= 3; ++node) {
            const double scale = node == 2 ? 1.1 : (node == 3 ? 0.97 : 1.0);
            for (const IsfPoint& point : sampled_isf(node, 8, [](double x) { return 1e13 * std::cos(2 * pi * x); })) {
                small.push_back(point);
                large.push_back({point.node, point.phase, point.gamma * scale});
            }
        }
        return near(largest_rms_change(small, large), 0.1, 1e-9, "small then large") &&
               near(largest_rms_change(large, small), 1 - 1 / 1.1, 1e-9, "large then small");
    });
    run_test("isf: a kick list with node 4 fails", [] {
        return rejects([] { read_kicks(case_file("kicks_bad_node.txt")); }, "node must be");
    });
}

void noise_tests() {
    run_test("noise: device columns split into white and flicker", [] {
        const NoiseRecord record = read_noise(case_file("noise_small.txt"));
        if (record.devices.size() != 2)
            return false;
        const DeviceNoise& ring = record.devices[0];
        const DeviceNoise& v2i = record.devices[1];
        return ring.block == "xring" && v2i.block == "xv2i" && near(ring.white[0], 9e-24, 1e-30, "white at 1 kHz") &&
               near(ring.flicker[0], 16e-24, 1e-30, "flicker at 1 kHz") &&
               near(ring.flicker[1], 1e-24, 1e-30, "flicker at 1 MHz") && near(v2i.flicker[1], 0.0, 1e-40, "v2i flicker") &&
               near(total_density(record, {"xv2i"})[1], 4e-24, 1e-30, "v2i total");
    });
    run_test("noise: resistor columns (onoise_r with _thermal and _1overf) count in their block", [] {
        const NoiseRecord record = read_noise(case_file("noise_resistor.txt"));
        if (record.devices.size() != 3) {
            std::cout << "  " << record.devices.size() << " devices, expected 3\n";
            return false;
        }
        const DeviceNoise& body = record.devices[1];
        const DeviceNoise& bench = record.devices[2];
        return body.name == "r.xbias.xrs.rbody" && body.block == "xbias" && bench.block == "top" &&
               near(body.white[0], 9e-24, 1e-30, "resistor white at 1 kHz") &&
               near(body.flicker[0], 16e-24, 1e-30, "resistor flicker at 1 kHz") &&
               near(body.flicker[1], 0.0, 1e-40, "resistor flicker at 1 MHz") &&
               near(total_density(record, {"xbias"})[1], 9e-24, 1e-30, "bias total") &&
               near(total_density(record, {"xv2i", "xbias"})[0], 29e-24, 1e-30, "current path total");
    });
    run_test("noise: a diode column, whose parts are not split, fails", [] {
        return rejects([] { read_noise(case_file("noise_diode.txt")); }, "not a resistor");
    });
    run_test("noise: a flat ISF turns white current noise into g^2 S / (2 (2 pi f)^2)", [] {
        const NoiseRecord record = read_noise(case_file("noise_small.txt"));
        const double gamma = 2e13;
        std::vector<HeldNoise> held;
        for (int p = 0; p < 4; ++p)
            held.push_back({1, p / 4.0, record});
        const RingNoise ring = ring_noise(sampled_isf(1, 8, [&](double) { return gamma; }), held, {"xring"});
        const double scale = 0.5 / std::pow(2 * pi * 1e6, 2);
        return near(ring.white.level[1] / (gamma * gamma * 9e-24 * scale), 1.0, 1e-9, "white") &&
               near(ring.flicker.level[1] / (gamma * gamma * 1e-24 * scale), 1.0, 1e-9, "flicker");
    });
    run_test("noise: a sine ISF keeps the white part at g^2 / 2 and cancels the flicker", [] {
        const NoiseRecord record = read_noise(case_file("noise_small.txt"));
        const double gamma = 2e13;
        std::vector<HeldNoise> held;
        for (int p = 0; p < 8; ++p)
            held.push_back({1, p / 8.0, record});
        const auto isf = sampled_isf(1, 8, [&](double x) { return gamma * std::sin(2 * pi * x); });
        const RingNoise ring = ring_noise(isf, held, {"xring"});
        const double scale = 0.5 / std::pow(2 * pi * 1e6, 2);
        return near(ring.white.level[1] / (gamma * gamma * 9e-24 * scale), 0.5, 1e-9, "white") &&
               ring.flicker.level[1] < 1e-12 * gamma * gamma * 1e-24 * scale;
    });
    run_test("noise: garbled, missing or empty records fail", [] {
        return rejects([] { read_noise(case_file("noise_garbled.txt")); }, "not a finite number") &&
               rejects([] { read_noise(case_file("no_such_file.txt")); }, "cannot open") &&
               rejects([] { read_noise(case_file("noise_no_devices.txt")); }, "no device") &&
               rejects([] { total_density(read_noise(case_file("noise_small.txt")), {"xpump"}); }, "no device");
    });
    run_test("noise: frequency noise of 1 kHz^2/Hz is -63 dBc/Hz at 1 kHz offset", [] {
        const Spectrum spectrum = from_frequency_noise({1e3, 1e6}, {1e6, 1e6});
        return near(to_dbc(spectrum.level[0]), -3.0103, 1e-3, "L(1 kHz)") &&
               near(to_dbc(spectrum.level[1]), -63.0103, 1e-3, "L(1 MHz)");
    });
}

void value_tests() {
    run_test("values: key = number lines with comments", [] {
        const auto values = read_values(case_file("values_loop.txt"));
        return values.size() == 3 && near(values.at("icp"), 14.5e-6, 1e-15, "icp") && near(values.at("n"), 31, 0, "n");
    });
    run_test("values: a unit after the number or a missing file fails", [] {
        return rejects([] { read_values(case_file("values_garbled.txt")); }, "expected key = number") &&
               rejects([] { read_values(case_file("no_such_file.txt")); }, "cannot open");
    });
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_jitter CASES_DIR\n";
        return 2;
    }
    cases_dir = argv[1];
    spectrum_tests();
    loop_tests();
    isf_tests();
    noise_tests();
    value_tests();
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
