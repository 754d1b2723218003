// Block behaviour from the measured parameters
#pragma once

#include "params.h"

#include <optional>
#include <vector>

namespace pll {

constexpr double t_ref = 40e-9;
constexpr double f_ref = 1 / t_ref;

// The slots' wide detector is not characterised by a bench, so its threshold is a fixed
// figure from the slot design (a hand run keeps wide clear at 1 ns and sets it at 3 ns).
constexpr double wide_threshold = 1.5e-9;

// The pump's hold buffer drives vctl through at most this much, and we take the worst case.
constexpr double hold_resistance = 1.5e3;

// The pump bench fires its lock-like periods with vctl held here, so the charge error is taken
// against the static currents at this level.
constexpr double pump_q_vctl = 1.1;

// Monotone cubic through measured points, flat outside them
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double value(double at) const;
    double slope(double at) const;
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }
    bool empty() const { return x_.empty(); }

    // Where the curve reaches a value inside its span, if it does
    std::optional<double> solve(double target) const;

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> m_;
};

struct PumpCurrent {
    double up;
    double down;
};

struct Tap {
    double delay;
    double width;
};

class Blocks {
public:
    explicit Blocks(const Params& params);

    const Params& params() const { return params_; }

    bool has_band(int band) const { return !ring_[band].empty(); }
    double ring_frequency(int band, double vctl) const;
    double ring_slope(int band, double vctl) const;
    const Curve& ring(int band) const { return ring_[band]; }

    // Static currents at a code, linear in vctl between measured points
    PumpCurrent pump_current(int code, double vctl) const;

    // Measured net charge of a lock-like firing in a swap state less (I_up - I_down) x the lock
    // steering width
    double charge_error(int code, bool swap) const;

    // Width of the steering pulse that a lock pulse gives
    double lock_steering_width() const { return params_.t_rst - params_.t_x; }

    // Delay and width of a tap of line 0 (A) or 1 (B), linear in 1 / (40 + code) between measured codes
    Tap tap(int line, int code, int index) const;

    // Sampler clock of a line under trim, from the reference edge, interpolated as the taps are
    double sampler_clock(int line, int code) const;

    // Band nearest a frequency at vhold, as band search picks it
    int nearest_band(double frequency) const;

    // Highest code at which a line's tap 8 still reads long against its own tap 0 one period later,
    // where successive approximation ends
    int trimmed_code(int line) const;

private:
    Params params_;
    std::vector<Curve> ring_;
};

}  // namespace pll
