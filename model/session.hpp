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
    double test_started_at = -1, test_ended_at = -1;  // s, the self-test's busy
    int control;
};

struct BandwidthRun {
    bool complete = false;
    std::string error;
    int n = 0, band = 0, code_preset = 0, code_trim = 0;
    double vctrl_v = 0;
    Response preset{}, trim{};
    double selftest_mhz = 0, selftest_err_pct = 0, h1_read = 0;
    bool trim_sat = false, meas_bad = false;
    double lock_us = 0, vtest_min = 0, vtest_max = 0;
    double cpu_s_per_ms = 0;
    int word_changes_off_fall = 0;
    double least_capture_ns = 0, least_capture_ms = 0;
    double test_start_s = 0, test_end_s = 0;
    int code_fallback = 0;
    double gain_referral = 0;
    Response fallback{};
};

BandwidthRun bandwidth_run(const Params &p, int n, const Knobs &k);
void print_bandwidth(const BandwidthRun &r);
std::vector<int> stimulus_words(const Params &p, int n, int skip, int cycles);
