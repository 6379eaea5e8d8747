#include "check.hpp"

#include "params.hpp"
#include "transfer.hpp"
#include "tuning.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

std::string text(double a, double b)
{
    char line[64];
    std::snprintf(line, sizeof line, "%.6g against %.6g", a, b);
    return line;
}

}

int main()
{
    // SECOND-ORDER LIMIT
    // With C2 negligible the loop is the textbook type-II second-order one, whose -3 dB frequency
    // is fn * sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)).
    LoopShape shape{30e-6, 800e6, 19, 10e3, 57e-12, 1e-18};
    double wn = std::sqrt(shape.icp_eff * shape.kvco / (shape.n * shape.c1));
    double zeta = shape.icp_eff * shape.kvco * shape.r1 / shape.n / (2 * wn);
    double a = 1 + 2 * zeta * zeta;
    double f3_expected = wn / (2 * M_PI) * std::sqrt(a + std::sqrt(a * a + 1));
    Response r = response(shape);
    check("f3_second_order", std::fabs(r.f3_hz / f3_expected - 1) < 0.002, text(r.f3_hz, f3_expected));

    LoopShape doubled = shape;
    doubled.icp_eff *= 2;
    double f3_doubled = response(doubled).f3_hz;
    check("f3_follows_pump", f3_doubled / r.f3_hz > 1.3, text(f3_doubled, r.f3_hz));

    double peak = 0;
    for (int i = 0; i <= 200000; ++i) {
        double w = 2 * M_PI * 1e4 * std::pow(1e4, i / 200000.0);
        double num = std::hypot(wn * wn, 2 * zeta * wn * w);
        double den = std::hypot(wn * wn - w * w, 2 * zeta * wn * w);
        peak = std::max(peak, num / den);
    }
    check("peak_second_order", std::fabs(r.peak_db - 20 * std::log10(peak)) < 0.01,
          text(r.peak_db, 20 * std::log10(peak)));

    LoopShape rippled = shape;
    rippled.c2 = 5e-12;
    check("c2_adds_peaking", response(rippled).peak_db > r.peak_db + 0.1);

    // SWEEP FOR THE NOISE TRANSFER
    // H passes the reference below the loop bandwidth and 1 - H passes the ring above it.
    auto sweep = closed_loop_sweep(shape, 1e4, 1e8, 41);
    check("sweep_ends", sweep.size() == 41 && sweep.front().first == 1e4 &&
                            std::fabs(sweep.back().first / 1e8 - 1) < 1e-12);
    check("sweep_log_step", std::fabs(sweep[10].first / 1e5 - 1) < 1e-9, text(sweep[10].first, 1e5));
    check("sweep_equals_h", std::abs(sweep[20].second - closed_loop(shape, sweep[20].first)) == 0);
    check("sweep_low_passes", std::fabs(std::abs(sweep.front().second) - 1) < 0.01);
    check("sweep_high_rejects", std::abs(sweep.back().second) < 0.05 && std::abs(1.0 - sweep.back().second) > 0.95);
    check("sweep_one_minus_h_low", std::abs(1.0 - sweep.front().second) < 0.05);

    // TUNING CURVES
    std::vector<double> volts{0.2, 0.4, 0.6, 0.8, 1.0};
    TuningCurve line(volts, {1e8, 2e8, 3e8, 4e8, 5e8});
    check("linear_gain", std::fabs(line.gain(0.53) - 5e8) < 1, text(line.gain(0.53), 5e8));
    check("linear_inverse", std::fabs(line.voltage_for(3.3e8) - 0.66) < 1e-9);
    TuningCurve bent(volts, {1e8, 2.2e8, 3.0e8, 3.5e8, 3.8e8});
    check("grid_points_exact", bent.frequency(0.6) == 3.0e8 && bent.frequency(0.8) == 3.5e8);
    check("gain_is_local", bent.gain(0.3) > 1.5 * bent.gain(0.9), text(bent.gain(0.3), bent.gain(0.9)));
    double step = 1e-6, v = 0.47;
    double numeric = (bent.frequency(v + step) - bent.frequency(v - step)) / (2 * step);
    check("gain_is_derivative", std::fabs(bent.gain(v) / numeric - 1) < 1e-4, text(bent.gain(v), numeric));

    // NEAREST BAND, BOTH ORDERS
    std::vector<TuningCurve> rising, falling;
    for (double f : {4e8, 6e8, 7e8, 9e8})
        rising.emplace_back(volts, std::vector<double>(5, f));
    for (double f : {9e8, 7e8, 6e8, 4e8})
        falling.emplace_back(volts, std::vector<double>(5, f));
    check("nearest_band_rising", nearest_band(rising, 0.6, 6.4e8) == 1);
    check("nearest_band_falling", nearest_band(falling, 0.6, 6.4e8) == 2);
    check("nearest_band_rising_upper", nearest_band(rising, 0.6, 6.6e8) == 2);
    check("nearest_band_falling_upper", nearest_band(falling, 0.6, 6.6e8) == 1);
    return finish();
}
