#pragma once

#include <map>
#include <string>
#include <vector>

// "--name value" pairs after the subcommand; every name must be one the command knows.
class Options {
public:
    Options(const std::vector<std::string> &args, const std::vector<std::string> &known);
    bool has(const std::string &name) const { return values.count(name) != 0; }
    double number(const std::string &name) const;
    double number(const std::string &name, double fallback) const;
    int integer(const std::string &name) const;
    int integer(const std::string &name, int fallback) const;
    std::string text(const std::string &name, const std::string &fallback) const;

private:
    std::map<std::string, std::string> values;
};
