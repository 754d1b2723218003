// Threshold crossings and window averages
#pragma once

#include "wave.h"

#include <string>
#include <vector>

std::vector<double> rising_edges(const Signal& signal, double threshold);
std::vector<double> falling_edges(const Signal& signal, double threshold);

// Edges with from <= t < to
std::vector<double> edges_between(const std::vector<double>& edges, double from, double to);

// Nearest edge to t, or the latest edge at or before t
double nearest_edge(const std::vector<double>& edges, double t);
const double* latest_edge(const std::vector<double>& edges, double t);

// Least and greatest count of clk edges in the whole periods [divs[k], divs[k+1])
struct PeriodCounts {
    size_t least = 0;
    size_t greatest = 0;
    size_t periods = 0;
};
PeriodCounts count_per_period(const std::vector<double>& divs, const std::vector<double>& clk_edges);

double value_at(const Signal& signal, double t);
double mean_over(const Signal& signal, double from, double to);

std::string nanoseconds(double t);
