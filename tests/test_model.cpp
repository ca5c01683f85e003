// Loop model tests
#include "model/analysis.hpp"
#include "model/blocks.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"
#include "model/scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string cases;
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

bool rejects(const std::string& file, const std::string& hint) {
    try {
        read_params(cases + "/" + file);
    } catch (const std::exception& error) {
        const std::string text = error.what();
        if (text.find(hint) != std::string::npos)
            return true;
        std::cout << "  " << file << " failed with '" << text << "', expected a mention of '" << hint << "'\n";
        return false;
    }
    std::cout << "  " << file << " was accepted\n";
    return false;
}

// Nominal parameters with a flat pump and a linear VCO, for hand-computed answers
Params simple() {
    Params p = read_params(cases + "/nominal.txt");
    for (int gear = 0; gear < 2; ++gear)
        for (std::size_t k = 0; k < p.pump.codes.size(); ++k) {
            p.pump.up[gear][k].assign(p.pump.vctrl.size(), 10e-6);
            p.pump.down[gear][k].assign(p.pump.vctrl.size(), 11e-6);
        }
    p.pump.event_charge.assign(p.pump.event_codes.size(), -1e-6 * p.pump.event_width);
    return p;
}

void linear_vco(Params& p, double offset, double slope) {
    for (int band = 0; band < band_count; ++band)
        for (std::size_t k = 0; k < p.vco_vctrl.size(); ++k)
            p.vco_hz[band][k] = offset + slope * p.vco_vctrl[k];
}

double total_charge(const Params& p, const FilterState& x) { return p.filter_c1 * x.vint + p.filter_c2 * x.vctrl; }

// Stand-in for the logic's controls: bias, a hold at tap 31 while pcnt is counted, then release
class Sequencer : public Logic {
public:
    explicit Sequencer(int n, long release = 40) : release_(release) { controls_.p = n - 16; }
    void set_reset(bool asserted) override { reset_ = asserted; }
    void set_ref(bool level) override {
        rising_ = level && !ref_;
        ref_ = level;
    }
    void set_fb(bool) override {}
    void set_pcnt(bool level) override {
        if (level && !pcnt_ && counting_)
            ++count;
        pcnt_ = level;
    }
    void write(int address, int data) override { written[address] = data; }
    int read(int address) override {
        if (address == result)
            return controls_.band | controls_.icp << 4 | controls_.tap << 8;
        if (address == count_low)
            return 100;
        return address == count_high ? 180 : 0;
    }
    void eval() override {
        if (!rising_ || reset_)
            return;
        rising_ = false;
        ++cycle_;
        controls_.bias_en = true;
        controls_.hold = cycle_ < release_;
        controls_.tap = 31;
        controls_.phase_rstb = cycle_ >= 10;
        counting_ = cycle_ >= 20 && cycle_ < 36;
        controls_.pump_en = controls_.div_rstb = controls_.pfd_rstb = cycle_ >= release_;
        controls_.icp = 5;
        controls_.band = 3;
    }
    Controls controls() const override { return controls_; }
    Status status() const override {
        Status bits;
        bits.cal_fail = cal_fail;
        return bits;
    }
    long count = 0;
    bool cal_fail = false;
    std::map<int, int> written;

private:
    long release_;
    Controls controls_;
    bool reset_ = false, ref_ = false, pcnt_ = false, rising_ = false, counting_ = false;
    long cycle_ = 0;
};

