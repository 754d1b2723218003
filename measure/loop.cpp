// Closed-loop figures over the last reference periods
#include "modes.h"

#include "edges.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace {

const double slot_pitch = 5e-9;
const double repeat_delay = 20e-9;

// Slots in use among the four, counting from the earliest group A firing. Each firing is timed from
// the reference edge whose PFD pulse made it, because the last slots of group B fire after the next
// reference edge.
int slots_used(const std::vector<double>& firings, const std::vector<double>& references, double extra_delay,
               double offset, const std::string& name, std::ostream& notes)
{
    std::set<long> slots;
    int outside = 0;
    for (double t : firings) {
        const double* made_by = latest_edge(references, t - extra_delay);
        if (made_by == nullptr) {
            ++outside;
            continue;
        }
        const double delay = t - *made_by - extra_delay;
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

struct Tail {
    double amplitude = 0;
    double tau = 0;
    double rms = 0;
};

// Least-squares fit of error = offset + amplitude exp(-(t - t_hold) / tau), so that the amplitude
// is the tail left at the start of the hold. The loop's slow pole sits near 1 / (R Cz), about
// 0.8 us, so tau is searched from 0.1 to 3 us. A longer tau would let noise pass for a tail.
Tail fit_tail(const std::vector<double>& times, const std::vector<double>& errors, double t_hold)
{
    const size_t count = times.size();
    double error_mean = 0;
    for (double e : errors)
        error_mean += e / count;
    double total = 0;
    for (double e : errors)
        total += (e - error_mean) * (e - error_mean);

    Tail best;
    double best_explained = -1;
    const int steps = 400;
    for (int i = 0; i <= steps; ++i) {
        const double tau = 0.1e-6 * std::pow(30.0, static_cast<double>(i) / steps);
        std::vector<double> x(count);
        double x_mean = 0;
        for (size_t k = 0; k < count; ++k) {
            x[k] = std::exp(-(times[k] - t_hold) / tau);
            x_mean += x[k] / count;
        }
        double sxx = 0;
        double sxy = 0;
        for (size_t k = 0; k < count; ++k) {
            sxx += (x[k] - x_mean) * (x[k] - x_mean);
            sxy += (x[k] - x_mean) * (errors[k] - error_mean);
        }
        if (!(sxx > 0))
            continue;
        const double explained = sxy * sxy / sxx;
        if (explained > best_explained) {
            best_explained = explained;
            best.amplitude = sxy / sxx;
            best.tau = tau;
            best.rms = std::sqrt(std::max(0.0, total - explained) / count);
        }
    }
    if (best_explained < 0)
        throw MeasureError("loop: the tail fit found no usable time constant");
    return best;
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
    const double tail_from = options.number("tail-from-us") * 1e-6;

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

    // slow tail left at the start of the hold, fitted from --tail-from-us to the end
    std::vector<double> fit_times;
    std::vector<double> fit_errors;
    int before_hold = 0;
    for (double t_ref : usable) {
        if (t_ref < tail_from)
            continue;
        fit_times.push_back(t_ref);
        fit_errors.push_back(nearest_edge(div_edges, t_ref) - t_ref);
        before_hold += t_ref < first ? 1 : 0;
    }
    if (before_hold < 5)
        throw MeasureError("loop: " + std::to_string(before_hold) + " periods between --tail-from-us and the hold,"
                           " at least 5 needed for the tail fit");
    const Tail tail = fit_tail(fit_times, fit_errors, first);
    const double tail_start = tail.amplitude * std::exp((first - fit_times.front()) / tail.tau);

    // the same drift seen without a fit: the hold's second half against its first
    const int early = periods / 2;
    double early_sum = 0;
    double late_sum = 0;
    for (int i = 0; i < periods; ++i) {
        const double error = nearest_edge(div_edges, references[i]) - references[i];
        (i < early ? early_sum : late_sum) += error;
    }
    const double drift = late_sum / (periods - early) - early_sum / early;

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
        offset = std::min(offset, t - *latest_edge(usable, t));
    const int slots_a = slots_used(a_up, usable, 0, offset, options.text("fa-up"), notes);
    const int slots_b = slots_used(b_up, usable, repeat_delay, offset, options.text("fb-up"), notes);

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
        {"hold_mean_ps", error_mean * 1e12},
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
        {"tail_ps", std::fabs(tail.amplitude) * 1e12},
        {"tail_start_ps", std::fabs(tail_start) * 1e12},
        {"tail_tau_us", tail.tau * 1e6},
        {"tail_fit_rms_ps", tail.rms * 1e12},
        {"hold_drift_ps", drift * 1e12},
    };
}

namespace {

// One column of a comma-separated trace with a header line, every row complete and numeric
std::vector<double> trace_column(const std::string& path, const std::string& column)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("agree: cannot open " + path);
    auto cells = [](const std::string& line) {
        std::vector<std::string> parts;
        std::stringstream stream(line);
        std::string part;
        while (std::getline(stream, part, ','))
            parts.push_back(part);
        return parts;
    };
    std::string line;
    if (!std::getline(file, line))
        throw MeasureError("agree: " + path + " is empty");
    const std::vector<std::string> header = cells(line);
    const auto found = std::find(header.begin(), header.end(), column);
    if (found == header.end())
        throw MeasureError("agree: " + path + " has no column " + column);
    const size_t index = found - header.begin();

    std::vector<double> values;
    size_t number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty())
            continue;
        const std::vector<std::string> row = cells(line);
        const std::string where = path + ":" + std::to_string(number);
        if (row.size() != header.size())
            throw MeasureError("agree: " + where + " has " + std::to_string(row.size()) + " fields, not "
                               + std::to_string(header.size()));
        char* stop = nullptr;
        const double value = std::strtod(row[index].c_str(), &stop);
        if (stop == row[index].c_str() || *stop != '\0' || !std::isfinite(value))
            throw MeasureError("agree: " + where + ": '" + row[index] + "' is not a number");
        values.push_back(value);
    }
    return values;
}

}  // namespace

