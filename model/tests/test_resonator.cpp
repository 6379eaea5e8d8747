#include "check.hpp"
#include "chain_driver.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace {

const double fref = 50e6, fs = fref / 4;
const double f1 = 100e3, a1 = 0.1;

int coefficient(double f)
{
    return int(std::lround(2 * std::sin(M_PI * f / fs) * 256));
}

// The damping (2^-6 of the band state a step) raises the centre above 2 asin(k/2) by 25 kHz at
// 4 MHz, more than the bandwidth, so the known answer keeps it.
double centre(int coef)
{
    double k = coef / 256.0, d = 1 / 64.0;
    return fs / (2 * M_PI) * std::acos((2 - k * k - d) / (2 * std::sqrt(1 - d)));
}

// Mean |y| over the second half of the run.
double level(ChainDriver &chain, int cycles, double (*input)(int k, double f, double a), double f, double a)
{
    double sum = 0;
    int count = 0;
    for (int k = 0; k < cycles; ++k) {
        double value = input(k, f, a);
        if (chain.top->direct) {
            chain.top->x_in = int(std::lround(value)) & 63;
            chain.top->x_in_valid = k % 4 == 0;
        } else {
            chain.top->bit_in = int(value);
        }
        chain.clock();
        if (chain.top->y_valid && k > cycles / 2) {
            sum += std::fabs(double(chain.output()));
            ++count;
        }
    }
    return count ? sum / count : 0;
}

// A tone of a LSB straight into the bandpass at 12.5 MHz.
double tone_samples(int k, double f, double a)
{
    return a * std::sin(2 * M_PI * f * k / fref);
}

// The stimulus' own form: a first-order sigma-delta bit at fref of 0.5 + a1 sin(f1) + a sin(f).
// Without the f1 tone a lone small tone reads low, because the modulator's idle pattern is not
// dithered.
double stimulus_bits(int k, double f, double a)
{
    static double integrator = 0;
    if (k == 0)
        integrator = 0;
    integrator += 0.5 + a1 * std::sin(2 * M_PI * f1 * k / fref) + a * std::sin(2 * M_PI * f * k / fref);
    int bit = integrator >= 1;
    integrator -= bit;
    return bit;
}

double read(bool direct, int coef, double f, double a)
{
    ChainDriver chain;
    chain.top->coef = coef;
    chain.top->direct = direct;
    return level(chain, 20000, direct ? tone_samples : stimulus_bits, f, a);
}

std::string ratio_text(double ratio)
{
    char line[48];
    std::snprintf(line, sizeof line, "ratio %.3f", ratio);
    return line;
}

void known_tone(bool direct, double f, double a)
{
    int coef = coefficient(f);
    double tone = centre(coef);
    char label[48];
    std::snprintf(label, sizeof label, "_%s_%.1fmhz", direct ? "bpf" : "chain", f * 1e-6);
    std::string suffix = label;

    double centred = read(direct, coef, tone, a);
    check("resonator_responds" + suffix, centred > 50, std::to_string(centred));

    // The centre is moved 60 kHz (three bandwidths) either way, between the intermodulation
    // products at f2 +- f1 that the stimulus carries.
    double above = read(direct, coefficient(tone + 60e3), tone, a);
    double below = read(direct, coefficient(tone - 60e3), tone, a);
    check("resonator_centre_above" + suffix, above < 0.3 * centred, ratio_text(above / centred));
    check("resonator_centre_below" + suffix, below < 0.3 * centred, ratio_text(below / centred));

    double half = read(direct, coef, tone, a / 2), twice = read(direct, coef, tone, 2 * a);
    check("resonator_half_amplitude" + suffix, std::fabs(half / centred - 0.5) < 0.05, ratio_text(half / centred));
    check("resonator_double_amplitude" + suffix, std::fabs(twice / centred - 2) < 0.2, ratio_text(twice / centred));
}

}

int main()
{
    for (double f : {0.1e6, 1.0e6, 4.0e6})
        known_tone(true, f, 8);
    for (double f : {0.8e6, 2.0e6, 4.0e6})
        known_tone(false, f, 0.1);
    return finish();
}
