// Pulse widths along the two slot lines
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>

namespace {

// Widths of one tap, split by the swap state of the pulse
struct Tap {
    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    double mean(int state) const { return sum[state] / count[state]; }
    double mean() const { return (sum[0] + sum[1]) / (count[0] + count[1]); }
};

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
    const size_t taps = names[0].size();
    std::vector<Tap> lines[2] = {std::vector<Tap>(taps), std::vector<Tap>(taps)};

    // every high pulse, with swap read one nanosecond before the pulse entered the line
    for (int line = 0; line < 2; ++line) {
        for (size_t k = 0; k < taps; ++k) {
            const Signal tap = wave.signal(names[line][k]);
            const std::vector<double> rises = rising_edges(tap, threshold);
            const std::vector<double> falls = falling_edges(tap, threshold);
            int skipped = 0;

            for (double rise : rises) {
                const auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
                const double sample = rise - k * cell - 1e-9;
                if (fall == falls.end() || sample < wave.start()) {
                    ++skipped;
                    continue;
                }
                const int state = value_at(swap, sample) >= threshold ? 1 : 0;
                lines[line][k].sum[state] += *fall - rise;
                lines[line][k].count[state] += 1;
            }

            if (skipped > 0)
                notes << "widths: " << skipped << " pulses of " << names[line][k]
                      << " cut off by the ends of the run\n";
            for (int state = 0; state < 2; ++state)
                if (lines[line][k].count[state] == 0)
                    throw MeasureError("widths: no pulse on " + names[line][k] + " with swap = "
                                       + std::to_string(state));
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

    // Line A carries up while swap = 0 and down while swap = 1
    const std::vector<Tap>& a = lines[0];
    const std::vector<Tap>& b = lines[1];
    double updn_diff_max = 0;
    for (size_t k = 0; k < taps; ++k) {
        const double up = (a[k].mean(0) + b[k].mean(1)) / 2;
        const double dn = (b[k].mean(0) + a[k].mean(1)) / 2;
        updn_diff_max = std::max(updn_diff_max, std::fabs(up - dn));
    }
    figures.push_back({"updn_diff_max_ps", updn_diff_max * 1e12});

    return figures;
}
