// Unit tests for measure, on synthetic waveforms with known figures
#include "band.h"
#include "edges.h"
#include "modes.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

namespace {

int passed = 0;
int failed = 0;
std::string measure_binary;
std::string cases;
std::string scratch;

void check(const std::string& what, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << what << (detail.empty() ? "" : ": " + detail) << '\n';
}

void check_near(const std::string& what, double got, double expected, double tolerance)
{
    std::ostringstream detail;
    detail << "got " << got << ", expected " << expected << " within " << tolerance;
    check(what, std::fabs(got - expected) <= tolerance, detail.str());
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Piecewise-linear waveforms
struct Pwl {
    std::vector<std::pair<double, double>> points;

    double at(double t) const
    {
        if (t <= points.front().first)
            return points.front().second;
        if (t >= points.back().first)
            return points.back().second;
        const auto after = std::upper_bound(points.begin(), points.end(), std::make_pair(t, -1e300));
        const auto before = after - 1;
        const double fraction = (t - before->first) / (after->first - before->first);
        return before->second + fraction * (after->second - before->second);
    }
};

const double vdd = 1.8;
const double ramp = 20e-12;
const double ns = 1e-9;
const double ps = 1e-12;

// Rail-to-rail pulses, each given by its rising crossing of vdd/2 and its width at vdd/2
Pwl pulses(std::vector<std::pair<double, double>> list)
{
    std::sort(list.begin(), list.end());
    Pwl wave{{{0, 0}}};
    for (const auto& [rise, width] : list) {
        wave.points.push_back({rise - ramp / 2, 0});
        wave.points.push_back({rise + ramp / 2, vdd});
        wave.points.push_back({rise + width - ramp / 2, vdd});
        wave.points.push_back({rise + width + ramp / 2, 0});
    }
    return wave;
}

// The high time drifts from 30 % to 60 % of the period, so falling edges are not
// spaced like the rising ones and a clock measured on the wrong edge gives itself away.
std::vector<std::pair<double, double>> clock_pulses(double first, double period, double until)
{
    int count = 0;
    while (first + count * period + 0.6 * period + ramp < until)
        ++count;
    std::vector<std::pair<double, double>> list;
    for (int i = 0; i < count; ++i)
        list.push_back({first + i * period, period * (0.3 + 0.3 * i / count)});
    return list;
}

// A level that moves to each new value over one ramp
Pwl levels(double initial, const std::vector<std::pair<double, double>>& changes)
{
    Pwl wave{{{0, initial}}};
    double value = initial;
    for (const auto& [t, next] : changes) {
        wave.points.push_back({t, value});
        wave.points.push_back({t + ramp, next});
        value = next;
    }
    return wave;
}

// wrdata layout, sampled at the union of every breakpoint so interpolation is exact
void write_wave(const std::string& path, double end, const std::vector<std::pair<std::string, Pwl>>& columns)
{
    std::vector<double> all{0, end};
    for (const auto& column : columns)
        for (const auto& point : column.second.points)
            if (point.first > 0 && point.first < end)
                all.push_back(point.first);
    std::sort(all.begin(), all.end());
    std::vector<double> grid;
    for (double t : all)
        if (grid.empty() || t - grid.back() > 1e-15)
            grid.push_back(t);

    std::ofstream file(path);
    file << "time";
    for (const auto& column : columns)
        file << ' ' << column.first;
    file << '\n';
    char number[32];
    for (double t : grid) {
        std::snprintf(number, sizeof number, "%.15e", t);
        file << number;
        for (const auto& column : columns) {
            std::snprintf(number, sizeof number, " %.12e", column.second.at(t));
            file << number;
        }
        file << '\n';
    }
}

// In-process run, keeping stdout and stderr apart
struct Result {
    int status = -1;
    std::string out;
    std::string notes;
    std::map<std::string, double> figures;
};

Result measure(const std::string& what, const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream notes;
    Result result;
    result.status = run_measure(arguments, out, notes);
    result.out = out.str();
    result.notes = notes.str();

    std::istringstream lines(result.out);
    std::string line;
    bool only_figures = true;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=" && (fields >> std::ws).eof())
            result.figures[name] = value;
        else
            only_figures = false;
    }
    const bool says_error = std::regex_search(result.out, std::regex("\\b[Ee]rror\\b"));
    check(what + ": stdout holds only figures", only_figures && !says_error, result.out);
    return result;
}

void check_figure(const std::string& what, const Result& result, const std::string& name, double expected,
                  double tolerance)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check(what + ": " + name, false, "missing (status " + std::to_string(result.status) + ") " + result.notes);
        return;
    }
    check_near(what + ": " + name, found->second, expected, tolerance);
}

void check_fails(const std::string& what, const Result& result, const std::string& message)
{
    check(what + ": exit 2", result.status == 2, "status " + std::to_string(result.status));
    check(what + ": no figures", result.out.empty(), result.out);
    check(what + ": says why", contains(result.notes, message), result.notes);
}

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += (c == '\'') ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The built tool, to see the real exit status
void check_binary_fails(const std::string& what, const std::vector<std::string>& arguments,
                        const std::string& message)
{
    std::string command = quote(measure_binary);
    for (const std::string& argument : arguments)
        command += ' ' + quote(argument);
    const std::string out = scratch + "/binary.out";
    const std::string err = scratch + "/binary.err";
    command += " >" + quote(out) + " 2>" + quote(err);

    const int status = std::system(command.c_str());
    const int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    check(what + ": exit 2", code == 2, "exit " + std::to_string(code));
    check(what + ": nothing on stdout", slurp(out).empty(), slurp(out));
    check(what + ": says why on stderr", contains(slurp(err), message), slurp(err));
}

// Edges and averages

void test_edges()
{
    const std::vector<double> time{0, 1 * ns, 2 * ns, 3 * ns, 4 * ns, 5 * ns, 6 * ns, 7 * ns};
    const std::vector<double> value{0, 1.8, 1.8, 0, 0, 0.9, 1.8, 0};
    const Signal signal{"v(x)", &time, &value};

    // rising at 0.5 ns and 5 ns (a sample exactly on the threshold counts as high)
    const std::vector<double> rising = rising_edges(signal, 0.9);
    check("edges: two rising", rising.size() == 2);
    if (rising.size() == 2) {
        check_near("edges: first rising", rising[0], 0.5 * ns, 1e-18);
        check_near("edges: second rising", rising[1], 5.0 * ns, 1e-18);
    }

    // falling at 2.5 ns and 6.5 ns
    const std::vector<double> falling = falling_edges(signal, 0.9);
    check("edges: two falling", falling.size() == 2);
    if (falling.size() == 2) {
        check_near("edges: first falling", falling[0], 2.5 * ns, 1e-18);
        check_near("edges: second falling", falling[1], 6.5 * ns, 1e-18);
    }

    // a lower threshold moves the crossing to 0.25 ns
    check_near("edges: threshold 0.45 V", rising_edges(signal, 0.45).front(), 0.25 * ns, 1e-18);

    // window is half open, [0.5 ns, 5 ns)
    check("edges: between", edges_between(rising, 0.5 * ns, 5 * ns).size() == 1);
    check_near("edges: nearest to 3 ns", nearest_edge(rising, 3 * ns), 5 * ns, 1e-18);
    check_near("edges: nearest to 2 ns", nearest_edge(rising, 2 * ns), 0.5 * ns, 1e-18);

    // (0 + 1.8)/2 over 1 ns, then 1.8 over 1 ns: mean 1.35
    check_near("mean: 0 to 2 ns", mean_over(signal, 0, 2 * ns), 1.35, 1e-12);
    // (0.9 + 1.8)/2 over 0.5 ns, then 1.8 over 0.5 ns: mean 1.575
    check_near("mean: 0.5 to 1.5 ns", mean_over(signal, 0.5 * ns, 1.5 * ns), 1.575, 1e-12);
    check_near("sample: 0.5 ns", value_at(signal, 0.5 * ns), 0.9, 1e-12);

    bool thrown = false;
    try {
        value_at(signal, 8 * ns);
    } catch (const MeasureError&) {
        thrown = true;
    }
    check("sample: past the end throws", thrown);
}

