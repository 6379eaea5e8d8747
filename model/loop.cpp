#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace {
const double infinity = std::numeric_limits<double>::infinity();
const double max_vctrl_step = 2e-3;
const double min_step = 0.2e-9, max_step = 50e-9;
}

Loop::Loop(const Params &params, const Knobs &k, Driver &d)
    : p(params), knobs(k), driver(d), bands(tuning_curves(params)),
      tau(params.r1_ohm * params.c1_f * params.c2_f / (params.c1_f + params.c2_f)), vdd(params.vdd),
      v(params.vpre), vz(params.vpre), random_state(k.seed ? k.seed : 1)
{
    refresh_controls();
}

// RING AND PUMP

void Loop::tuning_point() const
{
    if (v != cached_v || now.band != cached_band) {
        cached_v = v;
        cached_band = now.band;
        cached_f = knobs.ring_scale * bands[now.band].frequency(v);
        cached_k = knobs.ring_scale * bands[now.band].gain(v);
    }
}

double Loop::frequency() const
{
    if (!ring_on)
        return 0;
    if (held_frequency > 0)
        return held_frequency;
    tuning_point();
    return std::max(1e3, cached_f);
}

void Loop::hold()
{
    held_frequency = knobs.hold_ratio * frequency();
}

void Loop::set_ring_scale(double scale)
{
    knobs.ring_scale = scale;
    cached_v = -1;
}

// REFERENCE STOP AND RETURN
// The reference stops low, after the falling edge of its last period, and returns with a rising edge.

void Loop::restart_reference(double t_first_rise)
{
    reference_stopped = false;
    ref_start = t_first_rise - double(next_rise) / p.fref;
}

double Loop::pump_current() const
{
    if (!now.en || now.pre || !(up || dn))
        return 0;
    double scale = knobs.icp_scale;
    if (t - t_enable < 20 * p.bias_start_s)
        scale *= -std::expm1(-(t - t_enable) * std::log(100.0) / p.bias_start_s);
    double up_a = p.icp_up_a[now.code], dn_a = p.icp_dn_a[now.code];
    if (up && dn)
        return p.pfd_reset_s > 0 ? scale * p.icp(now.code) * p.pfd_charge_offset_s / p.pfd_reset_s : 0;
    return scale * p.pfd_charge_slope * (up ? up_a : -dn_a);
}

// FILTER AND PHASE, CLOSED FORM

// Between events the pump current is constant, so the filter follows
// d(t) = d_inf + (d0 - d_inf) exp(-t/tau) on top of the charge ramp, and the ring's frequency
// is linearised at the segment's start with the band's local gain.
double Loop::phase_gain(double dt, double *f_end) const
{
    double f0 = frequency();
    if (!ring_on || held_frequency > 0) {
        if (f_end)
            *f_end = f0;
        return f0 * dt;
    }
    double current = pump_current();
    double csum = p.c1_f + p.c2_f;
    double d0 = v - vz, d_inf = current * p.r1_ohm * p.c1_f / csum;
    double decay = -std::expm1(-dt / tau);
    double area = (current * dt * dt / 2 + p.c1_f * (d_inf - d0) * (dt - tau * decay)) / csum;
    tuning_point();
    double k = cached_k;
    if (f_end)
        *f_end = std::max(1e3, f0 + k * (current * dt + p.c1_f * (d_inf - d0) * decay) / csum);
    return std::max(0.0, f0 * dt + k * area);
}

double Loop::crossing(double cycles, double dt_max) const
{
    double low = 0, high = dt_max;
    double dt = std::clamp(cycles / std::max(frequency(), 1e3), low, high);
    for (int i = 0; i < 60; ++i) {
        double f_end;
        double error = phase_gain(dt, &f_end) - cycles;
        (error < 0 ? low : high) = dt;
        if (std::fabs(error) < 1e-9)
            break;
        double next = dt - error / f_end;
        dt = (next > low && next < high) ? next : 0.5 * (low + high);
    }
    return dt;
}

// The ring's gain is taken at the step's start. A step is therefore kept short enough that
// vctrl moves at most 2 mV in it.
double Loop::step_limit() const
{
    double slope = std::fabs(pump_current() - (v - vz) / p.r1_ohm) / p.c2_f;
    return std::clamp(max_vctrl_step / std::max(slope, 1e-30), min_step, max_step);
}

