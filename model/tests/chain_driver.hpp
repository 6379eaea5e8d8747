#pragma once

#include "Vchain.h"
#include "verilated.h"

#include <memory>

// One reference cycle of the Verilated read chain a call.
class ChainDriver {
public:
    ChainDriver() : context(new VerilatedContext), top(new Vchain(context.get()))
    {
        top->clk = 0;
        top->rst_n = 1;
        top->clear = 0;
        top->from_q = 0;
        top->bit_in = 0;
        top->n0 = 0;
        top->coef = 0;
        top->direct = 0;
        top->x_in = 0;
        top->x_in_valid = 0;
        top->eval();
        clock();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
    }
    ~ChainDriver() { top->final(); }

    void clock()
    {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }

    // Verilator hands signed ports over as unsigned words, so the sign is extended here.
    int decimated() const { return int(int8_t(uint8_t(top->decimated << 2))) >> 2; }
    long output() const { return long(int32_t(uint32_t(top->y) << 14)) >> 14; }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vchain> top;
};
