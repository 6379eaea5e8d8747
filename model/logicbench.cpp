#include "params.hpp"
#include "session.hpp"
#include "stream.hpp"
#include "transfer.hpp"
#include "tuning.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Check {
    std::string name;
    bool ok;
    std::string detail;
};

std::vector<Check> checks;
std::set<std::string> listed;   // known misses: reported, not counted as failures
bool incomplete = false;

void check(const std::string &name, bool ok, const std::string &detail)
{
    checks.push_back({name, ok, detail});
    const char *verdict = ok ? "pass" : listed.count(name) ? "MISS" : "FAIL";
    std::printf("%s %s: %s\n", verdict, name.c_str(), detail.c_str());
    std::fflush(stdout);
}

// The first word of each line names a case; the rest is its reason.
std::set<std::string> read_listed(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot read");
    std::set<std::string> names;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string name;
        if (words >> name && name[0] != '#')
            names.insert(name);
    }
    return names;
}

std::string format(const char *pattern, double a = 0, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// Every scenario runs even when an earlier one throws, so the count of failures is whole, and the
// exit status still says that something could not run.
template <typename Scenario>
void scenario(const std::string &name, Scenario body)
{
    try {
        body();
    } catch (const std::exception &e) {
        check(name, false, std::string("could not run: ") + e.what());
        incomplete = true;
    }
}

Params scaled_pump(Params p, double scale)
{
    for (int c = 0; c < 16; ++c) {
        p.icp_up_a[c] *= scale;
        p.icp_dn_a[c] *= scale;
    }
    return p;
}

// The search counts 64 reference cycles. A band within one count of the nearest is taken as
// good as the nearest.
bool band_ok(const Params &p, int band, int n)
{
    auto bands = tuning_curves(p);
    double target = n * p.fref;
    int nearest = nearest_band(bands, p.vpre, target);
    double one_count = target / 64;
    return std::fabs(bands[band].frequency(p.vpre) - target) <=
           std::fabs(bands[nearest].frequency(p.vpre) - target) + one_count;
}

std::string band_text(const Params &p, int band, int n)
{
    return format("band %.0f, nearest at vpre %.0f", band, nearest_band(tuning_curves(p), p.vpre, n * p.fref));
}

// TRIM AT N = 10 AND 19

BandwidthRun trim(const Params &p, int n)
{
    std::string name = "trim_n" + std::to_string(n);
    BandwidthRun r = bandwidth_run(p, n, Knobs{});
    if (!r.complete) {
        check(name, false, r.error);
        return r;
    }
    check(name + "_band", band_ok(p, r.band, n), band_text(p, r.band, n));
    check(name + "_flags", !r.meas_bad && !r.trim_sat, format("meas_bad %.0f, trim_sat %.0f", r.meas_bad, r.trim_sat));
    check(name + "_p_on_fall", r.word_changes_off_fall == 0,
          format("%.0f changes of p away from a falling edge of ref_clk", r.word_changes_off_fall));
    check(name + "_capture", r.least_capture_ns >= 1,
          format("least distance from a test-mode word change to fb's rise %.2f ns", r.least_capture_ns));
    check(name + "_reading", r.selftest_err_pct <= 15,
          format("self-test %.3f MHz, model f3 %.3f MHz at the final code, error %.1f %%", r.selftest_mhz,
                 r.trim.f3_hz * 1e-6, r.selftest_err_pct));
    check(name + "_ready", r.after_test.phase_s <= usable_phase_s && r.after_test.frequency <= usable_frequency,
          format("ready %.2f us after busy fell, then over %.0f cycles: phase error up to %.1f ps", r.ready_after_busy_us,
                 r.after_test.cycles, r.after_test.phase_s * 1e12) +
              format(", frequency error up to %.1f ppm", r.after_test.frequency * 1e6));
    std::printf("  %s: code %d -> %d, f3 %.3f -> %.3f MHz, lock %.2f us\n", name.c_str(), r.code_preset,
                r.code_trim, r.preset.f3_hz * 1e-6, r.trim.f3_hz * 1e-6, r.lock_us);
    return r;
}

// DISCRIMINATOR BLIND WINDOW
// A reference edge 95-135 ps after a ck rise reads q = 0 for either parity, as the front end did at
// tt. Each such sample is still one of the two counts, so the reading must hold.

void blind_window(const Params &p, int n, const BandwidthRun &clean)
{
    std::string name = "blind_window_n" + std::to_string(n);
    Knobs knobs;
    knobs.blind_from_s = 95e-12;
    knobs.blind_to_s = 135e-12;
    BandwidthRun r = bandwidth_run(p, n, knobs);
    if (!r.complete || !clean.complete) {
        check(name, false, r.complete ? "no clean run to compare" : r.error);
        return;
    }
    double shift = 100 * (r.selftest_mhz - clean.selftest_mhz) / clean.selftest_mhz;
    bool same_code = r.code_trim == clean.code_trim;
    check(name, !r.meas_bad && !r.trim_sat && r.selftest_err_pct <= 15 && (!same_code || std::fabs(shift) < 3),
          format("self-test %.3f MHz, error %.1f %%, shift from the clean run %.2f %%", r.selftest_mhz,
                 r.selftest_err_pct, shift) +
              format(", code %.0f (clean %.0f)", r.code_trim, clean.code_trim));
}

// TRIM OUT OF CODES
// The pump is scaled down until even code 15 gives under 1.85 MHz. Further down, or scaled up so
// that code 0 is too wide, the reading at code 6 is rejected (|H(f1)| over 0.5 dB, or f3 above
// the 4 MHz grid) and the trim never walks.

void out_of_codes(const Params &p, int n)
{
    int band = nearest_band(tuning_curves(p), p.vpre, n * p.fref);
    double scale = 1;
    while (response(loop_shape(scaled_pump(p, scale), band, 15, n)).f3_hz > 1.85e6 && scale > 0.01)
        scale /= 1.02;
    double f3_preset = response(loop_shape(scaled_pump(p, scale), band, 6, n)).f3_hz;

    Knobs knobs;
    knobs.icp_scale = scale;
    BandwidthRun r = bandwidth_run(p, n, knobs);
    if (!r.complete) {
        check("trim_out_of_codes", false, r.error);
        return;
    }
    check("trim_out_of_codes", r.trim_sat && r.code_trim == 15 && !r.meas_bad,
          format("pump x%.3f (code 6 at %.2f MHz): trim_sat %.0f", scale, f3_preset * 1e-6, r.trim_sat) +
              format(", code %.0f, meas_bad %.0f", r.code_trim, r.meas_bad));
}

// BAD DISCRIMINATOR STREAMS

void bad_stream(const Params &p, Knobs::Discriminator kind, const std::string &name)
{
    Knobs knobs;
    knobs.discriminator = kind;
    knobs.seed = 12345;
    if (kind == Knobs::Discriminator::stream)
        knobs.stream = read_stream("tests/cases/stream_garbled.txt");
    BandwidthRun r = bandwidth_run(p, 19, knobs);
    if (!r.complete) {
        check(name, false, r.error);
        return;
    }
    double f3 = r.trim.f3_hz * 1e-6;
    check(name, r.meas_bad && !r.trim_sat && f3 >= 1.5 && f3 <= 2.5,
          format("meas_bad %.0f, code %.0f, trim_sat %.0f", r.meas_bad, r.code_trim, r.trim_sat) +
              format(", fallback f3 %.3f MHz", f3));
}

// STREAM FAILING INSIDE A READING
// The discriminator fails a fifth and seven tenths of the way into every reading of the clean run.
// The trim must flag it and keep a fallback code whose bandwidth is inside 1.5-2.5 MHz.

const char *failure_name(Knobs::Failure f)
{
    switch (f) {
    case Knobs::Failure::random:
        return "random";
    case Knobs::Failure::stuck0:
        return "stuck0";
    case Knobs::Failure::dead:
        return "dead";
    default:
        return "none";
    }
}

void failing_stream(const Params &p, int n, const BandwidthRun &clean)
{
    std::string base = "stream_fails_n" + std::to_string(n);
    if (!clean.complete) {
        check(base, false, "no clean run to place the failures in");
        return;
    }
    // 13 grid points, two paths, 1024 + 1024 samples after the decimation by 4
    const double reading_s = 13 * 2 * 2048 * 4 / p.fref;
    double length = clean.test_end_s - clean.test_start_s;
    int readings = std::max(1, int(std::lround(length / reading_s)));
    for (auto failure : {Knobs::Failure::stuck0, Knobs::Failure::dead, Knobs::Failure::random}) {
        for (int k = 0; k < readings; ++k) {
            for (double into : {0.2, 0.7}) {
                Knobs knobs;
                knobs.failure = failure;
                knobs.seed = 12345;
                knobs.fail_at_s = clean.test_start_s + (k + into) * length / readings;
                std::string name = base + "_" + failure_name(failure) + "_r" + std::to_string(k + 1) +
                                   (into < 0.5 ? "_early" : "_late");
                BandwidthRun r = bandwidth_run(p, n, knobs);
                if (!r.complete) {
                    check(name, false, r.error);
                    continue;
                }
                double f3 = r.trim.f3_hz * 1e-6;
                check(name, r.meas_bad && f3 >= 1.5 && f3 <= 2.5,
                      format("from %.2f ms: meas_bad %.0f, ", (knobs.fail_at_s - clean.test_start_s) * 1e3, r.meas_bad) +
                          format("code %.0f (clean %.0f), ", r.code_trim, clean.code_trim) +
                          format("f3 %.3f MHz, self-test %.3f MHz", f3, r.selftest_mhz));
            }
        }
    }
}

// RING THAT NEVER LOCKS

void never_locks(const Params &p)
{
    Knobs knobs;
    knobs.ring_scale = 0.3;
    Session s(p, knobs, 19, false);
    s.loop.run_until(2e-3, [&] { return s.logic.lock_fail(); });
    double t_fail = s.loop.time();
    s.run_for(20e-6);
    check("lock_fail", s.logic.lock_fail() && !s.logic.lock() && s.logic.restarts() == 3 && s.loop.applied().pre,
          format("lock_fail %.0f at %.1f us, restarts %.0f", s.logic.lock_fail(), t_fail * 1e6, s.logic.restarts()) +
              format(", 20 us on: lock %.0f, pre %.0f", s.logic.lock(), s.loop.applied().pre));
}

// BRIEF LOSSES OF LOCK
// The ring is held 1 % fast until lock is lost, then follows vctrl again, four times. Spread wider
// than the hold time of the restart count, the losses never stop the loop; close together, the
// fourth sets lock_fail.

void brief_losses(const Params &p, double spacing_s, bool fail_expected, const std::string &name)
{
    Knobs knobs;
    knobs.hold_ratio = 1.01;
    Session s(p, knobs, 19, false);
    if (!s.run_to_lock(200e-6)) {
        check(name, false, "no first lock at N = 19");
        return;
    }
    s.run_for(spacing_s);
    std::string counts;
    for (int k = 0; k < 4 && !s.logic.lock_fail(); ++k) {
        counts += std::to_string(s.logic.restarts());
        s.loop.hold();
        s.loop.run_until(s.loop.time() + 100e-6, [&] { return !s.logic.lock(); });
        s.loop.release();
        s.run_to_lock(200e-6);
        s.run_for(spacing_s);
    }
    bool ok = fail_expected ? s.logic.lock_fail() && !s.logic.lock()
                            : !s.logic.lock_fail() && s.logic.lock() && s.logic.restarts() == 0;
    check(name, ok,
          format("losses %.0f us apart: restart count before each loss ", spacing_s * 1e6) + counts +
              format(", then lock %.0f, lock_fail %.0f, restarts %.0f", s.logic.lock(), s.logic.lock_fail(),
                     s.logic.restarts()));
}

// N STEPPED FROM LOCK

void n_steps(const Params &p)
{
    Session s(p, Knobs{}, 19, false);
    if (!s.run_to_lock(200e-6)) {
        check("n_step", false, "no first lock at N = 19");
        return;
    }
    s.run_for(10e-6);
    for (int n : {10, 19}) {
        std::string name = "n_step_to_" + std::to_string(n);
        double written = s.loop.time();
        s.set_n(n);
        s.loop.run_until(s.loop.time() + 1e-6, [&] { return !s.logic.writes_pending() && !s.logic.lock(); });
        bool cleared = !s.logic.lock();
        bool searched = false;
        s.on_ref_rise = [&](double) { searched |= s.loop.applied().pre; };
        bool relocked = s.run_to_lock(200e-6);
        double relock_us = (s.loop.time() - written) * 1e6;
        s.on_ref_rise = nullptr;
        s.run_for(10e-6);
        double v = s.loop.vctrl();
        int band = s.loop.applied().band;
        check(name, cleared && searched && relocked && s.logic.lock() && band_ok(p, band, n) && v >= 0.3 && v <= 0.9,
              format("lock cleared %.0f, preset and search %.0f, relocked %.0f", cleared, searched, relocked) +
                  format(", relock %.2f us after the write, vctrl %.3f V, ", relock_us, v) + band_text(p, band, n));
    }
}

// LOCK AT EVERY N

void lock_every_n(const Params &p)
{
    for (int n = 10; n <= 19; ++n) {
        Session s(p, Knobs{}, n, false);
        bool locked = s.run_to_lock(200e-6);
        s.run_for(10e-6);
        double v = s.loop.vctrl();
        int band = s.loop.applied().band;
        check("lock_n" + std::to_string(n), locked && s.logic.lock() && band_ok(p, band, n) && v >= 0.3 && v <= 0.9,
              format("lock %.0f after %.2f us, vctrl %.3f V, ", locked, (s.logic.locked_at - s.logic.released_at) * 1e6,
                     v) +
                  band_text(p, band, n));
    }
}

// OUTPUT OFF FREQUENCY AFTER LOCK

void off_frequency(const Params &p)
{
    Knobs knobs;
    knobs.hold_ratio = 1.01;
    Session s(p, knobs, 19, false);
    if (!s.run_to_lock(200e-6)) {
        check("loss_of_lock", false, "no first lock at N = 19");
        return;
    }
    s.run_for(10e-6);
    double t_hold = s.loop.time();
    s.loop.hold();
    s.loop.run_until(t_hold + 100e-6, [&] { return !s.logic.lock(); });
    // Two tracking windows of 128 reference cycles.
    double cleared_us = (s.loop.time() - t_hold) * 1e6;
    check("loss_of_lock", !s.logic.lock() && cleared_us <= 2 * 128 / p.fref * 1e6 && !s.logic.ready(),
          format("ring held 1 %% fast: lock cleared after %.2f us, ready %.0f", cleared_us, s.logic.ready()));
}


// MODE CHANGES

int status(Session &s) { return s.logic.read(STATUS); }

double after_us(double t, double from) { return t >= from ? (t - from) * 1e6 : -1; }

// Lock and ready at N = 19 without the self-test, 20 us on.
bool settled_start(Session &s, const std::string &name)
{
    if (!s.run_to_lock(200e-6) || !s.run_to_ready(100e-6)) {
        check(name, false, "no lock and ready at N = 19 without the self-test");
        return false;
    }
    s.run_for(20e-6);
    return true;
}

// A new N: ready falls with the write, and rises again only after the relock.
void ready_new_n(const Params &p)
{
    Session s(p, Knobs{}, 19, false);
    if (!settled_start(s, "ready_new_n"))
        return;
    double written = s.loop.time();
    s.set_n(10);
    s.loop.run_until(written + 0.2e-6);
    double fell_us = after_us(s.logic.ready_fell_at, written);
    bool low = !s.logic.ready() && !s.logic.lock();
    s.logic.clear_lock_time();
    bool relocked = s.run_to_lock(200e-6);
    double lock_us = (s.logic.locked_at - written) * 1e6;
    s.clear_settling();
    bool ready = s.run_to_ready(100e-6);
    double ready_us = (s.logic.ready_rose_at - written) * 1e6;
    s.run_for(20e-6);
    check("ready_new_n", low && fell_us >= 0 && fell_us <= 0.1 && relocked && ready && ready_us > lock_us &&
                             s.since_ready.phase_s <= usable_phase_s && s.since_ready.frequency <= usable_frequency,
          format("N 19 -> 10: ready low %.3f us after the write, lock again at %.2f us, ready at %.2f us", fell_us,
                 lock_us, ready_us) +
              format(", then phase error up to %.1f ps, frequency error up to %.1f ppm", s.since_ready.phase_s * 1e12,
                     s.since_ready.frequency * 1e6));
}

// Test entry: a cal_go write drops ready as busy rises, and ready stays low until the test is over.
void ready_test_start(const Params &p)
{
    Session s(p, Knobs{}, 19, false);
    if (!settled_start(s, "ready_test_start"))
        return;
    double written = s.loop.time();
    s.write_control(s.control | 0x40);
    bool ready_in_test = false;
    s.on_ref_rise = [&](double) { ready_in_test |= s.logic.busy() && s.logic.ready(); };
    bool finished = s.run_calibration(100e-3);
    s.on_ref_rise = nullptr;
    double fell_us = after_us(s.logic.ready_fell_at, written);
    double busy_us = after_us(s.test_started_at, written);
    bool ready = s.run_to_ready(200e-6);
    check("ready_test_start", finished && fell_us >= 0 && fell_us <= busy_us + 0.021 && !ready_in_test && ready &&
                                  s.logic.ready_rose_at > s.test_ended_at && s.logic.lock(),
          format("ready low %.3f us and busy high %.3f us after the cal_go write, ready high in test %.0f", fell_us,
                 busy_us, ready_in_test) +
              format(", ready again %.2f us after busy fell", (s.logic.ready_rose_at - s.test_ended_at) * 1e6));
}

// A lost reference: lock and ready low within 2 us of its last edge, ref_lost set and held, and a
// relock from preset after the return. A write of bit 14 of STATUS clears ref_lost.
void reference_lost(const Params &p, bool in_test, const std::string &name)
{
    Session s(p, Knobs{}, 19, in_test);
    if (in_test) {
        if (!s.run_to_lock(200e-6)) {
            check(name, false, "no lock at N = 19");
            return;
        }
        s.loop.run_until(s.loop.time() + 100e-3, [&] { return s.logic.busy(); });
        s.run_for(2e-3);
        if (!s.logic.busy()) {
            check(name, false, "no self-test running 2 ms after lock");
            return;
        }
    } else if (!settled_start(s, name)) {
        return;
    }
    s.loop.stop_reference();
    double stopped = s.loop.time();
    s.loop.run_until(stopped + 10e-6);
    double last = s.loop.last_reference_rise();
    double lock_us = after_us(s.logic.lock_fell_at, last), ready_us = after_us(s.logic.ready_fell_at, last);
    bool pin = s.logic.ref_lost() && !s.logic.lock() && !s.logic.ready();

    double back = s.loop.time() + 7.3e-9;
    s.loop.restart_reference(back);
    s.logic.clear_lock_time();
    bool preset = false;
    s.on_ref_rise = [&](double) { preset |= s.loop.applied().pre; };
    bool relocked = s.run_to_lock(200e-6);
    s.on_ref_rise = nullptr;
    double relock_us = (s.logic.locked_at - back) * 1e6;
    int f3 = s.logic.read(F3), held = (status(s) >> 14) & 1;
    bool clean = !s.logic.meas_bad() && !s.logic.trim_sat() && (in_test ? f3 == 0 : true);
    s.logic.write(STATUS, 1 << 14);
    s.run_for(1e-6);
    bool cleared = !s.logic.ref_lost() && !((status(s) >> 14) & 1);
    bool ready_ok = in_test || (lock_us >= 0 && ready_us >= 0 && ready_us <= lock_us);
    check(name, pin && lock_us >= 0 && lock_us <= 2 && ready_ok && preset && relocked && relock_us <= 20 && held &&
                    clean && cleared,
          format("lock low %.3f us and ready low %.3f us after the last reference edge, ref_lost %.0f", lock_us, ready_us,
                 pin) +
              format(", preset %.0f and lock %.2f us after the return, ref_lost held %.0f", preset, relock_us, held) +
              format(", F3 %.0f after it, ref_lost cleared by the write %.0f", f3, cleared));
}

// Lock failure, then a write of CTRL in FAIL: the same N or cal_go alone restarts from preset.
void fail_recovery(const Params &p, int value, const std::string &name)
{
    Knobs knobs;
    knobs.ring_scale = 0.3;
    Session s(p, knobs, 19, false);
    s.loop.run_until(2e-3, [&] { return s.logic.lock_fail(); });
    if (!s.logic.lock_fail()) {
        check(name, false, "no lock_fail from a ring at 0.3 of its speed");
        return;
    }
    s.run_for(20e-6);
    s.loop.set_ring_scale(1);
    double written = s.loop.time();
    s.write_control(value);
    s.logic.clear_lock_time();
    bool searched = false;
    s.on_ref_rise = [&](double) { searched |= s.loop.applied().pre && !s.logic.lock_fail(); };
    bool relocked = s.run_to_lock(200e-6);
    s.on_ref_rise = nullptr;
    check(name, relocked && searched && !s.logic.lock_fail() && s.logic.restarts() == 0,
          format("CTRL written with %.0f in FAIL: preset and search %.0f, lock %.2f us after the write", value, searched,
                 (s.logic.locked_at - written) * 1e6) +
              format(", lock_fail %.0f, restarts %.0f", s.logic.lock_fail(), s.logic.restarts()));
}

// A new N with cal_auto clear after a trim at N = 10 (ff_cold): the search leaves the fallback of
// the new band and N, and F3 and the flags are cleared.
void new_n_untrimmed(const Params &p, const std::string &name)
{
    Session s(p, Knobs{}, 10, true);
    if (!s.run_to_lock(200e-6) || !s.run_calibration(100e-3)) {
        check(name, false, "no trim at N = 10");
        return;
    }
    int code_trim = s.loop.applied().code;
    s.write_control(19);
    s.logic.clear_lock_time();
    s.run_for(1e-6);
    int f3_now = s.logic.read(F3);
    bool relocked = s.run_to_lock(200e-6);
    s.run_for(20e-6);
    int band = s.loop.applied().band, code = s.loop.applied().code;
    int fallback = (s.logic.read(TABLES) >> 11) & 15;
    Response r = response(loop_shape(p, band, code, 19));
    check(name, relocked && code == fallback && s.logic.read(F3) == 0 && f3_now == 0 && s.logic.read(F3_TEST) == 0 &&
                    !s.logic.meas_bad() && !s.logic.trim_sat() && r.f3_hz >= 1.5e6 && r.f3_hz <= 2.5e6 &&
                    r.peak_db <= 2,
          format("code %.0f at N = 10, then band %.0f at N = 19: code %.0f", code_trim, band, code) +
              format(" (fallback %.0f), f3 %.3f MHz, peaking %.2f dB", fallback, r.f3_hz * 1e-6, r.peak_db) +
              format(", F3 %.0f right after the write", f3_now));
}

// A self-test cut short by a new N leaves no reading behind.
void test_aborted(const Params &p)
{
    Session s(p, Knobs{}, 19, true);
    if (!s.run_to_lock(200e-6) || !s.run_calibration(100e-3)) {
        check("test_aborted_by_new_n", false, "no first trim at N = 19");
        return;
    }
    int f3_first = s.logic.read(F3);
    s.write_control(19 | 0x20 | 0x40);
    s.loop.run_until(s.loop.time() + 1e-3, [&] { return s.logic.busy(); });
    s.run_for(3e-3);
    bool in_test = s.logic.busy();
    s.write_control(10);
    s.logic.clear_lock_time();
    s.run_for(1e-6);
    int f3 = s.logic.read(F3), f3_test = s.logic.read(F3_TEST), h1 = s.logic.read(H1);
    bool relocked = s.run_to_lock(200e-6);
    s.run_for(20e-6);
    int band = s.loop.applied().band, code = s.loop.applied().code;
    int fallback = (s.logic.read(TABLES) >> 11) & 15;
    Response r = response(loop_shape(p, band, code, 10));
    check("test_aborted_by_new_n", in_test && f3 == 0 && f3_test == 0 && h1 == 0 && !s.logic.meas_bad() &&
                                       !s.logic.trim_sat() && relocked && code == fallback && !s.logic.busy() &&
                                       r.f3_hz >= 1.5e6 && r.f3_hz <= 2.5e6,
          format("F3 %.0f kHz before the second test, %.0f after the write of N = 10 in it", f3_first, f3) +
              format(", F3_TEST %.0f, H1 %.0f", f3_test, h1) +
              format(", then code %.0f (fallback %.0f), ", code, fallback) +
              format("f3 %.3f MHz", r.f3_hz * 1e-6));
}

// Isolated slips keep lock when far apart, and still drop it when close together. A pulse lost at
// the logic's fb input alone leaves the count one behind for good. A pulse lost at every load is made
// up by the loop, whose PFD then pairs each reference edge with the next divider edge until the ring
// has gained a cycle back.
void slips(const Params &p, double apart_s, bool logic_only, bool keep, const std::string &name)
{
    Session s(p, Knobs{}, 19, false);
    if (!settled_start(s, name))
        return;
    double start = s.loop.time();
    s.loop.drop_fb_pulses(1, logic_only);
    s.run_for(apart_s);
    s.loop.drop_fb_pulses(1, logic_only);
    s.run_for(50e-6);
    bool held = s.logic.lock_fell_at < start && s.logic.lock() && s.logic.restarts() == 0;
    double fell_us = after_us(s.logic.lock_fell_at, start);
    check(name, keep ? held : !held,
          std::string(logic_only ? "at the logic's input: " : "at every load: ") +
              format("two fb pulses missing %.0f us apart, lock %.0f", apart_s * 1e6, s.logic.lock()) +
              format(", lock fell %.2f us after the first, restarts %.0f", fell_us, s.logic.restarts()));
}

// Reset in lock: lock and ready fall while rst_n is low, and the loop starts again from the reset
// values, so it locks and runs a self-test.
void reset_in_lock(const Params &p)
{
    Session s(p, Knobs{}, 19, false);
    if (!settled_start(s, "reset_in_lock"))
        return;
    s.logic.assert_reset();
    s.run_for(0.05e-6);
    bool lock = s.logic.lock(), ready = s.logic.ready(), pre = s.loop.applied().pre;
    bool low = !lock && !ready && pre;
    s.logic.clear_lock_time();
    bool relocked = s.run_to_lock(200e-6);
    s.loop.run_until(s.loop.time() + 10e-6, [&] { return s.logic.busy(); });
    bool testing = s.logic.busy() && !s.logic.ready();
    check("reset_in_lock", low && relocked && testing && s.logic.read(CTRL) == (19 | 0x20),
          format("during reset: lock %.0f, ready %.0f, pre %.0f", lock, ready, pre) +
              format(", after the release: lock %.0f, self-test %.0f, ", relocked, testing) +
              format("CTRL %.0f", s.logic.read(CTRL)));
}

// RINGS OFF THEIR CORNER
// A ring scaled by 0.6 to 1.4 moves N fref between bands, and near a tie the search can take a band
// up to two counts from the nearest. The band's fallback code must hold the bandwidth rows there too.

void scaled_ring(const Params &p, int n, double scale, const std::string &name)
{
    Params q = p;
    for (auto &curve : q.tune_hz)
        for (auto &f : curve)
            f *= scale;
    Session s(q, Knobs{}, n, false);
    if (!s.run_to_lock(200e-6)) {
        check(name, false, format("ring x%.3f: no lock", scale));
        return;
    }
    int band = s.loop.applied().band, code = s.loop.applied().code;
    auto bands = tuning_curves(q);
    double target = n * q.fref;
    int nearest = nearest_band(bands, q.vpre, target);
    double counts =
        64 * (std::fabs(bands[band].frequency(q.vpre) - target) - std::fabs(bands[nearest].frequency(q.vpre) - target)) /
        target;
    Response r = response(loop_shape(q, band, code, n));
    check(name, counts <= 2 && r.f3_hz >= 1.5e6 && r.f3_hz <= 2.5e6 && r.peak_db <= 2,
          format("ring x%.3f: band %.0f, %.2f counts beyond the nearest, ", scale, band, counts) +
              format("code %.0f, f3 %.3f MHz, ", code, r.f3_hz * 1e-6) + format("peaking %.2f dB", r.peak_db));
}

void scaled_rings(const Params &p)
{
    for (int n : {10, 14, 19})
        for (int k = 0; k <= 16; ++k)
            scaled_ring(p, n, 0.6 + 0.05 * k, "scaled_ring_n" + std::to_string(n) + "_x" + std::to_string(60 + 5 * k));
}

}

