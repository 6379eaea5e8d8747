#pragma once

#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "transfer.hpp"

#include <string>
#include <vector>

// The loop closed around the Verilated logic from a cold start.
class Session {
public:
    Session(const Params &p, const Knobs &k, int n, bool cal_auto);

    bool run_to_lock(double limit_s);
    bool run_calibration(double limit_s);
    void run_for(double s) { loop.run_until(loop.time() + s); }
    void set_n(int n);

    const Params &params;
    LogicDriver logic;
    Loop loop;
    double vtest_min = 1e9, vtest_max = -1e9;
    int control;
};

struct BandwidthRun {
    bool complete = false;
    std::string error;
    int n = 0, band = 0, code_preset = 0, code_trim = 0;
    double vctrl_v = 0;
    Response preset{}, trim{};
    double selftest_mhz = 0, selftest_err_pct = 0;
    bool trim_sat = false, meas_bad = false;
    double lock_us = 0, vtest_min = 0, vtest_max = 0;
    double cpu_s_per_ms = 0;
    int word_changes_off_fall = 0;
};

BandwidthRun bandwidth_run(const Params &p, int n, const Knobs &k);
void print_bandwidth(const BandwidthRun &r);
std::vector<int> stimulus_words(const Params &p, int n, int cycles);
