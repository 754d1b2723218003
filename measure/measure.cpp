#include "modes.h"

#include "wave.h"

#include <cmath>
#include <cstdio>
#include <exception>

namespace {

const char* const usage =
    "usage:\n"
    "  measure ring --vdd V --steps V0,V1,... --step-ns NS --window-ns NS --vhold V\n"
    "               --clk COL --vctl COL [--curves CSV] [--threshold V] FILE...\n"
    "  measure loop --vdd V --fref HZ --n N --periods P --ref COL --div COL --clk COL\n"
    "               --supply COL --vctl COL --fa-up COL --fb-up COL --fa-dn COL --fb-dn COL\n"
    "               --swap COL --tail-from-us T [--clk-ratio R] [--trace CSV] [--threshold V] FILE\n"
    "  measure agree --transistor CSV --model CSV --step-ns NS --from-us T --fref HZ\n"
    "  measure count --vdd V --fref HZ --n N --periods P --ref COL --div COL --clk COL\n"
    "                --supply COL --vctl COL --vz COL --cz F --cp F --icp A --start-ns NS\n"
    "                [--trace CSV] [--threshold V] FILE\n"
    "  measure ratio --vdd V --clk COL --div COL --from-ns T [--threshold V] FILE\n"
    "  measure tune --vdd V --steps V0,V1,... --step-ns NS --window-ns NS --clk COL --vctl COL\n"
    "               --fnom HZ --node NODE --control NODE --spice OUT [--threshold V] FILE\n"
    "  measure widths --vdd V --cell-ns NS --swap COL --up COL --dn COL --a COL,... --b COL,...\n"
    "                 [--from-ns T] [--threshold V] FILE\n";

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

}  // namespace

int run_measure(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& notes)
{
    try {
        if (arguments.empty())
            throw MeasureError(std::string("no mode given\n") + usage);

        const std::string mode = arguments.front();
        const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
        Figures figures;

        if (mode == "ring") {
            figures = measure_ring(
                parse_options(mode, rest, {"vdd", "threshold", "steps", "step-ns", "window-ns", "vhold",
                                           "clk", "vctl", "curves"}),
                notes);
        } else if (mode == "loop") {
            figures = measure_loop(
                parse_options(mode, rest, {"vdd", "threshold", "fref", "n", "periods", "ref", "div", "clk",
                                           "supply", "vctl", "fa-up", "fb-up", "fa-dn", "fb-dn", "swap",
                                           "clk-ratio", "trace", "tail-from-us"}),
                notes);
        } else if (mode == "agree") {
            figures = measure_agree(parse_options(mode, rest, {"transistor", "model", "step-ns", "from-us", "fref"}),
                                    notes);
        } else if (mode == "count") {
            figures = measure_count(
                parse_options(mode, rest, {"vdd", "threshold", "fref", "n", "periods", "ref", "div", "clk",
                                           "supply", "vctl", "vz", "cz", "cp", "icp", "start-ns", "trace"}),
                notes);
        } else if (mode == "ratio") {
            figures = measure_ratio(parse_options(mode, rest, {"vdd", "threshold", "clk", "div", "from-ns"}), notes);
        } else if (mode == "tune") {
            figures = measure_tune(
                parse_options(mode, rest, {"vdd", "threshold", "steps", "step-ns", "window-ns", "clk", "vctl",
                                           "fnom", "node", "control", "spice"}),
                notes);
        } else if (mode == "widths") {
            figures = measure_widths(
                parse_options(mode, rest, {"vdd", "threshold", "cell-ns", "swap", "up", "dn", "a", "b", "from-ns"}), notes);
        } else {
            throw MeasureError("unknown mode '" + mode + "'\n" + usage);
        }

        // Nothing is printed until every figure is known, so a failed run leaves no partial set
        for (const auto& [name, value] : figures)
            if (!std::isfinite(value))
                throw MeasureError(name + " came out as " + format(value));
        for (const auto& [name, value] : figures)
            out << name << " = " << format(value) << '\n';
        out.flush();
        return 0;
    } catch (const std::exception& problem) {
        notes << "measure: " << problem.what() << '\n';
        return 2;
    }
}
