#include "check.hpp"

#include "loop.hpp"
#include "params.hpp"
#include "release.hpp"
#include "stream.hpp"
#include "tuning.hpp"

#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

namespace {

std::string text(double a, double b)
{
    char line[64];
    std::snprintf(line, sizeof line, "%.5g against %.5g", a, b);
    return line;
}

// Fixed settings that record the q bits and change the divider word at one falling edge.
class ScriptedDriver : public FixedDriver {
public:
    using FixedDriver::FixedDriver;
    void ref_edge(double t, bool rising, bool q) override
    {
        if (rising) {
            bits.push_back(q);
            return;
        }
        if (++falls == switch_fall) {
            settings.word = new_word;
            switched_at = t;
        }
    }
    std::vector<int> bits;
    int falls = 0, switch_fall = -1, new_word = 0;
    double switched_at = -1;
};

// The continuous-time loop from the same parameters, integrated by RK4 from the first reference
// edge: the pump's average current follows the error, the ring follows its tuning curve.
std::vector<double> linear_release(const Params &p, const TuningCurve &ring, int n, int code, double pump_scale,
                                   const std::vector<CycleError> &model)
{
    double gain = p.icp(code) * p.pfd_charge_slope * p.fref * pump_scale;
    double offset = p.icp(code) * p.pfd_charge_offset_s * p.fref * pump_scale;
    auto derivative = [&](const std::array<double, 3> &x) {
        double current = gain * x[2] + offset;
        return std::array<double, 3>{(current - (x[0] - x[1]) / p.r1_ohm) / p.c2_f, (x[0] - x[1]) / p.r1_ohm / p.c1_f,
                                     -(ring.frequency(x[0]) - n * p.fref) / (n * p.fref)};
    };
    std::array<double, 3> x{p.vpre, p.vpre, model[0].error};
    double t = model[0].t_ref;
    std::vector<double> errors;
    for (const auto &cycle : model) {
        while (t < cycle.t_ref - 1e-15) {
            double h = std::min(0.05e-9, cycle.t_ref - t);
            auto k1 = derivative(x);
            std::array<double, 3> y;
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + h / 2 * k1[i];
            auto k2 = derivative(y);
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + h / 2 * k2[i];
            auto k3 = derivative(y);
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + h * k3[i];
            auto k4 = derivative(y);
            for (int i = 0; i < 3; ++i)
                x[i] += h / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
            t += h;
        }
        errors.push_back(x[2]);
    }
    return errors;
}

double largest_difference(const std::vector<CycleError> &model, const std::vector<double> &linear)
{
    double largest = 0;
    for (size_t k = 0; k < model.size(); ++k)
        largest = std::max(largest, std::fabs(model[k].error - linear[k]));
    return largest;
}

Controls open_loop(int band, int n)
{
    Controls c;
    c.en = true;
    c.pre = true;
    c.band = band;
    c.code = 6;
    c.word = n;
    return c;
}

}

