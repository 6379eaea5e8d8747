#include "check.hpp"

#include "options.hpp"
#include "params.hpp"
#include "stream.hpp"

#include <fstream>
#include <sstream>
#include <vector>

namespace {

std::vector<std::string> lines_of(const std::string &text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string join(const std::vector<std::string> &lines)
{
    std::string text;
    for (const auto &l : lines)
        text += l + "\n";
    return text;
}

std::string key_of(const std::string &line)
{
    std::istringstream in(line.substr(0, line.find('#')));
    std::string key;
    in >> key;
    return key;
}

}

int main(int argc, char **argv)
{
    std::string path = argc > 1 ? argv[1] : "tests/cases/params_tt.txt";
    std::ifstream file(path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    std::string good = buffer.str();
    std::string message;

    // GOOD FILE
    bool parsed = true;
    try {
        parse_params(good, path);
    } catch (const std::exception &e) {
        parsed = false;
        message = e.what();
    }
    check("params_good_file_parses", parsed, message);
    if (!parsed)
        return finish();
    auto lines = lines_of(good);

    // EVERY KEY MISSING IN TURN
    int missing_caught = 0, keys = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::string key = key_of(lines[i]);
        if (key.empty())
            continue;
        ++keys;
        auto cut = lines;
        cut.erase(cut.begin() + i);
        if (fails_naming([&] { parse_params(join(cut), "cut"); }, "missing key '" + key + "'", &message))
            ++missing_caught;
        else
            check("params_missing_" + key, false, message);
    }
    check("params_missing_keys", missing_caught == keys && keys == 25,
          std::to_string(missing_caught) + " of " + std::to_string(keys) + " keys");

    // BAD NUMBERS, UNKNOWN KEY, WRONG COUNT
    auto replaced = [&](const std::string &key, const std::string &line) {
        auto copy = lines;
        for (auto &l : copy)
            if (key_of(l) == key)
                l = line;
        return join(copy);
    };
    check("params_bad_number",
          fails_naming([&] { parse_params(replaced("r1_ohm", "r1_ohm 10.1e3x"), "bad"); }, "'r1_ohm'", &message),
          message);
    check("params_bad_number_in_list",
          fails_naming([&] { parse_params(replaced("tune_v", "tune_v 0.2 0.3 zero 0.5"), "bad"); }, "'tune_v'",
                       &message),
          message);
    check("params_nan", fails_naming([&] { parse_params(replaced("c2_f", "c2_f nan"), "bad"); }, "'c2_f'", &message),
          message);
    check("params_unknown_key",
          fails_naming([&] { parse_params(good + "r2_ohm 5e3\n", "extra"); }, "unknown key 'r2_ohm'", &message),
          message);
    check("params_short_list",
          fails_naming([&] { parse_params(replaced("icp_up_a", "icp_up_a 1e-6 2e-6"), "short"); }, "'icp_up_a'",
                       &message),
          message);
    check("params_twice", fails_naming([&] { parse_params(good + "vdd 1.2\n", "twice"); }, "'vdd' given twice", &message),
          message);
    check("params_no_file", fails_naming([] { read_params("tests/cases/nokit_params.txt"); }, "cannot open", &message),
          message);

    // COMMAND OPTIONS
    check("option_bad_number",
          fails_naming([] { Options({"--n", "1o"}, {"n"}).integer("n"); }, "option --n", &message), message);
    check("option_unknown", fails_naming([] { Options({"--m", "3"}, {"n"}); }, "unknown option '--m'", &message),
          message);
    check("option_missing", fails_naming([] { Options({}, {"n"}).integer("n"); }, "--n is required", &message),
          message);

    // STREAM FILES
    check("stream_bad_symbol",
          fails_naming([] { read_stream("tests/cases/stream_bad_symbol.txt"); }, "stream_bad_symbol.txt:3:6: bad symbol 'x'",
                       &message),
          message);
    check("stream_empty", fails_naming([] { parse_stream("# nothing\n\n", "empty"); }, "no bits", &message), message);
    auto bits = parse_stream("01 1\n0 # 1\n", "small");
    check("stream_good", bits == std::vector<int>{0, 1, 1, 0});
    return finish();
}