int main(int argc, char **argv)
{
    if (argc != 2 && argc != 3) {
        std::fprintf(stderr, "usage: logicbench PARAMS [KNOWN_MISSES]\n");
        return 2;
    }
    Params p;
    try {
        p = read_params(argv[1]);
        if (argc == 3)
            listed = read_listed(argv[2]);
    } catch (const std::exception &e) {
        std::fprintf(stderr, "logicbench: error: %s\n", e.what());
        return 2;
    }

    BandwidthRun clean10, clean19;
    scenario("trim_n10", [&] { clean10 = trim(p, 10); });
    scenario("trim_n19", [&] { clean19 = trim(p, 19); });
    scenario("blind_window_n10", [&] { blind_window(p, 10, clean10); });
    scenario("blind_window_n19", [&] { blind_window(p, 19, clean19); });
    scenario("trim_out_of_codes", [&] { out_of_codes(p, 19); });
    scenario("stream_garbled", [&] { bad_stream(p, Knobs::Discriminator::stream, "stream_garbled"); });
    scenario("stream_random", [&] { bad_stream(p, Knobs::Discriminator::random, "stream_random"); });
    scenario("stream_stuck0", [&] { bad_stream(p, Knobs::Discriminator::stuck0, "stream_stuck0"); });
    scenario("stream_stuck1", [&] { bad_stream(p, Knobs::Discriminator::stuck1, "stream_stuck1"); });
    scenario("stream_fails_n10", [&] { failing_stream(p, 10, clean10); });
    scenario("stream_fails_n19", [&] { failing_stream(p, 19, clean19); });
    scenario("lock_fail", [&] { never_locks(p); });
    scenario("brief_losses_spread", [&] { brief_losses(p, 100e-6, false, "brief_losses_spread"); });
    scenario("brief_losses_close", [&] { brief_losses(p, 10e-6, true, "brief_losses_close"); });
    scenario("lock_every_n", [&] { lock_every_n(p); });
    scenario("n_step", [&] { n_steps(p); });
    scenario("loss_of_lock", [&] { off_frequency(p); });
    scenario("ready_new_n", [&] { ready_new_n(p); });
    scenario("ready_test_start", [&] { ready_test_start(p); });
    scenario("ref_lost_locked", [&] { reference_lost(p, false, "ref_lost_locked"); });
    scenario("ref_lost_in_test", [&] { reference_lost(p, true, "ref_lost_in_test"); });
    scenario("fail_recovery_same_n", [&] { fail_recovery(p, 19, "fail_recovery_same_n"); });
    scenario("fail_recovery_cal_go", [&] { fail_recovery(p, 19 | 0x40, "fail_recovery_cal_go"); });
    scenario("new_n_untrimmed_ff_cold", [&] {
        Params cold = read_params("tests/cases/params_ring_ff_cold.txt");
        new_n_untrimmed(cold, "new_n_untrimmed_ff_cold");
    });
    scenario("test_aborted_by_new_n", [&] { test_aborted(p); });
    scenario("slips_apart", [&] { slips(p, 500e-6, true, true, "slips_apart"); });
    scenario("slips_close", [&] { slips(p, 20e-6, true, false, "slips_close"); });
    scenario("slips_divider", [&] { slips(p, 20e-6, false, true, "slips_divider"); });
    scenario("reset_in_lock", [&] { reset_in_lock(p); });
    scenario("scaled_rings", [&] { scaled_rings(read_params("tests/cases/params_ring_tt.txt")); });
    scenario("band_ties", [&] {
        scaled_ring(read_params("tests/cases/params_ring_tt.txt"), 19, 1.19, "band_tie_tt_n19");
        scaled_ring(read_params("tests/cases/params_ring_ss_hot.txt"), 10, 0.892, "band_tie_ss_hot_n10");
    });

    int failures = 0, misses = 0;
    for (const auto &c : checks) {
        if (c.ok) {
            if (listed.count(c.name))
                std::printf("note: %s passes and is still listed as a miss\n", c.name.c_str());
        } else if (listed.count(c.name)) {
            std::printf("missed: %s\n", c.name.c_str());
            ++misses;
        } else {
            std::printf("failed: %s\n", c.name.c_str());
            ++failures;
        }
    }
    std::printf("misses = %d\n", misses);
    std::printf("failures = %d\n", failures);
    return incomplete ? 1 : 0;
}
