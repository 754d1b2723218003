// Clock edges per divider period with the oscillator at its fastest
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <limits>

Figures measure_ratio(const Options& options, std::ostream& notes)
{
    const double vdd = options.number("vdd");
    const double threshold = options.number_or("threshold", vdd / 2);
    const double from = options.number("from-ns") * 1e-9;
    const std::string div_name = options.text("div");
    const std::string clk_name = options.text("clk");

    if (options.files.size() != 1)
        throw MeasureError("ratio: needs exactly one file");

    const Wave wave = read_wave(options.files.front());
    const std::vector<double> div_edges = rising_edges(wave.signal(div_name), threshold);
    const std::vector<double> clk_edges = rising_edges(wave.signal(clk_name), threshold);

    // whole div periods after the start-up
    const std::vector<double> divs = edges_between(div_edges, from, std::numeric_limits<double>::infinity());
    if (divs.size() < 2)
        throw MeasureError("ratio: fewer than two rising edges of " + div_name + " after " + nanoseconds(from));
    const PeriodCounts counts = count_per_period(divs, clk_edges);
    notes << "ratio: " << counts.periods << " periods of " << div_name << " counted from " << nanoseconds(divs.front())
          << '\n';

    // clk frequency over the same span
    const std::vector<double> clk_window = edges_between(clk_edges, divs.front(), divs.back());
    if (clk_window.size() < 2)
        throw MeasureError("ratio: fewer than two rising edges of " + clk_name + " between " + nanoseconds(divs.front())
                           + " and " + nanoseconds(divs.back()));
    const double f_clk = (clk_window.size() - 1) / (clk_window.back() - clk_window.front());

    return {
        {"ratio_min", static_cast<double>(counts.least)},
        {"ratio_max", static_cast<double>(counts.greatest)},
        {"div_periods", static_cast<double>(counts.periods)},
        {"f_clk_mhz", f_clk * 1e-6},
    };
}
