// Lines of a sampled spectrum
#include "spectrum.h"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace pll {

double line_amplitude(const std::vector<double>& samples, double step, double frequency)
{
    const size_t count = samples.size();
    if (count < 4)
        throw std::runtime_error("too few samples for a spectrum");
    const double cycles = frequency * step * count;
    if (std::fabs(cycles - std::round(cycles)) > 1e-6 * cycles)
        throw std::runtime_error("the record is not a whole number of periods of the line");

    // Least-squares trend, so a slow drift leaks nothing into the line
    double sum_x = 0;
    double sum_y = 0;
    double sum_xx = 0;
    double sum_xy = 0;
    for (size_t i = 0; i < count; ++i) {
        const double x = double(i);
        sum_x += x;
        sum_y += samples[i];
        sum_xx += x * x;
        sum_xy += x * samples[i];
    }
    const double n = double(count);
    const double slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x * sum_x);
    const double offset = (sum_y - slope * sum_x) / n;

    // The rotating phasor is renewed from the angle now and then to keep it exact
    std::complex<double> total = 0;
    const std::complex<double> turn = std::polar(1.0, -2 * M_PI * frequency * step);
    std::complex<double> phasor = 1;
    for (size_t i = 0; i < count; ++i) {
        if (i % 1024 == 0)
            phasor = std::polar(1.0, -2 * M_PI * std::fmod(frequency * step * double(i), 1.0));
        total += (samples[i] - offset - slope * double(i)) * phasor;
        phasor *= turn;
    }
    return 2 * std::abs(total) / n;
}

double spur_dbc(double phase_peak)
{
    return 20 * std::log10(phase_peak / 2);
}

}  // namespace pll
