// Phase margin and crossover of the linearised loop
#include "loopgain.h"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace pll {

namespace {

std::complex<double> open_loop(const LoopPoint& point, double omega)
{
    const std::complex<double> s(0, omega);
    const double total = point.cz + point.cp;
    const std::complex<double> impedance =
        (1.0 + s * point.r * point.cz) / (s * total * (1.0 + s * point.r * point.cz * point.cp / total));
    return point.pump_current * point.kvco * impedance * std::exp(-s * point.delay) / (double(point.ratio) * s);
}

}  // namespace

Margin loop_margin(const LoopPoint& point)
{
    double low = 2 * M_PI * 1e2;
    double high = 2 * M_PI * 1e10;
    if (std::abs(open_loop(point, low)) < 1 || std::abs(open_loop(point, high)) > 1)
        throw std::runtime_error("the loop gain does not cross unity between 100 Hz and 10 GHz");
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(point, middle)) > 1 ? low : high) = middle;
    }
    const double crossover = std::sqrt(low * high);
    const double phase = std::arg(open_loop(point, crossover));

    // arg() wraps at -180 degrees, and a long delay can take the phase past it
    double unwrapped = phase;
    const double expected = -M_PI + std::atan(crossover * point.r * point.cz) -
                            std::atan(crossover * point.r * point.cz * point.cp / (point.cz + point.cp)) -
                            crossover * point.delay;
    while (unwrapped - expected > M_PI)
        unwrapped -= 2 * M_PI;
    while (unwrapped - expected < -M_PI)
        unwrapped += 2 * M_PI;
    return {crossover / (2 * M_PI), 180 + unwrapped * 180 / M_PI};
}

RatioMargin ratio_margin(const Blocks& blocks, int ratio, const LoopCase& loop_case)
{
    const Params& params = blocks.params();
    const double target = ratio * f_ref;
    const int band = blocks.nearest_band(target);
    if (band < 0)
        throw std::runtime_error("no ring band is given");
    const auto vctl = blocks.ring(band).solve(target);
    if (!vctl)
        throw std::runtime_error("N = " + std::to_string(ratio) + ": band " + std::to_string(band) +
                                 " never reaches " + std::to_string(target / 1e6) + " MHz on its measured curve");
    const double kvco = blocks.ring_slope(band, *vctl);

    // Two half-code firings a period carry the charge of one at code N
    double pump = 0;
    if (loop_case.fallback) {
        const PumpCurrent full = blocks.pump_current(ratio, *vctl);
        pump = (full.up + full.down) / 2;
    } else {
        const PumpCurrent half = blocks.pump_current(ratio / 2, *vctl);
        pump = half.up + half.down;
    }

    // The charge of a phase change arrives at the trailing edge of the tap pulse
    const int taps = loop_case.fallback ? 1 : 8;
    double line_delay = 0;
    for (int line = 0; line < 2; ++line) {
        const int code = blocks.trimmed_code(line);
        for (int k = 0; k < taps; ++k) {
            const Tap tap = blocks.tap(line, code, k);
            line_delay += (tap.delay + tap.width) / (2 * taps);
        }
    }
    const double delay = line_delay + params.div_delay + t_ref / 2;

    const LoopPoint point{pump,
                          kvco,
                          ratio,
                          params.filter_r * loop_case.r_scale,
                          params.filter_cz * loop_case.c_scale,
                          params.filter_cp * loop_case.c_scale,
                          delay};
    return {ratio, band, *vctl, kvco / target, loop_margin(point)};
}

}  // namespace pll
