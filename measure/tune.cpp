// Behavioural oscillator fitted to one measured band
#include "modes.h"

#include "band.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <numeric>

namespace {

std::string spice_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string megahertz(double frequency)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g MHz", frequency * 1e-6);
    return text;
}

}  // namespace

BehaviouralVco fit_vco(const Band& band, double fnom, const std::string& node, const std::string& control,
                       const std::string& source)
{
    if (band.vctl.size() < 2)
        throw MeasureError("tune: at least two steps are needed for a curve");

    // points in rising vctl
    std::vector<size_t> order(band.vctl.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t x, size_t y) { return band.vctl[x] < band.vctl[y]; });
    std::vector<double> v, f;
    for (size_t i : order) {
        v.push_back(band.vctl[i]);
        f.push_back(band.frequency[i]);
    }

    // The loop relies on the frequency rising with vctl, so a curve that falls anywhere is refused.
    for (size_t i = 0; i + 1 < v.size(); ++i) {
        if (v[i + 1] - v[i] < 1e-6)
            throw MeasureError("tune: two steps give the same vctl of " + spice_number(v[i]) + " V");
        if (!(f[i + 1] > f[i]))
            throw MeasureError("tune: the frequency does not rise from vctl " + spice_number(v[i]) + " V to "
                               + spice_number(v[i + 1]) + " V (" + megahertz(f[i]) + " to "
                               + megahertz(f[i + 1]) + ")");
    }
    if (fnom < f.front() || fnom > f.back())
        throw MeasureError("tune: --fnom " + megahertz(fnom) + " lies outside the measured " + megahertz(f.front())
                           + " to " + megahertz(f.back()));

    BehaviouralVco vco;
    for (size_t i = 0; i + 1 < v.size(); ++i)
        vco.segments.push_back({v[i], f[i], (f[i + 1] - f[i]) / (v[i + 1] - v[i])});

    // crossing of fnom
    size_t crossing = 0;
    while (crossing + 1 < vco.segments.size() && fnom > f[crossing + 1])
        ++crossing;
    const Segment& nominal = vco.segments[crossing];
    vco.vnom = nominal.from + (fnom - nominal.frequency) / nominal.slope;

    // nested ternaries, the first and last pieces running on past the ends
    const std::string input = "v(" + control + ")";
    std::string curve;
    for (size_t i = 0; i < vco.segments.size(); ++i) {
        const Segment& segment = vco.segments[i];
        const std::string from = segment.from < 0 ? "(" + spice_number(segment.from) + ")"
                                                   : spice_number(segment.from);
        const std::string piece = spice_number(segment.frequency) + " + (" + input + " - " + from + ")*"
                                  + spice_number(segment.slope);
        if (vco.segments.size() == 1)
            curve = "(" + piece + ")";
        else if (i + 1 < vco.segments.size())
            curve += "(" + input + " < " + spice_number(vco.segments[i + 1].from) + " ? " + piece + " : ";
        else
            curve += piece + std::string(vco.segments.size() - 1, ')');
    }

    vco.deck = "* behavioural oscillator phase fitted by measure tune from " + source + "\n"
               + ".param vco_fnom=" + spice_number(fnom) + " vco_vnom=" + spice_number(vco.vnom) + "\n"
               + "bvco_excess 0 " + node + " i = 1e-9*(" + curve + " - vco_fnom)\n"
               + "cvco_excess " + node + " 0 1e-9\n";
    return vco;
}

Figures measure_tune(const Options& options, std::ostream& notes)
{
    const Stepping stepping = read_stepping(options);
    const double fnom = options.number("fnom");
    const std::string node = options.text("node");
    const std::string control = options.text("control");
    const std::string path = options.text("spice");

    if (options.files.size() != 1)
        throw MeasureError("tune: needs exactly one file");
    if (!(fnom > 0))
        throw MeasureError("tune: --fnom must be positive");

    const Wave wave = read_wave(options.files.front());
    const Band band = measure_band(wave, stepping, "tune");
    const BehaviouralVco vco = fit_vco(band, fnom, node, control, wave.path);

    std::ofstream spice(path);
    spice << vco.deck;
    spice.close();
    if (!spice)
        throw MeasureError("tune: cannot write " + path);
    notes << "tune: wrote " << path << '\n';

    return {
        {"tune_f_min_mhz", band.low() * 1e-6},
        {"tune_f_max_mhz", band.high() * 1e-6},
        {"tune_vnom_v", vco.vnom},
    };
}
