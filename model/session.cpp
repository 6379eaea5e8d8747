#include "session.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>

namespace {
const int cal_auto_bit = 1 << 5;
}

Session::Session(const Params &p, const Knobs &k, int n, bool cal_auto)
    : params(p), logic(), loop(p, k, logic), control(n | (cal_auto ? cal_auto_bit : 0))
{
    // The write lands during the bias wait, before the first band search.
    if (control != (19 | cal_auto_bit))
        logic.write(CTRL, control);
    loop.on_ref_rise = [this](double t) { ref_rise(t); };
    loop.on_fb_rise = [this](double t) { fb_rise(t); };
}

void Session::set_n(int n)
{
    write_control((control & ~0x1f) | n);
    logic.clear_lock_time();
}

void Session::write_control(int value)
{
    control = value;
    logic.write(CTRL, control);
}

// ERRORS WHILE READY
// A reference edge is paired with the divider edge less than half a period from it, as the PFD
// pairs them in lock. Its errors count if ready was high before the edge.

void Session::ref_rise(double t)
{
    const double half = 0.5 / params.fref;
    bool judged = ready_before;
    if (pending_ref >= 0)
        phase_error(pending_ref, half, pending_judged);
    if (last_fb >= 0 && t - last_fb < half) {
        phase_error(t, last_fb - t, judged);
        pending_ref = -1;
    } else {
        pending_ref = t;
        pending_judged = judged;
    }

    double cycles = loop.ring_cycles();
    if (last_cycles >= 0 && cycles > last_cycles) {
        double error = std::fabs((cycles - last_cycles) / n() - 1);
        if (error > usable_frequency)
            unsettled_at = t;
        if (judged) {
            since_ready.frequency = std::max(since_ready.frequency, error);
            ++since_ready.cycles;
        }
    }
    last_cycles = cycles;
    ready_before = logic.ready();

    if (loop.applied().ten) {
        vtest_min = std::min(vtest_min, loop.vctrl());
        vtest_max = std::max(vtest_max, loop.vctrl());
    }
    if (on_ref_rise)
        on_ref_rise(t);
}

void Session::fb_rise(double t)
{
    if (last_fb >= 0)
        fb_period_min = std::min(fb_period_min, t - last_fb);
    last_fb = t;
    if (pending_ref >= 0)
        phase_error(pending_ref, std::min(t - pending_ref, 0.5 / params.fref), pending_judged);
    pending_ref = -1;
    if (on_fb_rise)
        on_fb_rise(t);
}

void Session::phase_error(double t, double error, bool judged)
{
    if (std::fabs(error) > usable_phase_s)
        unsettled_at = std::max(unsettled_at, t);
    if (judged)
        since_ready.phase_s = std::max(since_ready.phase_s, std::fabs(error));
}

bool Session::run_to_lock(double limit_s)
{
    loop.run_until(loop.time() + limit_s, [this] { return !logic.writes_pending() && logic.lock(); });
    return logic.lock();
}

bool Session::run_to_ready(double limit_s)
{
    loop.run_until(loop.time() + limit_s, [this] { return !logic.writes_pending() && logic.ready(); });
    return logic.ready();
}

bool Session::run_calibration(double limit_s)
{
    double end = loop.time() + limit_s;
    bool started = false;
    loop.run_until(end, [&] {
        bool busy = logic.busy();
        if (busy && !started)
            test_started_at = loop.time();
        started |= busy;
        if (started && !busy)
            test_ended_at = loop.time();
        return started && !busy;
    });
    return started && !logic.busy();
}

// BW SUBCOMMAND

