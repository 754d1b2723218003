// Tuning curves measured over steps of vctl
#pragma once

#include "options.h"
#include "wave.h"

#include <string>
#include <vector>

// vctl is held at each step for step_time, and the last window of the step is measured
struct Stepping {
    std::vector<double> steps;
    double step_time;
    double window;
    double threshold;
    std::string clk;
    std::string vctl;
};

Stepping read_stepping(const Options& options);

struct Band {
    std::vector<double> vctl;
    std::vector<double> frequency;
    double low() const;
    double high() const;
};

// One point a step, in the order of the steps
Band measure_band(const Wave& wave, const Stepping& stepping, const std::string& label);

// f = frequency + (v - from) x slope, for v from `from` up to the next segment
struct Segment {
    double from;
    double frequency;
    double slope;
};

struct BehaviouralVco {
    std::vector<Segment> segments;
    double vnom;
    std::string deck;
};

BehaviouralVco fit_vco(const Band& band, double fnom, const std::string& node, const std::string& control,
                       const std::string& source);
