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

// Points in rising vctl and the local K_vco / f of every segment between them (d ln f / d vctl),
// refused if the frequency ever falls
struct Curve {
    std::vector<double> vctl;
    std::vector<double> frequency;
    std::vector<double> slopes;
};

Curve make_curve(const Band& band, const std::string& label);

// Where the curve reaches a frequency, and the local K_vco / f there (the slope of its segment)
struct Crossing {
    double vctl = 0;
    double per_volt = 0;
    bool found = false;
};

Crossing crossing(const Curve& curve, double target);

// Frequencies at the ends of the widest run of segments whose slope lies in [low, high], of two
// alike the one nearer vhold
struct Span {
    double low = 0;
    double high = 0;
    bool found = false;
};

Span span_within(const Curve& curve, double low, double high, double vhold);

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
