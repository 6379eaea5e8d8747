#pragma once

#include "params.hpp"

#include <complex>
#include <utility>
#include <vector>

struct LoopShape {
    double icp_eff;  // A
    double kvco;     // Hz/V
    int n;
    double r1, c1, c2;
};

struct Response {
    double f3_hz;
    double peak_db;
};

LoopShape loop_shape(const Params &p, int band, int code, int n, double *vctrl = nullptr);
std::complex<double> closed_loop(const LoopShape &s, double f);
std::vector<std::pair<double, std::complex<double>>> closed_loop_sweep(const LoopShape &s, double fmin, double fmax,
                                                                       int points);
Response response(const LoopShape &s);
