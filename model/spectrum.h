// Lines of a sampled spectrum
#pragma once

#include <vector>

namespace pll {

// Peak amplitude of the sinusoid at a frequency, from uniform samples that span a whole
// number of its periods (one bin of the DFT, after the mean and trend are taken out)
double line_amplitude(const std::vector<double>& samples, double step, double frequency);

// Sideband of a carrier phase-modulated by a small sinusoid of this peak, in dBc
double spur_dbc(double phase_peak);

}  // namespace pll
