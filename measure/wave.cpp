#include "wave.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* stop = nullptr;
    value = std::strtod(begin, &stop);
    return stop != begin && *stop == '\0' && std::isfinite(value);
}

}  // namespace

Signal Wave::signal(const std::string& name) const
{
    // ngspice lowercases vector names, so a name typed with capitals still matches
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name))
            return {name, &columns.front(), &columns[i]};

    std::string known;
    for (const std::string& column : names)
        known += " " + column;
    throw MeasureError(path + ": no column '" + name + "' (columns:" + known + ")");
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    Wave wave;
    wave.path = path;
    std::string line;
    size_t line_number = 0;

    // header
    while (wave.names.empty() && std::getline(file, line)) {
        ++line_number;
        wave.names = split(line);
    }
    if (wave.names.empty())
        throw MeasureError(path + ": empty file, expected a header line of column names");
    if (lower(wave.names.front()) != "time")
        throw MeasureError(path + ": first column is '" + wave.names.front()
                           + "', expected time (use set wr_singlescale and set wr_vecnames)");
    wave.columns.resize(wave.names.size());

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;

        const std::string where = path + ":" + std::to_string(line_number) + ": ";
        if (tokens.size() != wave.names.size())
            throw MeasureError(where + std::to_string(tokens.size()) + " values in a row of "
                               + std::to_string(wave.names.size()) + " columns");

        for (size_t i = 0; i < tokens.size(); ++i) {
            double value = 0;
            if (!parse_number(tokens[i], value))
                throw MeasureError(where + "'" + tokens[i] + "' in column " + wave.names[i]
                                   + " is not a number");
            wave.columns[i].push_back(value);
        }

        const std::vector<double>& time = wave.columns.front();
        if (time.size() > 1 && time.back() <= time[time.size() - 2])
            throw MeasureError(where + "time does not increase"
                               + " (two rows printed with the same time call for a larger numdgt in the deck)");
    }

    if (wave.time().empty())
        throw MeasureError(path + ": no data rows after the header");
    return wave;
}
