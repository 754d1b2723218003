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

std::vector<std::string> ring_command(const std::vector<std::string>& files, const std::string& vhold = "1.1")
{
    std::vector<std::string> arguments{"ring", "--vdd", "1.8", "--steps", "0.9,1.1,1.3", "--step-ns", "50",
                                       "--window-ns", "30", "--vhold", vhold, "--clk", "v(clk)", "--vctl",
                                       "v(vctl)"};
    arguments.insert(arguments.end(), files.begin(), files.end());
    return arguments;
}

void test_ring()
{
    const std::vector<double> steps{0.9, 1.1, 1.3};
    const std::string band_low = write_band("ring_low.dat", steps, {350, 400, 450});
    const std::string band_mid = write_band("ring_mid.dat", steps, {420, 500, 600});
    const std::string band_top = write_band("ring_top.dat", steps, {560, 790, 900});
    const std::string band_gap = write_band("ring_gap.dat", steps, {460, 500, 600});
    const std::string band_dead = write_band("ring_dead.dat", steps, {420, 500, 0});

    // bands in rising order
    std::vector<std::string> arguments = ring_command({band_low, band_mid, band_top});
    arguments.push_back("--curves");
    arguments.push_back(scratch + "/ring_curves.csv");
    Result up = measure("ring rising", arguments);
    check_figure("ring rising", up, "f_low_mhz", 350, 1e-3);
    check_figure("ring rising", up, "f_high_mhz", 900, 1e-3);
    // overlaps 30 of 100 and 40 of 180 MHz
    check_figure("ring rising", up, "overlap_min_pct", 22.2222, 1e-3);
    check_figure("ring rising", up, "band400", 0, 0);
    check_figure("ring rising", up, "f400_mhz", 400, 1e-3);
    // (450 - 350) / (0.4 x 400)
    check_figure("ring rising", up, "kvco400_per_v", 0.625, 1e-5);
    check_figure("ring rising", up, "band800", 2, 0);
    check_figure("ring rising", up, "f800_mhz", 790, 1e-3);
    // (900 - 560) / (0.4 x 790)
    check_figure("ring rising", up, "kvco800_per_v", 1.0759494, 1e-5);

    const std::string curves = slurp(scratch + "/ring_curves.csv");
    check("ring curves: header and nine rows", std::count(curves.begin(), curves.end(), '\n') == 10, curves);
    check("ring curves: first row", contains(curves, "band,vctl,f_mhz\n0,0.9,350\n"), curves);

    // same bands in falling order
    Result down = measure("ring falling", ring_command({band_top, band_mid, band_low}));
    check_figure("ring falling", down, "f_low_mhz", 350, 1e-3);
    check_figure("ring falling", down, "f_high_mhz", 900, 1e-3);
    check_figure("ring falling", down, "overlap_min_pct", 22.2222, 1e-3);
    check_figure("ring falling", down, "band400", 2, 0);
    check_figure("ring falling", down, "kvco400_per_v", 0.625, 1e-5);
    check_figure("ring falling", down, "band800", 0, 0);
    check_figure("ring falling", down, "kvco800_per_v", 1.0759494, 1e-5);

    // a gap of 10 MHz below the middle band: -10 of 100, while the upper pair overlaps 40 of 140
    Result gap = measure("ring gap", ring_command({band_low, band_gap, band_top}));
    check_figure("ring gap", gap, "overlap_min_pct", -10, 1e-3);

    check_fails("ring dead step", measure("ring dead step", ring_command({band_low, band_dead, band_top})),
                "band 1 step 2");
    check_fails("ring without vhold", measure("ring without vhold", ring_command({band_low, band_mid}, "1.0")),
                "must contain vhold");
}

// Loop: reference at 25 MHz rising at 10 ns + k x 40 ns, 50 edges in a 2 us run

struct LoopCase {
    std::function<double(int)> div_delay = [](int) { return 0.0; };
    std::function<int(int)> swap = [](int k) { return k % 2; };
    std::function<double(int)> a_up_delay = [](int k) { return 2.5 * ns + 5 * ns * (k % 4); };
    std::vector<double> b_up_delays{22.5 * ns, 32.5 * ns};
    double clk_mhz = 800;
    double supply_sign = -1;
};

