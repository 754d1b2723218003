#include "options.h"

#include "wave.h"

#include <cmath>
#include <cstdlib>

namespace {

double to_number(const std::string& name, const std::string& text)
{
    const char* begin = text.c_str();
    char* stop = nullptr;
    const double value = std::strtod(begin, &stop);
    if (stop == begin || *stop != '\0' || !std::isfinite(value))
        throw MeasureError("--" + name + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

std::string Options::text(const std::string& name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        throw MeasureError(mode + ": --" + name + " is required");
    return found->second;
}

double Options::number(const std::string& name) const
{
    return to_number(name, text(name));
}

double Options::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Options::count(const std::string& name) const
{
    const double value = number(name);
    if (value != std::floor(value) || value < 0 || value > 1e9)
        throw MeasureError("--" + name + ": '" + text(name) + "' is not a whole count");
    return static_cast<int>(value);
}

std::vector<std::string> Options::list(const std::string& name) const
{
    const std::string joined = text(name);
    std::vector<std::string> items;
    size_t begin = 0;
    while (true) {
        const size_t comma = joined.find(',', begin);
        const std::string item = joined.substr(begin, comma - begin);
        if (item.empty())
            throw MeasureError("--" + name + ": empty item in '" + joined + "'");
        items.push_back(item);
        if (comma == std::string::npos)
            return items;
        begin = comma + 1;
    }
}

std::vector<double> Options::numbers(const std::string& name) const
{
    std::vector<double> result;
    for (const std::string& item : list(name))
        result.push_back(to_number(name, item));
    return result;
}

Options parse_options(const std::string& mode, const std::vector<std::string>& arguments,
                      const std::set<std::string>& known)
{
    Options options;
    options.mode = mode;

    for (size_t i = 0; i < arguments.size(); ++i) {
        const std::string& argument = arguments[i];
        if (argument.rfind("--", 0) != 0) {
            options.files.push_back(argument);
            continue;
        }

        const std::string name = argument.substr(2);
        if (!known.count(name))
            throw MeasureError(mode + ": unknown option " + argument);
        if (i + 1 == arguments.size())
            throw MeasureError(mode + ": " + argument + " needs a value");
        if (options.has(name))
            throw MeasureError(mode + ": " + argument + " given twice");
        options.values[name] = arguments[++i];
    }
    return options;
}
