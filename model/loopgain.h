// Linearised loop at a lock point
#pragma once

#include "blocks.h"

#include <string>

namespace pll {

struct LoopPoint {
    double pump_current;  // A, so that the mean current is pump_current x error / period
    double kvco;          // Hz/V
    int ratio;
    double r;
    double cz;
    double cp;
    double delay;  // every delay in the loop, the sampling delay included
};

struct Margin {
    double crossover;  // Hz
    double phase_margin;  // degrees
};

Margin loop_margin(const LoopPoint& point);

struct RatioMargin {
    int ratio;
    int band;
    double vctl;
    double kvco_per_f;
    Margin margin;
};

// What the loop runs with: PPM and PR on, or the fallback after a failed trim (one firing at
// code N on tap 0), and the filter's R and C scaled from their measured values
struct LoopCase {
    bool fallback = false;
    double r_scale = 1;
    double c_scale = 1;
};

// Lock point of the band that band search picks for a ratio
RatioMargin ratio_margin(const Blocks& blocks, int ratio, const LoopCase& loop_case = {});

}  // namespace pll
