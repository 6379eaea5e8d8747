#include "params.hpp"
#include "session.hpp"
#include "stream.hpp"
#include "transfer.hpp"
#include "tuning.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

namespace {

struct Check {
    std::string name;
    bool ok;
    std::string detail;
};

std::vector<Check> checks;
bool incomplete = false;

void check(const std::string &name, bool ok, const std::string &detail)
{
    checks.push_back({name, ok, detail});
    std::printf("%s %s: %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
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
        s.loop.on_ref_rise = [&](double) { searched |= s.loop.applied().pre; };
        bool relocked = s.run_to_lock(200e-6);
        double relock_us = (s.loop.time() - written) * 1e6;
        s.loop.on_ref_rise = nullptr;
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
    check("loss_of_lock", !s.logic.lock(),
          format("ring held 1 %% fast: lock cleared after %.2f us", (s.loop.time() - t_hold) * 1e6));
}

}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logicbench PARAMS\n");
        return 2;
    }
    Params p;
    try {
        p = read_params(argv[1]);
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

    int failures = 0;
    for (const auto &c : checks)
        if (!c.ok) {
            std::printf("failed: %s\n", c.name.c_str());
            ++failures;
        }
    std::printf("failures = %d\n", failures);
    return incomplete ? 1 : 0;
}
