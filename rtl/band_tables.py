#!/usr/bin/env python3
# Writes rtl/band_tables.sv from block parameters in tests/cases through the model
# (build/model/pllmodel): python3 rtl/band_tables.py > rtl/band_tables.sv
import math
import os
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "pllmodel")
# The drawn ring at the three corners and at the six crossings of the ranges, and the schematic ring
# at tt, which is about 5 % faster and takes a lower band at the same gain.
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold_low", "ff_hot_low", "ss_bcs", "ff_wcs", "sf", "fs"]
PARAMS = {c: f"params_ring_{c}.txt" for c in CORNERS}
SIGNOFF_CORNERS = CORNERS[:3]
PARAMS["tt with the schematic ring"] = "params_tt.txt"
FREF = 50e6
N_RANGE = range(10, 20)
ROW_HZ = (1.5e6, 2.5e6)
CENTRE_HZ = math.sqrt(ROW_HZ[0] * ROW_HZ[1])
GAIN_ONE = 1024


def model(params, *args):
    done = subprocess.run([MODEL, params] + [str(a) for a in args], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"band_tables.py: pllmodel {' '.join(map(str, args))}: {done.stderr.strip()}")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# OPERATING POINTS
# The band search counts 64 reference cycles, and with the count's rounding at both bracketing bands
# it can take any band within two counts of the one nearest N fref at vpre. At that band and N the
# test-mode lock at (N + 1/2) fref sees another ring gain. An entry is made from the sets whose
# nearest band it is, or else from those that can take it.
SEARCH_COUNTS = 2
def corner_points(params):
    points = {}
    for n in N_RANGE:
        at_vpre = [model(params, "kvco", "--band", b, "--hz", n * FREF)["f_at_vpre_hz"] for b in range(8)]
        nearest = min(abs(f - n * FREF) for f in at_vpre)
        for band in range(8):
            if abs(at_vpre[band] - n * FREF) > nearest + SEARCH_COUNTS * n * FREF / 64:
                continue
            normal = model(params, "kvco", "--band", band, "--hz", n * FREF)["kvco_hz_v"]
            test = model(params, "kvco", "--band", band, "--hz", (n + 0.5) * FREF)["kvco_hz_v"]
            if math.isnan(normal) or math.isnan(test):
                sys.exit(f"band_tables.py: {params}: band {band} does not reach N = {n} in test mode")
            f3 = [model(params, "hs", "--n", n, "--code", c, "--band", band)["f3_mhz"] * 1e6 for c in range(16)]
            points[band, n] = (normal / test, f3, abs(at_vpre[band] - n * FREF) == nearest)
    return points


def tables():
    seen = {}
    for corner, name in PARAMS.items():
        for key, value in corner_points(os.path.join(ROOT, "tests", "cases", name)).items():
            seen.setdefault(key, []).append(value + (corner in SIGNOFF_CORNERS,))

    gain, fallback = {}, {}
    for (band, n), values in seen.items():
        nearest = [v for v in values if v[2]] or values
        gain[band, n] = sum(v[0] for v in nearest) / len(nearest)

        # The code farthest inside the bandwidth row, in ratio, over every set that can take the band,
        # among the codes that keep the sets whose nearest band it is inside the row. Where no code keeps
        # them all inside, the sign-off corners among them come first, since their rows gate.
        def worst(c, sets):
            return max(abs(math.log(v[1][c] / CENTRE_HZ)) for v in sets)

        def inside(sets):
            return [c for c in range(16) if all(ROW_HZ[0] <= v[1][c] <= ROW_HZ[1] for v in sets)]

        corners = [v for v in nearest if v[3]]
        codes = inside(nearest) or (inside(corners) if corners else [])
        if codes:
            fallback[band, n] = min(codes, key=lambda c: worst(c, values))
        else:
            fallback[band, n] = min(range(16), key=lambda c: worst(c, nearest))

    # A band no corner takes at this N is filled along the bands, and held beyond the last one seen.
    for n in N_RANGE:
        known = sorted(b for b in range(8) if (b, n) in gain)
        for band in range(8):
            if (band, n) in gain:
                continue
            below = [b for b in known if b < band]
            above = [b for b in known if b > band]
            if below and above:
                lo, hi = below[-1], above[0]
                w = (band - lo) / (hi - lo)
                gain[band, n] = (1 - w) * gain[lo, n] + w * gain[hi, n]
                fallback[band, n] = round((1 - w) * fallback[lo, n] + w * fallback[hi, n])
            else:
                edge = below[-1] if below else above[0]
                gain[band, n] = gain[edge, n]
                fallback[band, n] = fallback[edge, n]
    return gain, fallback, seen


def main():
    gain, fallback, seen = tables()
    lines = [
        "// Fallback pump code and test-mode gain referral by band and N, written by rtl/band_tables.py.",
        "module band_tables (",
        "  input  logic [2:0]  band,",
        "  input  logic [4:0]  n,",
        "  output logic [3:0]  fallback,      // pump code nearest the middle of 1.5-2.5 MHz",
        "  output logic [10:0] gain           // ring gain at N fref over that at (N + 1/2) fref, 1024 = 1",
        ");",
        "",
        "  // ROWS",
        "  // One row a band, N = 19 on the left to N = 10 on the right, from the block parameters of",
    ]
    lines += ["  // " + line for line in textwrap.wrap(", ".join(PARAMS) + ".", 94)]
    lines += [
        "  // A band that none of them takes at an N is filled from the bands either side.",
        "  logic [39:0]  codes;",
        "  logic [119:0] gains;",
        "",
        "  always_comb begin",
        "    case (band)",
    ]
    for band in range(8):
        codes = "".join(f"{fallback[band, n]:x}" for n in reversed(N_RANGE))
        gains = "_".join(f"{round(GAIN_ONE * gain[band, n]):03x}" for n in reversed(N_RANGE))
        taken = [n for n in N_RANGE if (band, n) in seen]
        note = f"  // taken at N = {', '.join(map(str, taken))}" if taken else ""
        lines.append(f"      3'd{band}: begin codes = 40'h{codes}; gains = 120'h{gains}; end{note}")
    lines += [
        "      default: begin codes = '0; gains = '0; end",
        "    endcase",
        "  end",
        "",
        "  // N outside the normal range keeps the preset code and no gain correction.",
        "  always_comb begin",
        "    if (n >= 5'd10 && n <= 5'd19) begin",
        "      fallback = codes[4 * (int'(n) - 10) +: 4];",
        "      gain     = gains[12 * (int'(n) - 10) +: 11];",
        "    end else begin",
        "      fallback = 4'd6;",
        "      gain     = 11'd1024;",
        "    end",
        "  end",
        "",
        "endmodule",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
