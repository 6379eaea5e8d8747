#include "release.hpp"

#include <cmath>
#include <stdexcept>

// The ring runs at its preset frequency from t = 0 with pre high. The first divider edge after
// the release lands where it is placed, and the reference is placed against it.
std::vector<CycleError> release_response(const Params &p, int n, int band, int code,
                                         double start_error_s, int cycles)
{
    if (std::fabs(start_error_s) >= 0.5 / p.fref)
        throw std::runtime_error("start error must be within half a reference period");

    Controls c;
    c.en = true;
    c.pre = true;
    c.band = band;
    c.code = code;
    c.word = n;
    FixedDriver driver(c);
    Knobs knobs;
    knobs.icp_scale = 1;
    knobs.discriminator = Knobs::Discriminator::ring;
    Loop loop(p, knobs, driver);

    double first_fb = 0.25 / p.fref + std::max(0.0, -start_error_s);
    loop.bias_settled();
    loop.start_ring_at(first_fb);
    loop.set_reference_start(first_fb + start_error_s);
    driver.settings.pre = false;
    loop.refresh_controls();

    std::vector<double> ref_times, fb_times;
    loop.on_ref_rise = [&](double t) { ref_times.push_back(t); };
    loop.on_fb_rise = [&](double t) { fb_times.push_back(t); };
    loop.run_until(first_fb + start_error_s + (cycles + 5.0) / p.fref,
                   [&] { return int(ref_times.size()) >= cycles && int(fb_times.size()) >= cycles; });

    std::vector<CycleError> result;
    for (int k = 0; k < cycles && k < int(ref_times.size()) && k < int(fb_times.size()); ++k)
        result.push_back({ref_times[k], fb_times[k] - ref_times[k]});
    if (int(result.size()) < cycles)
        throw std::runtime_error("loop gave " + std::to_string(result.size()) + " of " +
                                 std::to_string(cycles) + " cycles");
    return result;
}
