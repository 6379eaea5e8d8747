#pragma once

#include "params.hpp"
#include "tuning.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <limits>
#include <vector>

// Faults the logic bench injects into the loop, never into the logic.
struct Knobs {
    enum class Discriminator { ring, random, stuck0, stuck1, stream };
    enum class Failure { none, random, stuck0, dead };

    double icp_scale = 1;    // pump current multiplier
    double ring_scale = 1;   // ring frequency multiplier
    double hold_ratio = 0;   // ring frequency ratio held from hold() on, deaf to vctrl
    Discriminator discriminator = Discriminator::ring;
    std::vector<int> stream; // q bits for Discriminator::stream, repeated
    uint32_t seed = 1;
    Failure failure = Failure::none; // from fail_at_s on, whatever the discriminator was
    double fail_at_s = 0;
    double blind_from_s = 0, blind_to_s = 0; // ref edge this long after a ck rise reads q = 0
};

struct Controls {
    bool en = false, pre = true, ten = false;
    int band = 0, code = 6, word = 19;
};

// Whatever drives the loop's controls: the Verilated logic, or fixed settings.
class Driver {
public:
    virtual ~Driver() = default;
    virtual void ref_edge(double t, bool rising, bool q) = 0;
    virtual void fb_edge(double t, bool rising) = 0;
    virtual Controls controls() const = 0;
};

class Loop {
public:
    Loop(const Params &p, const Knobs &k, Driver &d);

    void run_until(double t_end, const std::function<bool()> &stop = nullptr);
    void hold();
    void release() { held_frequency = 0; }
    void set_ring_scale(double scale);
    void stop_reference() { reference_stopped = true; }
    void restart_reference(double t_first_rise);
    // Divider pulses lost on their way to every load, or to the logic's fb input alone (a runt pulse
    // that the PFD still takes)
    void drop_fb_pulses(int count, bool logic_only = false) { (logic_only ? fb_logic_drops : fb_drops) += count; }
    void refresh_controls();
    void start_ring_at(double t_first_fb);
    void set_reference_start(double t_first_rise) { ref_start = t_first_rise; }
    void bias_settled() { t_enable = -1; }

    double time() const { return t; }
    double vctrl() const { return v; }
    double frequency() const;
    double ring_cycles() const { return double(cycle_base) + cycle_frac; }
    double last_reference_rise() const { return last_ref_rise; }
    const Controls &applied() const { return now; }
    int word_changes_off_fall() const { return stray_word_changes; }
    double least_capture_distance() const { return least_capture; } // s, test-mode word change to fb's rise
    double least_capture_time() const { return least_capture_at; }

    std::function<void(double t)> on_ref_rise;
    std::function<void(double t)> on_ref_fall;
    std::function<void(double t)> on_fb_rise;

private:
    // EVENTS
    struct FbEvent { double t; bool rising; };
    struct Word { int value; double launched; int edges; };

    void advance(double t_next);
    double step_limit() const;
    void tuning_point() const;
    double phase_gain(double dt, double *f_end = nullptr) const;
    double crossing(double cycles, double dt_max) const;
    double pump_current() const;
    void ref_event(bool rising);
    void fb_event(const FbEvent &e);
    void pfd_edge(bool is_ref);
    void capture_distance(double d);
    bool discriminator_bit();
    bool healthy_bit();
    bool random_bit();

    const Params &p;
    Knobs knobs;
    Driver &driver;
    std::vector<TuningCurve> bands;
    double tau, vdd;

    // STATE
    double t = 0;
    double v, vz;
    int64_t cycle_base = 0;
    double cycle_frac = 0;
    Controls now;
    double t_enable = 0;
    double ref_start = 0;
    int64_t next_rise = 0, next_fall = 0;
    bool up = false, dn = false;
    double reset_end = std::numeric_limits<double>::infinity();
    bool ring_on = false;
    int64_t period_start = 0, target_rise = -1, target_fall = -1;
    int active_word = 19;
    std::deque<Word> words;
    std::deque<FbEvent> fb_events;
    double held_frequency = 0;
    bool reference_stopped = false;
    double last_ref_rise = -1;
    int fb_drops = 0, fb_logic_drops = 0;
    bool dropping_fall = false, hiding_fall = false;
    bool in_ref_fall = false;
    int stray_word_changes = 0;
    double last_fb_rise = -std::numeric_limits<double>::infinity();
    double pending_change = -1;
    double least_capture = std::numeric_limits<double>::infinity();
    double least_capture_at = 0;
    int q_seen = 0, q_next = 0;
    bool last_bit = false;
    size_t stream_index = 0;
    uint32_t random_state;

    // TUNING AT THE PRESENT VCTRL
    mutable double cached_v = -1, cached_f = 0, cached_k = 0;
    mutable int cached_band = -1;
};
