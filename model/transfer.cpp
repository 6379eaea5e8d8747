#include "transfer.hpp"

#include "tuning.hpp"

#include <cmath>
#include <string>

LoopShape loop_shape(const Params &p, int band, int code, int n, double *vctrl)
{
    auto bands = tuning_curves(p);
    double target = n * p.fref;
    double v = bands.at(band).voltage_for(target);
    if (std::isnan(v))
        throw std::runtime_error("band " + std::to_string(band) + " cannot reach " +
                                 std::to_string(target * 1e-6) + " MHz");
    if (vctrl)
        *vctrl = v;
    return {p.icp(code) * p.pfd_charge_slope, bands[band].gain(v), n, p.r1_ohm, p.c1_f, p.c2_f};
}

std::complex<double> closed_loop(const LoopShape &s, double f)
{
    std::complex<double> jw(0, 2 * M_PI * f);
    double csum = s.c1 + s.c2, cseries = s.c1 * s.c2 / csum;
    auto z = (1.0 + jw * s.r1 * s.c1) / (jw * csum * (1.0 + jw * s.r1 * cseries));
    auto open = s.icp_eff * s.kvco * z / (double(s.n) * jw);
    return open / (1.0 + open);
}

// H(f) on a log grid, both ends included
std::vector<std::pair<double, std::complex<double>>> closed_loop_sweep(const LoopShape &s, double fmin, double fmax,
                                                                       int points)
{
    std::vector<std::pair<double, std::complex<double>>> out;
    for (int i = 0; i < points; ++i) {
        double f = fmin * std::pow(fmax / fmin, double(i) / (points - 1));
        out.emplace_back(f, closed_loop(s, f));
    }
    return out;
}

Response response(const LoopShape &s)
{
    // PEAK ON A LOG GRID
    double peak = 1, f_peak = 1e3;
    const int steps = 2000;
    for (int i = 0; i <= steps; ++i) {
        double f = 1e3 * std::pow(1e5, double(i) / steps);
        double m = std::abs(closed_loop(s, f));
        if (m > peak) {
            peak = m;
            f_peak = f;
        }
    }

    // -3 DB CROSSING ABOVE THE PEAK
    double level = 1 / std::sqrt(2.0);
    double low = f_peak, high = f_peak;
    while (std::abs(closed_loop(s, high)) > level) {
        low = high;
        high *= 1.1;
        if (high > 1e10)
            throw std::runtime_error("closed loop has no -3 dB frequency below 10 GHz");
    }
    for (int i = 0; i < 200; ++i) {
        double mid = std::sqrt(low * high);
        (std::abs(closed_loop(s, mid)) > level ? low : high) = mid;
    }
    return {std::sqrt(low * high), 20 * std::log10(peak)};
}
