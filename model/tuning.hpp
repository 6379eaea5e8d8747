#pragma once

#include "params.hpp"

#include <vector>

// Ring frequency of one band against vctrl.
class TuningCurve {
public:
    TuningCurve(const std::vector<double> &volts, const std::vector<double> &hertz);
    double frequency(double v) const;
    double gain(double v) const;
    double voltage_for(double f) const;

private:
    std::vector<double> x, y, slope;
};

std::vector<TuningCurve> tuning_curves(const Params &p);
int nearest_band(const std::vector<TuningCurve> &bands, double v, double target_hz);
