// Block behaviour from the measured parameters
#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace pll {

// Fritsch-Carlson slopes keep the curve monotone between points, so the ring never
// shows a gain that the measurement does not have.
Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)), m_(x_.size(), 0)
{
    const size_t n = x_.size();
    if (n < 2) {
        m_.assign(n, 0);
        return;
    }
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    m_[0] = secant[0];
    m_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        m_[i] = secant[i - 1] * secant[i] <= 0 ? 0 : (secant[i - 1] + secant[i]) / 2;
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            m_[i] = m_[i + 1] = 0;
            continue;
        }
        const double a = m_[i] / secant[i];
        const double b = m_[i + 1] / secant[i];
        const double length = std::hypot(a, b);
        if (length > 3) {
            m_[i] = 3 * a / length * secant[i];
            m_[i + 1] = 3 * b / length * secant[i];
        }
    }
}

double Curve::value(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    const size_t i = std::upper_bound(x_.begin(), x_.end(), at) - x_.begin() - 1;
    const double h = x_[i + 1] - x_[i];
    const double u = (at - x_[i]) / h;
    const double u2 = u * u;
    const double u3 = u2 * u;
    return (2 * u3 - 3 * u2 + 1) * y_[i] + (u3 - 2 * u2 + u) * h * m_[i] + (-2 * u3 + 3 * u2) * y_[i + 1] +
           (u3 - u2) * h * m_[i + 1];
}

double Curve::slope(double at) const
{
    if (at < x_.front() || at > x_.back())
        return 0;
    size_t i = std::upper_bound(x_.begin(), x_.end(), at) - x_.begin();
    i = std::min(std::max<size_t>(i, 1), x_.size() - 1) - 1;
    const double h = x_[i + 1] - x_[i];
    const double u = (at - x_[i]) / h;
    const double u2 = u * u;
    return ((6 * u2 - 6 * u) * y_[i] + (3 * u2 - 4 * u + 1) * h * m_[i] + (-6 * u2 + 6 * u) * y_[i + 1] +
            (3 * u2 - 2 * u) * h * m_[i + 1]) /
           h;
}

std::optional<double> Curve::solve(double target) const
{
    if (target < y_.front() || target > y_.back())
        return std::nullopt;
    double low = x_.front();
    double high = x_.back();
    for (int i = 0; i < 100; ++i) {
        const double middle = (low + high) / 2;
        (value(middle) < target ? low : high) = middle;
    }
    return (low + high) / 2;
}

Blocks::Blocks(const Params& params) : params_(params), ring_(band_count)
{
    for (int band = 0; band < band_count; ++band) {
        std::vector<double> vctl;
        std::vector<double> frequency;
        for (const auto& point : params_.ring[band]) {
            vctl.push_back(point.vctl);
            frequency.push_back(point.frequency);
        }
        if (!vctl.empty())
            ring_[band] = Curve(vctl, frequency);
    }
}

double Blocks::ring_frequency(int band, double vctl) const
{
    return ring_.at(band).value(vctl);
}

double Blocks::ring_slope(int band, double vctl) const
{
    return ring_.at(band).slope(vctl);
}

PumpCurrent Blocks::pump_current(int code, double vctl) const
{
    const auto found = params_.pump_i.find(code);
    if (found == params_.pump_i.end())
        throw ParameterError("pump_i code " + std::to_string(code) + " is needed but missing");
    const auto& points = found->second;
    if (vctl <= points.front().vctl)
        return {points.front().up, points.front().down};
    if (vctl >= points.back().vctl)
        return {points.back().up, points.back().down};
    size_t i = 1;
    while (points[i].vctl < vctl)
        ++i;
    const auto& a = points[i - 1];
    const auto& b = points[i];
    const double u = (vctl - a.vctl) / (b.vctl - a.vctl);
    return {a.up + u * (b.up - a.up), a.down + u * (b.down - a.down)};
}

double Blocks::charge_error(int code, bool swap) const
{
    const auto found = params_.pump_q.find(code);
    if (found == params_.pump_q.end())
        throw ParameterError("pump_q code " + std::to_string(code) + " is needed but missing");
    const PumpCurrent current = pump_current(code, pump_q_vctl);
    return found->second[swap ? 1 : 0] - (current.up - current.down) * lock_steering_width();
}

Tap Blocks::tap(int line, int code, int index) const
{
    const auto& codes = params_.line.at(line);
    code = std::clamp(code, 0, code_max);
    auto after = codes.lower_bound(code);
    if (after->first == code)
        return {after->second[index].delay, after->second[index].width};
    auto before = std::prev(after);
    const double u = trim_position(code, before->first, after->first);
    const auto& a = before->second[index];
    const auto& b = after->second[index];
    return {a.delay + u * (b.delay - a.delay), a.width + u * (b.width - a.width)};
}

double Blocks::sampler_clock(int line, int code) const
{
    const auto& codes = params_.sampler_clock.at(line);
    if (codes.empty())
        throw ParameterError(std::string("sampler_clock of line ") + (line == 0 ? "A" : "B") +
                             " is needed but missing");
    code = std::clamp(code, 0, code_max);
    auto after = codes.lower_bound(code);
    if (after == codes.end())
        return std::prev(after)->second;
    if (after->first == code || after == codes.begin())
        return after->second;
    auto before = std::prev(after);
    const double u = trim_position(code, before->first, after->first);
    return before->second + u * (after->second - before->second);
}

int Blocks::nearest_band(double frequency) const
{
    int best = -1;
    double distance = std::numeric_limits<double>::infinity();
    for (int band = 0; band < band_count; ++band) {
        if (!has_band(band))
            continue;
        const double gap = std::fabs(ring_frequency(band, params_.vhold) - frequency);
        if (gap < distance) {
            distance = gap;
            best = band;
        }
    }
    return best;
}

int Blocks::trimmed_code(int line) const
{
    int best = 0;
    for (int code = 0; code <= code_max; ++code)
        if (tap(line, code, 8).delay - sampler_clock(line, code) >= t_ref - params_.sampler_offset)
            best = code;
    return best;
}

}  // namespace pll
