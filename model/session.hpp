#pragma once

#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "transfer.hpp"

#include <functional>
#include <string>
#include <vector>

// Bounds of a usable clk_out: phase error at the PFD inputs and mean frequency over a reference period.
const double usable_phase_s = 150e-12;
const double usable_frequency = 100e-6;

// Largest errors of clk_out seen while ready is high, from the first reference cycle after its rise.
struct Settling {
    double phase_s = 0;     // abs(t_fb - t_ref) at the PFD inputs
    double frequency = 0;   // abs of the ring's mean frequency over a reference period against N fref, relative
    int cycles = 0;
};

// The loop closed around the Verilated logic from a cold start.
class Session {
public:
    Session(const Params &p, const Knobs &k, int n, bool cal_auto);

    bool run_to_lock(double limit_s);
    bool run_to_ready(double limit_s);
    bool run_calibration(double limit_s);
    void run_for(double s) { loop.run_until(loop.time() + s); }
    void set_n(int n);
    void write_control(int value);
    int n() const { return control & 0x1f; }

    const Params &params;
    LogicDriver logic;
    Loop loop;
    double vtest_min = 1e9, vtest_max = -1e9;
    double test_started_at = -1, test_ended_at = -1;  // s, the self-test's busy
    int control;

    // beside the session's own watch of the errors
    std::function<void(double t)> on_ref_rise;
    std::function<void(double t)> on_fb_rise;
    Settling since_ready;
    void clear_settling() { since_ready = Settling{}; }
    double unsettled_at = -1;   // s, the last reference edge outside the bounds of a usable clock
    double fb_period_min = 1;   // s, shortest divider period seen at the logic

private:
    void ref_rise(double t);
    void fb_rise(double t);
    void phase_error(double t, double error, bool judged);

    double last_fb = -1, pending_ref = -1, last_cycles = -1;
    bool pending_judged = false, ready_before = false;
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
    double ready_after_busy_us = 0, settled_after_busy_us = 0, fb_max_hz = 0;
    Settling after_test;
};

// Without the self-test: the code the search leaves, ready after lock, and a lost reference.
struct ModesRun {
    bool complete = false;
    std::string error;
    int n = 0, band = 0, code = 0;
    Response untrimmed{};
    double ready_after_lock_us = 0, settled_after_lock_us = 0, fb_max_hz = 0;
    Settling after_lock, after_return;
    double lock_low_us = 0, ready_low_us = 0;   // from the last reference rise
    bool ref_lost_pin = false, ref_lost_held = false;
    double relock_us = 0, ready_again_us = 0;   // from the reference's return
};

const double settling_watch_s = 20e-6;
const double reference_gap_s = 10e-6;

BandwidthRun bandwidth_run(const Params &p, int n, const Knobs &k);
void print_bandwidth(const BandwidthRun &r);
ModesRun modes_run(const Params &p, int n, const Knobs &k);
void print_modes(const ModesRun &r);
std::vector<int> stimulus_words(const Params &p, int n, int skip, int cycles);
