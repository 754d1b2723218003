// Clock edges per divider period in a short run started near lock
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <cmath>

Figures measure_count(const Options& options, std::ostream& notes)
{
    const double vdd = options.number("vdd");
    const double threshold = options.number_or("threshold", vdd / 2);
    const double fref = options.number("fref");
    const int n = options.count("n");
    const int periods = options.count("periods");
    const std::string div_name = options.text("div");
    const std::string clk_name = options.text("clk");

    if (options.files.size() != 1)
        throw MeasureError("count: needs exactly one file");
    if (!(fref > 0 && n > 0))
        throw MeasureError("count: --fref and --n must be positive");
    if (periods < 1)
        throw MeasureError("count: --periods must be at least 1");

    const Wave wave = read_wave(options.files.front());
    const double period = 1 / fref;
    const Signal supply = wave.signal(options.text("supply"));
    const Signal vctl = wave.signal(options.text("vctl"));
    const std::vector<double> ref_edges = rising_edges(wave.signal(options.text("ref")), threshold);
    const std::vector<double> div_edges = rising_edges(wave.signal(div_name), threshold);
    const std::vector<double> clk_edges = rising_edges(wave.signal(clk_name), threshold);

    // A div edge lagging the last ref edge must still be in the run, so ref edges
    // within half a period of the end are dropped.
    std::vector<double> usable;
    for (double t : ref_edges)
        if (t + period / 2 <= wave.end() + 1e-12)
            usable.push_back(t);
    if (usable.size() < static_cast<size_t>(periods) + 1)
        throw MeasureError("count: " + std::to_string(usable.size()) + " rising edges of " + options.text("ref")
                           + " with half a period after them, " + std::to_string(periods + 1) + " needed");
    const double first = usable[usable.size() - periods - 1];
    const double last = usable.back();

    // edges per whole div period in the window
    const std::vector<double> divs = edges_between(div_edges, first - period / 2, last + period / 2);
    if (divs.size() < 2)
        throw MeasureError("count: no whole period of " + div_name + " between " + nanoseconds(first - period / 2)
                           + " and " + nanoseconds(last + period / 2));
    const PeriodCounts counts = count_per_period(divs, clk_edges);
    const size_t count_min = counts.least;
    const size_t count_max = counts.greatest;
    notes << "count: " << counts.periods << " periods of " << div_name << " counted\n";

    // phase error at both ends, positive when div lags
    auto error_at = [&](double t_ref) {
        if (div_edges.empty())
            throw MeasureError("count: no rising edge of " + div_name);
        const double error = nearest_edge(div_edges, t_ref) - t_ref;
        if (std::fabs(error) > period / 2)
            throw MeasureError("count: no rising edge of " + div_name + " within half a period of the ref edge at "
                               + nanoseconds(t_ref));
        return error;
    };
    const double error_start = error_at(first);
    const double error_end = error_at(last);
    if (std::fabs(error_start) < 50e-12)
        throw MeasureError("count: the phase error at " + nanoseconds(first) + " is "
                           + std::to_string(error_start * 1e12) + " ps, under 50 ps, so there is no error to correct");

    // vctl is sampled a nanosecond ahead of the ref edge, while the pump is idle
    const double vctl_change = value_at(vctl, last - 1e-9) - value_at(vctl, first - 1e-9);

    // A loop that corrects with the right sign shrinks the error. Near lock the vctl move over ten
    // periods is smaller than the pump's own offsets, so the error itself is judged.
    const bool correction_ok = std::fabs(error_end) <= 0.8 * std::fabs(error_start);

    // supply power, the source current being negative while it delivers
    const double power = -mean_over(supply, first, last) * vdd;

    return {
        {"count_min", static_cast<double>(count_min)},
        {"count_max", static_cast<double>(count_max)},
        {"count_ok", (count_min == static_cast<size_t>(n) && count_max == static_cast<size_t>(n)) ? 1.0 : 0.0},
        {"error_start_ps", error_start * 1e12},
        {"error_end_ps", error_end * 1e12},
        {"vctl_change_mv", vctl_change * 1e3},
        {"correction_ok", correction_ok ? 1.0 : 0.0},
        {"power_mw", power * 1e3},
    };
}