// Reader

void test_reader()
{
    const Wave wave = read_wave(cases + "/wave_good.dat");
    check("reader: three columns", wave.names.size() == 3);
    check("reader: four rows", wave.time().size() == 4);
    check_near("reader: v(clk) at 3 ns", value_at(wave.signal("v(clk)"), 3 * ns), 1.8, 1e-12);
    check_near("reader: names ignore case", value_at(wave.signal("V(CLK)"), 1 * ns), 1.8, 1e-12);

    auto message = [](const std::string& file) {
        try {
            read_wave(cases + "/" + file);
        } catch (const MeasureError& problem) {
            return std::string(problem.what());
        }
        return std::string("no exception");
    };
    check("reader: garbled names the token", contains(message("wave_garbled.dat"), "'1.8x'"));
    check("reader: short row names the line", contains(message("wave_short_row.dat"), ":3:"));
    check("reader: backwards time", contains(message("wave_backwards.dat"), "time does not increase"));

    // every bad input must leave the tool with exit 2
    const std::vector<std::string> ring{"ring", "--vdd", "1.8", "--steps", "0.9,1.1,1.3", "--step-ns", "1",
                                        "--window-ns", "1", "--vhold", "1.1", "--clk", "v(clk)", "--vctl",
                                        "v(vctl)"};
    auto with = [&](std::vector<std::string> arguments, const std::string& file) {
        arguments.push_back(file);
        arguments.push_back(file);
        return arguments;
    };
    check_binary_fails("missing file", with(ring, cases + "/wave_absent.dat"), "cannot open");
    check_binary_fails("empty file", with(ring, cases + "/wave_empty.dat"), "empty file");
    check_binary_fails("header only", with(ring, cases + "/wave_header_only.dat"), "no data rows");
    check_binary_fails("garbled number", with(ring, cases + "/wave_garbled.dat"), "is not a number");
    check_binary_fails("short row", with(ring, cases + "/wave_short_row.dat"), "values in a row of 3");
    check_binary_fails("backwards time", with(ring, cases + "/wave_backwards.dat"), "time does not increase");

    std::vector<std::string> missing_column = with(ring, cases + "/wave_good.dat");
    missing_column[12] = "v(nope)";
    check_binary_fails("missing column", missing_column, "no column 'v(nope)'");

    check_binary_fails("no mode", {}, "no mode");
    check_binary_fails("unknown option", {"ring", "--speed", "1"}, "unknown option --speed");
}

// Ring: one file a band, vctl held for 50 ns a step

std::string write_band(const std::string& name, const std::vector<double>& steps, const std::vector<double>& mhz)
{
    const double step = 50 * ns;
    std::vector<std::pair<double, double>> clk;
    std::vector<std::pair<double, double>> vctl;
    for (size_t i = 0; i < steps.size(); ++i) {
        const double start = i * step;
        if (i > 0)
            vctl.push_back({start, steps[i]});
        if (mhz[i] == 0)
            continue;
        const std::vector<std::pair<double, double>> step_clk =
            clock_pulses(start + 1 * ns, 1 / (mhz[i] * 1e6), start + step);
        clk.insert(clk.end(), step_clk.begin(), step_clk.end());
    }
    const std::string path = scratch + "/" + name;
    write_wave(path, steps.size() * step, {{"v(clk)", pulses(clk)}, {"v(vctl)", levels(steps[0], vctl)}});
    return path;
}

const std::string ring_steps = "0.7,0.8,0.9,1.0,1.05,1.1,1.15,1.2,1.25,1.3";

std::vector<std::string> ring_command(const std::vector<std::string>& files, const std::string& vhold = "1.1")
{
    std::vector<std::string> arguments{"ring", "--vdd", "1.8", "--steps", ring_steps, "--step-ns", "50",
                                       "--window-ns", "30", "--vhold", vhold, "--clk", "v(clk)", "--vctl",
                                       "v(vctl)"};
    arguments.insert(arguments.end(), files.begin(), files.end());
    return arguments;
}

// A band that is nearly flat (0.2 per volt) up to a knee at 0.9 V and has K_vco/f = slope above it,
// with hold_mhz at vctl 1.1 V
struct KneeBand {
    double hold_mhz;
    double slope;

    double mhz(double v) const
    {
        const double knee = hold_mhz * std::exp(slope * (0.9 - 1.1));
        return v < 0.9 ? knee * std::exp(0.2 * (v - 0.9)) : hold_mhz * std::exp(slope * (v - 1.1));
    }
    double span_low() const { return mhz(0.9); }
    double span_high() const { return mhz(1.3); }
};

std::string write_knee_band(const std::string& name, const KneeBand& band)
{
    const std::vector<double> steps{0.7, 0.8, 0.9, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3};
    std::vector<double> mhz;
    for (double v : steps)
        mhz.push_back(band.mhz(v));
    return write_band(name, steps, mhz);
}

void check_knee_set(const std::string& what, const std::vector<KneeBand>& set, const std::vector<int>& bands_by_ratio)
{
    std::vector<std::string> files;
    for (size_t k = 0; k < set.size(); ++k)
        files.push_back(write_knee_band(what + std::to_string(k) + ".dat", set[k]));
    const Result result = measure(what, ring_command(files));

    // the flat part below the knee must not count
    double low = set.front().span_low(), high = set.front().span_high();
    double overlap = 1e9;
    for (size_t k = 0; k < set.size(); ++k) {
        low = std::min(low, set[k].span_low());
        high = std::max(high, set[k].span_high());
        if (k + 1 < set.size()) {
            const KneeBand& a = set[k];
            const KneeBand& b = set[k + 1];
            const double shared = std::min(a.span_high(), b.span_high()) - std::max(a.span_low(), b.span_low());
            const double narrower = std::min(a.span_high() - a.span_low(), b.span_high() - b.span_low());
            overlap = std::min(overlap, 100 * shared / narrower);
        }
    }
    check_figure(what, result, "f_low_mhz", low, 1e-3 * low);
    check_figure(what, result, "f_high_mhz", high, 1e-3 * high);
    check_figure(what, result, "overlap_min_pct", overlap, 0.05);

    double least = 1e9, most = -1e9;
    for (int ratio = 16, i = 0; ratio <= 32; ratio += 2, ++i) {
        const KneeBand& band = set[bands_by_ratio[i]];
        const std::string suffix = "_n" + std::to_string(ratio);
        const double vlock = 1.1 + std::log(ratio * 25 / band.hold_mhz) / band.slope;
        check_figure(what, result, "band" + suffix, bands_by_ratio[i], 0);
        check_figure(what, result, "vlock" + suffix + "_v", vlock, 1e-3);
        check_figure(what, result, "kvco" + suffix + "_per_v", band.slope, 0.02 * band.slope);
        least = std::min(least, band.slope);
        most = std::max(most, band.slope);
    }
    check_figure(what, result, "kvco_lock_min_per_v", least, 0.02 * least);
    check_figure(what, result, "kvco_lock_max_per_v", most, 0.02 * most);
}

