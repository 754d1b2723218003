// VCO tuning curves, one file a band
#include "modes.h"

#include "band.h"
#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>
#include <sstream>

namespace {

// The loop meets its bandwidth and margin rows only where K_vco / f lies in this span
const double span_low = 0.5;
const double span_high = 1.15;

const double reference = 25e6;
const int ratio_first = 16;
const int ratio_last = 32;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

std::string megahertz(double frequency)
{
    return number(frequency * 1e-6) + " MHz";
}

// Band search keeps the band whose count at vhold is nearest the target
size_t nearest_band(const std::vector<double>& at_hold, double target)
{
    size_t best = 0;
    for (size_t k = 1; k < at_hold.size(); ++k)
        if (std::fabs(at_hold[k] - target) < std::fabs(at_hold[best] - target))
            best = k;
    return best;
}

}  // namespace

double Band::low() const
{
    return *std::min_element(frequency.begin(), frequency.end());
}

double Band::high() const
{
    return *std::max_element(frequency.begin(), frequency.end());
}

Stepping read_stepping(const Options& options)
{
    const double vdd = options.number("vdd");
    Stepping stepping;
    stepping.threshold = options.number_or("threshold", vdd / 2);
    stepping.steps = options.numbers("steps");
    stepping.step_time = options.number("step-ns") * 1e-9;
    stepping.window = options.number("window-ns") * 1e-9;
    stepping.clk = options.text("clk");
    stepping.vctl = options.text("vctl");

    if (!(stepping.window > 0 && stepping.window <= stepping.step_time))
        throw MeasureError(options.mode + ": --window-ns must be positive and no longer than --step-ns");
    return stepping;
}

Band measure_band(const Wave& wave, const Stepping& stepping, const std::string& label)
{
    const std::vector<double> edges = rising_edges(wave.signal(stepping.clk), stepping.threshold);
    const Signal vctl = wave.signal(stepping.vctl);
    const std::vector<double>& steps = stepping.steps;
    Band band;

    for (size_t i = 0; i < steps.size(); ++i) {
        const double stop = (i + 1) * stepping.step_time;
        const double start = stop - stepping.window;
        std::ostringstream where;
        where << label << " step " << i << " (vctl " << steps[i] << " V, " << wave.path << ")";

        if (stop > wave.end() + 1e-12)
            throw MeasureError(where.str() + ": the run ends at " + std::to_string(wave.end() * 1e9)
                               + " ns, before the step does");
        // One whole period is enough, so the slowest band needs a window of only two of its periods.
        const std::vector<double> inside = edges_between(edges, start, stop);
        if (inside.size() < 2)
            throw MeasureError(where.str() + ": " + std::to_string(inside.size()) + " rising edges of "
                               + stepping.clk + " in the window, at least 2 needed");

        band.frequency.push_back((inside.size() - 1) / (inside.back() - inside.front()));
        band.vctl.push_back(mean_over(vctl, start, stop));
    }
    return band;
}

Curve make_curve(const Band& band, const std::string& label)
{
    std::vector<size_t> order(band.vctl.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t x, size_t y) { return band.vctl[x] < band.vctl[y]; });

    Curve curve;
    for (size_t i : order) {
        curve.vctl.push_back(band.vctl[i]);
        curve.frequency.push_back(band.frequency[i]);
    }
    if (curve.vctl.size() < 2)
        throw MeasureError(label + ": at least two steps are needed for a curve");

    for (size_t i = 0; i + 1 < curve.vctl.size(); ++i) {
        const double v0 = curve.vctl[i], v1 = curve.vctl[i + 1];
        const double f0 = curve.frequency[i], f1 = curve.frequency[i + 1];
        if (v1 - v0 < 1e-6)
            throw MeasureError(label + ": two steps give the same vctl of " + number(v0) + " V");
        if (!(f1 > f0))
            throw MeasureError(label + ": the frequency does not rise from vctl " + number(v0) + " V to " + number(v1)
                               + " V (" + megahertz(f0) + " to " + megahertz(f1) + ")");
        curve.slopes.push_back(std::log(f1 / f0) / (v1 - v0));
    }
    return curve;
}

Crossing crossing(const Curve& curve, double target)
{
    Crossing found;
    for (size_t i = 0; i + 1 < curve.vctl.size() && !found.found; ++i)
        if (target >= curve.frequency[i] && target <= curve.frequency[i + 1]) {
            found.per_volt = curve.slopes[i];
            found.vctl = curve.vctl[i] + std::log(target / curve.frequency[i]) / found.per_volt;
            found.found = true;
        }
    return found;
}

Span span_within(const Curve& curve, double low, double high, double vhold)
{
    // runs of in-span segments as [first, last] segment indices
    std::vector<std::pair<size_t, size_t>> runs;
    for (size_t i = 0; i < curve.slopes.size(); ++i) {
        const double slope = curve.slopes[i];
        if (slope < low || slope > high)
            continue;
        if (!runs.empty() && runs.back().second + 1 == i)
            runs.back().second = i;
        else
            runs.push_back({i, i});
    }

    // the widest in frequency, and of two alike the nearer to vhold
    Span best;
    double best_distance = 0;
    for (const auto& [first, last] : runs) {
        const Span span{curve.frequency[first], curve.frequency[last + 1], true};
        const double distance = std::max({0.0, curve.vctl[first] - vhold, vhold - curve.vctl[last + 1]});
        const double ratio = span.high / span.low;
        const double best_ratio = best.found ? best.high / best.low : 0;
        if (!best.found || ratio > best_ratio * (1 + 1e-9)
            || (ratio > best_ratio * (1 - 1e-9) && distance < best_distance)) {
            best = span;
            best_distance = distance;
        }
    }
    return best;
}

