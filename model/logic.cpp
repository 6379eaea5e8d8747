#include "logic.hpp"

#include "Vpll_logic.h"
#include "verilated.h"

LogicDriver::LogicDriver(int cycles)
    : context(new VerilatedContext), top(new Vpll_logic(context.get())), reset_cycles(cycles)
{
    top->ref_clk = 0;
    top->rst_n = 1;
    top->fb = 0;
    top->q = 0;
    top->addr = STATUS;
    top->wdata = 0;
    top->we = 0;
    top->eval();

    // Verilator starts every flop at zero, and a reset flop already at zero sees no falling edge.
    // Two clocks with rst_n high raise the reset synchroniser first. The reset that follows then
    // reaches every flop behind it.
    for (int i = 0; i < 2; ++i) {
        top->ref_clk = 1;
        top->eval();
        top->ref_clk = 0;
        top->eval();
    }
    top->rst_n = 0;
    top->eval();
}

LogicDriver::~LogicDriver()
{
    top->final();
}

void LogicDriver::settle()
{
    top->eval();
    double now = context->time() * 1e-15;
    if (locked_at < 0 && top->lock)
        locked_at = now;
    if (was_locked && !top->lock)
        lock_fell_at = now;
    if (top->ready != was_ready)
        (top->ready ? ready_rose_at : ready_fell_at) = now;
    was_locked = top->lock;
    was_ready = top->ready;
}

void LogicDriver::assert_reset()
{
    top->rst_n = 0;
    released_at = -1;
    rising_edges = 0;
    settle();
}

// Inputs are set and settled before the clock moves, so the logic samples the values that were
// stable before the edge, as a flop would.
void LogicDriver::ref_edge(double t, bool rising, bool q)
{
    context->time(uint64_t(t * 1e15));
    // The register block leaves reset two rising edges after rst_n, through its synchroniser.
    bool writing = rising && !writes.empty() && released_at >= 0 && rising_edges >= reset_cycles + 3;
    top->q = q;
    if (writing) {
        top->addr = writes.front().first;
        top->wdata = writes.front().second;
        top->we = 1;
        writes.pop_front();
    }
    top->eval();

    top->ref_clk = rising;
    settle();

    if (writing) {
        top->we = 0;
        top->addr = STATUS;
        settle();
    }

    if (rising)
        ++rising_edges;
    if (!rising && released_at < 0 && rising_edges >= reset_cycles) {
        top->rst_n = 1;
        released_at = t;
        settle();
    }
}

void LogicDriver::fb_edge(double t, bool rising)
{
    context->time(uint64_t(t * 1e15));
    top->fb = rising;
    settle();
}

Controls LogicDriver::controls() const
{
    Controls c;
    c.en = top->en;
    c.pre = top->pre;
    c.ten = top->ten;
    c.band = top->band;
    c.code = top->code;
    c.word = top->p;
    return c;
}

int LogicDriver::read(int address)
{
    top->addr = address;
    top->eval();
    int value = top->rdata;
    top->addr = STATUS;
    top->eval();
    return value;
}

bool LogicDriver::lock() const { return top->lock; }
bool LogicDriver::ready() const { return top->ready; }
bool LogicDriver::ref_lost() const { return top->ref_lost; }
bool LogicDriver::lock_fail() const { return top->lock_fail; }
bool LogicDriver::trim_sat() const { return top->trim_sat; }
bool LogicDriver::meas_bad() const { return top->meas_bad; }
// The address rests on STATUS between accesses, so rdata already holds it.
bool LogicDriver::busy() const { return (top->rdata >> 4) & 1; }
int LogicDriver::restarts() const { return (top->rdata >> 12) & 3; }
