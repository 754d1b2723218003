// Clock edges per divider period in a short run started near lock
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace {

// Periods whose error is smaller than this are not judged, because the pump's own up/dn offset
// (a few fC a period) is then a large share of I_cp x error.
const double judge_error = 100e-12;
const double ratio_low = 0.5;
const double ratio_high = 2;
const int judged_least = 3;

}  // namespace

Figures measure_count(const Options& options, std::ostream& notes)
{
    const double vdd = options.number("vdd");
    const double threshold = options.number_or("threshold", vdd / 2);
    const double fref = options.number("fref");
    const int n = options.count("n");
    const int periods = options.count("periods");
    const std::string div_name = options.text("div");
    const std::string clk_name = options.text("clk");
    const double cz = options.number("cz");
    const double cp = options.number("cp");
    const double icp = options.number("icp");
    const double start_error = options.number("start-ns") * 1e-9;

    if (options.files.size() != 1)
        throw MeasureError("count: needs exactly one file");
    if (!(fref > 0 && n > 0))
        throw MeasureError("count: --fref and --n must be positive");
    if (periods < 1)
        throw MeasureError("count: --periods must be at least 1");
    if (!(cz > 0 && cp > 0 && icp > 0))
        throw MeasureError("count: --cz, --cp and --icp must be positive");

    const Wave wave = read_wave(options.files.front());
    const double period = 1 / fref;
    const Signal supply = wave.signal(options.text("supply"));
    const Signal vctl = wave.signal(options.text("vctl"));
    const Signal vz = wave.signal(options.text("vz"));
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
    // The run must start where the bench put it, or the divider phase did not carry over
    const double error_first = error_at(usable.front());
    if (std::fabs(error_first - start_error) > 100e-12)
        throw MeasureError("count: the run starts " + std::to_string(error_first * 1e12) + " ps off at "
                           + nanoseconds(usable.front()) + ", not the " + std::to_string(start_error * 1e12)
                           + " ps that --start-ns gives");
    const double error_start = error_at(first);
    const double error_end = error_at(last);

    // Net charge into the filter in each period, from its own node voltages. The bounds sit a
    // nanosecond ahead of each ref edge, where the pump is idle.
    auto stored = [&](double t) { return cz * value_at(vz, t) + cp * value_at(vctl, t); };
    std::vector<double> window(usable.end() - periods - 1, usable.end());
    std::vector<double> errors;
    std::vector<double> charges;
    double ratio_min = 0;
    double ratio_max = 0;
    int judged = 0;
    bool every_period = true;
    for (int k = 0; k < periods; ++k) {
        const double error = error_at(window[k]);
        const double charge = stored(window[k + 1] - 1e-9) - stored(window[k] - 1e-9);
        errors.push_back(error);
        charges.push_back(charge);
        if (std::fabs(error) < judge_error)
            continue;
        const double ratio = charge / (icp * error);
        ratio_min = judged == 0 ? ratio : std::min(ratio_min, ratio);
        ratio_max = judged == 0 ? ratio : std::max(ratio_max, ratio);
        every_period = every_period && ratio >= ratio_low - 1e-6 && ratio <= ratio_high + 1e-6;
        ++judged;
    }
    if (judged == 0)
        notes << "count: no period with an error of 100 ps or more, so no charge was judged\n";
    const bool correction_ok = every_period && judged >= judged_least;

    if (options.has("trace")) {
        const std::string path = options.text("trace");
        std::ofstream trace(path);
        trace << "t_ref_us,error_ps,charge_fc,expected_fc\n";
        for (int k = 0; k < periods; ++k)
            trace << window[k] * 1e6 << ',' << errors[k] * 1e12 << ',' << charges[k] * 1e15 << ','
                  << icp * errors[k] * 1e15 << '\n';
        if (!trace)
            throw MeasureError("count: cannot write " + path);
        notes << "count: wrote " << path << '\n';
    }

    // supply power, the source current being negative while it delivers
    const double power = -mean_over(supply, first, last) * vdd;

    return {
        {"count_min", static_cast<double>(count_min)},
        {"count_max", static_cast<double>(count_max)},
        {"count_ok", (count_min == static_cast<size_t>(n) && count_max == static_cast<size_t>(n)) ? 1.0 : 0.0},
        {"error_start_ps", error_start * 1e12},
        {"error_end_ps", error_end * 1e12},
        {"error_first_ps", error_first * 1e12},
        {"charge_periods", static_cast<double>(judged)},
        {"charge_ratio_min", ratio_min},
        {"charge_ratio_max", ratio_max},
        {"correction_ok", correction_ok ? 1.0 : 0.0},
        {"power_mw", power * 1e3},
    };
}
