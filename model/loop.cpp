// Event-driven loop around the logic
#include "loop.h"

#include <algorithm>
#include <stdexcept>

namespace pll {

namespace {

// Longest step of the ring phase integral between events
constexpr double phase_step = 0.5e-9;

}  // namespace

const char* event_name(EventKind kind)
{
    switch (kind) {
    case EventKind::ref_rise: return "ref_rise";
    case EventKind::ref_fall: return "ref_fall";
    case EventKind::refq_rise: return "refq_rise";
    case EventKind::refq_fall: return "refq_fall";
    case EventKind::div_rise: return "div_rise";
    case EventKind::div_fall: return "div_fall";
    case EventKind::wide_check: return "wide_check";
    case EventKind::pfd_reset: return "pfd_reset";
    case EventKind::tap_rise: return "tap_rise";
    case EventKind::steer_on: return "steer_on";
    case EventKind::tap_fall: return "tap_fall";
    case EventKind::sample: return "sample";
    }
    return "?";
}

Loop::Loop(const Blocks& blocks, Logic& logic)
    : blocks_(blocks), params_(blocks.params()), logic_(logic),
      filter_(params_.filter_r, params_.filter_cz, params_.filter_cp)
{
    // Verilator starts every flop at 0, and the logic's resets act on a falling edge. We clock the
    // reset synchroniser high first, so that asserting rst_n gives its output a falling edge.
    in_.rst_n = true;
    for (int i = 0; i < 3; ++i) {
        in_.ref_clk = true;
        logic_.eval(in_);
        in_.ref_clk = false;
        logic_.eval(in_);
    }
    in_.rst_n = false;
    out_ = logic_.eval(in_);
    apply(out_);
    ratio_ = 2 * out_.m;
    set_first_div(first_edge_);
    schedule(first_edge_, EventKind::ref_rise);
}

void Loop::set_vctl(double vctl)
{
    filter_state_ = {vctl, vctl};
}

// Places the ring phase so that div next rises at this time, with vctl as it is now
void Loop::set_first_div(double time)
{
    const double ahead = time - params_.div_delay - time_;
    const double frequency = blocks_.ring_frequency(band_, filter_state_.vctl);
    next_rise_phase_ = ring_phase_ + std::max(ahead, 0.0) * frequency;
    next_fall_phase_ = next_rise_phase_ - ratio_ / 2.0;
    if (next_fall_phase_ <= ring_phase_)
        next_fall_phase_ += ratio_;
}

void Loop::restart_phase(double first_div)
{
    up_ = down_ = resetting_ = false;
    for (Firing& firing : firings_) {
        firing.done = true;
        firing.on = false;
    }
    active_.clear();
    open_pulses_.clear();
    set_first_div(first_div);
}

void Loop::clock_logic(bool we, int addr, int data)
{
    if (time_ >= first_edge_)
        throw std::logic_error("the logic can be clocked alone only before the first reference edge");
    in_.we = we;
    in_.addr = addr;
    in_.wdata = data;
    in_.ref_clk = true;
    logic_.eval(in_);
    in_.ref_clk = false;
    in_.we = false;
    out_ = logic_.eval(in_);
    apply(out_);
}

int Loop::read(int addr)
{
    LogicIn probe = in_;
    probe.addr = addr;
    probe.we = false;
    return logic_.eval(probe).rdata;
}

void Loop::schedule(double time, EventKind kind, int index)
{
    if (index >= 0)
        ++firing_events_;
    queue_.push({time, sequence_++, kind, index});
}

void Loop::note(EventKind kind, int line, int tap, bool up, double charge)
{
    if (log)
        log->push_back({time_, kind, line, tap, up, charge});
}

void Loop::sample_phase(double step, std::vector<double>* samples)
{
    sample_step_ = step;
    samples_ = samples;
    sample_start_ = time_;
    sample_phase_start_ = ring_phase_;
    if (samples_)
        schedule(time_, EventKind::sample);
}

// Filter and ring between events

FilterState Loop::filter_at(const FilterState& state, double dt) const
{
    if (out_.hold)
        return filter_.advance(state, dt, pump_current(), 1 / hold_resistance, params_.vhold);
    return filter_.advance(state, dt, pump_current());
}

double Loop::pump_current() const
{
    double total = 0;
    for (int index : active_)
        total += firings_[index].current;
    return total;
}

double Loop::ring_phase_at(const FilterState& state, double phase, double dt) const
{
    const double f0 = blocks_.ring_frequency(band_, state.vctl);
    const double f1 = blocks_.ring_frequency(band_, filter_at(state, dt / 2).vctl);
    const double f2 = blocks_.ring_frequency(band_, filter_at(state, dt).vctl);
    return phase + dt / 6 * (f0 + 4 * f1 + f2);
}

// Moves to the given time, or stops early at a divider threshold of the ring phase
bool Loop::advance(double until)
{
    while (time_ < until) {
        const double dt = std::min(phase_step, until - time_);
        const double phase = ring_phase_at(filter_state_, ring_phase_, dt);
        const double threshold = std::min(next_rise_phase_, next_fall_phase_);
        if (phase < threshold) {
            filter_state_ = filter_at(filter_state_, dt);
            ring_phase_ = phase;
            time_ = dt == until - time_ ? until : time_ + dt;
            continue;
        }

        // Crossing inside this step
        double low = 0;
        double high = dt;
        for (int i = 0; i < 60 && high - low > 1e-16; ++i) {
            const double middle = (low + high) / 2;
            (ring_phase_at(filter_state_, ring_phase_, middle) < threshold ? low : high) = middle;
        }
        filter_state_ = filter_at(filter_state_, high);
        ring_phase_ = threshold;
        time_ += high;
        if (threshold == next_rise_phase_) {
            if (out_.m < 1)
                throw std::runtime_error("the logic drives m = 0 to the counter");
            ratio_ = 2 * out_.m;
            next_fall_phase_ = next_rise_phase_ + ratio_ / 2.0;
            next_rise_phase_ += ratio_;
            schedule(time_ + params_.div_delay, EventKind::div_rise);
        } else {
            next_fall_phase_ = next_rise_phase_ + ratio_ / 2.0;
            schedule(time_ + params_.div_delay, EventKind::div_fall);
        }
        return false;
    }
    return true;
}

void Loop::run_until(double time)
{
    while (!queue_.empty() && queue_.top().time <= time) {
        const Event event = queue_.top();
        if (!advance(event.time))
            continue;
        queue_.pop();
        handle(event);
    }
    advance(time);
}

// Logic outputs that act at once

void Loop::apply(const LogicOut& out)
{
    band_ = out.band;
    if (!blocks_.has_band(band_))
        throw ParameterError("ring band " + std::to_string(band_) + " is needed but not given");
    if (gated_)
        stop_firings();
}

void Loop::stop_firings()
{
    for (int index : active_)
        firings_[index].on = false;
    active_.clear();
}

// PFD and slot lines

void Loop::pfd_edge(bool up)
{
    bool& level = up ? up_ : down_;
    if (level || resetting_)
        return;
    level = true;
    (up ? up_start_ : down_start_) = time_;
    note(up ? EventKind::ref_rise : EventKind::div_rise, -1, -1, up);
    start_pulse(up);
    if (up_ && down_) {
        resetting_ = true;
        schedule(time_ + params_.t_rst, EventKind::pfd_reset);
    } else {
        schedule(time_ + wide_threshold, EventKind::wide_check);
    }
}

void Loop::start_pulse(bool up)
{
    // swap = 0 sends up into line A and down into line B
    const int line = (up != line_swap_) ? 0 : 1;
    const bool trimming = line == 0 ? out_.trim_a : out_.trim_b;
    const int code = line == 0 ? out_.ta : out_.tb;
    Pulse pulse;
    if (!trimming) {
        for (int k = 0; k < 8; ++k) {
            Firing firing{};
            firing.line = line;
            firing.tap = k;
            firing.code_line = code;
            firing.rise = time_ + blocks_.tap(line, code, k).delay;
            firings_.push_back(firing);
            const int index = static_cast<int>(firings_.size()) - 1;
            pulse.firings.push_back(index);
            schedule(firing.rise, EventKind::tap_rise, index);
        }
    }
    open_pulses_.push_back(pulse);
}

// Level of a tap of a line that carries the reference, at a sampling edge
bool Loop::tap_level(int line, int code, int tap, double at) const
{
    const Tap shape = blocks_.tap(line, code, tap);
    const double width = t_ref / 2 + shape.width - params_.t_rst;
    for (double edge : edges_) {
        const double rise = edge + shape.delay;
        if (rise <= at && at < rise + width)
            return true;
    }
    return false;
}

void Loop::sample_lines()
{
    if (!out_.trim_a && !out_.trim_b) {
        q8_ = q3_ = false;
        return;
    }
    const int line = out_.trim_a ? 0 : 1;
    const int code = line == 0 ? out_.ta : out_.tb;
    // The sampler is clocked by tap 0 of the same line, through a select like the taps' own
    const double at = time_ + blocks_.sampler_clock(line, code) - params_.sampler_offset;

    // Inside the metastable window the flip-flop resolves either way
    auto sample = [&](int tap) {
        bool level = tap_level(line, code, tap, at);
        const Tap shape = blocks_.tap(line, code, tap);
        const double width = t_ref / 2 + shape.width - params_.t_rst;
        for (double edge : edges_) {
            const double rise = edge + shape.delay;
            const double nearest = std::min(std::fabs(at - rise), std::fabs(at - rise - width));
            if (nearest < params_.sampler_window / 2) {
                random_ = random_ * 1664525u + 1013904223u;
                level = (random_ >> 31) != 0;
            }
        }
        return level;
    };
    q8_ = sample(8);
    q3_ = sample(3);
}

void Loop::record_div(double time)
{
    if (last_edge_ < 0)
        return;
    const double late = time - last_edge_;
    const int index = periods_ - 1 + (late > t_ref / 2 ? 1 : 0);
    if (index < 0)
        return;
    if (static_cast<int>(errors_.size()) <= index)
        errors_.resize(index + 1, NAN);
    const double edge = late > t_ref / 2 ? edge_time(index) : last_edge_;
    errors_[index] = time - edge;
}

// Events

void Loop::handle(const Event& event)
{
    if (event.index >= 0)
        --firing_events_;
    switch (event.kind) {
    case EventKind::ref_rise: {
        in_.ref_clk = true;
        in_.wide = wide_register_;
        in_.q8 = q8_;
        in_.q3 = q3_;
        if (!writes_.empty()) {
            in_.we = true;
            in_.addr = writes_.front().first;
            in_.wdata = writes_.front().second;
            writes_.pop_front();
        }

        // The sampler takes tap 0 of this edge with the line as it stood before the logic moves it
        edges_.push_back(time_);
        if (edges_.size() > 8)
            edges_.erase(edges_.begin());
        sample_lines();

        out_ = logic_.eval(in_);
        in_.we = false;
        out_ = logic_.eval(in_);
        apply(out_);

        last_edge_ = time_;
        edge_times_.push_back(time_);
        ++periods_;
        vctl_edges_.push_back(filter_state_.vctl);
        pfd_edge(true);
        schedule(time_ + t_ref / 2, EventKind::ref_fall);
        schedule(time_ + params_.refq_delay, EventKind::refq_rise);
        schedule(time_ + t_ref / 2 + params_.refq_delay, EventKind::refq_fall);
        schedule(reference_edge(periods_), EventKind::ref_rise);
        if (on_edge)
            on_edge(periods_ - 1);
        break;
    }
    case EventKind::ref_fall:
        in_.ref_clk = false;
        out_ = logic_.eval(in_);
        apply(out_);
        break;
    case EventKind::refq_fall:
        note(event.kind);
    {
        // The pump takes off and hold here too, so a release waits for this edge
        const bool run = !out_.off && !out_.hold;
        line_swap_ = out_.swap;
        group_a_ = {out_.s, out_.swap, out_.ppm, out_.pr && run, out_.code, run};
        if (!run)
            stop_firings();
        wide_register_ = wide_latch_;
        wide_latch_ = false;
        break;
    }
    case EventKind::refq_rise:
        note(event.kind);
        group_b_ = group_a_;
        break;
    case EventKind::div_rise:
        in_.div = true;
        out_ = logic_.eval(in_);
        apply(out_);
        record_div(time_);
        pfd_edge(false);
        break;
    case EventKind::div_fall:
        in_.div = false;
        out_ = logic_.eval(in_);
        apply(out_);
        break;
    case EventKind::wide_check:
        if (up_ != down_ && !resetting_) {
            const double start = up_ ? up_start_ : down_start_;
            if (time_ - start >= wide_threshold * (1 - 1e-9))
                wide_latch_ = true;
        }
        break;
    case EventKind::pfd_reset: {
        note(event.kind);
        if (std::fabs(up_start_ - down_start_) > wide_threshold)
            wide_latch_ = true;
        up_ = down_ = resetting_ = false;
        for (const Pulse& pulse : open_pulses_)
            for (int index : pulse.firings) {
                Firing& firing = firings_[index];
                const Tap tap = blocks_.tap(firing.line, firing.code_line, firing.tap);
                firing.fall = time_ + tap.delay + tap.width - params_.t_rst;
                schedule(firing.fall, EventKind::tap_fall, index);
            }
        open_pulses_.clear();
        break;
    }
    case EventKind::tap_rise: {
        Firing& firing = firings_[event.index];
        if (firing.done)
            break;
        const GroupRegisters& group = firing.tap < 4 ? group_a_ : group_b_;
        const int wanted = (group.ppm ? group.s : 0) + (firing.tap < 4 ? 0 : 4);
        if (firing.tap != wanted || !group_a_.run || (firing.tap >= 4 && !group.pr)) {
            firing.done = true;
            break;
        }
        firing.pump_up = (firing.line == 0) != group.swap;
        firing.swap = group.swap;
        firing.code = group.code;
        note(event.kind, firing.line, firing.tap, firing.pump_up);
        schedule(time_ + params_.t_x, EventKind::steer_on, event.index);
        break;
    }
    case EventKind::steer_on: {
        Firing& firing = firings_[event.index];
        if (firing.done || (!std::isnan(firing.fall) && firing.fall <= time_) || !group_a_.run || gated_) {
            firing.done = true;
            break;
        }
        if (firing.code <= 0)
            break;
        const PumpCurrent current = blocks_.pump_current(firing.code, filter_state_.vctl);
        firing.current = firing.pump_up ? current.up : -current.down;
        firing.on = true;
        active_.push_back(event.index);
        note(event.kind, firing.line, firing.tap, firing.pump_up, firing.current);
        break;
    }
    case EventKind::tap_fall: {
        Firing& firing = firings_[event.index];
        firing.done = true;
        if (!firing.on)
            break;
        firing.on = false;
        active_.erase(std::find(active_.begin(), active_.end(), event.index));
        // The bench gives the net charge of an up and down firing together, so each firing of such
        // a pair carries half its error. A firing without its partner, as in acquisition, is then
        // off by half the pump's offset, which is small beside its own charge. The error is the one
        // of the swap state that the firing's group held at its rise, because the line and narrowing
        // difference changes sign with swap.
        const double charge = 0.5 * blocks_.charge_error(firing.code, firing.swap);
        filter_state_ = filter_.inject(filter_state_, charge);
        note(event.kind, firing.line, firing.tap, firing.pump_up, charge);
        break;
    }
    case EventKind::sample:
        if (!samples_)
            break;
        samples_->push_back(ring_phase_ - sample_phase_start_ - ratio_ * f_ref * (time_ - sample_start_));
        schedule(sample_start_ + double(samples_->size()) * sample_step_, EventKind::sample);
        break;
    }

    // Firings are dropped once no event refers to them
    if (firing_events_ == 0 && active_.empty() && open_pulses_.empty())
        firings_.clear();
}

}  // namespace pll
