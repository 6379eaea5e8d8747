#!/usr/bin/env python3
import argparse
import collections
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_rows import replace_block  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT_CHECKS = ("drc", "lvs", "pex")
LARGEST = 12


def fail(message):
    print(f"cpu_table.py: {message}", file=sys.stderr)
    sys.exit(1)


def log_spans(paths):
    """Seconds from each log's creation to its last write. A log is opened once its simulation holds a
    core and ngspice runs on one thread, so the span is that simulation's processor time."""
    spans = {}
    for k in range(0, len(paths), 200):
        chunk = paths[k:k + 200]
        out = subprocess.run(["stat", "-c", "%W %.Y", *chunk], capture_output=True, text=True, check=True).stdout
        for path, line in zip(chunk, out.split("\n")):
            born, written = line.split()
            if float(born) <= 0:
                fail(f"{path}: the file system gives no creation time")
            spans[path] = float(written) - float(born)
    return spans


def run_cpu(folder):
    """Processor seconds of one bench run: a command bench prints its children's own (cpu_s), a deck
    is one ngspice run."""
    command = os.path.join(folder, "command.log")
    if os.path.isfile(command):
        found = re.findall(r"^cpu_s = ([0-9.eE+-]+)$", open(command, errors="replace").read(), re.M)
        if not found:
            fail(f"{command} prints no cpu_s")
        return float(found[-1])
    deck = os.path.join(folder, "run.log")
    if os.path.isfile(deck):
        return log_spans([deck])[deck]
    fail(f"{folder}: neither command.log nor run.log")


def bench_runs(spec):
    """(bench, point, seconds) for every run in a spec folder."""
    if not os.path.isdir(spec):
        return []
    runs = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            if os.path.isdir(os.path.join(path, point)):
                runs.append((bench, point, run_cpu(os.path.join(path, point))))
    return runs


def configuration(folder):
    """Rows of one configuration's sign-off: its benches, its faults' reruns and its layout checks."""
    name = os.path.basename(folder)
    report = os.path.join(folder, "report.json")
    if not os.path.isfile(report):
        fail(f"{report} is missing")
    checks = json.load(open(report))["checks"]
    rows = [(name, bench, point, s) for bench, point, s in bench_runs(os.path.join(folder, "spec"))]
    faults = os.path.join(folder, "faults")
    for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
        rows += [(name, f"{bench} (fault {fault})", point, s)
                 for bench, point, s in bench_runs(os.path.join(faults, fault, "run", "spec"))]
    for check in LAYOUT_CHECKS:
        if check in checks and checks[check]["status"] != "n/a":
            rows.append((name, check, "wall", float(checks[check]["seconds"])))
    return rows


def tables(rows, run):
    by_bench = collections.defaultdict(float)
    by_config = collections.defaultdict(float)
    for config, bench, _, s in rows:
        by_bench[(config, bench.split(" (")[0])] += s
        by_config[config] += s
    total = sum(by_config.values())
    lines = [f"Processor time of every bench run in the {run}, written by `benches/cpu_table.py` from its "
             "sign-off folders. A command bench prints its simulations' own processor time (`cpu_s`), a deck is "
             "one single-thread ngspice run timed from its log's creation to its last write, and a layout check "
             "gives its wall time.", "",
             "| Configuration | Processor time (min) |", "|---|---|"]
    lines += [f"| {config} | {s / 60:.1f} |" for config, s in sorted(by_config.items(), key=lambda x: -x[1])]
    lines += [f"| all | {total / 60:.1f} |", "",
              "| Configuration | Bench or check | Runs | Processor time (min) |", "|---|---|---|---|"]
    count = collections.Counter((config, bench.split(" (")[0]) for config, bench, _, _ in rows)
    lines += [f"| {config} | {bench} | {count[(config, bench)]} | {s / 60:.1f} |"
              for (config, bench), s in sorted(by_bench.items(), key=lambda x: -x[1])]
    lines += ["", f"The {LARGEST} largest runs:", "",
              "| Configuration | Bench | Corner or sample | Processor time (min) |", "|---|---|---|---|"]
    lines += [f"| {config} | {bench} | {point} | {s / 60:.1f} |"
              for config, bench, point, s in sorted(rows, key=lambda r: -r[3])[:LARGEST]]
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description="Processor time of every bench of a whole sign-off, by configuration, "
                                 "bench and corner.")
    ap.add_argument("signoff", help="the sign-off folder of a CI run (build/signoff)")
    ap.add_argument("run", help="the run's name, e.g. 'CI run of 1234abc'")
    ap.add_argument("--readme", help="write the table between the README's cpu markers")
    args = ap.parse_args()
    folders = [os.path.join(args.signoff, name) for name in sorted(os.listdir(args.signoff))
               if os.path.isfile(os.path.join(args.signoff, name, "report.json"))]
    if not folders:
        fail(f"{args.signoff} holds no sign-off report")
    text = tables([row for folder in folders for row in configuration(folder)], args.run)
    if args.readme:
        replace_block(args.readme, "<!-- cpu: {} -->", text)
    else:
        print(text)


if __name__ == "__main__":
    main()
