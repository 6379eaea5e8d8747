#include "options.hpp"

#include "params.hpp"

#include <algorithm>
#include <cmath>

Options::Options(const std::vector<std::string> &args, const std::vector<std::string> &known)
{
    for (size_t i = 0; i < args.size(); i += 2) {
        const std::string &flag = args[i];
        if (flag.rfind("--", 0) != 0)
            throw InputError("expected an option, found '" + flag + "'");
        std::string name = flag.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw InputError("unknown option '" + flag + "'");
        if (i + 1 >= args.size())
            throw InputError("option '" + flag + "' needs a value");
        values[name] = args[i + 1];
    }
}

double Options::number(const std::string &name) const
{
    auto it = values.find(name);
    if (it == values.end())
        throw InputError("option --" + name + " is required");
    return parse_number(it->second, "option --" + name);
}

double Options::number(const std::string &name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Options::integer(const std::string &name) const
{
    double value = number(name);
    if (value != std::floor(value))
        throw InputError("option --" + name + " must be a whole number");
    return int(value);
}

int Options::integer(const std::string &name, int fallback) const
{
    return has(name) ? integer(name) : fallback;
}

std::string Options::text(const std::string &name, const std::string &fallback) const
{
    auto it = values.find(name);
    return it == values.end() ? fallback : it->second;
}