const int ref_count = 50;
const double ref_period = 40 * ns;
const double loop_end = 2000 * ns;

double ref_time(int k)
{
    return 10 * ns + k * ref_period;
}

std::string write_loop(const std::string& name, const LoopCase& loop)
{
    std::vector<std::pair<double, double>> ref, div, a_up, b_up, a_dn, b_dn, swap;
    for (int k = 0; k < ref_count; ++k) {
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

std::vector<std::string> loop_command(const std::string& file, const std::string& periods = "40")
{
    return {"loop", "--vdd", "1.8", "--fref", "25e6", "--n", "32", "--periods", periods,
            "--ref", "v(ref)", "--div", "v(div)", "--clk", "v(clk)", "--supply", "i(vvdd)",
            "--vctl", "v(vctl)", "--fa-up", "v(xpll.xcp.fa_up)", "--fb-up", "v(xpll.xcp.fb_up)",
            "--fa-dn", "v(xpll.xcp.fa_dn)", "--fb-dn", "v(xpll.xcp.fb_dn)", "--swap", "v(swap)",
            "--trace", scratch + "/loop_trace.csv", file};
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
}

// Count: reference at 25 MHz rising at 10 ns + k x 40 ns, 13 edges in a 520 ns run, so the
// window runs from edge 2 to edge 12 (90 ns to 490 ns) and holds the div periods 2 to 11

struct CountCase {
    std::function<double(int)> div_delay = [](int k) { return (100 - 6 * (k - 2)) * ps; };
    std::function<int(int)> clk_edges = [](int) { return 32; };
    double vctl_per_us = 10e-3;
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
                {"v(vctl)", Pwl{{{0, 0.9}, {run.end, 0.9 + run.vctl_per_us * run.end * 1e6}}}}});
    return path;
}

std::vector<std::string> count_command(const std::string& file)
{
    return {"count", "--vdd", "1.8", "--fref", "25e6", "--n", "32", "--periods", "10", "--ref", "v(ref)",
            "--div", "v(div)", "--clk", "v(clk)", "--supply", "i(vvdd)", "--vctl", "v(vctl)", file};
}

Result count_run(const std::string& name, const CountCase& run)
{
    return measure(name, count_command(write_count(name + ".dat", run)));
}

