#include "options.hpp"
#include "params.hpp"
#include "release.hpp"
#include "session.hpp"
#include "transfer.hpp"
#include "tuning.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

namespace {

int usage()
{
    std::cerr << "usage: pllmodel PARAMS bw --n N\n"
                 "       pllmodel PARAMS release --n N --band B --code C --start-error-ns E --cycles K [--out FILE]\n"
                 "       pllmodel PARAMS modes --n N\n"
                 "       pllmodel PARAMS stim --n N --cycles K [--skip S]\n"
                 "       pllmodel PARAMS hs --n N --code C --band B\n"
                 "       pllmodel PARAMS kvco --band B --hz F\n"
                 "       pllmodel PARAMS hf --n N --code C --band B --fmin F --fmax F --points K\n";
    return 2;
}

void check_range(int value, int low, int high, const char *name)
{
    if (value < low || value > high)
        throw InputError(std::string(name) + " must be " + std::to_string(low) + ".." + std::to_string(high));
}

int command_hs(const Params &p, const Options &o)
{
    int n = o.integer("n"), code = o.integer("code"), band = o.integer("band");
    check_range(n, 8, 31, "--n");
    check_range(code, 0, 15, "--code");
    check_range(band, 0, 7, "--band");
    double vctrl;
    LoopShape shape = loop_shape(p, band, code, n, &vctrl);
    Response r = response(shape);
    std::printf("f3_mhz = %.4f\npeak_db = %.3f\nkvco_hz_v = %.5g\nvctrl_v = %.4f\n", r.f3_hz * 1e-6, r.peak_db,
                shape.kvco, vctrl);
    return 0;
}

int command_kvco(const Params &p, const Options &o)
{
    int band = o.integer("band");
    check_range(band, 0, 7, "--band");
    double hz = o.number("hz");
    auto bands = tuning_curves(p);
    // A band that cannot reach hz prints nan for its voltage and gain.
    double v = bands[band].voltage_for(hz);
    std::printf("vctrl_v = %.5f\nkvco_hz_v = %.6g\nnearest_band_at_vpre = %d\nf_at_vpre_hz = %.6g\n", v,
                std::isnan(v) ? v : bands[band].gain(v), nearest_band(bands, p.vpre, hz),
                bands[band].frequency(p.vpre));
    return 0;
}

int command_hf(const Params &p, const Options &o)
{
    int n = o.integer("n"), code = o.integer("code"), band = o.integer("band"), points = o.integer("points");
    check_range(n, 8, 31, "--n");
    check_range(code, 0, 15, "--code");
    check_range(band, 0, 7, "--band");
    check_range(points, 2, 100000, "--points");
    double fmin = o.number("fmin"), fmax = o.number("fmax");
    if (!(fmin > 0 && fmax > fmin))
        throw InputError("--fmin and --fmax must satisfy 0 < fmin < fmax");
    LoopShape shape = loop_shape(p, band, code, n);
    for (auto [f, h] : closed_loop_sweep(shape, fmin, fmax, points))
        std::printf("%.6e %.9e %.9e\n", f, h.real(), h.imag());
    return 0;
}

int command_release(const Params &p, const Options &o)
{
    int n = o.integer("n"), code = o.integer("code"), band = o.integer("band");
    int cycles = o.integer("cycles");
    check_range(n, 8, 31, "--n");
    check_range(code, 0, 15, "--code");
    check_range(band, 0, 7, "--band");
    check_range(cycles, 1, 10000000, "--cycles");
    auto errors = release_response(p, n, band, code, o.number("start-error-ns") * 1e-9, cycles);

    std::ofstream file;
    std::string out = o.text("out", "");
    if (!out.empty()) {
        file.open(out);
        if (!file)
            throw InputError(out + ": cannot write");
    }
    std::ostream &stream = out.empty() ? std::cout : file;
    char line[96];
    for (size_t k = 0; k < errors.size(); ++k) {
        std::snprintf(line, sizeof line, "%zu %.15e %.6e\n", k, errors[k].t_ref, errors[k].error);
        stream << line;
    }
    return stream ? 0 : 1;
}

int command_bw(const Params &p, const Options &o)
{
    int n = o.integer("n");
    check_range(n, 10, 19, "--n");
    BandwidthRun run = bandwidth_run(p, n, Knobs{});
    print_bandwidth(run);
    return run.complete ? 0 : 1;
}

int command_modes(const Params &p, const Options &o)
{
    int n = o.integer("n");
    check_range(n, 10, 19, "--n");
    ModesRun run = modes_run(p, n, Knobs{});
    print_modes(run);
    return run.complete ? 0 : 1;
}

int command_stim(const Params &p, const Options &o)
{
    int n = o.integer("n"), cycles = o.integer("cycles"), skip = o.integer("skip", 0);
    check_range(n, 10, 19, "--n");
    check_range(cycles, 1, 10000000, "--cycles");
    check_range(skip, 0, 10000000, "--skip");
    for (int word : stimulus_words(p, n, skip, cycles))
        std::printf("%d\n", word);
    return 0;
}

}

int main(int argc, char **argv)
{
    if (argc < 3)
        return usage();
    std::string command = argv[2];
    std::vector<std::string> args(argv + 3, argv + argc);
    try {
        Params p = read_params(argv[1]);
        if (command == "hs")
            return command_hs(p, Options(args, {"n", "code", "band"}));
        if (command == "kvco")
            return command_kvco(p, Options(args, {"band", "hz"}));
        if (command == "hf")
            return command_hf(p, Options(args, {"n", "code", "band", "fmin", "fmax", "points"}));
        if (command == "release")
            return command_release(p, Options(args, {"n", "band", "code", "start-error-ns", "cycles", "out"}));
        if (command == "bw")
            return command_bw(p, Options(args, {"n"}));
        if (command == "modes")
            return command_modes(p, Options(args, {"n"}));
        if (command == "stim")
            return command_stim(p, Options(args, {"n", "cycles", "skip"}));
        std::cerr << "pllmodel: unknown subcommand '" << command << "'\n";
        return usage();
    } catch (const std::exception &e) {
        std::cerr << "pllmodel: error: " << e.what() << "\n";
        return 1;
    }
}