void test_ring()
{
    // Band search picks by frequency at vhold: 400 to 500 MHz in band 0, 550 and 600 in band 1,
    // 650 to 750 in band 2 and 800 in band 3. The flattest lock comes first in one set, last in the other.
    check_knee_set("ring_knee_a", {{440, 0.9}, {570, 0.6}, {690, 1.0}, {820, 0.7}}, {0, 0, 0, 1, 1, 2, 2, 2, 3});
    check_knee_set("ring_knee_b", {{440, 1.0}, {570, 0.7}, {690, 0.9}, {820, 0.6}}, {0, 0, 0, 1, 1, 2, 2, 2, 3});

    const std::string band0 = write_knee_band("ring_b0.dat", {440, 0.9});
    const std::string band1 = write_knee_band("ring_b1.dat", {570, 0.6});
    const std::string band2 = write_knee_band("ring_b2.dat", {690, 1.0});
    const std::string band3 = write_knee_band("ring_b3.dat", {820, 0.7});

    std::vector<std::string> arguments = ring_command({band0, band1, band2, band3});
    arguments.push_back("--curves");
    arguments.push_back(scratch + "/ring_curves.csv");
    Result curves_run = measure("ring curves", arguments);
    check("ring curves: runs", curves_run.status == 0, curves_run.notes);
    const std::string curves = slurp(scratch + "/ring_curves.csv");
    check("ring curves: header and forty rows", std::count(curves.begin(), curves.end(), '\n') == 41, curves);
    check("ring curves: first row", contains(curves, "band,vctl,f_mhz\n0,0.7,"), curves);

    // band search needs a higher band to be faster
    check_fails("ring swapped bands", measure("ring swapped bands", ring_command({band1, band0, band2, band3})),
                "band 1 runs at 440 MHz at vhold, not faster than band 0");

    // a curve that falls between 1.15 and 1.2 V
    const std::vector<double> steps{0.7, 0.8, 0.9, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3};
    const std::string falling =
        write_band("ring_falling.dat", steps, {500, 520, 540, 560, 570, 580, 600, 595, 610, 620});
    check_fails("ring falling", measure("ring falling", ring_command({band0, falling, band2, band3})),
                "band 1: the frequency does not rise from vctl 1.15 V to 1.2 V");

    // 800 MHz is nearest band 2 at vhold, which tops out at 782 MHz
    const std::string short_top = write_knee_band("ring_short_top.dat", {640, 1.0});
    check_fails("ring short top", measure("ring short top", ring_command({band0, band1, short_top})),
                "N = 32 needs 800 MHz, but band 2");

    // a band flat everywhere has no part that the loop can use
    const std::string flat = write_band("ring_flat.dat", steps, {600, 610, 620, 630, 635, 640, 645, 650, 655, 660});
    check_fails("ring flat band", measure("ring flat band", ring_command({band0, band1, flat, band3})),
                "band 2 has no segment with K_vco/f within 0.5 to 1.15 per volt");

    check_fails("ring dead step",
                measure("ring dead step",
                        ring_command({band0, write_band("ring_dead.dat", steps, {560, 570, 580, 590, 600, 610, 620, 0,
                                                                                 640, 650}),
                                      band2, band3})),
                "band 1 step 7");
    check_fails("ring without vhold", measure("ring without vhold", ring_command({band0, band1}, "1.08")),
                "must contain vhold");
}

// Loop: reference at 25 MHz rising at 10 ns + k x 40 ns, 50 edges in a 2 us run unless a case
// asks for more

struct LoopCase {
    std::function<double(int)> div_delay = [](int) { return 0.0; };
    std::function<int(int)> swap = [](int k) { return k % 2; };
    std::function<double(int)> a_up_delay = [](int k) { return 2.5 * ns + 5 * ns * (k % 4); };
    std::vector<double> b_up_delays{22.5 * ns, 32.5 * ns};
    double clk_mhz = 800;
    double supply_sign = -1;
    int references = 50;
};

const double ref_period = 40 * ns;

double ref_time(int k)
{
    return 10 * ns + k * ref_period;
}

std::string write_loop(const std::string& name, const LoopCase& loop)
{
    const double loop_end = loop.references * ref_period;
    std::vector<std::pair<double, double>> ref, div, a_up, b_up, a_dn, b_dn, swap;
    for (int k = 0; k < loop.references; ++k) {
        const double t = ref_time(k);
        ref.push_back({t, 20 * ns});
        div.push_back({t + loop.div_delay(k), 2.5 * ns});
        // Later slots get wider pulses, so slots read off the falling edges would come out wrong
        const double a_delay = loop.a_up_delay(k);
        a_up.push_back({t + a_delay, 1 * ns + 0.4 * (a_delay - 2.5 * ns)});
        for (double delay : loop.b_up_delays)
            b_up.push_back({t + delay, 1 * ns});
        for (double delay : {3 * ns, 8 * ns, 13 * ns})
            a_dn.push_back({t + delay, 1 * ns});
        for (double delay : {23 * ns, 26 * ns, 29 * ns, 32 * ns})
            b_dn.push_back({t + delay, 1 * ns});
        swap.push_back({t + 0.3 * ns, loop.swap(k) ? vdd : 0.0});
    }

    // 3 mA before the window and 5 mA in it, with a 10 pC spike at 1 us
    const double s = -loop.supply_sign;
    const Pwl supply{{{0, -3e-3 * s},
                      {400 * ns, -3e-3 * s},
                      {405 * ns, -5e-3 * s},
                      {1000 * ns, -5e-3 * s},
                      {1001 * ns, -15e-3 * s},
                      {1002 * ns, -5e-3 * s},
                      {loop_end, -5e-3 * s}}};

    const double clk_period = 1 / (loop.clk_mhz * 1e6);
    const std::string path = scratch + "/" + name;
    write_wave(path, loop_end,
               {{"v(ref)", pulses(ref)},
                {"v(div)", pulses(div)},
                {"v(clk)", pulses(clock_pulses(0.3 * ns, clk_period, loop_end))},
                {"i(vvdd)", supply},
                {"v(vctl)", Pwl{{{0, 0.9}, {loop_end, 1.0}}}},
                {"v(xpll.xcp.fa_up)", pulses(a_up)},
                {"v(xpll.xcp.fb_up)", pulses(b_up)},
                {"v(xpll.xcp.fa_dn)", pulses(a_dn)},
                {"v(xpll.xcp.fb_dn)", pulses(b_dn)},
                {"v(swap)", levels(loop.swap(0) ? vdd : 0.0, swap)}});
    return path;
}

std::vector<std::string> loop_command(const std::string& file, const std::string& periods = "40",
                                      const std::string& tail_from = "0")
{
    return {"loop", "--vdd", "1.8", "--fref", "25e6", "--n", "32", "--periods", periods,
            "--ref", "v(ref)", "--div", "v(div)", "--clk", "v(clk)", "--supply", "i(vvdd)",
            "--vctl", "v(vctl)", "--fa-up", "v(xpll.xcp.fa_up)", "--fb-up", "v(xpll.xcp.fb_up)",
            "--fa-dn", "v(xpll.xcp.fa_dn)", "--fb-dn", "v(xpll.xcp.fb_dn)", "--swap", "v(swap)",
            "--tail-from-us", tail_from, "--trace", scratch + "/loop_trace.csv", file};
}

