#include "edges.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace {

// Samples at or above the threshold count as high, so rising and falling edges always alternate
std::vector<double> crossings(const Signal& signal, double threshold, bool rising)
{
    const std::vector<double>& t = *signal.time;
    const std::vector<double>& v = *signal.value;
    std::vector<double> edges;

    for (size_t i = 1; i < t.size(); ++i) {
        const bool was_high = v[i - 1] >= threshold;
        const bool is_high = v[i] >= threshold;
        if (was_high == is_high || is_high != rising)
            continue;
        const double fraction = (threshold - v[i - 1]) / (v[i] - v[i - 1]);
        edges.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
    }
    return edges;
}

}  // namespace

std::string nanoseconds(double t)
{
    std::ostringstream text;
    text << t * 1e9 << " ns";
    return text.str();
}

std::vector<double> rising_edges(const Signal& signal, double threshold)
{
    return crossings(signal, threshold, true);
}

std::vector<double> falling_edges(const Signal& signal, double threshold)
{
    return crossings(signal, threshold, false);
}

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), from);
    const auto last = std::lower_bound(first, edges.end(), to);
    return {first, last};
}

double nearest_edge(const std::vector<double>& edges, double t)
{
    const auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        return *after;
    if (after == edges.end())
        return edges.back();
    const double before = *(after - 1);
    return (t - before <= *after - t) ? before : *after;
}

const double* latest_edge(const std::vector<double>& edges, double t)
{
    const auto after = std::upper_bound(edges.begin(), edges.end(), t);
    return after == edges.begin() ? nullptr : &*(after - 1);
}

PeriodCounts count_per_period(const std::vector<double>& divs, const std::vector<double>& clk_edges)
{
    PeriodCounts counts;
    for (size_t k = 0; k + 1 < divs.size(); ++k) {
        const size_t count = edges_between(clk_edges, divs[k], divs[k + 1]).size();
        counts.least = (k == 0) ? count : std::min(counts.least, count);
        counts.greatest = std::max(counts.greatest, count);
        ++counts.periods;
    }
    return counts;
}

double value_at(const Signal& signal, double t)
{
    const std::vector<double>& time = *signal.time;
    const std::vector<double>& value = *signal.value;

    // ngspice can stop a hair short of tstop, so allow a picosecond of slack at either end
    const double slack = 1e-12;
    if (t < time.front() - slack || t > time.back() + slack)
        throw MeasureError(signal.name + " sampled at " + nanoseconds(t) + ", outside the run ("
                           + nanoseconds(time.front()) + " to " + nanoseconds(time.back()) + ")");
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();

    const size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

double mean_over(const Signal& signal, double from, double to)
{
    if (!(to > from))
        throw MeasureError(signal.name + ": empty averaging window at " + nanoseconds(from));

    const std::vector<double>& time = *signal.time;
    const std::vector<double>& value = *signal.value;

    // trapezoids over the samples inside, plus the interpolated ends
    double area = 0;
    double t_previous = from;
    double v_previous = value_at(signal, from);
    const size_t first = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (size_t i = first; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (v_previous + value[i]) * (time[i] - t_previous);
        t_previous = time[i];
        v_previous = value[i];
    }
    area += 0.5 * (v_previous + value_at(signal, to)) * (to - t_previous);

    return area / (to - from);
}
