// VCO tuning curves, one file a band
#include "modes.h"

#include "band.h"
#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace {

const size_t none = static_cast<size_t>(-1);

size_t nearest_band(const std::vector<Band>& bands, size_t hold, double target)
{
    size_t best = 0;
    for (size_t k = 1; k < bands.size(); ++k)
        if (std::fabs(bands[k].frequency[hold] - target) < std::fabs(bands[best].frequency[hold] - target))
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
        const std::vector<double> inside = edges_between(edges, start, stop);
        if (inside.size() < 3)
            throw MeasureError(where.str() + ": " + std::to_string(inside.size()) + " rising edges of "
                               + stepping.clk + " in the window, at least 3 needed");

        band.frequency.push_back((inside.size() - 1) / (inside.back() - inside.front()));
        band.vctl.push_back(mean_over(vctl, start, stop));
    }
    return band;
}

Figures measure_ring(const Options& options, std::ostream& notes)
{
    const Stepping stepping = read_stepping(options);
    const std::vector<double>& steps = stepping.steps;
    const double vhold = options.number("vhold");
    const std::string& vctl_name = stepping.vctl;

    if (options.files.size() < 2)
        throw MeasureError("ring: needs one file a band and at least two bands");

    // steps at and around vhold
    size_t hold = none, below = none, above = none;
    for (size_t i = 0; i < steps.size(); ++i) {
        if (std::fabs(steps[i] - vhold) < 1e-6)
            hold = i;
        else if (steps[i] < vhold && (below == none || steps[i] > steps[below]))
            below = i;
        else if (steps[i] > vhold && (above == none || steps[i] < steps[above]))
            above = i;
    }
    if (hold == none || below == none || above == none)
        throw MeasureError("ring: --steps must contain vhold and a step on each side of it");

    // frequency over the last window of every step
    std::vector<Band> bands;
    for (size_t k = 0; k < options.files.size(); ++k)
        bands.push_back(measure_band(read_wave(options.files[k]), stepping, "band " + std::to_string(k)));

    // range
    double f_low = bands[0].low();
    double f_high = bands[0].high();
    for (const Band& band : bands) {
        f_low = std::min(f_low, band.low());
        f_high = std::max(f_high, band.high());
    }

    // overlap of neighbours in frequency order
    std::vector<size_t> order(bands.size());
    for (size_t k = 0; k < order.size(); ++k)
        order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](size_t x, size_t y) {
        return bands[x].frequency[hold] < bands[y].frequency[hold];
    });

    double overlap_min = 0;
    for (size_t j = 0; j + 1 < order.size(); ++j) {
        const Band& lower = bands[order[j]];
        const Band& upper = bands[order[j + 1]];
        const double narrower = std::min(lower.high() - lower.low(), upper.high() - upper.low());
        if (!(narrower > 0))
            throw MeasureError("ring: band " + std::to_string(order[j]) + " or " + std::to_string(order[j + 1])
                               + " does not tune, so their overlap is undefined");
        const double overlap = std::min(lower.high(), upper.high()) - std::max(lower.low(), upper.low());
        const double percent = 100 * overlap / narrower;
        overlap_min = (j == 0) ? percent : std::min(overlap_min, percent);
    }

    // gain at vhold, K_vco / f
    auto kvco = [&](const Band& band) {
        if (std::fabs(band.vctl[above] - band.vctl[below]) < 1e-6)
            throw MeasureError("ring: " + vctl_name + " is the same in the steps either side of vhold");
        return (band.frequency[above] - band.frequency[below])
               / ((band.vctl[above] - band.vctl[below]) * band.frequency[hold]);
    };
    const size_t band400 = nearest_band(bands, hold, 400e6);
    const size_t band800 = nearest_band(bands, hold, 800e6);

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

    return {
        {"f_low_mhz", f_low * 1e-6},
        {"f_high_mhz", f_high * 1e-6},
        {"overlap_min_pct", overlap_min},
        {"band400", static_cast<double>(band400)},
        {"f400_mhz", bands[band400].frequency[hold] * 1e-6},
        {"kvco400_per_v", kvco(bands[band400])},
        {"band800", static_cast<double>(band800)},
        {"f800_mhz", bands[band800].frequency[hold] * 1e-6},
        {"kvco800_per_v", kvco(bands[band800])},
    };
}