void test_loop()
{
    // The window is ref edges 10 to 49, 410 ns to 1970 ns, and 39 periods.
    // Supply 5 mA plus 10 pC over 1560 ns, times 1.8 V: 9.0115385 mW.
    const double power = 1.8 * (5e-3 + 10e-12 / 1560e-9) * 1e3;

    // div lags by 20 ps, 50 ps at the first edge of the window
    LoopCase lagging;
    lagging.div_delay = [](int k) { return (k == 10 ? 50 : 20) * ps; };
    lagging.swap = [](int k) { return (k % 4 == 1 || k % 4 == 2) ? 1 : 0; };
    Result lag = measure("loop lagging", loop_command(write_loop("loop_lagging.dat", lagging)));
    // (39 x 20 + 50) / 40
    check_figure("loop lagging", lag, "phase_error_ps", 20.75, 1e-3);
    check_figure("loop lagging", lag, "hold_mean_ps", 20.75, 1e-3);
    check_figure("loop lagging", lag, "phase_error_max_ps", 50, 1e-3);
    check_figure("loop lagging", lag, "f_out_mhz", 800, 1e-4);
    check_figure("loop lagging", lag, "locked", 1, 0);
    check_figure("loop lagging", lag, "power_mw", power, 1e-6);
    check_figure("loop lagging", lag, "firings_a_up", 1, 1e-9);
    check_figure("loop lagging", lag, "firings_b_up", 2, 1e-9);
    check_figure("loop lagging", lag, "firings_a_dn", 3, 1e-9);
    check_figure("loop lagging", lag, "firings_b_dn", 4, 1e-9);
    // group A cycles through delays 2.5, 7.5, 12.5, 17.5 ns, group B sits at 2.5 and 12.5 ns after 20 ns
    check_figure("loop lagging", lag, "slots_a", 4, 0);
    check_figure("loop lagging", lag, "slots_b", 2, 0);
    // swap 0 1 1 0 repeating differs within pairs of one alignment
    check_figure("loop lagging", lag, "swap_pairs_ok", 1, 0);

    const std::string lag_trace = slurp(scratch + "/loop_trace.csv");
    check("loop lagging trace: header and 50 rows", std::count(lag_trace.begin(), lag_trace.end(), '\n') == 51,
          lag_trace);
    check("loop lagging trace: div lags by 0.02 ns", contains(lag_trace, "t_ref_us,error_ns,vctl_v\n0.01,0.02,0.9005\n"),
          lag_trace.substr(0, 80));

    // div leads by 20 ps, 80 ps at the last edge, and the supply current has the wrong sign
    LoopCase leading;
    leading.div_delay = [](int k) { return (k == 49 ? -80 : -20) * ps; };
    leading.swap = [](int) { return 0; };
    leading.a_up_delay = [](int) { return 7.5 * ns; };
    leading.b_up_delays.assign(1, 27.5 * ns);
    leading.supply_sign = 1;
    Result lead = measure("loop leading", loop_command(write_loop("loop_leading.dat", leading)));
    // (39 x 20 + 80) / 40
    check_figure("loop leading", lead, "phase_error_ps", 21.5, 1e-3);
    check_figure("loop leading", lead, "hold_mean_ps", -21.5, 1e-3);
    check_figure("loop leading", lead, "phase_error_max_ps", 80, 1e-3);
    check_figure("loop leading", lead, "locked", 1, 0);
    check_figure("loop leading", lead, "power_mw", -power, 1e-6);
    check_figure("loop leading", lead, "firings_b_up", 1, 1e-9);
    check_figure("loop leading", lead, "slots_a", 1, 0);
    check_figure("loop leading", lead, "slots_b", 1, 0);
    check_figure("loop leading", lead, "swap_pairs_ok", 0, 0);

    const std::string lead_trace = slurp(scratch + "/loop_trace.csv");
    check("loop leading trace: div leads by 0.02 ns", contains(lead_trace, "\n0.01,-0.02,0.9005\n"),
          lead_trace.substr(0, 80));

    // group A at 7.5 ns, so slot 3 of group B fires 2.5 ns after the next reference edge
    LoopCase late_slot;
    late_slot.a_up_delay = [](int) { return 7.5 * ns; };
    late_slot.b_up_delays = {27.5 * ns, 42.5 * ns};
    Result late = measure("loop late slot", loop_command(write_loop("loop_late_slot.dat", late_slot)));
    check_figure("loop late slot", late, "slots_a", 1, 0);
    check_figure("loop late slot", late, "slots_b", 2, 0);
    check("loop late slot: no firing outside the slots", !contains(late.notes, "outside"), late.notes);

    // one edge 600 ps late, and swap held for three periods at edges 19 to 21
    LoopCase slipped;
    slipped.div_delay = [](int k) { return (k == 30 ? 600 : 0) * ps; };
    slipped.swap = [](int k) { return k == 20 ? 1 : k % 2; };
    Result slip = measure("loop slipped", loop_command(write_loop("loop_slipped.dat", slipped)));
    check_figure("loop slipped", slip, "phase_error_ps", 15, 1e-3);
    check_figure("loop slipped", slip, "phase_error_max_ps", 600, 1e-3);
    check_figure("loop slipped", slip, "locked", 0, 0);
    check_figure("loop slipped", slip, "swap_pairs_ok", 0, 0);

    // 801 MHz is 0.125 % off, 800.6 MHz is 0.075 % off
    LoopCase fast;
    fast.clk_mhz = 801;
    Result off = measure("loop 801 MHz", loop_command(write_loop("loop_801.dat", fast)));
    check_figure("loop 801 MHz", off, "f_out_mhz", 801, 1e-4);
    check_figure("loop 801 MHz", off, "locked", 0, 0);

    LoopCase near;
    near.clk_mhz = 800.6;
    Result close = measure("loop 800.6 MHz", loop_command(write_loop("loop_800p6.dat", near)));
    check_figure("loop 800.6 MHz", close, "f_out_mhz", 800.6, 1e-4);
    check_figure("loop 800.6 MHz", close, "locked", 1, 0);

    check_fails("loop 60 periods", measure("loop 60 periods", loop_command(scratch + "/loop_801.dat", "60")),
                "60 needed");

    // a behavioural oscillator leaves only the divided clock, 25 MHz in lock
    LoopCase divided;
    divided.clk_mhz = 25;
    const std::string divided_file = write_loop("loop_divided.dat", divided);
    auto with_ratio = [&](const std::string& ratio) {
        std::vector<std::string> arguments = loop_command(divided_file);
        arguments.insert(arguments.end() - 1, {"--clk-ratio", ratio});
        return arguments;
    };
    Result by32 = measure("loop ratio 32", with_ratio("32"));
    check_figure("loop ratio 32", by32, "f_out_mhz", 800, 1e-4);
    check_figure("loop ratio 32", by32, "locked", 1, 0);
    Result by16 = measure("loop ratio 16", with_ratio("16"));
    check_figure("loop ratio 16", by16, "f_out_mhz", 400, 1e-4);
    check_figure("loop ratio 16", by16, "locked", 0, 0);

    check_binary_fails("loop ratio 0", with_ratio("0"), "--clk-ratio must be positive");
    check_fails("loop ratio -32", measure("loop ratio -32", with_ratio("-32")), "--clk-ratio must be positive");
    check_fails("loop ratio 32x", measure("loop ratio 32x", with_ratio("32x")), "'32x' is not a number");

    // A step response of 110 periods: a fast pole of 0.2 us, the slow tail of a fifth of the step
    // at 0.87 us, 20 ps of static error and 2 ps of period-to-period noise. The hold is edges 70
    // to 109 from 2810 ns, where the tail is 0.2 x step x exp(-2.8 / 0.87).
    auto response = [](double step, double slow) {
        return [=](int k) {
            const double t = k * ref_period;
            return 20 * ps + step * (1.2 * std::exp(-t / 0.2e-6) - slow * std::exp(-t / 0.87e-6))
                   + (k % 2 ? 2 : -2) * ps;
        };
    };
    auto drift = [](const std::function<double(int)>& error) {
        double early = 0;
        double late = 0;
        for (int k = 70; k < 110; ++k)
            (k < 90 ? early : late) += error(k) / 20;
        return (late - early) / ps;
    };
    for (double step : {1 * ns, -1 * ns, 2 * ns}) {
        LoopCase settling;
        settling.references = 110;
        settling.div_delay = response(step, 0.2);
        const std::string name = "loop tail " + std::to_string(static_cast<int>(step / ps)) + " ps";
        Result tail = measure(name, loop_command(write_loop("loop_tail.dat", settling), "40", "1.5"));
        const double expected = 0.2 * std::fabs(step) * std::exp(-2.8 / 0.87) / ps;
        check_figure(name, tail, "tail_ps", expected, 0.05 * expected);
        // the fit starts at edge 38, 1.52 us into the response
        const double start = 0.2 * std::fabs(step) * std::exp(-1.52 / 0.87) / ps;
        check_figure(name, tail, "tail_start_ps", start, 0.05 * start);
        check_figure(name, tail, "tail_tau_us", 0.87, 0.05);
        check_figure(name, tail, "hold_drift_ps", drift(settling.div_delay), 1e-3);
        check_figure(name, tail, "locked", 1, 0);
    }

    // without a slow pole the fit finds nothing left over the noise
    LoopCase settled;
    settled.references = 110;
    settled.div_delay = response(1 * ns, 0);
    Result none = measure("loop no tail", loop_command(write_loop("loop_no_tail.dat", settled), "40", "1.2"));
    check("loop no tail: under 0.5 ps", none.figures.count("tail_ps") && none.figures["tail_ps"] < 0.5, none.out);

    check_fails("loop tail from the hold",
                measure("loop tail from the hold", loop_command(scratch + "/loop_tail.dat", "40", "2.7")),
                "at least 5 needed");

    // Model against transistors: the transistor trace starts two periods before the step at
    // 0.098 us. The model is 30 ps off in one period and 10 ps in another, against a 0.5 ns step.
    auto traces = [&](int far, int near, int model_periods) {
        std::ofstream transistor(scratch + "/agree_transistor.csv");
        transistor << "t_ref_us,error_ns,vctl_v\n";
        for (int k = 0; k < 60; ++k)
            transistor << 0.018 + 0.04 * k << ',' << 0.5 * std::exp(-0.1 * std::max(0, k - 2)) << ",1.1\n";
        std::ofstream model(scratch + "/agree_model.csv");
        model << "period,t_ref_us,error_ns,vctl_v\n";
        for (int k = 0; k < model_periods; ++k)
            model << k << ',' << 0.04 * k << ','
                  << 0.5 * std::exp(-0.1 * k) + (k == far ? 0.03 : 0) - (k == near ? 0.01 : 0) << ",1.1\n";
    };
    auto agree = [&](const std::string& from) {
        return std::vector<std::string>{"agree", "--transistor", scratch + "/agree_transistor.csv", "--model",
                                        scratch + "/agree_model.csv", "--step-ns", "0.5", "--from-us", from,
                                        "--fref", "25e6"};
    };
    for (auto [far, near] : {std::pair<int, int>{5, 40}, std::pair<int, int>{40, 5}}) {
        traces(far, near, 58);
        const std::string name = "agree 30 ps in period " + std::to_string(far);
        Result result = measure(name, agree("0.098"));
        check_figure(name, result, "model_error_pct", 6, 1e-3);
        check_figure(name, result, "model_error_period", far, 0);
        check_figure(name, result, "model_periods", 58, 0);
    }
    traces(-1, -1, 100);
    check_figure("agree shifted a period", measure("agree shifted", agree("0.138")), "model_error_pct",
                 100 * (1 - std::exp(-0.1)), 1e-3);
    check_fails("agree off the edges", measure("agree off the edges", agree("3")), "within half a period");
    traces(-1, -1, 8);
    check_fails("agree 8 periods", measure("agree 8 periods", agree("0.098")), "at least 10 needed");
    {
        std::ofstream model(scratch + "/agree_model.csv");
        model << "period,t_ref_us,error_ns,vctl_v\n0,0,0.5,1.1\n1,0.04,zero,1.1\n";
    }
    check_binary_fails("agree garbled model", agree("0.098"), "'zero' is not a number");
    {
        std::ofstream model(scratch + "/agree_model.csv");
        model << "period,t_ref_us,vctl_v\n0,0,1.1\n";
    }
    check_binary_fails("agree no error column", agree("0.098"), "has no column error_ns");
}