void Loop::advance(double t_next)
{
    double dt = t_next - t;
    if (dt > 0) {
        double gained = phase_gain(dt);
        double current = pump_current();
        double csum = p.c1_f + p.c2_f;
        double charge = p.c1_f * vz + p.c2_f * v + current * dt;
        double d_inf = current * p.r1_ohm * p.c1_f / csum;
        double d = d_inf + (v - vz - d_inf) * std::exp(-dt / tau);
        v = (charge + p.c1_f * d) / csum;
        vz = (charge - p.c2_f * d) / csum;
        v = std::clamp(v, 0.0, vdd);
        vz = std::clamp(vz, 0.0, vdd);

        cycle_frac += gained;
        if (cycle_frac > 1e6) {
            double whole = std::floor(cycle_frac);
            cycle_base += int64_t(whole);
            cycle_frac -= whole;
        }
    }
    t = t_next;
}

// CONTROLS FROM THE DRIVER

void Loop::refresh_controls()
{
    Controls c = driver.controls();
    bool was_on = ring_on;

    if (c.en && !now.en) {
        t_enable = t;
        ring_on = true;
    } else if (!c.en) {
        ring_on = false;
    }
    if (ring_on && !was_on) {
        cycle_base = 0;
        cycle_frac = 0;
        period_start = 0;
        active_word = c.word;
        target_rise = c.word;
        target_fall = -1;
        words.clear();
        fb_events.clear();
    }
    if (!ring_on) {
        target_rise = target_fall = -1;
        fb_events.clear();
    }
    if (c.pre || !c.en) {
        up = dn = false;
        reset_end = infinity;
    }
    if (c.pre) {
        v = vz = p.vpre;
    }
    if (c.word != now.word && !in_ref_fall && now.en)
        ++stray_word_changes;
    // The divider captures the word on fb's rise, so a change is judged against the rises either side.
    if (c.word != now.word && ring_on && (c.ten || now.ten)) {
        capture_distance(t - last_fb_rise);
        pending_change = t;
    }
    if (c.word != now.word && ring_on) {
        words.push_back({c.word, t, 0});
        if (p.div_latency_periods == 0) {
            active_word = c.word;
            words.clear();
            target_rise = std::max<int64_t>(period_start + active_word, cycle_base + int64_t(cycle_frac) + 1);
        }
    }
    now = c;
}

void Loop::start_ring_at(double t_first_fb)
{
    double needed = frequency() * (t_first_fb - p.div_delay_s - t);
    target_rise = std::max<int64_t>(active_word, int64_t(std::ceil(needed)));
    cycle_base = 0;
    cycle_frac = double(target_rise) - needed;
}

void Loop::capture_distance(double d)
{
    if (d < least_capture) {
        least_capture = d;
        least_capture_at = t;
    }
}

// PFD

void Loop::pfd_edge(bool is_ref)
{
    if (!now.en || now.pre || reset_end < infinity)
        return;
    bool &side = is_ref ? up : dn;
    if (side)
        return;
    side = true;
    if (up && dn) {
        reset_end = t + p.pfd_reset_s;
        if (p.pfd_reset_s <= 0) {
            up = dn = false;
            reset_end = infinity;
        }
    }
}

// DISCRIMINATOR

bool Loop::random_bit()
{
    random_state = random_state * 1664525u + 1013904223u;
    return (random_state >> 31) != 0;
}

bool Loop::discriminator_bit()
{
    if (!now.ten)
        return false;
    if (knobs.failure != Knobs::Failure::none && t >= knobs.fail_at_s) {
        switch (knobs.failure) {
        case Knobs::Failure::random:
            return last_bit = random_bit();
        case Knobs::Failure::stuck0:
            return last_bit = false;
        default:
            return last_bit;
        }
    }
    return last_bit = healthy_bit();
}

