#include "check.hpp"
#include "chain_driver.hpp"

#include "stream.hpp"

#include <cstdio>
#include <string>
#include <vector>

namespace {

struct Quarters {
    double first, last;
};

// Mean of a sequence over its first and last quarter.
Quarters quarters(const std::vector<double> &x)
{
    size_t q = x.size() / 4;
    double first = 0, last = 0;
    for (size_t k = 0; k < q; ++k) {
        first += x[k] / q;
        last += x[x.size() - q + k] / q;
    }
    return {first, last};
}

std::string text(const Quarters &q)
{
    char line[64];
    std::snprintf(line, sizeof line, "first quarter %.3f, last quarter %.3f", q.first, q.last);
    return line;
}

// The stream goes through the RTL's decoder and decimator; the decimated output is 16 x excess - 8.
std::vector<double> through_chain(const std::vector<int> &q, int n)
{
    ChainDriver chain;
    chain.top->from_q = 1;
    chain.top->n0 = n & 1;
    std::vector<double> out;
    for (int bit : q) {
        chain.top->bit_in = bit;
        chain.clock();
        if (chain.top->decimated_valid)
            out.push_back((chain.decimated() + 8) / 16.0);
    }
    return out;
}

void known_sign(const std::string &file, bool rising)
{
    std::string name = rising ? "rising" : "falling";
    auto q = read_stream("tests/cases/" + file);

    auto excess = count_excess(q, 19);
    Quarters decoded = quarters(std::vector<double>(excess.begin(), excess.end()));
    bool decoded_ok = rising ? decoded.last > decoded.first + 0.4 : decoded.first > decoded.last + 0.4;
    check("decoder_" + name, decoded_ok, text(decoded));

    Quarters chained = quarters(through_chain(q, 19));
    bool chain_ok = rising ? chained.last > chained.first + 0.4 : chained.first > chained.last + 0.4;
    check("chain_" + name, chain_ok, text(chained));
}

}

int main()
{
    known_sign("stream_rising_n19.txt", true);
    known_sign("stream_falling_n19.txt", false);

    // A stream read with the wrong parity of N reads as the complement.
    auto q = read_stream("tests/cases/stream_rising_n19.txt");
    auto wrong = count_excess(q, 18);
    Quarters flipped = quarters(std::vector<double>(wrong.begin(), wrong.end()));
    check("decoder_parity", flipped.first > flipped.last + 0.4, text(flipped));
    return finish();
}