// Count: reference at 25 MHz rising at 10 ns + k x 40 ns, 13 edges in a 520 ns run, so the
// window runs from edge 2 to edge 12 (90 ns to 490 ns) and holds the div periods 2 to 11.
// The pump puts ratio(k) x I_cp x error into the filter 5 ns after edge k, nothing after edge 0.

const double count_icp = 40e-6;
const double count_cz = 80e-12;
const double count_cp = 2e-12;

struct CountCase {
    std::function<double(int)> div_delay = [](int k) { return 500 * ps * std::pow(0.8, k); };
    std::function<double(int)> ratio = [](int) { return 1.0; };
    std::function<int(int)> clk_edges = [](int) { return 32; };
    double supply_sign = -1;
    double end = 520 * ns;
};

std::string write_count(const std::string& name, const CountCase& run)
{
    std::vector<std::pair<double, double>> ref, div, clk;
    auto div_time = [&](int k) { return ref_time(k) + run.div_delay(k); };
    for (int k = 0; k < 13; ++k) {
        ref.push_back({ref_time(k), 20 * ns});
        div.push_back({div_time(k), 2.5 * ns});
    }

    // clk edges spread evenly over each div period, clear of the div edges at either end
    for (int k = 0; k < 12; ++k) {
        const int count = run.clk_edges(k);
        const double spacing = (div_time(k + 1) - div_time(k) - 0.6 * ns) / (count - 1);
        for (int j = 0; j < count; ++j)
            clk.push_back({div_time(k) + 0.3 * ns + j * spacing, 0.4 * spacing});
    }

    // Each charge moves vz by a and vctl by 1.5 a, so a swap of Cz and Cp shows in the ratio.
    // vctl also carries the pump pulse itself, which is gone before the next period.
    Pwl vz{{{0, 1.0}}};
    Pwl vctl{{{0, 1.0}}};
    double vz_level = 1.0;
    double vctl_level = 1.0;
    for (int k = 1; k < 13; ++k) {
        const double t = ref_time(k) + 5 * ns;
        const double step = run.ratio(k) * count_icp * run.div_delay(k) / (count_cz + 1.5 * count_cp);
        vz.points.push_back({t, vz_level});
        vz.points.push_back({t + 1 * ns, vz_level + step});
        vctl.points.push_back({t, vctl_level});
        vctl.points.push_back({t + 1 * ns, vctl_level + 0.2});
        vctl.points.push_back({t + 2 * ns, vctl_level + 1.5 * step});
        vz_level += step;
        vctl_level += 1.5 * step;
    }

    // 3 mA before the window and 5 mA in it, with a 10 pC spike at 300 ns
    const double s = -run.supply_sign;
    const Pwl supply{{{0, -3e-3 * s},
                      {80 * ns, -3e-3 * s},
                      {85 * ns, -5e-3 * s},
                      {300 * ns, -5e-3 * s},
                      {300.5 * ns, -25e-3 * s},
                      {301 * ns, -5e-3 * s},
                      {run.end, -5e-3 * s}}};

    const std::string path = scratch + "/" + name;
    write_wave(path, run.end,
               {{"v(ref)", pulses(ref)},
                {"v(div)", pulses(div)},
                {"v(clk)", pulses(clk)},
                {"i(vvdd)", supply},
                {"v(vctl)", vctl},
                {"v(xlpf.vz)", vz}});
    return path;
}