Figures measure_agree(const Options& options, std::ostream& notes)
{
    const double step = options.number("step-ns") * 1e-9;
    const double from = options.number("from-us") * 1e-6;
    const double period = 1 / options.number("fref");
    if (!(std::fabs(step) > 0))
        throw MeasureError("agree: --step-ns must not be zero");
    if (!options.files.empty())
        throw MeasureError("agree: takes no file beyond --transistor and --model");

    const std::vector<double> times = trace_column(options.text("transistor"), "t_ref_us");
    const std::vector<double> transistor = trace_column(options.text("transistor"), "error_ns");
    const std::vector<double> model = trace_column(options.text("model"), "error_ns");

    // the transistor run's period 0 is its ref edge nearest --from-us
    size_t first = 0;
    for (size_t k = 0; k < times.size(); ++k)
        if (std::fabs(times[k] * 1e-6 - from) < std::fabs(times[first] * 1e-6 - from))
            first = k;
    if (times.empty() || std::fabs(times[first] * 1e-6 - from) > period / 2)
        throw MeasureError("agree: no ref edge of the transistor run within half a period of --from-us");

    const size_t periods = std::min(transistor.size() - first, model.size());
    if (periods < 10)
        throw MeasureError("agree: " + std::to_string(periods) + " periods to compare, at least 10 needed");

    double worst = 0;
    size_t worst_period = 0;
    for (size_t k = 0; k < periods; ++k) {
        const double difference = std::fabs(transistor[first + k] - model[k]) * 1e-9;
        if (difference > worst) {
            worst = difference;
            worst_period = k;
        }
    }
    notes << "agree: " << periods << " periods compared, the largest difference in period " << worst_period << '\n';

    return {
        {"model_error_pct", 100 * worst / std::fabs(step)},
        {"model_error_period", static_cast<double>(worst_period)},
        {"model_periods", static_cast<double>(periods)},
    };
}
