#!/usr/bin/env python3
# python3 benches/selftest_table.py RUN_NAME [SIGNOFF_DIR] > doc/results/selftest.md
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_rows import CORNERS as corners, bench_figures  # noqa: E402

run = sys.argv[1]
base = sys.argv[2] if len(sys.argv) > 2 else "build/signoff/javspecpll/spec"
blocks = bench_figures(base, "blocks")


print("# Self-test and trim at every N")
print()
print(f"Written by `benches/selftest_table.py` from bench `blocks` of the {run}.")
print("Every figure comes from the model with the Verilated logic and that corner's block parameters. The")
print("error is taken against the continuous-time H(s) at the trimmed code, and the fallback is the code")
print("kept on `meas_bad`.")
print()
print("| Corner | N | Band | Fallback code | f3 at fallback (MHz) | Trimmed code | f3 after trim (MHz) | "
      "Peaking (dB) | Self-test reading (MHz) | Error (%) | Gain referral | Word to fb rise, least (ns) | "
      "Self-test (ms) |")
print("|---" * 13 + "|")
for corner in corners:
    v = blocks[corner]
    for n in range(10, 20):
        g = lambda key: v[key.format(n)]
        print(f"| {corner} | {n} | {g('band_n{}'):.0f} | {g('code_fallback_n{}'):.0f} | "
              f"{g('f3_fallback_n{}_mhz'):.2f} | {g('code_trim_n{}'):.0f} | {g('f3_trim_n{}_mhz'):.2f} | "
              f"{g('peak_trim_n{}_db'):.2f} | {g('selftest_n{}_mhz'):.3f} | "
              f"{g('selftest_err_n{}_pct'):.2f} | {g('gain_referral_n{}'):.3f} | "
              f"{g('least_capture_n{}_ns'):.2f} | {g('test_n{}_ms'):.1f} |")