Figures measure_ring(const Options& options, std::ostream& notes)
{
    const Stepping stepping = read_stepping(options);
    const std::vector<double>& steps = stepping.steps;
    const double vhold = options.number("vhold");

    if (options.files.size() < 2)
        throw MeasureError("ring: needs one file a band and at least two bands");
    size_t hold = steps.size();
    for (size_t i = 0; i < steps.size(); ++i)
        if (std::fabs(steps[i] - vhold) < 1e-6)
            hold = i;
    if (hold == steps.size())
        throw MeasureError("ring: --steps must contain vhold");

    // frequency over the last window of every step
    std::vector<Band> bands;
    for (size_t k = 0; k < options.files.size(); ++k)
        bands.push_back(measure_band(read_wave(options.files[k]), stepping, "band " + std::to_string(k)));

    // The curves are written before any check, so a refused set can still be plotted.
    if (options.has("curves")) {
        const std::string path = options.text("curves");
        std::ofstream curves(path);
        curves << "band,vctl,f_mhz\n";
        for (size_t k = 0; k < bands.size(); ++k)
            for (size_t i = 0; i < steps.size(); ++i)
                curves << k << ',' << bands[k].vctl[i] << ',' << bands[k].frequency[i] * 1e-6 << '\n';
        if (!curves)
            throw MeasureError("ring: cannot write " + path);
        notes << "ring: wrote " << path << '\n';
    }

    std::vector<Curve> curves;
    std::vector<double> at_hold;
    for (size_t k = 0; k < bands.size(); ++k) {
        curves.push_back(make_curve(bands[k], "ring: band " + std::to_string(k)));
        at_hold.push_back(bands[k].frequency[hold]);
    }

    // band search assumes that a higher band is faster
    for (size_t k = 0; k + 1 < bands.size(); ++k)
        if (!(at_hold[k + 1] > at_hold[k]))
            throw MeasureError("ring: band " + std::to_string(k + 1) + " runs at " + megahertz(at_hold[k + 1])
                               + " at vhold, not faster than band " + std::to_string(k) + " at "
                               + megahertz(at_hold[k]));

    // range and overlap over the in-span part of each curve
    std::vector<Span> spans;
    for (size_t k = 0; k < curves.size(); ++k) {
        const Span span = span_within(curves[k], span_low, span_high, vhold);
        if (!span.found)
            throw MeasureError("ring: band " + std::to_string(k) + " has no segment with K_vco/f within "
                               + number(span_low) + " to " + number(span_high) + " per volt");
        spans.push_back(span);
    }
    double f_low = spans.front().low;
    double f_high = spans.front().high;
    for (const Span& span : spans) {
        f_low = std::min(f_low, span.low);
        f_high = std::max(f_high, span.high);
    }
    double overlap_min = std::numeric_limits<double>::infinity();
    for (size_t k = 0; k + 1 < spans.size(); ++k) {
        const Span& lower = spans[k];
        const Span& upper = spans[k + 1];
        const double narrower = std::min(lower.high - lower.low, upper.high - upper.low);
        const double overlap = std::min(lower.high, upper.high) - std::max(lower.low, upper.low);
        overlap_min = std::min(overlap_min, 100 * overlap / narrower);
    }

    Figures figures{
        {"f_low_mhz", f_low * 1e-6},
        {"f_high_mhz", f_high * 1e-6},
        {"overlap_min_pct", overlap_min},
    };

    // lock point of the band that band search picks, for every ratio
    double kvco_min = std::numeric_limits<double>::infinity();
    double kvco_max = -kvco_min;
    for (int ratio = ratio_first; ratio <= ratio_last; ratio += 2) {
        const double target = ratio * reference;
        const size_t band = nearest_band(at_hold, target);
        const Curve& curve = curves[band];
        const Crossing lock = crossing(curve, target);
        if (!lock.found)
            throw MeasureError("ring: N = " + std::to_string(ratio) + " needs " + megahertz(target) + ", but band "
                               + std::to_string(band) + ", nearest at vhold, spans only "
                               + megahertz(curve.frequency.front()) + " to " + megahertz(curve.frequency.back()));
        const double kvco = lock.per_volt;
        kvco_min = std::min(kvco_min, kvco);
        kvco_max = std::max(kvco_max, kvco);

        const std::string suffix = "_n" + std::to_string(ratio);
        figures.push_back({"band" + suffix, static_cast<double>(band)});
        figures.push_back({"vlock" + suffix + "_v", lock.vctl});
        figures.push_back({"kvco" + suffix + "_per_v", kvco});
    }
    figures.push_back({"kvco_lock_min_per_v", kvco_min});
    figures.push_back({"kvco_lock_max_per_v", kvco_max});
    return figures;
}
