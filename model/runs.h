// Runs of the loop that the modes and the logic bench share
#pragma once

#include "loop.h"

#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace pll {

constexpr double lock_error = 100e-12;

struct StartTimes {
    double enable = NAN;
    double trim_done = NAN;
    double hold_release = NAN;
    double last_wide = NAN;
    double locked = NAN;
    double modulation_on = NAN;
    double settled = NAN;
};

struct ColdStart {
    StartTimes times;
    bool settled = false;
    int band = -1;
    int trim_a = -1;
    int trim_b = -1;
    bool band_fail = false;
    bool trim_fail = false;
    int count = -1;
    std::vector<double> vctl_in_count;  // vctl less vhold at each edge while hold is on
};

// A loop powered up from reset with vctl at 0 V, its registers written as software would
class Session {
public:
    Session(const Blocks& blocks, std::unique_ptr<Logic> logic);

    Loop& loop() { return *loop_; }

    // Reset, then ratio, control and the lock count if given, one a reference edge
    void power_up(int ratio, int control, std::optional<int> lock_count = std::nullopt);

    // Runs until the phase error has stayed within 100 ps for the given periods with the
    // modulation that control allows on, or until the time limit. With no periods given it
    // stops as soon as the modulation is on.
    ColdStart run_to_lock(double limit, int confirm_periods = 250);

    // Mean phase error over a whole number of LFSR-driven periods, locked
    double static_error(int periods);

    // Reference spur of the output phase over one LFSR period, in dBc
    double spur(int periods = 32767, int samples_per_period = 64);

private:
    std::unique_ptr<Logic> logic_;
    std::unique_ptr<Loop> loop_;
    int control_ = 0;
    std::optional<int> lock_count_;
    StartTimes times_;
};

struct StepSettings {
    int ratio = 32;
    int band = 0;
    int trim_a = 32;
    int trim_b = 32;
    double vctl = 1.1;
    double step = 2e-9;
    int periods = 100;
    std::optional<int> lock_count;
};

struct StepRecord {
    double t_ref;
    double error;
    double vctl;
    bool ppm;
};

// The logic preset as the transistor settling run presets it, then div late by the step at the
// first reference edge
std::vector<StepRecord> step_response(const Blocks& blocks, std::unique_ptr<Logic> logic,
                                      const StepSettings& settings);

}  // namespace pll