int main(int argc, char **argv)
{
    Params p = read_params(argc > 1 ? argv[1] : "tests/cases/params_tt.txt");
    auto bands = tuning_curves(p);
    const int n = 19;
    int band = nearest_band(bands, p.vpre, n * p.fref);
    const int code = 6;

    // RELEASE: SIGN OF THE START ERROR AND STATIC OFFSET
    // The PFD's zero-offset charge must be cancelled by a leading pulse of the other side.
    auto errors = release_response(p, n, band, code, 2e-9, 4000);
    check("release_first_error", std::fabs(errors[0].error + 2e-9) < 1e-13, text(errors[0].error, -2e-9));
    double mean = 0;
    for (size_t k = errors.size() - 500; k < errors.size(); ++k)
        mean += errors[k].error / 500;
    double side = p.pfd_charge_offset_s > 0 ? p.icp_dn_a[code] : p.icp_up_a[code];
    double expected = -p.icp(code) * p.pfd_charge_offset_s / (p.pfd_charge_slope * side);
    check("release_static_offset", std::fabs(mean - expected) < 0.3e-12, text(mean, expected));

    // PHASE STEP AGAINST THE CONTINUOUS-TIME LOOP
    // At fc / fref near 1/35 the sampled loop stays within a few percent of the step. A reference
    // with the pump doubled must fall outside the tolerance, or the check proves nothing.
    {
        double step = 1.5e-9;
        auto model = release_response(p, n, band, code, step, 200);
        double same = largest_difference(model, linear_release(p, bands[band], n, code, 1, model)) / step;
        double doubled = largest_difference(model, linear_release(p, bands[band], n, code, 2, model)) / step;
        check("release_matches_linear_loop", same < 0.12, text(same, 0.12));
        check("release_linear_doubled_pump_differs", doubled > 0.12, text(doubled, 0.12));
    }

    // PUMP CHARGE PER CYCLE
    // The ring is held at exactly N fref, so every cycle keeps the start error and the filter's
    // total charge must grow by slope * I * error + offset * Icp each cycle.
    {
        Knobs knobs;
        knobs.hold_ratio = n * p.fref / bands[band].frequency(p.vpre);
        FixedDriver driver(open_loop(band, n));
        Loop loop(p, knobs, driver);
        loop.bias_settled();
        loop.hold();
        double error = 1e-9;
        loop.start_ring_at(0.25 / p.fref);
        loop.set_reference_start(0.25 / p.fref - error);
        driver.settings.pre = false;
        loop.refresh_controls();
        std::vector<double> v;
        loop.on_ref_rise = [&](double) { v.push_back(loop.vctrl()); };
        loop.run_until(400 / p.fref);
        double per_cycle = (v[350] - v[250]) / 100;
        double charge = p.icp(code) * p.pfd_charge_offset_s + p.pfd_charge_slope * p.icp_up_a[code] * error;
        double expected_step = charge / (p.c1_f + p.c2_f);
        check("pump_charge_per_cycle", std::fabs(per_cycle / expected_step - 1) < 0.01,
              text(per_cycle, expected_step));
    }

    // DIVIDER WORD LATENCY
    {
        ScriptedDriver driver(open_loop(band, n));
        driver.switch_fall = 40;
        driver.new_word = 15;
        Knobs knobs;
        Loop loop(p, knobs, driver);
        std::vector<double> edges;
        loop.on_fb_rise = [&](double t) { edges.push_back(t); };
        loop.run_until(100 / p.fref);
        double f = bands[band].frequency(p.vpre);
        int after = 0, first_new = -1;
        for (size_t k = 1; k < edges.size(); ++k) {
            int count = int(std::lround((edges[k] - edges[k - 1]) * f));
            if (edges[k - 1] > driver.switched_at)
                ++after;
            if (count == 15 && first_new < 0)
                first_new = after;
        }
        check("divider_latency", first_new == p.div_latency_periods,
              "new word from the period starting at fb edge " + std::to_string(first_new) + " after the launch, " +
                  std::to_string(p.div_latency_periods) + " expected");
    }

    // DISCRIMINATOR BITS
    // Open loop the count's excess over N is fvco / fref - N exactly, so its mean is known. The band
    // is chosen with the fraction near 1/4 or 3/4, where a swapped sign reads far off.
    {
        int best = 0;
        double best_distance = -1e9, fraction = 0;
        int word = 0;
        for (int b = 0; b < 8; ++b) {
            double ratio = bands[b].frequency(p.vpre) / p.fref;
            int whole = int(std::floor(ratio));
            double distance = -std::fabs(std::fabs(ratio - whole - 0.5) - 0.25);
            if (whole >= 10 && whole <= 20 && distance > best_distance) {
                best_distance = distance;
                best = b;
                word = whole;
                fraction = ratio - whole;
            }
        }
        Controls c = open_loop(best, word);
        c.ten = true;
        ScriptedDriver driver(c);
        Knobs knobs;
        Loop loop(p, knobs, driver);
        loop.run_until(4000 / p.fref);
        std::vector<int> q(driver.bits.begin() + 10, driver.bits.end());
        auto excess = count_excess(q, word);
        double density = 0;
        for (int x : excess)
            density += double(x) / excess.size();
        check("discriminator_excess", std::fabs(density - fraction) < 0.005,
              "band " + std::to_string(best) + ", N " + std::to_string(word) + ": " + text(density, fraction));

        // The ring starts at t = 0 with a whole cycle count, and the logic must see at edge k the
        // parity sampled at edge k - 1.
        double f = bands[best].frequency(p.vpre);
        int wrong = 0, compared = 0;
        for (size_t k = 1; k < driver.bits.size(); ++k) {
            double cycles = f * double(k - 1) / p.fref;
            if (std::fabs(cycles - std::round(cycles)) < 1e-6)
                continue;
            ++compared;
            wrong += driver.bits[k] != (int64_t(std::floor(cycles)) & 1);
        }
        check("discriminator_latency", wrong == 0 && compared > 3900,
              std::to_string(wrong) + " of " + std::to_string(compared) + " bits differ from the previous edge's parity");
    }
    return finish();
}