BandwidthRun bandwidth_run(const Params &p, int n, const Knobs &k)
{
    BandwidthRun r;
    r.n = n;
    std::clock_t cpu_start = std::clock();
    Session s(p, k, n, true);

    if (!s.run_to_lock(200e-6)) {
        r.error = "no lock within 200 us of simulated time";
        return r;
    }
    r.lock_us = (s.logic.locked_at - s.logic.released_at) * 1e6;
    r.band = s.loop.applied().band;
    r.code_preset = s.loop.applied().code;

    if (!s.run_calibration(100e-3)) {
        r.error = "self-test and trim did not finish within 100 ms of simulated time";
        return r;
    }
    if (!s.run_to_ready(200e-6)) {
        r.error = "ready did not rise within 200 us of the self-test's end";
        return r;
    }
    r.ready_after_busy_us = (s.logic.ready_rose_at - s.test_ended_at) * 1e6;
    s.clear_settling();
    s.run_for(settling_watch_s - 1e-6);

    // vctrl averaged over 1 us at the reference edges, clear of the pump's ripple
    double sum = 0;
    int count = 0;
    s.on_ref_rise = [&](double) {
        sum += s.loop.vctrl();
        ++count;
    };
    s.run_for(1e-6);
    s.on_ref_rise = nullptr;
    r.after_test = s.since_ready;
    r.settled_after_busy_us = std::max(0.0, s.unsettled_at - s.test_ended_at) * 1e6;
    r.fb_max_hz = 1 / s.fb_period_min;
    if (!s.logic.lock() || !s.logic.ready()) {
        r.error = "lock or ready lost after the self-test and trim";
        return r;
    }
    r.code_trim = s.loop.applied().code;
    r.vctrl_v = sum / count;
    r.word_changes_off_fall = s.loop.word_changes_off_fall();
    r.least_capture_ns = s.loop.least_capture_distance() * 1e9;
    r.least_capture_ms = (s.loop.least_capture_time() - s.test_started_at) * 1e3;
    int tables = s.logic.read(TABLES);
    r.code_fallback = (tables >> 11) & 15;
    r.gain_referral = (tables & 0x7ff) / 1024.0;
    r.test_start_s = s.test_started_at;
    r.test_end_s = s.test_ended_at;
    r.selftest_mhz = s.logic.read(F3) * 1e-3;
    r.h1_read = s.logic.read(H1) / 32768.0;
    r.trim_sat = s.logic.trim_sat();
    r.meas_bad = s.logic.meas_bad();
    r.vtest_min = s.vtest_min <= s.vtest_max ? s.vtest_min : std::nan("");
    r.vtest_max = s.vtest_min <= s.vtest_max ? s.vtest_max : std::nan("");
    double cpu = double(std::clock() - cpu_start) / CLOCKS_PER_SEC;
    r.cpu_s_per_ms = cpu / (s.loop.time() * 1e3);

    try {
        r.preset = response(loop_shape(p, r.band, r.code_preset, n));
        r.trim = response(loop_shape(p, r.band, r.code_trim, n));
        r.fallback = response(loop_shape(p, r.band, r.code_fallback, n));
    } catch (const std::exception &e) {
        r.error = e.what();
        return r;
    }
    r.selftest_err_pct = 100 * std::fabs(r.selftest_mhz * 1e6 - r.trim.f3_hz) / r.trim.f3_hz;
    r.complete = true;
    return r;
}

void print_bandwidth(const BandwidthRun &r)
{
    if (!r.complete) {
        std::fprintf(stderr, "pllmodel: error: bw --n %d: %s\n", r.n, r.error.c_str());
        return;
    }
    std::printf("band = %d\n", r.band);
    std::printf("vctrl_v = %.4f\n", r.vctrl_v);
    std::printf("code_preset = %d\n", r.code_preset);
    std::printf("f3_preset_mhz = %.4f\n", r.preset.f3_hz * 1e-6);
    std::printf("peak_preset_db = %.3f\n", r.preset.peak_db);
    std::printf("code_trim = %d\n", r.code_trim);
    std::printf("f3_trim_mhz = %.4f\n", r.trim.f3_hz * 1e-6);
    std::printf("peak_trim_db = %.3f\n", r.trim.peak_db);
    std::printf("selftest_mhz = %.4f\n", r.selftest_mhz);
    std::printf("selftest_err_pct = %.2f\n", r.selftest_err_pct);
    std::printf("h1_read = %.4f\n", r.h1_read);
    std::printf("trim_sat = %d\n", int(r.trim_sat));
    std::printf("meas_bad = %d\n", int(r.meas_bad));
    std::printf("lock_us = %.3f\n", r.lock_us);
    std::printf("vctrl_test_min_v = %.4f\n", r.vtest_min);
    std::printf("vctrl_test_max_v = %.4f\n", r.vtest_max);
    std::printf("code_fallback = %d\n", r.code_fallback);
    std::printf("f3_fallback_mhz = %.4f\n", r.fallback.f3_hz * 1e-6);
    std::printf("gain_referral = %.4f\n", r.gain_referral);
    std::printf("least_capture_ns = %.3f\n", r.least_capture_ns);
    std::printf("least_capture_into_test_ms = %.4f\n", r.least_capture_ms);
    std::printf("test_ms = %.3f\n", (r.test_end_s - r.test_start_s) * 1e3);
    std::printf("cpu_s_per_ms = %.4f\n", r.cpu_s_per_ms);
    std::printf("ready_after_busy_us = %.3f\n", r.ready_after_busy_us);
    std::printf("settled_after_busy_us = %.3f\n", r.settled_after_busy_us);
    std::printf("fb_max_mhz = %.2f\n", r.fb_max_hz * 1e-6);
    std::printf("ready_test_phase_ps = %.2f\n", r.after_test.phase_s * 1e12);
    std::printf("ready_test_freq_ppm = %.2f\n", r.after_test.frequency * 1e6);
    std::printf("ready_test_cycles = %d\n", r.after_test.cycles);
}

// MODES SUBCOMMAND

