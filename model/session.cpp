#include "session.hpp"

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
    loop.on_ref_rise = [this](double) {
        if (loop.applied().ten) {
            vtest_min = std::min(vtest_min, loop.vctrl());
            vtest_max = std::max(vtest_max, loop.vctrl());
        }
    };
}

void Session::set_n(int n)
{
    control = (control & ~0x1f) | n;
    logic.write(CTRL, control);
    logic.clear_lock_time();
}

bool Session::run_to_lock(double limit_s)
{
    loop.run_until(loop.time() + limit_s, [this] { return !logic.writes_pending() && logic.lock(); });
    return logic.lock();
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
    s.run_for(10e-6);

    // vctrl averaged over 1 us at the reference edges, clear of the pump's ripple
    double sum = 0;
    int count = 0;
    s.loop.on_ref_rise = [&](double) {
        sum += s.loop.vctrl();
        ++count;
    };
    s.run_for(1e-6);
    if (!s.logic.lock()) {
        r.error = "lock lost after the self-test and trim";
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
