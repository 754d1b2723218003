// Pulse widths along the two slot lines
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <initializer_list>

namespace {

// Widths of one tap, split by the swap state of the pulse
struct Tap {
    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    double mean(int state) const { return sum[state] / count[state]; }
    double mean() const { return (sum[0] + sum[1]) / (count[0] + count[1]); }
};

// Mean of the line means that hold pulses in the given swap state, NaN when none does
double mean_of(std::initializer_list<std::pair<const Tap*, int>> parts)
{
    double total = 0;
    int used = 0;
    for (const auto& [tap, state] : parts) {
        if (tap->count[state] == 0)
            continue;
        total += tap->mean(state);
        ++used;
    }
    return used > 0 ? total / used : std::nan("");
}

// Mean width of every whole high pulse of a signal that rises after from
double mean_width(const Signal& signal, double threshold, double from, const std::string& name)
{
    const std::vector<double> rises = rising_edges(signal, threshold);
    const std::vector<double> falls = falling_edges(signal, threshold);
    double sum = 0;
    int count = 0;
    for (double rise : rises) {
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end() || rise < from)
            continue;
        sum += *fall - rise;
        ++count;
    }
    if (count == 0)
        throw MeasureError("widths: no whole pulse on " + name);
    return sum / count;
}

}  // namespace

Figures measure_widths(const Options& options, std::ostream& notes)
{
    const double vdd = options.number("vdd");
    const double threshold = options.number_or("threshold", vdd / 2);
    const double cell = options.number("cell-ns") * 1e-9;
    const std::vector<std::string> names[2] = {options.list("a"), options.list("b")};
    const char* const line_names[2] = {"a", "b"};

    if (options.files.size() != 1)
        throw MeasureError("widths: needs exactly one file");
    if (names[0].size() != names[1].size() || names[0].size() < 2)
        throw MeasureError("widths: --a and --b must name the same number of taps, at least two");

    const Wave wave = read_wave(options.files.front());
    const Signal swap = wave.signal(options.text("swap"));
    const double from = std::max(wave.start(), options.number_or("from-ns", -1e9) * 1e-9);
    const double input_diff = mean_width(wave.signal(options.text("up")), threshold, from, options.text("up"))
                              - mean_width(wave.signal(options.text("dn")), threshold, from, options.text("dn"));
    const size_t taps = names[0].size();
    std::vector<Tap> lines[2] = {std::vector<Tap>(taps), std::vector<Tap>(taps)};

    // every high pulse that entered the line after --from-ns, with swap read one nanosecond
    // before it entered
    for (int line = 0; line < 2; ++line) {
        for (size_t k = 0; k < taps; ++k) {
            const Signal tap = wave.signal(names[line][k]);
            const std::vector<double> rises = rising_edges(tap, threshold);
            const std::vector<double> falls = falling_edges(tap, threshold);
            int skipped = 0;

            for (double rise : rises) {
                const auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
                const double sample = rise - k * cell - 1e-9;
                if (fall == falls.end() || sample < from) {
                    ++skipped;
                    continue;
                }
                const int state = value_at(swap, sample) >= threshold ? 1 : 0;
                lines[line][k].sum[state] += *fall - rise;
                lines[line][k].count[state] += 1;
            }

            if (skipped > 0)
                notes << "widths: " << skipped << " pulses of " << names[line][k]
                      << " left out, before --from-ns or cut off by the end of the run\n";
            if (lines[line][k].count[0] + lines[line][k].count[1] == 0)
                throw MeasureError("widths: no whole pulse on " + names[line][k]);
        }
    }

    Figures figures;
    for (int line = 0; line < 2; ++line)
        for (size_t k = 0; k < taps; ++k)
            figures.push_back({std::string("width_") + line_names[line] + std::to_string(k) + "_ps",
                               lines[line][k].mean() * 1e12});
    for (int line = 0; line < 2; ++line)
        figures.push_back({std::string("width_change_") + line_names[line] + "_ps",
                           (lines[line][taps - 1].mean() - lines[line][0].mean()) * 1e12});

    // Line A carries up while swap = 0 and down while swap = 1. Each of up and down is the plain
    // mean of the line means that it has, so that a swap stuck at one state gives the difference
    // between the lines rather than no figure. The difference that up and dn bring from the PFD
    // is taken off, which leaves what the lines and the swap add.
    const std::vector<Tap>& a = lines[0];
    const std::vector<Tap>& b = lines[1];
    double swap_diff_max = 0;
    for (size_t k = 0; k < taps; ++k) {
        const double up = mean_of({{&a[k], 0}, {&b[k], 1}});
        const double dn = mean_of({{&b[k], 0}, {&a[k], 1}});
        if (std::isnan(up) || std::isnan(dn))
            throw MeasureError("widths: tap " + std::to_string(k) + " saw no " + (std::isnan(up) ? "up" : "down")
                               + " pulse on either line");
        swap_diff_max = std::max(swap_diff_max, std::fabs(up - dn - input_diff));
    }
    figures.push_back({"pfd_width_diff_ps", input_diff * 1e12});
    figures.push_back({"swap_width_diff_ps", swap_diff_max * 1e12});

    return figures;
}