bool Loop::healthy_bit()
{
    switch (knobs.discriminator) {
    case Knobs::Discriminator::ring: {
        double since_rise = (cycle_frac - std::floor(cycle_frac)) / frequency();
        if (since_rise >= knobs.blind_from_s && since_rise < knobs.blind_to_s)
            return false;
        return ((cycle_base + int64_t(std::floor(cycle_frac))) & 1) != 0;
    }
    case Knobs::Discriminator::random:
        return random_bit();
    case Knobs::Discriminator::stuck0:
        return false;
    case Knobs::Discriminator::stuck1:
        return true;
    case Knobs::Discriminator::stream:
        return knobs.stream.empty() ? false : knobs.stream[stream_index++ % knobs.stream.size()] != 0;
    }
    return false;
}

// EVENT HANDLERS

void Loop::ref_event(bool rising)
{
    if (rising) {
        last_ref_rise = t;
        pfd_edge(true);
        int sample = discriminator_bit();
        driver.ref_edge(t, true, q_seen);
        q_seen = sample;
        refresh_controls();
        if (on_ref_rise)
            on_ref_rise(t);
        ++next_rise;
    } else {
        driver.ref_edge(t, false, q_seen);
        in_ref_fall = true;
        refresh_controls();
        in_ref_fall = false;
        if (on_ref_fall)
            on_ref_fall(t);
        ++next_fall;
    }
}

void Loop::fb_event(const FbEvent &e)
{
    // A dropped pulse is lost between the divider and its loads: the divider counts on.
    bool dropped = e.rising ? fb_drops > 0 : dropping_fall;
    bool hidden = e.rising ? !dropped && fb_logic_drops > 0 : hiding_fall;
    if (e.rising) {
        dropping_fall = dropped;
        hiding_fall = hidden;
        fb_drops -= dropped;
        fb_logic_drops -= hidden;
    }

    if (e.rising) {
        if (!dropped)
            pfd_edge(false);
        last_fb_rise = t;
        if (pending_change >= 0) {
            capture_distance(t - pending_change);
            pending_change = -1;
        }

        int64_t started = period_start;
        for (auto &w : words)
            if (w.launched < t)
                ++w.edges;
        while (!words.empty() && words.front().edges >= p.div_latency_periods) {
            active_word = words.front().value;
            words.pop_front();
        }
        target_rise = started + active_word;
        target_fall = started + 2 + (active_word & 1);

        if (dropped)
            return;
        if (!hidden) {
            driver.fb_edge(t, true);
            refresh_controls();
        }
        if (on_fb_rise)
            on_fb_rise(t);
    } else if (!dropped && !hidden) {
        driver.fb_edge(t, false);
        refresh_controls();
    }
}

// MAIN LOOP

void Loop::run_until(double t_end, const std::function<bool()> &stop)
{
    const double period = 1 / p.fref;
    while (t < t_end) {
        if (stop && stop())
            return;

        bool silent = reference_stopped && next_fall == next_rise;
        double t_rise = silent ? infinity : ref_start + double(next_rise) * period;
        double t_fall = silent ? infinity : ref_start + (double(next_fall) + 0.5) * period;
        double t_fb = fb_events.empty() ? infinity : fb_events.front().t;
        double t_next = std::min({t_rise, t_fall, t_fb, reset_end, t + step_limit(), t_end});

        // divider count reached inside this step
        if (ring_on) {
            int64_t target = -1;
            if (target_rise >= 0)
                target = target_rise;
            if (target_fall >= 0 && (target < 0 || target_fall < target))
                target = target_fall;
            if (target >= 0) {
                double needed = double(target - cycle_base) - cycle_frac;
                if (phase_gain(t_next - t) >= needed) {
                    advance(t + crossing(needed, t_next - t));
                    cycle_base = target;
                    cycle_frac = 0;
                    bool rising = target == target_rise;
                    (rising ? target_rise : target_fall) = -1;
                    if (rising)
                        period_start = target;
                    fb_events.push_back({t + p.div_delay_s, rising});
                    std::sort(fb_events.begin(), fb_events.end(),
                              [](const FbEvent &a, const FbEvent &b) { return a.t < b.t; });
                    continue;
                }
            }
        }

        advance(t_next);
        if (t_next == reset_end) {
            up = dn = false;
            reset_end = infinity;
        }
        if (t_next == t_fb) {
            FbEvent e = fb_events.front();
            fb_events.pop_front();
            fb_event(e);
        }
        if (t_next == t_rise)
            ref_event(true);
        if (t_next == t_fall)
            ref_event(false);
    }
}
