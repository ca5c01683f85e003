// Loop logic as the model sees it
#pragma once

namespace model {

// Pins that the logic drives into the analog blocks
struct Controls {
    bool bias_en = false;
    bool hold = false;
    int tap = 0;
    bool gear = false;
    int band = 0;
    int icp = 0;
    bool pump_en = false;
    bool div_rstb = false;
    bool pfd_rstb = false;
    bool phase_rstb = false;
    int p = 0;
};

// Read-only status register bits
struct Status {
    bool locked = false;
    bool lost = false;
    bool cal_fail = false;
    bool busy = false;
    bool refused = false;
};

// Register addresses
enum Register {
    ctrl = 0,
    ndiv = 1,
    band_override = 2,
    icp_override = 3,
    status = 4,
    result = 5,
    count_low = 6,
    count_high = 7
};

// Fields of the result register
constexpr int result_band(int value) { return value & 0x7; }
constexpr int result_icp(int value) { return (value >> 4) & 0xf; }
constexpr int result_tap(int value) { return (value >> 8) & 0x1f; }

// Digital side of the loop, clocked by ref, with pcnt and fb as count inputs.
// Set an input, then call eval() before reading the outputs. write() holds the register
// bus until the next rising ref edge has taken it.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void set_reset(bool asserted) = 0;
    virtual void set_ref(bool level) = 0;
    virtual void set_fb(bool level) = 0;
    virtual void set_pcnt(bool level) = 0;
    virtual void write(int address, int data) = 0;
    virtual int read(int address) = 0;
    virtual void eval() = 0;
    virtual Controls controls() const = 0;
    virtual Status status() const = 0;
};

}