std::vector<std::string> count_command(const std::string& file, const std::string& start = "0.5")
{
    return {"count", "--vdd", "1.8", "--fref", "25e6", "--n", "32", "--periods", "10", "--ref", "v(ref)",
            "--div", "v(div)", "--clk", "v(clk)", "--supply", "i(vvdd)", "--vctl", "v(vctl)",
            "--vz", "v(xlpf.vz)", "--cz", "80e-12", "--cp", "2e-12", "--icp", "40e-6", "--start-ns", start,
            "--trace", scratch + "/count_trace.csv", file};
}

Result count_run(const std::string& name, const CountCase& run, const std::string& start = "0.5")
{
    return measure(name, count_command(write_count(name + ".dat", run), start));
}

void test_count()
{
    // 5 mA plus 10 pC over 400 ns, times 1.8 V
    const double power = 1.8 * (5e-3 + 10e-12 / 400e-9) * 1e3;

    // div lags by 320 ps at edge 2 and 34 ps at edge 12, and edges 2 to 7 have 100 ps or more
    Result steady = count_run("count_steady", CountCase());
    check_figure("count steady", steady, "count_min", 32, 0);
    check_figure("count steady", steady, "count_max", 32, 0);
    check_figure("count steady", steady, "count_ok", 1, 0);
    check_figure("count steady", steady, "error_first_ps", 500, 1e-3);
    check_figure("count steady", steady, "error_start_ps", 320, 1e-3);
    check_figure("count steady", steady, "error_end_ps", 500 * std::pow(0.8, 12), 1e-3);
    check_figure("count steady", steady, "charge_periods", 6, 0);
    check_figure("count steady", steady, "charge_ratio_min", 1, 1e-6);
    check_figure("count steady", steady, "charge_ratio_max", 1, 1e-6);
    check_figure("count steady", steady, "correction_ok", 1, 0);
    check_figure("count steady", steady, "power_mw", power, 1e-6);

    const std::string trace = slurp(scratch + "/count_trace.csv");
    check("count steady trace: header and 10 rows", std::count(trace.begin(), trace.end(), '\n') == 11, trace);
    check("count steady trace: 12.8 fC at 320 ps", contains(trace, "t_ref_us,error_ps,charge_fc,expected_fc\n0.09,320,12.8"),
          trace);

    // a 33 or a 31 in the first or the last period of the window
    for (int place : {2, 11}) {
        const std::string where = place == 2 ? "early" : "late";
        for (int edges : {33, 31}) {
            CountCase odd;
            odd.clk_edges = [=](int k) { return k == place ? edges : 32; };
            const std::string name = "count_" + std::to_string(edges) + "_" + where;
            Result result = count_run(name, odd);
            check_figure(name, result, "count_min", std::min(edges, 32), 0);
            check_figure(name, result, "count_max", std::max(edges, 32), 0);
            check_figure(name, result, "count_ok", 0, 0);
        }
    }

    // period 1 lies outside the window
    CountCase outside;
    outside.clk_edges = [](int k) { return k == 1 ? 33 : 32; };
    Result clear = count_run("count_outside", outside);
    check_figure("count outside", clear, "count_ok", 1, 0);

    // A silent pump or one of the wrong sign fails even though the error shrinks, leading or lagging
    for (double sign : {1.0, -1.0}) {
        const std::string side = sign > 0 ? "lag" : "lead";
        CountCase run;
        run.div_delay = [=](int k) { return sign * 500 * ps * std::pow(0.8, k); };
        const std::string start = sign > 0 ? "0.5" : "-0.5";
        Result right = count_run("count_right_" + side, run, start);
        check_figure("count right " + side, right, "error_start_ps", sign * 320, 1e-3);
        check_figure("count right " + side, right, "charge_ratio_min", 1, 1e-6);
        check_figure("count right " + side, right, "correction_ok", 1, 0);

        run.ratio = [](int) { return 0.0; };
        Result silent = count_run("count_silent_" + side, run, start);
        check_figure("count silent " + side, silent, "charge_ratio_max", 0, 1e-6);
        check_figure("count silent " + side, silent, "correction_ok", 0, 0);

        run.ratio = [](int) { return -1.0; };
        Result wrong = count_run("count_wrong_" + side, run, start);
        check_figure("count wrong " + side, wrong, "charge_ratio_min", -1, 1e-6);
        check_figure("count wrong " + side, wrong, "correction_ok", 0, 0);
    }

    // The charge may lie within a factor of 2 of I_cp x error: half or twice passes, beyond fails
    for (double size : {0.5, 2.0, 0.45, 2.2}) {
        CountCase run;
        run.ratio = [=](int) { return size; };
        const std::string name = "count_size_" + std::to_string(size).substr(0, 4);
        Result result = count_run(name, run);
        check_figure(name, result, "charge_ratio_min", size, 1e-6);
        check_figure(name, result, "correction_ok", (size >= 0.5 && size <= 2) ? 1 : 0, 0);
    }

    // one bad period in the middle is enough to fail, one of unequal size in either order too
    for (int place : {3, 6}) {
        CountCase run;
        run.ratio = [=](int k) { return k == place ? 0.3 : (k == 9 - place ? 1.6 : 1.0); };
        const std::string name = "count_bad_period_" + std::to_string(place);
        Result result = count_run(name, run);
        check_figure(name, result, "charge_ratio_min", 0.3, 1e-6);
        check_figure(name, result, "charge_ratio_max", 1.6, 1e-6);
        check_figure(name, result, "correction_ok", 0, 0);
    }

    // Periods under 100 ps are not judged, so a wrong charge there is let through, but fewer than
    // three judged periods is no evidence at all
    CountCase late;
    late.ratio = [](int k) { return k >= 8 ? -1.0 : 1.0; };
    check_figure("count late periods", count_run("count_late", late), "correction_ok", 1, 0);
    CountCase small;
    small.div_delay = [](int k) { return 500 * ps * std::pow(0.6, k); };
    Result few = count_run("count_few", small);
    check_figure("count few", few, "charge_periods", 2, 0);
    check_figure("count few", few, "correction_ok", 0, 0);

    CountCase reversed;
    reversed.supply_sign = 1;
    check_figure("count reversed supply", count_run("count_reversed", reversed), "power_mw", -power, 1e-6);

    // the divider phase did not carry over: 500 ps against the 2 ns that the bench asked for
    check_fails("count start off", measure("count start off", count_command(scratch + "/count_steady.dat", "2")),
                "not the 2000");

    std::vector<std::string> missing = count_command(scratch + "/count_steady.dat");
    missing[18] = "v(nope)";
    check_binary_fails("count missing column", missing, "no column 'v(nope)'");
    std::vector<std::string> no_vz = count_command(scratch + "/count_steady.dat");
    no_vz[20] = "v(xlpf.nope)";
    check_binary_fails("count missing vz", no_vz, "no column 'v(xlpf.nope)'");
    std::vector<std::string> no_current = count_command(scratch + "/count_steady.dat");
    no_current[26] = "0";
    check_binary_fails("count zero icp", no_current, "--icp must be positive");

    CountCase short_run;
    short_run.end = 300 * ns;
    check_binary_fails("count short file", count_command(write_count("count_short.dat", short_run)), "11 needed");
}

// Ratio: two start-up periods of 40 clk edges at 900 MHz end near 94 ns, then 12 periods at 1.2 GHz.
// div rises 0.3 clk periods after the clk edge that starts each period, as it would behind a divider.

struct RatioCase {
    std::function<int(int)> clk_edges = [](int) { return 32; };
};

