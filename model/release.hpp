#pragma once

#include "loop.hpp"

#include <vector>

struct CycleError {
    double t_ref, error;
};

// Open-loop settings held fixed, as the transistor loop runs them after the preset.
class FixedDriver : public Driver {
public:
    explicit FixedDriver(const Controls &c) : settings(c) {}
    void ref_edge(double, bool, bool) override {}
    void fb_edge(double, bool) override {}
    Controls controls() const override { return settings; }
    Controls settings;
};

std::vector<CycleError> release_response(const Params &p, int n, int band, int code,
                                         double start_error_s, int cycles);
