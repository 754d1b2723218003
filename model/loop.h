// Event-driven loop: reference, PFD, slot lines, pump, filter, ring and dividers around the logic
#pragma once

#include "blocks.h"
#include "filter.h"
#include "logic.h"

#include <cmath>
#include <deque>
#include <functional>
#include <queue>
#include <string>
#include <vector>

namespace pll {

enum class EventKind {
    ref_rise,
    ref_fall,
    refq_rise,
    refq_fall,
    div_rise,
    div_fall,
    wide_check,
    pfd_reset,
    tap_rise,
    steer_on,
    tap_fall,
    sample,
};

const char* event_name(EventKind kind);

// What happened, for tests and traces
struct LoggedEvent {
    double time;
    EventKind kind;
    int line = -1;
    int tap = -1;
    bool up = false;
    double charge = 0;
};

// Latched pump selects of one group of taps
struct GroupRegisters {
    int s = 0;
    bool swap = false;
    bool ppm = false;
    bool pr = false;
    int code = 32;
    bool run = false;
};

class Loop {
public:
    Loop(const Blocks& blocks, Logic& logic);

    // Start-up state
    void set_vctl(double vctl);
    void set_reset(bool asserted) { in_.rst_n = !asserted; }
    void set_first_div(double time);

    // Clears the PFD and the lines, then places the next div edge, as a phase step from rest
    void restart_phase(double first_div);

    // Register port: writes go out one a reference edge, in order
    void write(int addr, int data) { writes_.push_back({addr, data}); }

    // One clock pulse into the logic alone, with or without a write, before the reference starts
    void clock_logic(bool we = false, int addr = 0, int data = 0);
    bool writes_pending() const { return !writes_.empty(); }
    int read(int addr);

    void run_until(double time);
    void run_periods(int periods) { run_until(reference_edge(periods_ + periods) - t_ref / 2); }

    // Later reference edges move by this much, as a phase step of the source
    void step_reference(double shift) { reference_shift_ += shift; }

    // The pump passes nothing while gated, whatever the logic asks
    void gate_pump(bool gated) { gated_ = gated; }

    // Output phase less the ideal carrier, sampled for a spectrum
    void sample_phase(double step, std::vector<double>* samples);

    const Blocks& blocks() const { return blocks_; }
    double time() const { return time_; }
    double last_edge() const { return last_edge_; }
    double edge_time(int index) const
    {
        return index < static_cast<int>(edge_times_.size()) ? edge_times_[index] : reference_edge(index);
    }
    bool wide_in() const { return in_.wide; }
    int periods() const { return periods_; }
    double vctl() const { return filter_state_.vctl; }
    FilterState filter_state() const { return filter_state_; }
    const LogicOut& out() const { return out_; }
    const std::vector<double>& errors() const { return errors_; }
    const std::vector<double>& vctl_at_edges() const { return vctl_edges_; }
    int ratio() const { return ratio_; }

    // Called after every reference edge with its index
    std::function<void(int)> on_edge;

    std::vector<LoggedEvent>* log = nullptr;

private:
    struct Event {
        double time;
        long sequence;
        EventKind kind;
        int index;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : sequence > other.sequence;
        }
    };

    struct Firing {
        int line;
        int tap;
        int code_line;
        double rise;
        double fall = NAN;
        bool pump_up = false;
        bool swap = false;
        int code = 0;
        bool on = false;
        double current = 0;
        bool done = false;
    };

    // Firings of one PFD pulse, whose falling edges wait for the PFD reset
    struct Pulse {
        std::vector<int> firings;
    };

    void schedule(double time, EventKind kind, int index = -1);
    void handle(const Event& event);
    bool advance(double until);
    double ring_phase_at(const FilterState& state, double phase, double dt) const;
    FilterState filter_at(const FilterState& state, double dt) const;
    double pump_current() const;
    void apply(const LogicOut& out);
    void stop_firings();
    void pfd_edge(bool up);
    void start_pulse(bool up);
    void sample_lines();
    bool tap_level(int line, int code, int tap, double at) const;
    double reference_edge(int index) const { return first_edge_ + index * t_ref + reference_shift_; }
    void note(EventKind kind, int line = -1, int tap = -1, bool up = false, double charge = 0);
    void record_div(double time);

    const Blocks& blocks_;
    const Params& params_;
    Logic& logic_;
    Filter filter_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long sequence_ = 0;
    double time_ = 0;

    LogicIn in_;
    LogicOut out_;
    std::deque<std::pair<int, int>> writes_;

    FilterState filter_state_;
    double ring_phase_ = 0;
    double next_rise_phase_ = 0;
    double next_fall_phase_ = 0;
    int ratio_ = 32;
    int band_ = 0;

    double first_edge_ = t_ref;
    double reference_shift_ = 0;
    int periods_ = 0;
    std::vector<double> edges_;
    std::vector<double> edge_times_;
    double last_edge_ = -1;

    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;
    double up_start_ = 0;
    double down_start_ = 0;
    bool wide_latch_ = false;
    bool wide_register_ = false;
    std::vector<Pulse> open_pulses_;

    bool line_swap_ = false;
    GroupRegisters group_a_;
    GroupRegisters group_b_;
    std::vector<Firing> firings_;
    std::vector<int> active_;
    long firing_events_ = 0;
    bool gated_ = false;

    bool q8_ = false;
    bool q3_ = false;
    unsigned random_ = 0x2545F491u;

    std::vector<double> errors_;
    std::vector<double> vctl_edges_;

    double sample_step_ = 0;
    std::vector<double>* samples_ = nullptr;
    double sample_start_ = 0;
    double sample_phase_start_ = 0;
};

}  // namespace pll
