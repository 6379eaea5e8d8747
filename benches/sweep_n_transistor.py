#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sweep_n import (ROOT, figures, judge, limits_note, pllmodel, pool_env, provenance, signoff_sim,  # noqa: E402
                     write_csv)

CORNER = "tt"
N_VALUES = [10, 14, 19]
CODE = 6                # the pump code bench loop releases from at every N

COLUMNS = ["n", "band", "code", "model_band", "model_code_preset", "vpre_v", "vctrl_tuned_v", "kvco_band_mhz_v",
           "release_freq_error_run_pct", "start_error_ns", "error_peak_ns", "lock", "lock_time_us", "err_max_ps",
           "vctrl_lock_v", "vctrl_drift_mv", "spe_ps", "spe_signed_ps", "fvco_ghz", "spur_dbc", "spur_period_dbc",
           "spur_vctrl_dbc", "power_mw", "power_ten_dither_mw", "testmode_ones", "dither_ones", "testmode_phase_ck",
           "testmode_ones_err", "model_err_pct", "model_err_start_pct", "wall_whole_s", "wall_locked_s", "wall_s",
           "status"]
FROM_BENCH = [c for c in COLUMNS if c not in ("n", "code", "model_band", "model_code_preset", "lock", "status")]


def loop_row(n, out):
    folder = os.path.join(out, f"n{n}")
    env = pool_env(os.path.join(out, "pool"), len(N_VALUES), JAVSPECPLL_LOOP_N=str(n))
    code, text, wall = signoff_sim("loop", CORNER, folder, os.path.join(out, f"n{n}.log"), env)
    print(f"sweep_n_transistor: N = {n} ended with {code} after {wall:.0f} s", flush=True)
    got = figures(text)
    row = {"n": n, "code": CODE}
    row.update({k: got[k] for k in FROM_BENCH if k in got})
    problems = []
    if text is None:
        problems.append(f"bench loop exited with {code} and left no command.log; see {folder}")
    elif "wall_s" not in got:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["(empty)"]
        problems.append(f"bench loop exited with {code} before its end; last line: {last[0][:200]}")
    elif code != 0:
        problems.append(f"signoff sim exited with {code}")

    # the band and code that the model's cold start chooses at this N, on this run's own parameters
    params = os.path.join(folder, "spec", "loop", CORNER, "params.txt")
    if os.path.isfile(params):
        model, error = pllmodel(params, "bw", "--n", n)
        if "band" in (model or {}) and "code_preset" in model:
            row["model_band"], row["model_code_preset"] = int(model["band"]), int(model["code_preset"])
            if "band" in got and row["model_band"] != int(got["band"]):
                problems.append(f"the bench's band {int(got['band'])} is not the model's {row['model_band']}")
            if row["model_code_preset"] != CODE:
                problems.append(f"the model's preset code is {row['model_code_preset']}, not {CODE}")
        else:
            problems.append(error or "pllmodel bw printed no band")
    else:
        problems.append("no params.txt in the run folder")

    if "lock_ok" in got:
        row["lock"] = "yes" if got["lock_ok"] == 1 else "no"
        if got["lock_ok"] != 1:
            problems.append("no lock in the settled window")
    for name, key, label in [("lock_start_error", "start_error_ns", "start error"),
                             ("static_phase_error", "spe_ps", "static phase error"),
                             ("power", "power_mw", "power"),
                             ("model_agreement", "model_err_pct", "model difference"),
                             ("loop_testmode", "testmode_ones_err", "test-mode count error")]:
        if key in got:
            reason = judge(name, CORNER, got[key], label)
            if reason:
                problems.append(reason)
        elif "wall_s" in got and not (key == "spe_ps" and row.get("lock") == "no"):
            problems.append(f"the bench printed no {key}")
    row["status"] = "pass" if not problems else "fail: " + "; ".join(problems)
    return row, wall


def main():
    ap = argparse.ArgumentParser(description="Bench loop (the whole transistor loop at tt) at N = 10, 14 and 19.")
    ap.add_argument("--out", default="build/run/sweep-n-transistor",
                    help="run folders (default build/run/sweep-n-transistor)")
    ap.add_argument("--csv", default="doc/results/sweep_n_transistor.csv")
    args = ap.parse_args()
    out = os.path.join(ROOT, args.out)
    os.makedirs(os.path.join(out, "pool"), exist_ok=True)
    start = time.time()

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(N_VALUES)) as pool:
        done = list(pool.map(lambda n: loop_row(n, out), N_VALUES))
    rows = [row for row, _ in done]

    comments = provenance(__file__, "sweep-n-transistor")
    comments += [f"# run folders: {args.out}/nN (bench loop at tt, "
                 f"{', '.join(f'N = {n} {w / 60:.0f} min' for n, (_, w) in zip(N_VALUES, done))}); "
                 f"sweep wall time {(time.time() - start) / 60:.0f} min",
                 "# every block on transistors with the extracted ring, released from the preset at vpre at the "
                 "cold start's code with a 1.5 ns phase step; figures as bench loop prints them",
                 limits_note(["lock_start_error", "static_phase_error", "power", "model_agreement", "loop_testmode"])]
    write_csv(os.path.join(ROOT, args.csv), comments, COLUMNS, rows)
    failed = [r for r in rows if r["status"] != "pass"]
    print(f"sweep_n_transistor: {len(rows)} rows, {len(failed)} failed; wrote {args.csv}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
