// Runs of the loop that the modes and the logic bench share
#include "runs.h"

#include "spectrum.h"

#include <stdexcept>

namespace pll {

Session::Session(const Blocks& blocks, std::unique_ptr<Logic> logic) : logic_(std::move(logic))
{
    loop_ = std::make_unique<Loop>(blocks, *logic_);
    loop_->set_vctl(0);
    loop_->set_reset(true);
}

namespace {

// A build of the logic without the register reads 0 there, so a preset that did not take stops the run
void expect_lock_count(Loop& loop, int lock_count)
{
    const int read = loop.read(reg::lock_count);
    if (read != lock_count)
        throw std::runtime_error("lock count " + std::to_string(lock_count) + " written, " + std::to_string(read) +
                                 " read back");
}

}  // namespace

void Session::power_up(int ratio, int control, std::optional<int> lock_count)
{
    control_ = control;
    loop_->run_periods(2);
    loop_->set_reset(false);
    loop_->run_periods(2);
    loop_->write(reg::ratio, ratio);
    loop_->write(reg::control, control);
    loop_->run_periods(2);
    // The count goes in on the edge after enable, while calibration has hundreds of periods to
    // run, so that a run with it starts on the same edge as one without.
    lock_count_ = lock_count;
    if (lock_count)
        loop_->write(reg::lock_count, *lock_count);
    times_ = StartTimes{};
    times_.enable = loop_->last_edge();
}

// band_search counts only after SETTLE_PERIODS reference periods of hold
const int band_settle_periods = 100;

ColdStart Session::run_to_lock(double limit, int confirm_periods)
{
    Loop& loop = *loop_;
    const Params& params = loop.blocks().params();
    const bool modulation = (control_ & (reg::ppm_en | reg::pr_en)) != 0;
    ColdStart result;
    LogicOut previous = loop.out();
    int last_violation = -1;
    int modulation_edge = -1;
    int hold_periods = 0;

    loop.on_edge = [&](int index) {
        const LogicOut& out = loop.out();
        const double now = loop.last_edge();
        if (out.hold) {
            ++hold_periods;
            result.vctl_in_count.push_back(hold_periods > band_settle_periods ? loop.vctl() - params.vhold : NAN);
        }
        if (previous.hold && !out.hold)
            times_.hold_release = now;
        if ((previous.trim_a && !out.trim_a) || (previous.trim_b && !out.trim_b))
            times_.trim_done = now;
        if (loop.wide_in() && !out.hold)
            times_.last_wide = now;
        if (!previous.locked && out.locked)
            times_.locked = now;
        // After a failed trim the modulation stays off for good, and the loop locks without it
        const bool on = out.locked && (!modulation || out.ppm || out.pr || out.trim_fail);
        if (on && modulation_edge < 0) {
            times_.modulation_on = now;
            modulation_edge = index;
        }
        if (!on)
            modulation_edge = -1;
        if (index > 0) {
            const auto& errors = loop.errors();
            const double error = index - 1 < static_cast<int>(errors.size()) ? errors[index - 1] : NAN;
            if (!(std::fabs(error) <= lock_error))
                last_violation = index - 1;
        }
        previous = out;
    };

    while (loop.time() < times_.enable + limit) {
        loop.run_periods(1);
        const int index = loop.periods() - 1;
        if (confirm_periods == 0 && modulation_edge >= 0)
            break;
        const int quiet = index - std::max(last_violation, modulation_edge);
        if (modulation_edge >= 0 && last_violation >= 0 && quiet >= confirm_periods) {
            result.settled = true;
            break;
        }
    }
    loop.on_edge = nullptr;
    if (lock_count_)
        expect_lock_count(loop, *lock_count_);

    if (last_violation >= 0)
        times_.settled = loop.edge_time(last_violation + 1);
    result.times = times_;
    const LogicOut& out = loop.out();
    result.band = out.band;
    result.trim_a = out.ta;
    result.trim_b = out.tb;
    result.band_fail = out.band_fail;
    result.trim_fail = out.trim_fail;
    result.count = loop.read(reg::count);
    return result;
}

double Session::static_error(int periods)
{
    Loop& loop = *loop_;
    const int first = loop.periods();
    loop.run_periods(periods + 1);
    double total = 0;
    for (int index = first; index < first + periods; ++index) {
        const double error = loop.errors().at(index);
        if (std::isnan(error))
            throw std::runtime_error("no divider edge near reference edge " + std::to_string(index));
        total += error;
    }
    return total / periods;
}

double Session::spur(int periods, int samples_per_period)
{
    Loop& loop = *loop_;
    std::vector<double> samples;
    samples.reserve(size_t(periods) * samples_per_period + 2);
    const double step = t_ref / samples_per_period;
    loop.sample_phase(step, &samples);
    loop.run_until(loop.time() + periods * t_ref + step / 2);
    loop.sample_phase(0, nullptr);
    samples.resize(size_t(periods) * samples_per_period);
    for (double& sample : samples)
        sample *= 2 * M_PI;
    return spur_dbc(line_amplitude(samples, step, f_ref));
}

std::vector<StepRecord> step_response(const Blocks& blocks, std::unique_ptr<Logic> logic,
                                      const StepSettings& settings)
{
    Loop loop(blocks, *logic);
    loop.set_vctl(settings.vctl);

    // Reset released, two bare clock edges for the synchroniser, then the writes in a burst. Control
    // goes first without enable, and enable is taken on the first reference edge.
    const int control = reg::ppm_en | reg::pr_en | reg::force_band | reg::force_trim;
    loop.set_reset(false);
    loop.clock_logic();
    loop.clock_logic();
    loop.clock_logic(true, reg::ratio, settings.ratio);
    loop.clock_logic(true, reg::band_force, settings.band);
    loop.clock_logic(true, reg::trim_a_force, settings.trim_a);
    loop.clock_logic(true, reg::trim_b_force, settings.trim_b);
    // The count takes a clock pulse of its own, as in the transistor preset, and so moves the
    // LFSR on by one state against a run without it
    if (settings.lock_count) {
        loop.clock_logic(true, reg::lock_count, *settings.lock_count);
        expect_lock_count(loop, *settings.lock_count);
    }
    loop.clock_logic(true, reg::control, control);
    loop.write(reg::control, control | reg::enable);

    loop.restart_phase(loop.edge_time(0) + settings.step);
    std::vector<bool> ppm;
    loop.on_edge = [&](int) { ppm.push_back(loop.out().ppm); };
    loop.run_periods(settings.periods + 1);

    std::vector<StepRecord> records;
    for (int index = 0; index < settings.periods; ++index)
        records.push_back({loop.edge_time(index), loop.errors().at(index), loop.vctl_at_edges().at(index),
                           ppm.at(index)});
    return records;
}

}  // namespace pll
