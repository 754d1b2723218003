// Closed-loop figures over the last reference periods
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>

namespace {

const double slot_pitch = 5e-9;
const double repeat_delay = 20e-9;

// Slots in use among the four, counting from the earliest group A firing
int slots_used(const std::vector<double>& firings, const std::vector<double>& references, double extra_delay,
               double offset, const std::string& name, std::ostream& notes)
{
    std::set<long> slots;
    int outside = 0;
    for (double t : firings) {
        const double delay = t - *latest_edge(references, t) - extra_delay;
        const long slot = std::lround((delay - offset) / slot_pitch);
        if (slot >= 0 && slot <= 3)
            slots.insert(slot);
        else
            ++outside;
    }
    if (outside > 0)
        notes << "loop: " << outside << " firings of " << name << " fall outside slots 0 to 3\n";
    return static_cast<int>(slots.size());
}

}  // namespace

Figures measure_loop(const Options& options, std::ostream& notes)
{
    const double vdd = options.number("vdd");
    const double threshold = options.number_or("threshold", vdd / 2);
    const double fref = options.number("fref");
    const double n = options.number("n");
    const int periods = options.count("periods");
    const double clk_ratio = options.number_or("clk-ratio", 1);

    if (options.files.size() != 1)
        throw MeasureError("loop: needs exactly one file");
    if (!(fref > 0 && n > 0))
        throw MeasureError("loop: --fref and --n must be positive");
    if (!(clk_ratio > 0))
        throw MeasureError("loop: --clk-ratio must be positive");
    if (periods < 4)
        throw MeasureError("loop: --periods must be at least 4");

    const Wave wave = read_wave(options.files.front());
    const double period = 1 / fref;
    const Signal supply = wave.signal(options.text("supply"));
    const Signal vctl = wave.signal(options.text("vctl"));
    const Signal swap = wave.signal(options.text("swap"));

    const std::vector<double> ref_edges = rising_edges(wave.signal(options.text("ref")), threshold);
    const std::vector<double> div_edges = rising_edges(wave.signal(options.text("div")), threshold);
    const std::vector<double> clk_edges = rising_edges(wave.signal(options.text("clk")), threshold);
    if (div_edges.empty())
        throw MeasureError("loop: no rising edge of " + options.text("div"));

    // Drop ref edges within half a period of the end, because swap is sampled there
    std::vector<double> usable;
    for (double t : ref_edges)
        if (t + period / 2 <= wave.end() + 1e-12)
            usable.push_back(t);
    if (usable.size() < static_cast<size_t>(periods))
        throw MeasureError("loop: " + std::to_string(usable.size()) + " rising edges of " + options.text("ref")
                           + " with half a period after them, " + std::to_string(periods) + " needed");
    const std::vector<double> references(usable.end() - periods, usable.end());
    const double first = references.front();
    const double last = references.back();

    // phase error, positive when div lags
    double error_sum = 0;
    double error_max = 0;
    for (double t_ref : references) {
        const double error = nearest_edge(div_edges, t_ref) - t_ref;
        error_sum += error;
        error_max = std::max(error_max, std::fabs(error));
    }
    const double error_mean = error_sum / periods;

    // output frequency and lock, where --clk may carry a divided copy of the output
    const std::vector<double> clk_window = edges_between(clk_edges, first, last);
    if (clk_window.size() < 2)
        throw MeasureError("loop: fewer than two rising edges of " + options.text("clk") + " in the window");
    const double f_out = clk_ratio * (clk_window.size() - 1) / (clk_window.back() - clk_window.front());

    const bool phase_locked = error_max < 0.5e-9;
    const bool frequency_locked = std::fabs(f_out - n * fref) / (n * fref) < 1e-3;

    // supply power, the source current being negative while it delivers
    const double power = -mean_over(supply, first, last) * vdd;

    // pump firings
    auto firings = [&](const std::string& option) {
        return edges_between(rising_edges(wave.signal(options.text(option)), threshold), first, last);
    };
    const std::vector<double> a_up = firings("fa-up");
    const std::vector<double> b_up = firings("fb-up");
    const std::vector<double> a_dn = firings("fa-dn");
    const std::vector<double> b_dn = firings("fb-dn");
    const double intervals = periods - 1;

    // slots
    if (a_up.empty())
        throw MeasureError("loop: no group A up firing in the window, so slots have no reference");
    double offset = period;
    for (double t : a_up)
        offset = std::min(offset, t - *latest_edge(references, t));
    const int slots_a = slots_used(a_up, references, 0, offset, options.text("fa-up"), notes);
    const int slots_b = slots_used(b_up, references, repeat_delay, offset, options.text("fb-up"), notes);

    // swap alternates within pairs of periods
    std::vector<bool> swapped;
    for (double t_ref : references)
        swapped.push_back(value_at(swap, t_ref + period / 2) >= threshold);
    bool pairs_ok = false;
    for (int alignment = 0; alignment < 2; ++alignment) {
        bool every_pair = true;
        for (int i = alignment; i + 1 < periods; i += 2)
            every_pair = every_pair && swapped[i] != swapped[i + 1];
        pairs_ok = pairs_ok || every_pair;
    }

    if (options.has("trace")) {
        const std::string path = options.text("trace");
        std::ofstream trace(path);
        trace << "t_ref_us,error_ns,vctl_v\n";
        for (double t_ref : ref_edges)
            trace << t_ref * 1e6 << ',' << (nearest_edge(div_edges, t_ref) - t_ref) * 1e9 << ','
                  << value_at(vctl, t_ref) << '\n';
        if (!trace)
            throw MeasureError("loop: cannot write " + path);
        notes << "loop: wrote " << path << '\n';
    }

    return {
        {"phase_error_ps", std::fabs(error_mean) * 1e12},
        {"phase_error_max_ps", error_max * 1e12},
        {"f_out_mhz", f_out * 1e-6},
        {"locked", (phase_locked && frequency_locked) ? 1.0 : 0.0},
        {"power_mw", power * 1e3},
        {"firings_a_up", a_up.size() / intervals},
        {"firings_b_up", b_up.size() / intervals},
        {"firings_a_dn", a_dn.size() / intervals},
        {"firings_b_dn", b_dn.size() / intervals},
        {"slots_a", static_cast<double>(slots_a)},
        {"slots_b", static_cast<double>(slots_b)},
        {"swap_pairs_ok", pairs_ok ? 1.0 : 0.0},
    };
}