// Stand-in for the logic in acquisition: everything enabled from the first reference edge, at a fixed
// code, with the wide gear until reference edge drop
class GearDropper : public Logic {
public:
    GearDropper(int code, long drop) : drop_(drop) {
        controls_.icp = code;
        controls_.band = 3;
    }
    void set_reset(bool) override {}
    void set_ref(bool level) override {
        rising_ = level && !ref_;
        ref_ = level;
    }
    void set_fb(bool) override {}
    void set_pcnt(bool) override {}
    void write(int, int) override {}
    int read(int) override { return 0; }
    void eval() override {
        if (!rising_)
            return;
        rising_ = false;
        ++cycle_;
        controls_.bias_en = controls_.pump_en = controls_.div_rstb = controls_.pfd_rstb = true;
        controls_.gear = cycle_ < drop_;
    }
    Controls controls() const override { return controls_; }
    Status status() const override { return Status{}; }

private:
    long drop_;
    Controls controls_;
    bool ref_ = false, rising_ = false;
    long cycle_ = 0;
};

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_model CASES\n";
        return 2;
    }
    cases = argv[1];

    run_test("filter shares a charge between C2 and C1", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Filter filter(p);
        filter.set_drive(FilterDrive{});
        const FilterState start = filter.inject({0.5, 0.5}, 51e-15);
        const double tau = 33e3 * 50e-12 * 1e-12 / 51e-12;
        const FilterState at_tau = filter.advance(start, tau);
        const FilterState settled = filter.advance(start, 10e-6);
        return near(start.vctrl, 0.551, 1e-9, "vctrl after the charge") &&
               near(at_tau.vctrl, 0.519394, 2e-6, "vctrl after one time constant") &&
               near(at_tau.vint, 0.50063212, 2e-7, "vint after one time constant") &&
               near(settled.vctrl, 0.501, 1e-9, "settled vctrl") && near(settled.vint, 0.501, 1e-9, "settled vint");
    });

    run_test("filter holds vctrl within the pump's measured range", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Filter filter(p);
        FilterDrive drive;
        drive.current = 20e-6;
        filter.set_drive(drive);
        // 20 uA for 2 ns would lift C2 by about 40 mV, past the ceiling of 1.314 V
        const FilterState high = filter.advance({1.3, 1.3}, 2e-9);
        drive.current = -20e-6;
        filter.set_drive(drive);
        const FilterState low = filter.advance({0.41, 0.41}, 2e-9);
        const FilterState kicked = filter.inject({1.3, 1.3}, 1e-13);
        return near(high.vctrl, 1.314, 1e-12, "vctrl at the top") && near(low.vctrl, 0.396, 1e-12, "vctrl at the bottom") &&
               near(kicked.vctrl, 1.314, 1e-12, "vctrl after a charge at the top");
    });

    run_test("filter integrates a constant pump current", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Filter filter(p);
        FilterDrive drive;
        drive.current = -10e-6;
        filter.set_drive(drive);
        const FilterState x = filter.advance({0.5, 0.5}, 10e-9);
        // 100 fC leave the filter; with R C2 = 33 ns the step across R is i R (1 - exp(-t / tau)) C1 / (C1 + C2)
        const double tau = 33e3 * 50e-12 * 1e-12 / 51e-12;
        const double across = -10e-6 * 33e3 * (50.0 / 51.0) * (1.0 - std::exp(-10e-9 / tau));
        return near(total_charge(p, x) - 51e-12 * 0.5, -100e-15, 1e-20, "charge") &&
               near(x.vctrl - x.vint, across, 1e-9, "vctrl - vint");
    });

    run_test("preset pulls both nodes to the tap", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Filter filter(p);
        FilterDrive drive;
        drive.hold = true;
        drive.tap_volts = tap_volts(p, 31);
        filter.set_drive(drive);
        const FilterState x = filter.advance({0.2, 0.3}, 5e-6);
        // tau of vint is about 0.8 kOhm x 51 pF = 41 ns, so 5 us leaves nothing
        return near(x.vint, 1.26, 1e-9, "vint") && near(x.vctrl, 1.26, 1e-9, "vctrl") &&
               near(tap_volts(p, 8), 0.45 + 8.0 / 16.0 * (0.8681 - 0.45), 1e-12, "tap 8");
    });

    run_test("closed loop matches the second-order closed form", [] {
        OperatingPoint point;
        point.n = 24;
        point.pump_current = point.pump_gain = 12e-6;
        point.kvco = 400e6;
        point.r = 20e3;
        point.c1 = 60e-12;
        point.c2 = 1e-19;
        const double omega = std::sqrt(point.pump_gain * point.kvco / (point.n * point.c1));
        const double zeta = 0.5 * point.r * point.c1 * omega;
        const double spread = 1.0 + 2.0 * zeta * zeta;
        const double bandwidth = omega * std::sqrt(spread + std::sqrt(spread * spread + 1.0)) / (2.0 * pi);
        const double a = 4.0 * zeta * zeta;
        const double x = (std::sqrt(1.0 + 2.0 * a) - 1.0) / a;
        const double peak = 10.0 * std::log10((1.0 + a * x) / ((1.0 - x) * (1.0 - x) + a * x));
        const Response response = closed_loop(point);
        std::printf("  zeta %.3f, bandwidth %.4f MHz, peaking %.4f dB\n", zeta, bandwidth / 1e6, peak);
        return near(response.zeta, zeta, 1e-9, "zeta") &&
               near(response.bandwidth_hz, bandwidth, 1e-4 * bandwidth, "bandwidth") &&
               near(response.peaking_db, peak, 1e-3, "peaking");
    });

    run_test("ripple capacitor adds peaking and widens the loop", [] {
        OperatingPoint point;
        point.n = 24;
        point.pump_current = point.pump_gain = 12e-6;
        point.kvco = 400e6;
        point.r = 20e3;
        point.c1 = 60e-12;
        point.c2 = 1e-19;
        const Response bare = closed_loop(point);
        point.c2 = 3e-12;
        const Response loaded = closed_loop(point);
        std::printf("  bandwidth %.4f to %.4f MHz, peaking %.3f to %.3f dB\n", bare.bandwidth_hz / 1e6,
                    loaded.bandwidth_hz / 1e6, bare.peaking_db, loaded.peaking_db);
        return loaded.peaking_db > bare.peaking_db + 0.1 && loaded.bandwidth_hz > bare.bandwidth_hz &&
               loaded.bandwidth_hz < 1.25 * bare.bandwidth_hz;
    });

    run_test("spread picks the worst in either order", [] {
        Spread up, down;
        up.add(1.5e6, 16, 1);
        up.add(1.2e6, 17, 2);
        up.add(1.9e6, 18, 3);
        down.add(1.9e6, 18, 3);
        down.add(1.2e6, 17, 2);
        down.add(1.5e6, 16, 1);
        bool ok = true;
        for (const Spread* s : {&up, &down})
            ok = ok && s->low().value == 1.2e6 && s->low().n == 17 && s->low().band == 2 && s->high().value == 1.9e6 &&
                 s->high().n == 18 && s->high().band == 3;
        return ok;
    });

    run_test("spur from 5 fC a cycle matches the loop budget", [] {
        OperatingPoint point;
        point.n = 31;
        point.kvco = 560e6;
        point.r = 33e3;
        point.c1 = 50e-12;
        point.c2 = 1e-12;
        // Z at 32 MHz: R C1 / (C1 + C2) / |1 + j w R Cs|, ripple 2 q fref |Z|, sideband Kvco Vm / (2 fref)
        const double w = 2.0 * pi * 32e6;
        const double zmag = std::abs(std::complex<double>(1.0, w * 33e3 * 50e-12) /
                                     (std::complex<double>(0.0, w * 51e-12) *
                                      std::complex<double>(1.0, w * 33e3 * 50e-12 * 1e-12 / 51e-12)));
        const double ripple = 2.0 * 5e-15 * 32e6 * zmag;
        const double want = 20.0 * std::log10(560e6 * ripple / (2.0 * 32e6));
        std::printf("  ripple %.3f mV, spur %.2f dBc\n", ripple * 1e3, want);
        return near(ripple, 1.5e-3, 0.1e-3, "ripple against the budget's 1.5 mV") &&
               near(spur_dbc(point, 32e6, 5e-15), want, 1e-9, "spur") &&
               near(spur_dbc(point, 32e6, -5e-15), want, 1e-9, "spur of a negative charge") &&
               near(spur_dbc(point, 32e6, 10e-15) - want, 6.0206, 1e-3, "twice the charge");
    });

    run_test("curve passes its points, stays monotone and inverts", [] {
        const Curve curve({0.4, 0.6, 0.8, 1.0, 1.2}, {300e6, 420e6, 500e6, 560e6, 600e6});
        bool ok = near(curve.value(0.8), 500e6, 1e-3, "value at a point");
        double last = 0.0;
        for (int k = 0; k <= 200; ++k) {
            const double f = curve.value(0.3 + k * 0.005);
            ok = ok && f > last;
            last = f;
        }
        ok = ok && near(curve.inverse(450e6), curve.inverse(450e6), 0.0, "") &&
             near(curve.value(curve.inverse(450e6)), 450e6, 1e-2, "inverse");
        // The slope at a knot lies between its neighbouring secants
        const double slope = curve.slope(0.8);
        return ok && slope > 300e6 && slope < 400e6;
    });

    run_test("VCO phase over a linear table with a relaxing vctrl", [] {
        Params p = read_params(cases + "/nominal.txt");
        p.v2i_delay.assign(p.v2i_vctrl.size(), 0.0);
        linear_vco(p, 0.0, 1e9);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = true;
        controls.p = 0;
        Loop loop(p, controls);
        loop.set_filter(1.0, 0.49);
        loop.set_divider_phase(16.0);
        loop.run_until(60e-9);
        // vctrl = 0.5 + 0.5 exp(-t / tau), so the phase is 1e9 (0.5 t + 0.5 tau (1 - exp(-t / tau)))
        const double tau = 33e3 * 50e-12 * 1e-12 / 51e-12;
        auto phase = [tau](double t) { return 1e9 * (0.5 * t + 0.5 * tau * (1.0 - std::exp(-t / tau))); };
        double low = 0.0, high = 60e-9;
        for (int k = 0; k < 200; ++k)
            (phase(0.5 * (low + high)) < 16.0 ? low : high) = 0.5 * (low + high);
        const double want = 0.5 * (low + high) + p.divider_delay;
        if (loop.feedback_edges().empty()) {
            std::cout << "  no fb edge\n";
            return false;
        }
        return near(loop.feedback_edges().front(), want, 1e-14, "first fb edge") &&
               near(loop.filter().vctrl, 0.5 + 0.5 * std::exp(-60e-9 / tau), 1e-9, "vctrl at the end");
    });

    run_test("VCO phase behind the V-to-I lag", [] {
        Params p = read_params(cases + "/nominal.txt");
        p.v2i_delay.assign(p.v2i_vctrl.size(), 8e-9);
        linear_vco(p, 0.0, 1e9);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = true;
        Loop loop(p, controls);
        loop.set_filter(1.0, 0.49);
        loop.set_divider_phase(40.0);
        loop.run_until(100e-9);
        // vctrl = 0.5 + 0.5 exp(-t / tf) seen through 1 / (1 + s tv), from a lagged start of 1 V
        const double tf = 33e3 * 50e-12 * 1e-12 / 51e-12, tv = 8e-9;
        auto phase = [tf, tv](double t) {
            return 1e9 * (0.5 * t + 0.5 * (tf * tf * (1.0 - std::exp(-t / tf)) - tv * tv * (1.0 - std::exp(-t / tv))) /
                                        (tf - tv));
        };
        double low = 0.0, high = 100e-9;
        for (int k = 0; k < 200; ++k)
            (phase(0.5 * (low + high)) < 40.0 ? low : high) = 0.5 * (low + high);
        const double lagged = 0.5 + 0.5 * (tf * std::exp(-100e-9 / tf) - tv * std::exp(-100e-9 / tv)) / (tf - tv);
        if (loop.feedback_edges().empty()) {
            std::cout << "  no fb edge\n";
            return false;
        }
        return near(loop.feedback_edges().front(), 0.5 * (low + high) + p.divider_delay, 1e-12, "first fb edge") &&
               near(loop.lagged_vctrl(), lagged, 1e-6, "lagged vctrl at the end");
    });

    run_test("fb period is N over the table frequency", [] {
        Params p = read_params(cases + "/nominal.txt");
        linear_vco(p, 200e6, 600e6);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = true;
        controls.p = 9;
        Loop loop(p, controls);
        loop.set_filter(1.0, 1.0);
        loop.run_until(400e-9);
        const auto& edges = loop.feedback_edges();
        if (edges.size() < 3) {
            std::cout << "  " << edges.size() << " fb edges\n";
            return false;
        }
        return near(edges[2] - edges[1], 25.0 / 800e6, 1e-15, "fb period") &&
               near(edges[0], 26.0 / 800e6 + p.divider_delay, 1e-15, "first edge after the latency");
    });

    // One PFD event: ref at 10 ns, fb at 11 ns or 9 ns, with 10 uA up and 11 uA down
    auto pfd_event = [](double fb_time, double injection, double& want, double& got) {
        Params p = simple();
        p.pump.event_charge.assign(p.pump.event_codes.size(), -1e-6 * p.pump.event_width + injection);
        linear_vco(p, 1e9, 1e3);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = controls.pump_en = true;
        Loop loop(p, controls);
        loop.set_filter(0.8, 0.8);
        loop.set_reference_start(10e-9);
        loop.set_divider_phase((fb_time - p.divider_delay) * 1e9);
        const double before = total_charge(p, loop.filter());
        loop.run_until(14e-9);
        const double t_fb = loop.feedback_edges().front(), t_ref = loop.reference_edges().front();
        const double late = std::max(t_fb, t_ref);
        want = 10e-6 * (late + p.pfd_reset - t_ref) - 11e-6 * (late + p.pfd_reset - t_fb) + injection;
        got = total_charge(p, loop.filter()) - before;
        // the pump moves vctrl, and with it the VCO by 1 kHz/V, before fb arrives
        return near(t_fb, fb_time, 1e-13, "fb edge");
    };

    run_test("pfd charge with a known mismatch, fb late", [&] {
        double want = 0.0, got = 0.0;
        const bool ok = pfd_event(11e-9, 0.0, want, got);
        return ok && near(want, 10e-6 * 1.25e-9 - 11e-6 * 0.25e-9, 1e-18, "hand value") &&
               near(got, want, 1e-19, "net charge");
    });

    run_test("pfd charge with a known mismatch, fb early, plus injection", [&] {
        double want = 0.0, got = 0.0;
        const bool ok = pfd_event(9e-9, 1e-15, want, got);
        return ok && near(want, 10e-6 * 0.25e-9 - 11e-6 * 1.25e-9 + 1e-15, 1e-18, "hand value") &&
               near(got, want, 1e-19, "net charge");
    });

    run_test("transfer slope near zero sets the small-signal gain", [] {
        const Params p = read_params(cases + "/transfer.txt");
        const Pump pump(p);
        const double mid_ratio = 1.4 + (1.35 - 1.4) * 8.0 / 15.0;
        return near(pump.gain(0, false, 0.855), 1.4 * 9.72e-6, 1e-12, "gear 0, code 0") &&
               near(pump.gain(15, true, 0.855), 1.3 * 87.48e-6, 1e-12, "gear 1, code 15") &&
               near(pump.gain(8, false, 0.855), mid_ratio * 16.2e-6, 1e-12, "gear 0, code 8") &&
               near(pump.gain(0, false, 0.396), 1.4 * 9.72e-6, 1e-12, "gear 0, code 0, low vctrl");
    });

    run_test("transfer charge is the pulses plus the excess, held beyond the table", [] {
        const Params p = read_params(cases + "/transfer.txt");
        const Pump pump(p);
        const double current = 38.88e-6;
        bool ok = true;
        for (std::size_t k = 0; k < p.pump.transfer_offset.size(); ++k) {
            const double offset = p.pump.transfer_offset[k];
            const double pulses = current * offset;
            ok = near(pulses + pump.excess(0, true, 0.855, offset), p.pump.transfer[1][0][k], 1e-21,
                      "gear 1, code 0 at " + std::to_string(offset * 1e12) + " ps") && ok;
        }
        const double late = current * 1e-9 + pump.excess(0, true, 0.855, 1e-9);
        return ok && near(late, current * (1e-9 + 0.3 * 25e-12) - 2e-15, 1e-21, "fb 1 ns late");
    });

    run_test("transfer at one code scales with the current to every code", [] {
        Params p = read_params(cases + "/transfer.txt");
        const Pump both(p);
        p.pump.transfer_codes.assign(1, 15);
        for (int gear = 0; gear < 2; ++gear)
            p.pump.transfer[gear].erase(p.pump.transfer[gear].begin());
        const Pump one(p);
        const double scale = 9.72e-6 / 21.87e-6;
        return near(one.gain(0, false, 0.855), 1.35 * 9.72e-6, 1e-12, "gain at code 0") &&
               near(one.excess(0, false, 0.855, 0.0), both.excess(15, false, 0.855, 0.0) * scale, 1e-22,
                    "excess at code 0");
    });

    run_test("wide gear compare in the loop adds its own transfer charge", [] {
        Params p = read_params(cases + "/transfer.txt");
        linear_vco(p, 1e9, 1e3);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = controls.pump_en = controls.gear = true;
        Loop loop(p, controls);
        loop.set_filter(0.855, 0.855);
        loop.set_reference_start(10e-9);
        loop.set_divider_phase((10.02e-9 - p.divider_delay) * 1e9);
        const double before = total_charge(p, loop.filter());
        loop.run_until(14e-9);
        // 20 ps late in the table of gear 1, code 0
        const double want = p.pump.transfer[1][0][7];
        return near(loop.feedback_edges().front() - loop.reference_edges().front(), 20e-12, 1e-13, "offset") &&
               near(total_charge(p, loop.filter()) - before, want, 0.005 * std::abs(want), "net charge");
    });

    run_test("held pfd moves no charge while the divider runs", [] {
        Params p = simple();
        linear_vco(p, 1e9, 1e3);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pump_en = true;
        Loop loop(p, controls);
        loop.set_filter(0.8, 0.8);
        loop.set_reference_start(10e-9);
        loop.set_divider_phase(9.0);
        loop.run_until(14e-9);
        if (loop.feedback_edges().empty() || loop.reference_edges().empty()) {
            std::cout << "  no ref or fb edge\n";
            return false;
        }
        return near(loop.filter().vctrl, 0.8, 1e-12, "vctrl") && near(loop.filter().vint, 0.8, 1e-12, "vint");
    });

    run_test("a VCO too slow leaves vctrl at the pump's ceiling", [] {
        Params p = simple();
        linear_vco(p, 1e6, 1e3);
        Controls controls;
        controls.bias_en = controls.div_rstb = controls.pfd_rstb = controls.pump_en = true;
        Loop loop(p, controls);
        loop.set_filter(1.2, 1.2);
        loop.run_until(10e-6);
        // UP stays high without fb, and vint follows vctrl with R C1 = 1.65 us
        return loop.feedback_edges().empty() && near(loop.filter().vctrl, 1.314, 1e-9, "vctrl") &&
               near(loop.filter().vint, 1.314, 1e-3, "vint") && loop.filter().vint <= 1.314 + 1e-9;
    });

    run_test("step starts at its phase offset and corrects with the right sign", [] {
        const Params p = read_params(cases + "/nominal.txt");
        StepSetup setup;
        setup.n = 31;
        setup.band = 5;
        setup.code = 4;
        setup.vctrl = setup.vint = Vco(p).vctrl_for(5, 31 * 32e6);
        setup.cycles = 6;
        bool ok = true;
        for (double offset : {500e-12, -500e-12}) {
            setup.phase_offset = offset;
            const auto errors = step_response(p, setup);
            ok = ok && near(errors.front().second, offset, 1e-12, "first error") && errors.front().first == 0.0 &&
                 std::abs(errors[3].second) < std::abs(offset) && errors[3].second * offset > 0.0;
        }
        // A VCO 1000 ppm fast brings fb 31 ps earlier in the first cycle, with a matched pump and no injection
        Params matched = simple();
        for (int gear = 0; gear < 2; ++gear)
            for (auto& row : matched.pump.down[gear])
                row.assign(row.size(), 10e-6);
        matched.pump.event_charge.assign(matched.pump.event_codes.size(), 0.0);
        setup.phase_offset = 0.0;
        setup.frequency_offset = 1e-3;
        const auto drift = step_response(matched, setup);
        return ok && near(drift[1].second, -31.25e-9 * 1e-3 / 1.001, 2e-12, "drift over one cycle");
    });

    run_test("loop locks around a stand-in sequencer and counts pcnt", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(23);
        Loop loop(p, logic);
        loop.run_until(12e-6);
        const double f_hold = Vco(p).frequency(3, tap_volts(p, 31));
        const long want = static_cast<long>(f_hold / 8.0 * 16.0 / 32e6);
        const auto errors = loop.phase_errors(11e-6, 12e-6);
        double worst = 0.0;
        for (const auto& error : errors)
            worst = std::max(worst, std::abs(error.second));
        std::printf("  pcnt count %ld, worst error over the last 1 us %.1f ps\n", logic.count, worst * 1e12);
        return std::abs(logic.count - want) <= 1 && errors.size() == 32 && worst < lock_tolerance;
    });

    run_test("cold start around the stand-in locks after the pump is enabled", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(23);
        const LockResult result = cold_start(p, logic, 23, 14e-6);
        std::printf("  lock %.3f us after reset release, last error %.1f ps\n", result.lock_time * 1e6, result.last_error * 1e12);
        // The pump and divider start on the 40th reference cycle after release, 1.25 us in, from vhi and 16 % fast
        return result.locked && result.lock_time > 40 * 31.25e-9 && result.lock_time < 12e-6 && result.band == 3;
    });

    run_test("an action scheduled in the past runs at once", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(20);
        Loop loop(p, logic);
        loop.run_until(1e-6);
        double ran_at = -1.0;
        loop.schedule(0.5e-6, [&](Logic&) { ran_at = loop.time(); });
        loop.run_until(1.1e-6);
        return near(ran_at, 1e-6, 1e-15, "action time") && near(loop.time(), 1.1e-6, 0.0, "end time");
    });

    run_test("lock judge finds the start of the last settled stretch", [] {
        std::vector<std::pair<double, double>> errors;
        const double period = 31.25e-9;
        for (int k = 0; k < 100; ++k) {
            // Settles at edge 20, after a late excursion at edge 19 of either sign
            double error = k < 19 ? 900e-12 * std::pow(0.8, k) : 50e-12 * ((k % 2) ? 1 : -1);
            if (k == 19)
                error = -120e-12;
            errors.emplace_back(1e-6 + k * period, error);
        }
        const LockResult settled = judge_errors(errors, 1e-6, 1e-6 + 100 * period);
        errors[19].second = 120e-12;
        const LockResult flipped = judge_errors(errors, 1e-6, 1e-6 + 100 * period);
        errors[50].second = 100e-12;
        const LockResult short_tail = judge_errors(errors, 1e-6, 1e-6 + 100 * period);
        return settled.locked && near(settled.lock_time, 20 * period, 1e-15, "lock time") && flipped.locked &&
               near(flipped.lock_time, 20 * period, 1e-15, "lock time after a positive excursion") &&
               !short_tail.locked && near(short_tail.lock_time, 100 * period, 1e-15, "time of a run that never locks");
    });

    run_test("calibration reads band, code, tap and counts from the logic at the pump enable", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(23);
        const Calibration cal = calibrate(p, logic, 23);
        const double cycles = cal.pump_enabled * 32e6;
        std::printf("  pump enabled %.2f reference cycles after the reset release\n", cycles);
        return cal.n == 23 && cal.band == 3 && cal.icp == 5 && cal.tap == 31 && cal.count_low == 100 &&
               cal.count_high == 180 && cal.count_target == 184 && !cal.failed && cycles > 39.2 && cycles < 40.3 &&
               logic.written[ndiv] == 23 && logic.written[ctrl] == (ctrl_enable | ctrl_auto_band | ctrl_auto_pump) &&
               logic.written.count(band_override) == 0;
    });

    run_test("calibration on a given band writes the override and clears auto_band", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(20);
        logic.cal_fail = true;
        const Calibration cal = calibrate(p, logic, 20, 5);
        return cal.failed && logic.written[ndiv] == 20 && logic.written[band_override] == 5 &&
               logic.written[ctrl] == (ctrl_enable | ctrl_auto_pump);
    });

    run_test("calibration fails when the logic never enables the pump", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(20, 1000);
        try {
            calibrate(p, logic, 20);
        } catch (const std::runtime_error& error) {
            std::printf("  %s\n", error.what());
            return std::string(error.what()).find("did not enable the pump") != std::string::npos;
        }
        return false;
    });

    run_test("calibration refuses a band outside 0 to 7", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Sequencer logic(20);
        for (int band : {-2, 8}) {
            try {
                calibrate(p, logic, 20, band);
                return false;
            } catch (const std::runtime_error&) {
            }
        }
        return true;
    });

    run_test("the build without the logic has no logic to calibrate with", [] { return make_logic() == nullptr; });

    run_test("missing parameter file fails", [] { return rejects("no_such_file.txt", "cannot open"); });
    run_test("unknown parameter fails", [] { return rejects("unknown_key.txt", "unknown parameter 'filter_r3_ohm'"); });
    run_test("missing parameter fails", [] { return rejects("missing_key.txt", "'bias_start_s' is missing"); });
    run_test("negative lag fails", [] { return rejects("negative_lag.txt", "'v2i_delay_s' must lie"); });
    run_test("garbled number fails", [] { return rejects("garbled_number.txt", "'3.3.0e4' is not a number"); });
    run_test("line without a value fails", [] { return rejects("no_value.txt", "has no value"); });
    run_test("line without '=' fails", [] { return rejects("no_equals.txt", "expected 'name = value'"); });
    run_test("repeated parameter fails", [] { return rejects("repeated_key.txt", "given twice"); });
    run_test("short VCO row fails", [] { return rejects("short_row.txt", "'vco_band4_hz' has 5 values"); });
    run_test("falling VCO row fails", [] { return rejects("falling_row.txt", "vco_band2_hz must rise"); });
    run_test("truncated file fails", [] { return rejects("truncated.txt", "is missing"); });
    run_test("a listed band missing from the VCO table fails", [] { return rejects("missing_band.txt", "'vco_band3_hz' is missing"); });
    run_test("a table of some bands serves those bands alone", [] {
        const Params p = read_params(cases + "/some_bands.txt");
        const Vco vco(p);
        bool refused = false;
        try {
            vco.frequency(3, 0.9);
        } catch (const std::exception&) {
            refused = true;
        }
        if (!refused)
            std::cout << "  band 3 gave a frequency\n";
        return refused && near(vco.frequency(2, 0.45), 4.7634e8, 1.0, "band 2 at 0.45 V");
    });
    run_test("a step file of one gear serves that gear alone", [] {
        const Params whole = read_params(cases + "/transfer.txt");
        const Params p = read_params(cases + "/step_one_gear.txt", Use::step);
        const Pump both(whole), one(p);
        bool refused = false;
        try {
            one.up(8, false, 0.855);
        } catch (const std::exception& error) {
            refused = std::string(error.what()).find("gear 0") != std::string::npos;
        }
        if (!refused)
            std::cout << "  gear 0 gave a current\n";
        return refused && near(one.gain(8, true, 0.9), both.gain(8, true, 0.9), 1e-15, "gain in gear 1") &&
               near(one.excess(8, true, 0.9, 10e-12), both.excess(8, true, 0.9, 10e-12), 1e-24, "excess in gear 1");
    });
    run_test("a step file without the bias start is refused for the loop", [] {
        const Params p = read_params(cases + "/step_one_gear.txt", Use::step);
        bool refused = false;
        try {
            bias_start(p);
        } catch (const std::exception& error) {
            refused = std::string(error.what()).find("bias_start_s") != std::string::npos;
        }
        return refused && rejects("no_bias_start.txt", "'bias_start_s' is missing");
    });
    run_test("a file of one gear is refused for the loop",
             [] { return rejects("loop_one_gear.txt", "pump_gears must be 0 1"); });
    run_test("transfer without an offset each side of zero fails",
             [] { return rejects("transfer_one_side.txt", "within 25 ps"); });
    run_test("falling transfer fails",
             [] { return rejects("transfer_falling.txt", "pump_transfer_c_gear0_code15 must rise"); });
    run_test("transfer together with the reset event fails",
             [] { return rejects("transfer_and_event.txt", "unknown parameter 'pump_event_charge_c'"); });

    run_test("gear drop excess is linear over time and code and ends with its table", [] {
        Params p = read_params(cases + "/drop.txt");
        const Pump pump(p);
        p.pump.drop_excess[1].back() = 0.04e-15;
        const Pump small_end(p);
        return near(small_end.drop_excess(15, 0.491e-6), 0.04e-15, 1e-30, "end of a table that ends above 0") &&
               near(small_end.drop_excess(15, 0.4911e-6), 0.0, 0.0, "beyond a table that ends above 0") &&
               near(pump.drop_excess(0, 0.0), 1e-15, 1e-27, "code 0 at the drop") &&
               near(pump.drop_excess(15, 0.2e-6), 4e-15, 1e-27, "code 15") &&
               near(pump.drop_excess(5, 0.1e-6), 2e-15, 1e-27, "code 5, a third of the way") &&
               near(pump.drop_excess(-3, 0.1e-6), 1e-15, 1e-27, "code below 0") &&
               near(pump.drop_excess(20, 0.1e-6), 4e-15, 1e-27, "code above 15") &&
               near(pump.drop_excess(15, 0.4905e-6), 2e-15, 1e-24, "halfway down the last segment") &&
               near(pump.drop_excess(15, -1e-9), 4e-15, 1e-27, "an edge just before the drop") &&
               near(pump.drop_excess(15, 0.4911e-6), 0.0, 0.0, "beyond the table");
    });

    run_test("the gear drop moves the phase by the table's charge", [] {
        // A pump of 1 fA leaves only the table's charge, 2 fC at code 5 for each compare within 490 ns
        // of the drop, and the VCO runs at 512 MHz + 100 MHz/V from 0.855 V with no lag
        Params p = read_params(cases + "/drop.txt");
        for (int gear = 0; gear < 2; ++gear)
            for (std::size_t k = 0; k < p.pump.codes.size(); ++k) {
                p.pump.up[gear][k].assign(p.pump.vctrl.size(), 1e-15);
                p.pump.down[gear][k].assign(p.pump.vctrl.size(), 1e-15);
            }
        p.pump.event_charge.assign(p.pump.event_codes.size(), 0.0);
        p.v2i_delay.assign(p.v2i_vctrl.size(), 0.0);
        const double kvco = 100e6, f0 = 512e6, v0 = 0.855;
        linear_vco(p, f0 - kvco * v0, kvco);
        Params flat = p;
        for (auto& row : flat.pump.drop_excess)
            row.assign(row.size(), 0.0);

        const long drop = 20;
        const double t_drop = 0.5 / 32e6 + (drop - 1) / 32e6, t_end = t_drop + 2e-6;
        auto run = [&](const Params& params, std::vector<std::pair<double, double>>& errors, std::vector<double>& fb) {
            GearDropper logic(5, drop);
            Loop loop(params, logic);
            loop.set_filter(v0, v0);
            loop.run_until(t_end);
            errors = loop.phase_errors(0.0, t_end);
            fb = loop.feedback_edges();
        };
        std::vector<std::pair<double, double>> with, without;
        std::vector<double> fb_with, fb_without;
        run(p, with, fb_with);
        run(flat, without, fb_without);
        if (with.size() != without.size() || with.size() < 60) {
            std::cout << "  " << with.size() << " and " << without.size() << " phase errors\n";
            return false;
        }

        // Each compare ends on its fb edge, which lags ref here, and the charge lands at the end of the reset.
        // vctrl answers a charge Q in C2 with Q / (C1 + C2) plus Q C1 / (C2 (C1 + C2)) exp(-t / tau).
        const double c1 = p.filter_c1, c2 = p.filter_c2, tau = p.filter_r * c1 * c2 / (c1 + c2);
        auto area = [&](double t) { return t / (c1 + c2) + c1 / (c2 * (c1 + c2)) * tau * (1.0 - std::exp(-t / tau)); };
        std::vector<double> injected;
        for (double t : fb_without)
            if (t > t_drop && t - t_drop < 0.49e-6)
                injected.push_back(t + p.pfd_reset);

        bool ok = near(static_cast<double>(injected.size()), 16.0, 0.0, "compares within the table");
        double largest = 0.0;
        for (std::size_t k = 0; k < with.size(); ++k) {
            const auto nearest = std::min_element(fb_without.begin(), fb_without.end(), [&](double a, double b) {
                return std::abs(a - with[k].first) < std::abs(b - with[k].first);
            });
            double cycles = 0.0;
            for (double t : injected)
                if (t < *nearest)
                    cycles += kvco * 2e-15 * area(*nearest - t);
            const double want = -cycles / f0, got = with[k].second - without[k].second;
            const std::string at = "extra phase error at " + std::to_string(with[k].first * 1e6) + " us";
            ok = near(got, want, 0.2e-12 + 0.01 * std::abs(want), at) && ok;
            largest = std::max(largest, std::abs(want));
        }
        std::printf("  largest extra phase error %.1f ps\n", largest * 1e12);
        return ok && largest > 50e-12;
    });

    run_test("garbled gear drop excess fails", [] { return rejects("drop_garbled.txt", "'0,0' is not a number"); });
    run_test("gear drop excess row without a value fails",
             [] { return rejects("drop_short.txt", "'pump_drop_excess_c_code0' has 1 values, expected 2"); });
    run_test("gear drop table without its codes fails",
             [] { return rejects("drop_missing.txt", "'pump_drop_codes' is missing"); });
    run_test("gear drop table cut before the pump settles fails",
             [] { return rejects("drop_cut.txt", "pump_drop_excess_c_code15 ends at +0.200 fC"); });
    run_test("gear drop table is needed for the loop and not for a step", [] {
        const Params step = read_params(cases + "/no_drop.txt", Use::step);
        return !step.pump.has_drop() && rejects("no_drop.txt", "'pump_drop_time_s' is missing");
    });
    run_test("gear drop table is written back", [] {
        const Params p = read_params(cases + "/drop.txt");
        const std::string copy = "/tmp/test_model_drop.txt";
        write_params(p, copy);
        const Params back = read_params(copy);
        std::remove(copy.c_str());
        return back.pump.drop_codes == p.pump.drop_codes && back.pump.drop_time == p.pump.drop_time &&
               back.pump.drop_excess == p.pump.drop_excess;
    });

    run_test("band ends over temperature are read and written back", [] {
        const Params p = read_params(cases + "/temperatures.txt");
        const std::string copy = "/tmp/test_model_temperatures.txt";
        write_params(p, copy);
        const Params back = read_params(copy);
        std::remove(copy.c_str());
        if (!p.vco_temperatures || !back.vco_temperatures)
            return false;
        return near(back.vco_temperatures->table_temp, 27, 0, "table temperature") &&
               near(back.vco_temperatures->temps[0], -40, 0, "coldest") &&
               near(back.vco_temperatures->ends[7][2][1], 1.39563e9, 1.0, "band 7 vhi at 125 C") &&
               !read_params(cases + "/nominal.txt").vco_temperatures;
    });
    run_test("band ends over temperature without the table's temperature fail",
             [] { return rejects("temperatures_partial.txt", "'vco_table_temp_c' is missing"); });
    run_test("band ends over temperature without a band of the table fail",
             [] { return rejects("temperatures_missing_band.txt", "'vco_ends_band3_hz' is missing"); });
    run_test("band ends at two temperatures fail",
             [] { return rejects("temperatures_two.txt", "'vco_temps_c' has 2 values, expected 3"); });
    run_test("falling temperatures fail", [] { return rejects("temperatures_falling.txt", "vco_temps_c must rise"); });
    run_test("temperatures without the table's own fail",
             [] { return rejects("temperatures_not_table.txt", "must hold vco_table_temp_c"); });
    run_test("a negative band end fails",
             [] { return rejects("temperatures_negative.txt", "vco_ends_band5_hz must be positive"); });
    run_test("band ends at the table's temperature must be the table's end points",
             [] { return rejects("temperatures_not_table_ends.txt", "must equal the first and last points"); });

    run_test("the VCO meets the measured band ends at every temperature", [] {
        const Params p = read_params(cases + "/temperatures.txt");
        const Vco vco(p);
        const VcoTemperatures& drift = *p.vco_temperatures;
        bool ok = true;
        for (int band = 0; band < band_count; ++band)
            for (int k = 0; k < 3; ++k) {
                const double t = drift.temps[k];
                const std::string at = "band " + std::to_string(band) + " at " + std::to_string(t) + " C";
                ok = near(vco.frequency(band, 0.45, t), drift.ends[band][k][0], 1e-3, at + ", vlo") && ok;
                ok = near(vco.frequency(band, 1.26, t), drift.ends[band][k][1], 1e-3, at + ", vhi") && ok;
            }
        // The table itself at its own temperature, anywhere on the curve
        return near(vco.frequency(4, 0.9, 27), vco.frequency(4, 0.9), 1e-6, "band 4 at 27 C") && ok;
    });

    run_test("the VCO drift is linear in vctrl and piecewise linear in temperature", [] {
        const Params p = read_params(cases + "/temperatures.txt");
        const Vco vco(p);
        // The case file sets -40 C 6 % and 12 % fast at vlo and vhi, and 125 C 5 % and 10 % slow
        const double middle = 0.5 * (0.45 + 1.26);
        const double cold = vco.drift(2, middle, -40), hot = vco.drift(2, middle, 125);
        const double halfway_cold = vco.drift(2, 0.45, -6.5), halfway_hot = vco.drift(2, 1.26, 76);
        bool refused = false;
        try {
            vco.drift(2, middle, 126);
        } catch (const std::exception& error) {
            refused = std::string(error.what()).find("outside") != std::string::npos;
        }
        if (!refused)
            std::cout << "  126 C gave a drift\n";
        return near(cold, 1.09, 1e-5, "drift at -40 C, mid vctrl") && near(hot, 0.925, 1e-5, "drift at 125 C, mid vctrl") &&
               near(halfway_cold, 1.03, 1e-5, "drift at -6.5 C, vlo") && near(halfway_hot, 0.95, 1e-5, "drift at 76 C, vhi") &&
               refused;
    });

    run_test("the loop runs the VCO at the die temperature of the moment", [] {
        const Params p = read_params(cases + "/temperatures.txt");
        Controls fixed;
        fixed.band = 3;
        fixed.bias_en = true;
        Loop loop(p, fixed);
        loop.set_filter(0.9, 0.9);
        loop.set_die_temperature({{1e-6, -40}, {2e-6, 125}});
        const Vco vco(p);
        loop.run_until(0.5e-6);
        const double before = loop.vco_hz();
        loop.run_until(1.5e-6);
        const double during = loop.vco_hz();
        loop.run_until(3e-6);
        const double after = loop.vco_hz();
        return near(loop.die_temperature(1.25e-6), 1.25, 1e-9, "temperature a quarter into the ramp") &&
               near(before, vco.frequency(3, 0.9, -40), 1.0, "VCO before the ramp") &&
               near(during, vco.frequency(3, 0.9, 42.5), 1.0, "VCO halfway up the ramp") &&
               near(after, vco.frequency(3, 0.9, 125), 1.0, "VCO after the ramp");
    });

    run_test("a die temperature is refused without the band ends over temperature", [] {
        const Params p = read_params(cases + "/nominal.txt");
        Controls fixed;
        Loop loop(p, fixed);
        try {
            loop.set_die_temperature({{0.0, 27.0}});
        } catch (const std::exception& error) {
            return std::string(error.what()).find("no VCO band ends over temperature") != std::string::npos;
        }
        return false;
    });

    run_test("a sweep that starts without lock fails", [] {
        const Params p = read_params(cases + "/temperatures.txt");
        Sequencer logic(20);
        SweepSetup setup;
        setup.n = 20;
        setup.start_c = -40;
        setup.end_c = -35;
        setup.settle = 4e-6;
        setup.hold = 1e-6;
        const SweepResult r = temperature_sweep(p, logic, setup);
        return !r.initial_lock && r.failed && r.losses.empty();
    });

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
