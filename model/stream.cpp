#include "stream.hpp"

#include "params.hpp"

#include <cctype>
#include <fstream>
#include <sstream>

std::vector<int> read_stream(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open stream file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_stream(text.str(), path);
}

std::vector<int> parse_stream(const std::string &text, const std::string &source)
{
    std::vector<int> bits;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        for (size_t column = 0; column < line.size(); ++column) {
            char c = line[column];
            if (c == '#')
                break;
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (!std::isspace(static_cast<unsigned char>(c)))
                throw InputError(source + ":" + std::to_string(number) + ":" + std::to_string(column + 1) +
                                 ": bad symbol '" + std::string(1, c) + "' in a bit stream");
        }
    }
    if (bits.empty())
        throw InputError(source + ": stream holds no bits");
    return bits;
}

// q is the parity of the ring's cycle count, so q[k] ^ q[k-1] is the parity of the count in
// period k, and with N's own parity that is the count's excess over N (0 or 1).
std::vector<int> count_excess(const std::vector<int> &q, int n)
{
    std::vector<int> excess;
    for (size_t k = 1; k < q.size(); ++k)
        excess.push_back(q[k] ^ q[k - 1] ^ (n & 1));
    return excess;
}
