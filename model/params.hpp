#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

struct Params {
    std::string corner;
    double vdd = 0, temp = 0, fref = 0, vpre = 0, bias_start_s = 0;
    double r1_ohm = 0, c1_f = 0, c2_f = 0;
    std::vector<double> tune_v;
    std::array<std::vector<double>, 8> tune_hz;
    std::array<double, 16> icp_up_a{}, icp_dn_a{};
    double pfd_charge_slope = 0, pfd_charge_offset_s = 0, pfd_reset_s = 0;
    double div_delay_s = 0;
    int div_latency_periods = 0;

    double icp(int code) const { return 0.5 * (icp_up_a.at(code) + icp_dn_a.at(code)); }
};

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Params read_params(const std::string &path);
Params parse_params(const std::string &text, const std::string &source);
double parse_number(const std::string &word, const std::string &where);
