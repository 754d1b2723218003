// Command-line options of the form --name value
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

struct Options {
    std::string mode;
    std::map<std::string, std::string> values;
    std::vector<std::string> files;

    bool has(const std::string& name) const { return values.count(name) > 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    int count(const std::string& name) const;
    std::vector<std::string> list(const std::string& name) const;
    std::vector<double> numbers(const std::string& name) const;
};

Options parse_options(const std::string& mode, const std::vector<std::string>& arguments,
                      const std::set<std::string>& known);