std::string write_ratio(const std::string& name, const RatioCase& run)
{
    const double startup_period = 1 / 900e6;
    const double clk_period = 1 / 1.2e9;
    std::vector<std::pair<double, double>> div, clk;

    double t = 5 * ns;
    for (int k = 0; k < 14; ++k) {
        const int count = k < 2 ? 40 : run.clk_edges(k);
        const double period = k < 2 ? startup_period : clk_period;
        div.push_back({t + 0.3 * period, 4 * ns});
        for (int j = 0; j < count; ++j) {
            clk.push_back({t, 0.4 * period});
            t += period;
        }
    }
    div.push_back({t + 0.3 * clk_period, 4 * ns});
    for (int j = 0; j < 4; ++j) {
        clk.push_back({t, 0.4 * clk_period});
        t += clk_period;
    }

    const std::string path = scratch + "/" + name;
    write_wave(path, t + 5 * ns, {{"v(div)", pulses(div)}, {"v(clk)", pulses(clk)}});
    return path;
}

std::vector<std::string> ratio_command(const std::string& file, const std::string& from_ns = "70")
{
    return {"ratio", "--vdd", "1.8", "--clk", "v(clk)", "--div", "v(div)", "--from-ns", from_ns, file};
}

void test_ratio()
{
    const std::string steady_file = write_ratio("ratio_steady.dat", RatioCase());
    Result steady = measure("ratio steady", ratio_command(steady_file));
    check_figure("ratio steady", steady, "ratio_min", 32, 0);
    check_figure("ratio steady", steady, "ratio_max", 32, 0);
    check_figure("ratio steady", steady, "div_periods", 12, 0);
    check_figure("ratio steady", steady, "f_clk_mhz", 1200, 1200 * 1e-4);

    // the start-up counts only when from-ns lets it in
    Result startup = measure("ratio with start-up", ratio_command(steady_file, "0"));
    check_figure("ratio with start-up", startup, "ratio_max", 40, 0);
    check_figure("ratio with start-up", startup, "div_periods", 14, 0);

    // a 33 or a 31 in the first or the last period counted
    for (int place : {2, 13}) {
        const std::string where = place == 2 ? "early" : "late";
        for (int edges : {33, 31}) {
            RatioCase odd;
            odd.clk_edges = [=](int k) { return k == place ? edges : 32; };
            const std::string name = "ratio_" + std::to_string(edges) + "_" + where;
            Result result = measure(name, ratio_command(write_ratio(name + ".dat", odd)));
            check_figure(name, result, "ratio_min", std::min(edges, 32), 0);
            check_figure(name, result, "ratio_max", std::max(edges, 32), 0);
            check_figure(name, result, "div_periods", 12, 0);
            check_figure(name, result, "f_clk_mhz", 1200, 1200 * 1e-4);
        }
    }

    // div edges 13 and 14 lie near 388 ns and 414 ns
    check_binary_fails("ratio one div edge", ratio_command(steady_file, "400"),
                       "fewer than two rising edges of v(div) after 400 ns");

    std::vector<std::string> missing = ratio_command(steady_file);
    missing[4] = "v(nope)";
    check_binary_fails("ratio missing column", missing, "no column 'v(nope)'");
}

// Tune: one band, the frequency bending over as vctl rises

// Same choice of piece as the nested ternaries in the deck
double evaluate(const std::vector<Segment>& segments, double v)
{
    size_t i = 0;
    while (i + 1 < segments.size() && v >= segments[i + 1].from)
        ++i;
    return segments[i].frequency + (v - segments[i].from) * segments[i].slope;
}

const std::vector<double> tune_steps{0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3};
const std::vector<double> tune_mhz{560, 600, 650, 710, 780, 850, 910, 960, 1000};

std::vector<std::string> tune_command(const std::string& file, const std::string& fnom)
{
    return {"tune", "--vdd", "1.8", "--steps", "0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3", "--step-ns", "50",
            "--window-ns", "30", "--clk", "v(clk)", "--vctl", "v(vctl)", "--fnom", fnom, "--node", "vco_phase",
            "--control", "vctl", "--spice", scratch + "/tune_vco.spice", file};
}

void test_tune()
{
    const std::string band = write_band("tune_band.dat", tune_steps, tune_mhz);
    const std::string spice = scratch + "/tune_vco.spice";
    std::remove(spice.c_str());

    // 800 MHz lies 20 of 70 MHz along the piece from 1.1 V to 1.15 V
    Result tune = measure("tune", tune_command(band, "800e6"));
    check_figure("tune", tune, "tune_f_min_mhz", 560, 1e-3);
    check_figure("tune", tune, "tune_f_max_mhz", 1000, 1e-3);
    check_figure("tune", tune, "tune_vnom_v", 1.1 + 0.05 * 20 / 70, 1e-6);

    const std::string deck = slurp(spice);
    check("tune deck: four lines", std::count(deck.begin(), deck.end(), '\n') == 4, deck);
    check("tune deck: title", deck.rfind("* behavioural oscillator phase fitted by measure tune from " + band + "\n", 0)
                                  == 0, deck);
    check("tune deck: parameters", contains(deck, "\n.param vco_fnom=800000000 vco_vnom=1.114285714"), deck);
    check("tune deck: source", contains(deck, "\nbvco_excess 0 vco_phase i = 1e-9*((v(vctl) < 0.95 ? 560000000 + "),
          deck);
    check("tune deck: capacitor", contains(deck, "\ncvco_excess vco_phase 0 1e-9\n"), deck);

    // points given out of order come back sorted, and the text follows the segments
    const Band three{{1.3, 0.9, 1.1}, {900e6, 600e6, 800e6}};
    const BehaviouralVco small = fit_vco(three, 700e6, "phase", "vc", "three.dat");
    check("fit: two segments", small.segments.size() == 2);
    check_near("fit: vnom", small.vnom, 1.0, 1e-12);
    check("fit: deck", small.deck == "* behavioural oscillator phase fitted by measure tune from three.dat\n"
                                     ".param vco_fnom=700000000 vco_vnom=1\n"
                                     "bvco_excess 0 phase i = 1e-9*((v(vc) < 1.1 ? 600000000 + (v(vc) - 0.9)*1000000000"
                                     " : 800000000 + (v(vc) - 1.1)*500000000) - vco_fnom)\n"
                                     "cvco_excess phase 0 1e-9\n",
          small.deck);

    // at the points, halfway between them and beyond both ends
    Band measured;
    for (size_t i = 0; i < tune_steps.size(); ++i) {
        measured.vctl.push_back(tune_steps[i]);
        measured.frequency.push_back(tune_mhz[i] * 1e6);
    }
    const BehaviouralVco fit = fit_vco(measured, 800e6, "vco_phase", "vctl", band);
    check("fit: eight segments", fit.segments.size() == 8);
    for (size_t i = 0; i < tune_steps.size(); ++i) {
        const std::string at = "fit: at " + std::to_string(tune_steps[i]) + " V";
        check_near(at, evaluate(fit.segments, tune_steps[i]), tune_mhz[i] * 1e6, 1);
        if (i + 1 < tune_steps.size())
            check_near(at + " and a half step", evaluate(fit.segments, tune_steps[i] + 0.025),
                       (tune_mhz[i] + tune_mhz[i + 1]) / 2 * 1e6, 1);
    }
    check_near("fit: below the curve", evaluate(fit.segments, 0.8), 480e6, 1);
    check_near("fit: above the curve", evaluate(fit.segments, 1.4), 1080e6, 1);

    check_fails("tune 1.2 GHz", measure("tune 1.2 GHz", tune_command(band, "1.2e9")), "lies outside the measured");
    check_fails("tune 500 MHz", measure("tune 500 MHz", tune_command(band, "500e6")), "lies outside the measured");
    const std::string falling =
        write_band("tune_falling.dat", tune_steps, {560, 600, 650, 710, 780, 850, 910, 900, 1000});
    check_fails("tune falling", measure("tune falling", tune_command(falling, "800e6")), "does not rise");

    // ngspice must accept the deck, and at 1.22 V (930 MHz) the node gains 1.3 in 10 ns
    std::remove(spice.c_str());
    measure("tune for ngspice", tune_command(band, "800e6"));
    const std::string check_deck = scratch + "/tune_check.cir";
    const std::string check_data = scratch + "/tune_check.dat";
    std::remove(check_data.c_str());
    std::ofstream(check_deck) << "* behavioural oscillator check\n"
                              << ".include " << spice << "\n"
                              << "vcontrol vctl 0 dc 1.22\n"
                              << ".control\n"
                              << "set num_threads=1\n"
                              << "set wr_singlescale\n"
                              << "set wr_vecnames\n"
                              << "tran 10p 10n uic\n"
                              << "wrdata " << check_data << " v(vco_phase)\n"
                              << "quit\n"
                              << ".endc\n"
                              << ".end\n";
    const std::string command =
        "ngspice -b " + quote(check_deck) + " >" + quote(scratch + "/tune_check.log") + " 2>&1";
    const int status = std::system(command.c_str());
    const int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    check("tune ngspice: runs", code == 0, "exit " + std::to_string(code) + ", see " + scratch + "/tune_check.log");
    if (code == 0) {
        const Wave wave = read_wave(check_data);
        const double expected = (930e6 - 800e6) * 10 * ns;
        check_near("tune ngspice: phase at 10 ns", value_at(wave.signal("v(vco_phase)"), 10 * ns), expected,
                   1e-3 * expected);
    }
}