ModesRun modes_run(const Params &p, int n, const Knobs &k)
{
    ModesRun r;
    r.n = n;
    Session s(p, k, n, false);

    // LOCK WITHOUT THE SELF-TEST
    if (!s.run_to_lock(200e-6)) {
        r.error = "no lock within 200 us of simulated time";
        return r;
    }
    r.band = s.loop.applied().band;
    r.code = s.loop.applied().code;
    if (!s.run_to_ready(100e-6)) {
        r.error = "ready did not rise within 100 us of lock";
        return r;
    }
    r.ready_after_lock_us = (s.logic.ready_rose_at - s.logic.locked_at) * 1e6;
    s.clear_settling();
    s.run_for(settling_watch_s);
    r.after_lock = s.since_ready;
    r.settled_after_lock_us = std::max(0.0, s.unsettled_at - s.logic.locked_at) * 1e6;
    if (!s.logic.ready()) {
        r.error = "ready fell after lock with nothing changed";
        return r;
    }

    // LOST REFERENCE
    s.loop.stop_reference();
    double stopped = s.loop.time();
    s.loop.run_until(stopped + reference_gap_s, [&] { return !s.logic.lock() && !s.logic.ready(); });
    double last_edge = s.loop.last_reference_rise();
    if (s.logic.lock() || s.logic.ready()) {
        r.error = "lock or ready still high 10 us after the reference stopped";
        return r;
    }
    r.lock_low_us = (s.logic.lock_fell_at - last_edge) * 1e6;
    r.ready_low_us = (s.logic.ready_fell_at - last_edge) * 1e6;
    s.loop.run_until(stopped + reference_gap_s);
    r.ref_lost_pin = s.logic.ref_lost();

    // RETURN
    // The reference comes back at a phase of its own, unrelated to its last edge.
    double back = s.loop.time() + 7.3e-9;
    s.loop.restart_reference(back);
    s.logic.clear_lock_time();
    s.loop.run_until(back);
    if (!s.run_to_lock(200e-6)) {
        r.error = "no lock within 200 us of the reference's return";
        return r;
    }
    r.relock_us = (s.logic.locked_at - back) * 1e6;
    if (!s.run_to_ready(100e-6)) {
        r.error = "ready did not rise within 100 us of the relock";
        return r;
    }
    r.ready_again_us = (s.logic.ready_rose_at - back) * 1e6;
    r.ref_lost_held = s.logic.ref_lost();
    s.clear_settling();
    s.run_for(settling_watch_s);
    r.after_return = s.since_ready;
    r.fb_max_hz = 1 / s.fb_period_min;

    try {
        r.untrimmed = response(loop_shape(p, r.band, r.code, n));
    } catch (const std::exception &e) {
        r.error = e.what();
        return r;
    }
    r.complete = true;
    return r;
}

void print_modes(const ModesRun &r)
{
    if (!r.complete) {
        std::fprintf(stderr, "pllmodel: error: modes --n %d: %s\n", r.n, r.error.c_str());
        return;
    }
    std::printf("band = %d\n", r.band);
    std::printf("code_untrimmed = %d\n", r.code);
    std::printf("f3_untrimmed_mhz = %.4f\n", r.untrimmed.f3_hz * 1e-6);
    std::printf("peak_untrimmed_db = %.3f\n", r.untrimmed.peak_db);
    std::printf("ready_after_lock_us = %.3f\n", r.ready_after_lock_us);
    std::printf("settled_after_lock_us = %.3f\n", r.settled_after_lock_us);
    std::printf("ready_lock_phase_ps = %.2f\n", r.after_lock.phase_s * 1e12);
    std::printf("ready_lock_freq_ppm = %.2f\n", r.after_lock.frequency * 1e6);
    std::printf("ready_lock_cycles = %d\n", r.after_lock.cycles);
    std::printf("ref_lost_lock_low_us = %.3f\n", r.lock_low_us);
    std::printf("ref_lost_ready_low_us = %.3f\n", r.ready_low_us);
    std::printf("ref_lost_pin = %d\n", int(r.ref_lost_pin));
    std::printf("ref_return_lock_us = %.3f\n", r.relock_us);
    std::printf("ref_return_ready_us = %.3f\n", r.ready_again_us);
    std::printf("ref_lost_held = %d\n", int(r.ref_lost_held));
    std::printf("ready_return_phase_ps = %.2f\n", r.after_return.phase_s * 1e12);
    std::printf("ready_return_freq_ppm = %.2f\n", r.after_return.frequency * 1e6);
    std::printf("ready_return_cycles = %d\n", r.after_return.cycles);
    std::printf("fb_max_mhz = %.2f\n", r.fb_max_hz * 1e-6);
}

// STIM SUBCOMMAND

// The words of test mode from its start, the first `skip` left out
std::vector<int> stimulus_words(const Params &p, int n, int skip, int cycles)
{
    Session s(p, Knobs{}, n, true);
    if (!s.run_to_lock(200e-6))
        throw std::runtime_error("no lock within 200 us of simulated time");

    std::vector<int> words;
    int seen = 0;
    s.loop.on_ref_fall = [&](double) {
        if (s.loop.applied().ten && seen++ >= skip)
            words.push_back(s.loop.applied().word);
    };
    s.loop.run_until(s.loop.time() + 100e-3, [&] { return int(words.size()) >= cycles; });
    if (int(words.size()) < cycles)
        throw std::runtime_error("test mode gave " + std::to_string(words.size()) + " of " +
                                 std::to_string(cycles) + " words");
    return words;
}
