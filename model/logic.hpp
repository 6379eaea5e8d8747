#pragma once

#include "loop.hpp"

#include <deque>
#include <memory>
#include <utility>

class Vpll_logic;
class VerilatedContext;

enum Register { CTRL = 0, OVR = 1, STATUS = 2, F3 = 3, F3_TEST = 4, H1 = 5, TABLES = 6 };

// The Verilated pll_logic, clocked by the loop's reference and divider edges.
class LogicDriver : public Driver {
public:
    explicit LogicDriver(int reset_cycles = 4);
    ~LogicDriver() override;

    void ref_edge(double t, bool rising, bool q) override;
    void fb_edge(double t, bool rising) override;
    Controls controls() const override;

    void write(int address, int value) { writes.emplace_back(address, value); }
    int read(int address);
    bool writes_pending() const { return !writes.empty(); }

    bool lock() const;
    bool ready() const;
    bool ref_lost() const;
    bool lock_fail() const;
    bool trim_sat() const;
    bool meas_bad() const;
    bool busy() const;
    int restarts() const;

    void assert_reset();         // rst_n low, released again after reset_cycles reference rises

    double released_at = -1;   // s, rst_n released
    double locked_at = -1;     // s, first lock after the last clear_lock_time()
    double lock_fell_at = -1;  // s, the last fall of lock
    double ready_rose_at = -1; // s, the last rise of ready
    double ready_fell_at = -1; // s, the last fall of ready
    void clear_lock_time() { locked_at = -1; }

private:
    void settle();

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vpll_logic> top;
    std::deque<std::pair<int, int>> writes;
    int reset_cycles, rising_edges = 0;
    bool was_locked = false, was_ready = false;
};
