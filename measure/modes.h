// Measurement modes and their figures
#pragma once

#include "options.h"

#include <ostream>
#include <string>
#include <utility>
#include <vector>

using Figures = std::vector<std::pair<std::string, double>>;

Figures measure_ring(const Options& options, std::ostream& notes);
Figures measure_loop(const Options& options, std::ostream& notes);
Figures measure_agree(const Options& options, std::ostream& notes);
Figures measure_count(const Options& options, std::ostream& notes);
Figures measure_ratio(const Options& options, std::ostream& notes);
Figures measure_tune(const Options& options, std::ostream& notes);
Figures measure_widths(const Options& options, std::ostream& notes);

// Runs one command line (without the program name), prints figures to out and
// messages to notes, and returns the exit status (0, or 2 on any failure)
int run_measure(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& notes);
