// logicbench: the Verilated pll_logic closed around the loop model, self-checking
#include "runs.h"

#include <cstdio>
#include <functional>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using namespace pll;

namespace {

constexpr int on = reg::enable | reg::ppm_en | reg::pr_en;
constexpr double limit = 100e-6;

int failures = 0;
int checks = 0;

void expect(const std::string& what, bool ok, const std::string& detail = "")
{
    ++checks;
    if (ok) {
        std::printf("PASS %s\n", what.c_str());
        return;
    }
    ++failures;
    std::printf("FAIL %s%s\n", what.c_str(), detail.empty() ? "" : (": " + detail).c_str());
}

std::string text(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

// Locked with the modulation that control allows, and the code that goes with it
void expect_running(const std::string& label, Loop& loop, int ratio, bool modulation)
{
    const LogicOut& out = loop.out();
    expect(label + ": locked", out.locked);
    expect(label + ": PPM " + (modulation ? "on" : "off"), out.ppm == modulation);
    expect(label + ": PR " + (modulation ? "on" : "off"), out.pr == modulation);
    const int code = modulation ? ratio / 2 : ratio;
    expect(label + ": code " + std::to_string(code), out.code == code, std::to_string(out.code));
    expect(label + ": divider at N = " + std::to_string(ratio), loop.ratio() == ratio, std::to_string(loop.ratio()));
    double worst = 0;
    const auto& errors = loop.errors();
    for (size_t i = errors.size() - 100; i < errors.size() - 1; ++i)
        worst = std::max(worst, std::fabs(errors[i]));
    expect(label + ": phase error within 100 ps", worst <= lock_error, text(worst * 1e12) + " ps");
}

Params scaled_lines(Params params, int line, double factor)
{
    for (auto& [code, taps] : params.line[line])
        for (auto& tap : taps)
            tap.delay *= factor;
    for (auto& [code, delay] : params.sampler_clock[line])
        delay *= factor;
    return params;
}

// Cold start picks the nearest band, trims within a step, locks, then modulates
void cold_start(const Params& params, int ratio)
{
    const std::string label = "cold start N = " + std::to_string(ratio);
    const Blocks blocks(params);
    Session session(blocks, make_rtl_logic());
    session.power_up(ratio, on);
    const ColdStart start = session.run_to_lock(limit);
    expect(label + ": settles within 100 us", start.settled);
    const int nearest = blocks.nearest_band(ratio * f_ref);
    expect(label + ": band " + std::to_string(nearest) + ", the nearest", start.band == nearest,
           std::to_string(start.band));
    for (int line = 0; line < 2; ++line) {
        const int code = line == 0 ? start.trim_a : start.trim_b;
        const int best = blocks.trimmed_code(line);
        expect(label + ": line " + (line == 0 ? "A" : "B") + " trimmed within a step of " + std::to_string(best),
               std::abs(code - best) <= 1, std::to_string(code));
    }
    expect(label + ": no band_fail", !start.band_fail);
    expect(label + ": no trim_fail", !start.trim_fail);
    expect(label + ": lock time within 30 us",
           std::max(start.times.settled, start.times.modulation_on) - start.times.enable <= 30e-6);
    expect_running(label, session.loop(), ratio, true);
    expect(label + ": status reads locked", (session.loop().read(reg::status) & reg::status_locked) != 0);
    expect(label + ": band register reads the band", session.loop().read(reg::band) == start.band);
}

// A trim that cannot succeed flags it, keeps the modulation off and still locks
void failed_trim(const std::string& name, const Params& params)
{
    const std::string label = "trim fails, " + name;
    const Blocks blocks(params);
    Session session(blocks, make_rtl_logic());
    session.power_up(32, on);
    const ColdStart start = session.run_to_lock(limit);
    expect(label + ": trim_fail", start.trim_fail);
    expect(label + ": status reads trim_fail", (session.loop().read(reg::status) & reg::status_trim_fail) != 0);
    expect(label + ": settles within 100 us", start.settled);
    session.loop().run_periods(200);
    expect_running(label, session.loop(), 32, false);
}

// The target above the top band at vhold still locks in band 15
void above_top_band(const Params& base)
{
    const std::string label = "target 8 % above band 15 at vhold";
    Params params = base;
    const double top = Blocks(base).ring_frequency(15, base.vhold);
    const double scale = 800e6 / 1.08 / top;
    for (auto& curve : params.ring)
        for (auto& point : curve)
            point.frequency *= scale;
    const Blocks blocks(params);
    Session session(blocks, make_rtl_logic());
    session.power_up(32, on);
    const ColdStart start = session.run_to_lock(limit);
    expect(label + ": band 15", start.band == 15, std::to_string(start.band));
    expect(label + ": no band_fail", !start.band_fail);
    expect(label + ": settles within 100 us", start.settled);
    expect_running(label, session.loop(), 32, true);
}

Session locked_session(const Blocks& blocks, int ratio)
{
    Session session(blocks, make_rtl_logic());
    session.power_up(ratio, on);
    session.run_to_lock(limit);
    session.loop().run_periods(100);
    return session;
}

// A 5 ns step of the reference loses lock, drops the modulation, relocks and restores it
void phase_step(const Params& params)
{
    const std::string label = "5 ns reference step";
    const Blocks blocks(params);
    Session session = locked_session(blocks, 32);
    Loop& loop = session.loop();
    expect_running(label + ", before", loop, 32, true);

    loop.step_reference(5e-9);
    bool lost = false;
    bool dropped = false;
    bool held = false;
    bool restored = false;
    for (int period = 0; period < 1000 && !restored; ++period) {
        loop.run_periods(1);
        const LogicOut& out = loop.out();
        lost = lost || !out.locked;
        dropped = dropped || (lost && !out.ppm && !out.pr && out.code == 32);
        held = held || out.hold;
        restored = dropped && out.locked && out.ppm && out.pr;
    }
    expect(label + ": loses lock", lost);
    expect(label + ": drops PPM and PR, code N", dropped);
    expect(label + ": no restart of calibration", !held);
    expect(label + ": relocks and restores PPM and PR", restored);
    loop.run_periods(400);
    expect_running(label + ", after", loop, 32, true);
}

// A new ratio recalibrates and locks at it
void ratio_change(const Params& params)
{
    const std::string label = "ratio 32 to 16";
    const Blocks blocks(params);
    Session session = locked_session(blocks, 32);
    Loop& loop = session.loop();
    loop.write(reg::ratio, 16);
    loop.run_periods(4);
    bool recalibrated = false;
    for (int period = 0; period < 2500; ++period) {
        loop.run_periods(1);
        recalibrated = recalibrated || loop.out().hold;
        if (recalibrated && loop.out().locked && loop.out().ppm && period > 400)
            break;
    }
    loop.run_periods(400);
    expect(label + ": calibrates again", recalibrated);
    expect(label + ": band " + std::to_string(blocks.nearest_band(400e6)),
           loop.out().band == blocks.nearest_band(400e6), std::to_string(loop.out().band));
    expect(label + ": ratio register reads 16", loop.read(reg::ratio) == 16, std::to_string(loop.read(reg::ratio)));
    expect_running(label, loop, 16, true);
}

// An odd ratio is refused and the loop runs on
void odd_ratio(const Params& params)
{
    const std::string label = "odd ratio 17";
    const Blocks blocks(params);
    Session session = locked_session(blocks, 32);
    Loop& loop = session.loop();
    loop.write(reg::ratio, 17);
    loop.run_periods(200);
    const int status = loop.read(reg::status);
    expect(label + ": ratio_refused", (status & reg::status_ratio_refused) != 0, std::to_string(status));
    expect(label + ": ratio register keeps 32", loop.read(reg::ratio) == 32, std::to_string(loop.read(reg::ratio)));
    expect(label + ": m stays 16", loop.out().m == 16, std::to_string(loop.out().m));
    expect_running(label, loop, 32, true);

    loop.write(reg::ratio, 34);
    loop.run_periods(4);
    expect("ratio 34: ratio_refused", (loop.read(reg::status) & reg::status_ratio_refused) != 0);
    loop.write(reg::ratio, 32);
    loop.run_periods(4);
    expect("ratio 32 again: ratio_refused cleared", (loop.read(reg::status) & reg::status_ratio_refused) == 0);
}

// The reset count reads 32, and a count of 8 moves the lock edge 24 periods earlier
void lock_count(const Params& params)
{
    const Blocks blocks(params);
    {
        Session session(blocks, make_rtl_logic());
        session.power_up(32, on);
        const int read = session.loop().read(reg::lock_count);
        expect("lock count after reset reads 32", read == 32, std::to_string(read));
    }

    ColdStart starts[2];
    const std::optional<int> counts[2] = {std::nullopt, 8};
    for (int i = 0; i < 2; ++i) {
        const std::string label = counts[i] ? "lock count " + std::to_string(*counts[i]) : "lock count from reset";
        Session session(blocks, make_rtl_logic());
        session.power_up(32, on, counts[i]);
        starts[i] = session.run_to_lock(limit);
        expect(label + ": settles within 100 us", starts[i].settled);
        expect_running(label, session.loop(), 32, true);
    }
    const double release = (starts[0].times.hold_release - starts[0].times.enable) -
                           (starts[1].times.hold_release - starts[1].times.enable);
    expect("lock count 8: hold released as from reset", std::fabs(release) < 1e-12, text(release * 1e9) + " ns");
    const double sooner = ((starts[0].times.locked - starts[0].times.enable) -
                           (starts[1].times.locked - starts[1].times.enable)) / t_ref;
    expect("lock count 8: locks 24 periods sooner than from reset", std::fabs(sooner - 24) < 1e-6, text(sooner));

    // Out of range counts are clamped to 8 and 32
    Session session(blocks, make_rtl_logic());
    session.power_up(32, on);
    Loop& loop = session.loop();
    for (const auto& [written, kept] : std::vector<std::pair<int, int>>{{3, 8}, {20, 20}, {40, 32}, {0, 8}, {255, 32}}) {
        loop.write(reg::lock_count, written);
        loop.run_periods(2);
        const int read = loop.read(reg::lock_count);
        expect("lock count " + std::to_string(written) + " reads " + std::to_string(kept), read == kept,
               std::to_string(read));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: logicbench PARAMS\n";
        return 2;
    }
    Params params;
    try {
        params = read_params(argv[1], every_band());
    } catch (const std::exception& problem) {
        std::cerr << "logicbench: " << problem.what() << '\n';
        return 2;
    }

    // Scaled lines: A too long even at its fastest code, A too short at its slowest, B near two periods
    const std::vector<std::pair<std::string, double>> trims{
        {"line A too long at code 63", 1.6}, {"line A too short at code 0", 0.55}, {"line B near two periods", 1.9}};
    std::vector<std::pair<std::string, std::function<void()>>> cases{
        {"cold start N = 16", [&] { cold_start(params, 16); }},
        {"cold start N = 32", [&] { cold_start(params, 32); }},
    };
    for (const auto& [name, factor] : trims) {
        const int line = name.find("line B") == 0 ? 1 : 0;
        cases.push_back({name, [&, name = name, line, factor = factor] {
                             failed_trim(name, scaled_lines(params, line, factor));
                         }});
    }
    cases.insert(cases.end(), {
                                  {"target above band 15", [&] { above_top_band(params); }},
                                  {"reference step", [&] { phase_step(params); }},
                                  {"ratio change", [&] { ratio_change(params); }},
                                  {"odd ratio", [&] { odd_ratio(params); }},
                                  {"lock count", [&] { lock_count(params); }},
                              });
    for (const auto& [name, run] : cases) {
        try {
            run();
        } catch (const std::exception& problem) {
            expect(name + " ran to the end", false, problem.what());
        }
    }
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