// Widths: a pulse enters both lines at 20 ns + p x 40 ns, and swap follows p 10 ns ahead of it

std::string write_widths(const std::string& name, std::function<int(int)> swap_of,
                         std::function<double(int)> extra_a0, double first_up = 1000 * ps)
{
    auto width_a = [&](int k, int swap) { return (1000 + 10 * k + 6 * swap) * ps + (swap ? 0 : extra_a0(k)); };
    auto width_b = [&](int k, int swap) { return (1100 + 20 * k - 8 * swap) * ps; };

    std::vector<std::pair<double, double>> a[8], b[8], swap, up, dn;
    for (int p = 0; p < 6; ++p) {
        const double t0 = 20 * ns + p * 40 * ns;
        const int state = swap_of(p);
        swap.push_back({t0 - 10 * ns, state ? vdd : 0.0});
        up.push_back({t0 - 2 * ns, p == 0 ? first_up : 1000 * ps});
        dn.push_back({t0 - 2 * ns, 1007 * ps});
        for (int k = 0; k < 8; ++k) {
            a[k].push_back({t0 + k * 5 * ns, width_a(k, state)});
            b[k].push_back({t0 + k * 5 * ns, width_b(k, state)});
        }
    }

    std::vector<std::pair<std::string, Pwl>> columns{{"v(swap)", levels(swap_of(0) ? vdd : 0.0, swap)},
                                                     {"v(up)", pulses(up)},
                                                     {"v(dn)", pulses(dn)}};
    for (int k = 0; k < 8; ++k)
        columns.push_back({"v(a" + std::to_string(k) + ")", pulses(a[k])});
    for (int k = 0; k < 8; ++k)
        columns.push_back({"v(b" + std::to_string(k) + ")", pulses(b[k])});
    const std::string path = scratch + "/" + name;
    write_wave(path, 260 * ns, columns);
    return path;
}

std::vector<std::string> widths_command(const std::string& file)
{
    return {"widths", "--vdd", "1.8", "--cell-ns", "5", "--swap", "v(swap)", "--up", "v(up)", "--dn", "v(dn)",
            "--a", "v(a0),v(a1),v(a2),v(a3),v(a4),v(a5),v(a6),v(a7)",
            "--b", "v(b0),v(b1),v(b2),v(b3),v(b4),v(b5),v(b6),v(b7)", file};
}

void test_widths()
{
    // wA = 1000 + 10k + 6 swap ps, wB = 1100 + 20k - 8 swap ps, so up - dn = -7 ps at every tap
    // unless tap k of line A gets an extra width with swap 0, which adds half of it. up and dn
    // come from the PFD 7 ps apart, which the figure takes off.
    auto alternate = [](int p) { return p % 2; };

    // 40 ps more at a2: up - dn = 13 ps there, 20 ps more than at the PFD
    Result early = measure("widths early", widths_command(write_widths(
                                               "widths_early.dat", alternate,
                                               [](int k) { return k == 2 ? 40 * ps : 0.0; })));
    check_figure("widths early", early, "width_a0_ps", 1003, 1e-3);
    check_figure("widths early", early, "width_a2_ps", 1043, 1e-3);
    check_figure("widths early", early, "width_a7_ps", 1073, 1e-3);
    check_figure("widths early", early, "width_b0_ps", 1096, 1e-3);
    check_figure("widths early", early, "width_b7_ps", 1236, 1e-3);
    check_figure("widths early", early, "width_change_a_ps", 70, 1e-3);
    check_figure("widths early", early, "width_change_b_ps", 140, 1e-3);
    check_figure("widths early", early, "pfd_width_diff_ps", -7, 1e-3);
    check_figure("widths early", early, "swap_width_diff_ps", 20, 1e-3);

    // 40 ps less at a6: up - dn = -27 ps there, 20 ps less than at the PFD
    Result late = measure("widths late", widths_command(write_widths(
                                             "widths_late.dat", alternate,
                                             [](int k) { return k == 6 ? -40 * ps : 0.0; })));
    check_figure("widths late", late, "width_a6_ps", 1043, 1e-3);
    check_figure("widths late", late, "swap_width_diff_ps", 20, 1e-3);

    // Swap stuck at 0: up always takes line A and down line B, so the figure is the line
    // difference, 100 + 10k ps, less the PFD's 7 ps, largest at tap 7
    Result stuck = measure("widths stuck swap", widths_command(write_widths(
                                                   "widths_stuck.dat", [](int) { return 0; },
                                                   [](int) { return 0.0; })));
    check_figure("widths stuck swap", stuck, "swap_width_diff_ps", 163, 1e-3);

    // From 210 ns only the last period is left, with swap = 1: up takes B, down takes A, and
    // the figure is 86 + 10k ps plus the PFD's 7 ps, largest at tap 7. The first up pulse is
    // 2 ns wider, which must be left out with the rest of the first period.
    std::vector<std::string> late_only = widths_command(write_widths(
        "widths_wide_first.dat", alternate, [](int k) { return k == 2 ? 40 * ps : 0.0; }, 3000 * ps));
    late_only.insert(late_only.end() - 1, {"--from-ns", "210"});
    Result last = measure("widths from 210 ns", late_only);
    check_figure("widths from 210 ns", last, "width_a0_ps", 1006, 1e-3);
    check_figure("widths from 210 ns", last, "swap_width_diff_ps", 163, 1e-3);

    std::vector<std::string> missing = widths_command(scratch + "/widths_early.dat");
    missing[14] = "v(b0),v(b1),v(b2),v(b3),v(b4),v(b5),v(b6),v(b9)";
    check_fails("widths missing tap", measure("widths missing tap", missing), "v(b9)");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: unit MEASURE CASES SCRATCH\n";
        return 2;
    }
    measure_binary = argv[1];
    cases = argv[2];
    scratch = argv[3];

    const std::vector<std::pair<std::string, std::function<void()>>> groups{
        {"edges", test_edges}, {"reader", test_reader}, {"ring", test_ring},   {"loop", test_loop},
        {"count", test_count}, {"ratio", test_ratio},   {"tune", test_tune},   {"widths", test_widths},
    };
    for (const auto& [name, test] : groups) {
        try {
            test();
        } catch (const std::exception& problem) {
            check(name + " group ran to the end", false, problem.what());
        }
    }

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
