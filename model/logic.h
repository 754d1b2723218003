// Pins of pll_logic as the loop drives and reads them
#pragma once

#include <memory>

namespace pll {

struct LogicIn {
    bool ref_clk = false;
    bool rst_n = false;
    bool div = false;
    bool wide = false;
    bool q8 = false;
    bool q3 = false;
    bool we = false;
    int addr = 0;
    int wdata = 0;
};

struct LogicOut {
    int band = 0;
    int m = 16;
    int ta = 32;
    int tb = 32;
    bool trim_a = false;
    bool trim_b = false;
    int s = 0;
    bool swap = false;
    bool ppm = false;
    bool pr = false;
    int code = 32;
    bool off = true;
    bool hold = false;
    bool locked = false;
    bool band_fail = false;
    bool trim_fail = false;
    int rdata = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOut eval(const LogicIn& in) = 0;
};

// Register addresses and control bits
namespace reg {
constexpr int ratio = 0;
constexpr int control = 1;
constexpr int band_force = 2;
constexpr int trim_a_force = 3;
constexpr int trim_b_force = 4;
constexpr int status = 5;
constexpr int band = 6;
constexpr int trim_a = 7;
constexpr int trim_b = 8;
constexpr int count = 9;
constexpr int lock_count = 10;

constexpr int enable = 1 << 0;
constexpr int ppm_en = 1 << 1;
constexpr int pr_en = 1 << 2;
constexpr int force_band = 1 << 3;
constexpr int force_trim = 1 << 4;
constexpr int restart = 1 << 7;

constexpr int status_locked = 1 << 0;
constexpr int status_band_fail = 1 << 1;
constexpr int status_trim_fail = 1 << 2;
constexpr int status_ratio_refused = 1 << 3;
}  // namespace reg

// pll_logic Verilated from rtl/
std::unique_ptr<Logic> make_rtl_logic();

}  // namespace pll
