#include "tuning.hpp"

#include <algorithm>
#include <cmath>

// Monotone cubic (Fritsch-Carlson) so the local gain is continuous between grid points and a
// measured curve never gets a wiggle that would flip the gain's sign.
TuningCurve::TuningCurve(const std::vector<double> &volts, const std::vector<double> &hertz)
    : x(volts), y(hertz), slope(volts.size())
{
    size_t n = x.size();
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    slope[0] = secant[0];
    slope[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        slope[i] = secant[i - 1] * secant[i] <= 0 ? 0 : 0.5 * (secant[i - 1] + secant[i]);
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            slope[i] = slope[i + 1] = 0;
            continue;
        }
        double a = slope[i] / secant[i], b = slope[i + 1] / secant[i];
        double r = a * a + b * b;
        if (r > 9) {
            double t = 3 / std::sqrt(r);
            slope[i] = t * a * secant[i];
            slope[i + 1] = t * b * secant[i];
        }
    }
}

double TuningCurve::frequency(double v) const
{
    // Outside the grid the end slope is carried on linearly.
    if (v <= x.front())
        return y.front() + slope.front() * (v - x.front());
    if (v >= x.back())
        return y.back() + slope.back() * (v - x.back());
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    double h = x[i + 1] - x[i], t = (v - x[i]) / h;
    double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return h00 * y[i] + h10 * h * slope[i] + h01 * y[i + 1] + h11 * h * slope[i + 1];
}

double TuningCurve::gain(double v) const
{
    if (v <= x.front())
        return slope.front();
    if (v >= x.back())
        return slope.back();
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    double h = x[i + 1] - x[i], t = (v - x[i]) / h;
    double d00 = 6 * t * t - 6 * t, d10 = 3 * t * t - 4 * t + 1;
    double d01 = -6 * t * t + 6 * t, d11 = 3 * t * t - 2 * t;
    return (d00 * y[i] + d01 * y[i + 1]) / h + d10 * slope[i] + d11 * slope[i + 1];
}

double TuningCurve::voltage_for(double f) const
{
    double low = x.front() - 1, high = x.back() + 1;
    if (frequency(low) > f || frequency(high) < f)
        return std::nan("");
    for (int i = 0; i < 100; ++i) {
        double mid = 0.5 * (low + high);
        (frequency(mid) < f ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

std::vector<TuningCurve> tuning_curves(const Params &p)
{
    std::vector<TuningCurve> bands;
    for (int b = 0; b < 8; ++b)
        bands.emplace_back(p.tune_v, p.tune_hz[b]);
    return bands;
}

int nearest_band(const std::vector<TuningCurve> &bands, double v, double target_hz)
{
    int best = 0;
    double best_distance = 1e300;
    for (int b = 0; b < int(bands.size()); ++b) {
        double distance = std::fabs(bands[b].frequency(v) - target_hz);
        if (distance < best_distance) {
            best_distance = distance;
            best = b;
        }
    }
    return best;
}
