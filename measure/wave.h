// Reader for ngspice wrdata files
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Signal {
    std::string name;
    const std::vector<double>* time;
    const std::vector<double>* value;
};

struct Wave {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    double start() const { return time().front(); }
    double end() const { return time().back(); }
    Signal signal(const std::string& name) const;
};

// Expects `set wr_singlescale` and `set wr_vecnames`: one header line, then rows
Wave read_wave(const std::string& path);