void test_count()
{
    // 5 mA plus 10 pC over 400 ns, times 1.8 V
    const double power = 1.8 * (5e-3 + 10e-12 / 400e-9) * 1e3;

    // div lags by 100 ps at the start and 40 ps at the end, while vctl rises 4 mV
    Result steady = count_run("count_steady", CountCase());
    check_figure("count steady", steady, "count_min", 32, 0);
    check_figure("count steady", steady, "count_max", 32, 0);
    check_figure("count steady", steady, "count_ok", 1, 0);
    check_figure("count steady", steady, "error_start_ps", 100, 1e-3);
    check_figure("count steady", steady, "error_end_ps", 40, 1e-3);
    check_figure("count steady", steady, "vctl_change_mv", 4, 1e-6);
    check_figure("count steady", steady, "correction_ok", 1, 0);
    check_figure("count steady", steady, "power_mw", power, 1e-6);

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

    // vctl moves either way while the error shrinks, leading or lagging: the error decides
    CountCase leading;
    leading.div_delay = [](int k) { return -(100 - 6 * (k - 2)) * ps; };
    for (bool lags : {true, false}) {
        for (double slope : {10e-3, -10e-3}) {
            CountCase run = lags ? CountCase() : leading;
            run.vctl_per_us = slope;
            const std::string name =
                std::string("count_") + (lags ? "lag" : "lead") + (slope > 0 ? "_up" : "_down");
            Result result = count_run(name, run);
            check_figure(name, result, "error_start_ps", lags ? 100 : -100, 1e-3);
            check_figure(name, result, "error_end_ps", lags ? 40 : -40, 1e-3);
            check_figure(name, result, "vctl_change_mv", slope > 0 ? 4 : -4, 1e-6);
            check_figure(name, result, "correction_ok", 1, 0);
        }
    }

    // an error that grows, lagging (100 to 160 ps) or leading, is no correction
    for (double sign : {1.0, -1.0}) {
        CountCase growing;
        growing.div_delay = [=](int k) { return sign * (100 + 6 * (k - 2)) * ps; };
        const std::string name = std::string("count_growing_") + (sign > 0 ? "lag" : "lead");
        Result result = count_run(name, growing);
        check_figure(name, result, "error_end_ps", sign * 160, 1e-3);
        check_figure(name, result, "correction_ok", 0, 0);
    }

    // 100 to 90 ps is too small a move to count as a correction
    CountCase sluggish;
    sluggish.div_delay = [](int k) { return (100 - (k - 2)) * ps; };
    Result slow = count_run("count_sluggish", sluggish);
    check_figure("count sluggish", slow, "error_end_ps", 90, 1e-3);
    check_figure("count sluggish", slow, "correction_ok", 0, 0);

    // 100 ps lagging to 40 ps leading overshoots, but with the right sign
    CountCase overshoot;
    overshoot.div_delay = [](int k) { return (100 - 14 * (k - 2)) * ps; };
    Result over = count_run("count_overshoot", overshoot);
    check_figure("count overshoot", over, "error_end_ps", -40, 1e-3);
    check_figure("count overshoot", over, "correction_ok", 1, 0);

    CountCase reversed;
    reversed.supply_sign = 1;
    check_figure("count reversed supply", count_run("count_reversed", reversed), "power_mw", -power, 1e-6);

    CountCase small;
    small.div_delay = [](int) { return 20 * ps; };
    check_fails("count 20 ps", count_run("count_20ps", small), "under 50 ps");

    std::vector<std::string> missing = count_command(scratch + "/count_steady.dat");
    missing[18] = "v(nope)";
    check_binary_fails("count missing column", missing, "no column 'v(nope)'");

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
                         std::function<double(int)> extra_a0)
{
    auto width_a = [&](int k, int swap) { return (1000 + 10 * k + 6 * swap) * ps + (swap ? 0 : extra_a0(k)); };
    auto width_b = [&](int k, int swap) { return (1100 + 20 * k - 8 * swap) * ps; };

    std::vector<std::pair<double, double>> a[8], b[8], swap;
    for (int p = 0; p < 6; ++p) {
        const double t0 = 20 * ns + p * 40 * ns;
        const int state = swap_of(p);
        swap.push_back({t0 - 10 * ns, state ? vdd : 0.0});
        for (int k = 0; k < 8; ++k) {
            a[k].push_back({t0 + k * 5 * ns, width_a(k, state)});
            b[k].push_back({t0 + k * 5 * ns, width_b(k, state)});
        }
    }

    std::vector<std::pair<std::string, Pwl>> columns{{"v(swap)", levels(swap_of(0) ? vdd : 0.0, swap)}};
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
    return {"widths", "--vdd", "1.8", "--cell-ns", "5", "--swap", "v(swap)",
            "--a", "v(a0),v(a1),v(a2),v(a3),v(a4),v(a5),v(a6),v(a7)",
            "--b", "v(b0),v(b1),v(b2),v(b3),v(b4),v(b5),v(b6),v(b7)", file};
}

void test_widths()
{
    // wA = 1000 + 10k + 6 swap ps, wB = 1100 + 20k - 8 swap ps, so up - dn = -7 ps at every tap
    // unless tap k of line A gets an extra width with swap 0, which adds half of it.
    auto alternate = [](int p) { return p % 2; };

    // 40 ps more at a2: up - dn = 13 ps there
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
    check_figure("widths early", early, "updn_diff_max_ps", 13, 1e-3);

    // 40 ps less at a6: up - dn = -27 ps there
    Result late = measure("widths late", widths_command(write_widths(
                                             "widths_late.dat", alternate,
                                             [](int k) { return k == 6 ? -40 * ps : 0.0; })));
    check_figure("widths late", late, "width_a6_ps", 1043, 1e-3);
    check_figure("widths late", late, "updn_diff_max_ps", 27, 1e-3);

    Result stuck = measure("widths stuck swap", widths_command(write_widths(
                                                   "widths_stuck.dat", [](int) { return 0; },
                                                   [](int) { return 0.0; })));
    check_fails("widths stuck swap", stuck, "with swap = 1");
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
