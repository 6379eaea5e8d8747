#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

double parse_number(const std::string &word, const std::string &where)
{
    const char *begin = word.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw InputError(where + ": '" + word + "' is not a number");
    return value;
}

Params read_params(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

Params parse_params(const std::string &text, const std::string &source)
{
    // KEY TABLE
    std::map<std::string, int> counts = {
        {"corner", 1}, {"vdd", 1}, {"temp", 1}, {"fref", 1}, {"vpre", 1}, {"bias_start_s", 1},
        {"r1_ohm", 1}, {"c1_f", 1}, {"c2_f", 1}, {"tune_v", -1},
        {"icp_up_a", 16}, {"icp_dn_a", 16}, {"pfd_charge_slope", 1}, {"pfd_charge_offset_s", 1},
        {"pfd_reset_s", 1}, {"div_delay_s", 1}, {"div_latency_periods", 1}};
    for (int b = 0; b < 8; ++b)
        counts["tune_b" + std::to_string(b) + "_hz"] = -1;

    // READ LINES
    std::map<std::string, std::vector<std::string>> words;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        if (auto hash = line.find('#'); hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string key, word;
        if (!(fields >> key))
            continue;
        if (!counts.count(key))
            throw InputError(where + ": unknown key '" + key + "'");
        if (words.count(key))
            throw InputError(where + ": key '" + key + "' given twice");
        std::vector<std::string> values;
        while (fields >> word)
            values.push_back(word);
        int wanted = counts[key];
        if (wanted > 0 && int(values.size()) != wanted)
            throw InputError(where + ": key '" + key + "' needs " + std::to_string(wanted) +
                             " values, has " + std::to_string(values.size()));
        if (values.empty())
            throw InputError(where + ": key '" + key + "' has no value");
        words[key] = values;
    }
    for (const auto &[key, wanted] : counts)
        if (!words.count(key))
            throw InputError(source + ": missing key '" + key + "'");

    // CONVERT
    auto list = [&](const std::string &key) {
        std::vector<double> values;
        for (const auto &w : words[key])
            values.push_back(parse_number(w, source + ": key '" + key + "'"));
        return values;
    };
    auto one = [&](const std::string &key) { return list(key).at(0); };

    Params p;
    p.corner = words["corner"][0];
    p.vdd = one("vdd");
    p.temp = one("temp");
    p.fref = one("fref");
    p.vpre = one("vpre");
    p.bias_start_s = one("bias_start_s");
    p.r1_ohm = one("r1_ohm");
    p.c1_f = one("c1_f");
    p.c2_f = one("c2_f");
    p.tune_v = list("tune_v");
    for (int b = 0; b < 8; ++b)
        p.tune_hz[b] = list("tune_b" + std::to_string(b) + "_hz");
    auto up = list("icp_up_a"), dn = list("icp_dn_a");
    for (int c = 0; c < 16; ++c) {
        p.icp_up_a[c] = up[c];
        p.icp_dn_a[c] = dn[c];
    }
    p.pfd_charge_slope = one("pfd_charge_slope");
    p.pfd_charge_offset_s = one("pfd_charge_offset_s");
    p.pfd_reset_s = one("pfd_reset_s");
    p.div_delay_s = one("div_delay_s");
    double latency = one("div_latency_periods");
    p.div_latency_periods = int(std::lround(latency));

    // SANITY
    auto fail = [&](const std::string &what) { throw InputError(source + ": " + what); };
    if (latency != p.div_latency_periods || latency < 0)
        fail("div_latency_periods must be a whole number >= 0");
    if (p.fref <= 0 || p.vdd <= 0 || p.r1_ohm <= 0 || p.c1_f <= 0 || p.c2_f <= 0)
        fail("fref, vdd, r1_ohm, c1_f and c2_f must be positive");
    if (p.pfd_charge_slope <= 0 || p.pfd_reset_s < 0 || p.div_delay_s < 0 || p.bias_start_s < 0)
        fail("pfd_charge_slope must be positive and the delays not negative");
    if (p.tune_v.size() < 2)
        fail("tune_v needs at least two points");
    for (size_t i = 1; i < p.tune_v.size(); ++i)
        if (p.tune_v[i] <= p.tune_v[i - 1])
            fail("tune_v must be ascending");
    for (int b = 0; b < 8; ++b) {
        if (p.tune_hz[b].size() != p.tune_v.size())
            fail("tune_b" + std::to_string(b) + "_hz has " + std::to_string(p.tune_hz[b].size()) +
                 " values, tune_v has " + std::to_string(p.tune_v.size()));
        for (double f : p.tune_hz[b])
            if (f <= 0)
                fail("tune_b" + std::to_string(b) + "_hz must be positive");
    }
    for (int c = 0; c < 16; ++c)
        if (p.icp_up_a[c] <= 0 || p.icp_dn_a[c] <= 0)
            fail("icp_up_a and icp_dn_a must be positive");
    return p;
}
