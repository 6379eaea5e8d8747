#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "javspecpll.limits.toml")
PROJECT = os.path.join(ROOT, "signoff", "javspecpll.toml")
CORNERS = ["tt", "ss_hot", "ff_cold"]
BLOCKS = {"rows": "<!-- rows: {} -->", "every_n": "<!-- every n: {} -->", "modes": "<!-- modes: {} -->",
          "project": "<!-- project rows: {} -->", "noise": "<!-- noise: {} -->", "loop": "<!-- loop: {} -->"}

# Jitter by source of bench noise at ss_hot.
NOISE = [
    ("jitter_ring_inverters_ps", "Ring inverters"),
    ("jitter_ring_front_end_ps", "Ring current front end (V-to-I, sum diode, mirrors, headers, footers)"),
    ("jitter_bias_ivco_ps", "Bias block through ivco"),
    ("jitter_current_front_end_ps", "Front end and bias together (row noise_front_end)"),
    ("jitter_pump_ps", "Pump"),
    ("jitter_r1_ps", "R1"),
    ("jitter_reference_ps", "Reference path"),
    ("jitter_ps", "Total (row jitter)"),
]

# Mode-change figures of bench blocks: the figure, what it is, and how it is printed.
MODES = [
    ("lock_us", "reset released to `lock`, cold start with the band search, worst of N = 10 and 19", "{:.2f} us"),
    ("ready_after_lock_us", "`lock` to `ready` with `cal_auto` clear", "{:.2f} us"),
    ("settled_after_lock_max_us", "`lock` to the last reference cycle outside 150 ps or 100 ppm, worst of every N",
     "{:.2f} us"),
    ("ready_after_test_us", "`busy` falling (exit ramp over) to `ready`", "{:.2f} us"),
    ("settled_after_test_max_us", "`busy` falling to the last reference cycle outside 150 ps or 100 ppm, worst of "
     "every N", "{:.2f} us"),
    ("ready_phase_err_max_ps", "largest phase error from the first cycle after `ready` rises, worst of every N "
     "(after lock, after a self-test, after a lost reference's return)", "{:.1f} ps"),
    ("ready_freq_err_max_ppm", "largest frequency error over a reference period in the same windows", "{:.1f} ppm"),
    ("bw_cal_clear_min_mhz", "bandwidth at the code a search leaves (`cal_auto` clear), least of every N", "{:.3f} MHz"),
    ("bw_cal_clear_max_mhz", "the same, largest of every N", "{:.3f} MHz"),
    ("ref_lost_lock_low_max_us", "last reference edge to `lock` and `ready` low, worst of every N", "{:.3f} us"),
    ("ref_return_lock_max_us", "the reference's first edge back to `lock`, worst of every N", "{:.2f} us"),
    ("ref_return_ready_max_us", "the same to `ready`", "{:.2f} us"),
    ("fb_max_mhz", "highest rate of `fb` at the logic, in every session of every N", "{:.1f} MHz"),
]

# Where each bench's figures come from.
SOURCE = {
    "osc": "extracted ring",
    "loop": "transistors, drawn blocks extracted",
    "noise": "estimate, extracted ring",
    "blocks": "model",
    "logic": "RTL",
    "flow": "flow",
    "bias": "schematic, pump extracted",
    "bias_filter": "schematic, pump extracted",
    "pfd": "extracted",
    "pfd_skew": "extracted",
    "cp": "extracted, bias schematic",
    "cp_match": "extracted, bias schematic",
    "cp_pulse": "extracted, bias schematic",
    "mmd": "extracted",
    "sdfd": "extracted",
    "sdfd_blind": "extracted",
    "ring_hold": "extracted ring",
    "lfbuf": "schematic",
}


def read_values(path):
    values = {}
    with open(path, newline="") as f:
        for record in csv.DictReader(f):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (record["where"], float(record["value"]), record["unit"]))
    return values


def margin(row, value):
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def withheld_row(spec_dir, row):
    """A row signoff could not judge: its figure from each corner's bench log, None where the bench
    printed none (it withholds a figure it cannot stand behind)."""
    bench, figure = row["figure"].split(".", 1)
    got = {}
    for corner in CORNERS:
        path = os.path.join(spec_dir, bench, corner, "command.log")
        if not os.path.isfile(path):
            sys.exit(f"datasheet_rows.py: row {row['name']} has no figure and no log at {corner}")
        found = bench_figures(spec_dir, bench, [corner])[corner]
        got[corner] = [(corner, found[figure], row.get("unit", ""))] if figure in found else None
    if all(points is None for points in got.values()):
        sys.exit(f"datasheet_rows.py: no figure for row {row['name']} in that run")
    return got


def table(values, run, path=LIMITS, about="Every figure below comes from the {run}", spec_dir=None):
    with open(path, "rb") as f:
        rows = tomllib.load(f)["spec"]
    lines = [about.format(run=run) + " (written by `benches/datasheet_rows.py`).", "",
             "| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        got = values.get(row["name"])
        if not got:
            got = withheld_row(spec_dir, row)
        cells, worst = [], None
        for corner in CORNERS:
            points = got.get(corner, [])
            if points is None:
                cells.append("withheld")
                continue
            numbers = [v for _, v, _ in points]
            if len(numbers) > 2:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
            else:
                cells.append(" / ".join(f"{v:.4g}" for v in numbers))
            for _, v, _ in points:
                m = margin(row, v)
                worst = m if worst is None or m < worst else worst
        bench = row["figure"].split(".")[0]
        if bench not in SOURCE:
            sys.exit(f"datasheet_rows.py: no source named for bench {bench}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {worst:.4g} | {SOURCE[bench]} |")
    if path != LIMITS:
        return "\n".join(lines)
    lines += ["", "Two figures in one cell are the ends of the temperature range (-40 and 125 C). The margin "
              "is the least distance to the limit in the row's unit, negative where the row is missed. The "
              "sources: the drawn ring's extraction alone (bench osc); the drawn divider's and front end's "
              "extractions alone (benches mmd and sdfd); the drawn PFD and pump extracted (bench pfd), the "
              "pump extracted with the bias and filter schematics (benches cp, cp_pulse and bias); the other "
              "blocks' schematics alone; transistors with "
              "the drawn blocks (ring, divider, front end, PFD, pump) extracted and the others as schematics (bench "
              "loop: the whole run at tt, and at ss_hot and ff_cold the run started in lock for the static "
              "phase error, spur and power and the settling run for lock and the model); an "
              "estimate from the extracted ring's sensitivities and device noise (bench noise); the model "
              "with block parameters measured at that corner (bench blocks); the RTL (bench logic); the "
              "stock flow (bench flow)."]
    return "\n".join(lines)


def bench_figures(spec_dir, bench, corners=CORNERS):
    figures = {}
    for corner in corners:
        path = os.path.join(spec_dir, bench, corner, "command.log")
        text = open(path, errors="replace").read()
        figures[corner] = {m.group(1): float(m.group(2))
                           for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}
    return figures


def loop_cell(f, row):
    """One cell of the loop table from a corner's figures; a figure the run lacks raises KeyError."""
    fitted = "settle_spe_ps" in f
    if row == "band":
        return f"{f['band']:.0f}, {f['vpre_v']:.3f}"
    if row == "release":
        return f"{f['release_freq_error_run_pct']:.2f} %, {f['start_error_ns']:.3f}"
    if row == "peak":
        return f"{f['error_peak_ns']:.2f}" + (" (fitted)" if fitted else "")
    if row == "lock":
        return f"{f['lock_time_us']:.2f}" + (" (fitted)" if fitted else "")
    if row == "spe":
        text = f"{f['spe_ps']:.1f} ({'in lock' if fitted else 'whole run'})" if "spe_ps" in f else "withheld"
        return text + (f", {f['settle_spe_ps']:.1f} (fitted)" if fitted else "")
    if row == "windows":
        return (f"{f['spe_earlier_ps']:.1f} / {f['spe_later_ps']:.1f}, "
                f"{'agree' if f['spe_agree'] else 'differ'}")
    if row == "settled":
        after = f.get("judged_after_release_taus", f["judged_after_taus"])
        return f"{f['loop_tau_cycles']:.1f}, {after:.1f}, {f['c1_drift_mv_us']:.4f}"
    if row == "spur":
        return f"{f['spur_dbc']:.1f}" if "spur_dbc" in f else "withheld"
    if row == "power":
        power = f.get("power_mw", f.get("power_ten_mw"))
        return "withheld" if power is None else f"{power:.2f}"
    if row == "model":
        return f"{f['model_err_pct']:.2f} / {f['model_err_start_pct']:.1f}"
    if row == "in_lock":
        if "testmode_ones" in f:
            return (f"test mode: {f['testmode_ones']:.0f} ones against {f['dither_ones']:.0f} + "
                    f"{f['testmode_phase_ck']:.2f} ring cycles of phase")
        return f"{f['locked_ck_count']:.0f}, {f['locked_sign_right']:.0f} of {f['locked_sign_cycles']:.0f}"
    if row == "wall":
        runs = ["wall_whole_s", "wall_locked_s"] if "wall_whole_s" in f else [
            "wall_settle_s", "wall_locked_s", "wall_aligned_s"]
        return ", ".join(f"{f[key] / 60:.1f}" for key in runs + ["wall_s"])
    raise KeyError(row)


LOOP = [
    ("band", "band, vpre (V)"),
    ("release", "release: ring frequency error, divider late (ns)"),
    ("peak", "largest phase error (ns)"),
    ("lock", "under 150 ps from (us after the release)"),
    ("spe", "static phase error (ps)"),
    ("windows", "its two windows, earlier / later (ps), within 5 ps"),
    ("settled", "slow time constant (cycles), time constants from the step to the windows, C1 drift (mV/us)"),
    ("spur", "spur (dBc)"),
    ("power", "power (mW, ten high)"),
    ("model", "model: share of the largest / of the start error (%)"),
    ("in_lock", "run started in lock: ck edges in 10 cycles, right signs"),
    ("wall", "wall time: whole or fitted run, runs in lock, bench (min)"),
]


def loop(spec_dir, run):
    figures = bench_figures(spec_dir, "loop")
    lines = [f"From bench `loop` of the {run} (written by `benches/datasheet_rows.py`). At tt the whole run "
             "on transistors; at ss_hot and ff_cold the fitted settling run and the runs started in lock.",
             "", "| Figure | tt | ss_hot | ff_cold |", "|---|---|---|---|"]
    for row, about in LOOP:
        try:
            cells = [loop_cell(figures[corner], row) for corner in CORNERS]
        except KeyError as missing:
            sys.exit(f"datasheet_rows.py: no {missing} in bench loop")
        lines.append(f"| {about} | {' | '.join(cells)} |")
    return "\n".join(lines)


def noise(spec_dir, run):
    figures = bench_figures(spec_dir, "noise", ["ss_hot"])["ss_hot"]
    try:
        lines = [f"From bench `noise` at ss_hot of the {run}, an estimate on the extracted ring: the loop "
                 f"in band {figures['band']:.0f} at vctrl {figures['vctrl_v']:.3f} V with the trimmed code "
                 f"{figures['code_trim']:.0f} (f3 {figures['f3_mhz']:.2f} MHz). Written by "
                 "`benches/datasheet_rows.py`.", "", "| Source | Jitter, ps rms |", "|---|---|"]
        lines += [f"| {about} | {figures[key]:.2f} |" for key, about in NOISE]
    except KeyError as missing:
        sys.exit(f"datasheet_rows.py: no {missing} in bench noise")
    return "\n".join(lines)


def modes(spec_dir, run):
    figures = bench_figures(spec_dir, "blocks")
    lines = [f"From bench `blocks` of the {run}: the model with the Verilated logic and the corner's block "
             "parameters (written by `benches/datasheet_rows.py`).", "",
             "| Figure | tt | ss_hot | ff_cold |", "|---|---|---|---|"]
    for key, about, shape in MODES:
        try:
            cells = [shape.format(figures[corner][key]) for corner in CORNERS]
        except KeyError as missing:
            sys.exit(f"datasheet_rows.py: no {missing} in bench blocks")
        lines.append(f"| {about} | {' | '.join(cells)} |")
    return "\n".join(lines)


def every_n(spec_dir, run):
    figures = bench_figures(spec_dir, "blocks")
    lines = [f"From bench `blocks` of the {run}: the model with the Verilated logic and the corner's block "
             "parameters. Each cell gives the band, the trimmed code, the self-test's reading in MHz and "
             "its error against the model's f3 in percent (written by `benches/datasheet_rows.py`).", "",
             "| N | Output (GHz) | tt | ss_hot | ff_cold |", "|---|---|---|---|---|"]
    for n in range(10, 20):
        cells = []
        for corner in CORNERS:
            v = figures[corner]
            try:
                cells.append(f"{v[f'band_n{n}']:.0f}, {v[f'code_trim_n{n}']:.0f}, "
                             f"{v[f'selftest_n{n}_mhz']:.3f} ({v[f'selftest_err_n{n}_pct']:.2f} %)")
            except KeyError as missing:
                sys.exit(f"datasheet_rows.py: no {missing} in bench blocks at {corner}")
        lines.append(f"| {n} | {n * 0.05:.2f} | {' | '.join(cells)} |")
    return "\n".join(lines)


def replace_block(path, marker, body, must=True):
    """Writes body between the marker's begin and end lines of a document; returns whether it had them."""
    text = open(path).read()
    begin, end = marker.format("begin"), marker.format("end")
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        if must:
            sys.exit(f"{os.path.basename(sys.argv[0])}: no {begin} in {path}")
        return False
    with open(path, "w") as f:
        f.write(pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text))
    return True


def main():
    ap = argparse.ArgumentParser(description="Writes the datasheet's tables of specification rows and of "
                                 "the self-test at every N from a sign-off run.")
    ap.add_argument("spec", help="a signoff run's spec folder (build/signoff/javspecpll/spec)")
    ap.add_argument("run", help="the run's name as the datasheet gives it, e.g. 'CI run of 1234abc'")
    ap.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = ap.parse_args()

    values = read_values(os.path.join(args.spec, "values.csv"))
    made = {"rows": table(values, args.run, spec_dir=args.spec),
            "every_n": every_n(args.spec, args.run), "modes": modes(args.spec, args.run),
            "project": table(values, args.run, PROJECT, "The project's own rows in the {run}", args.spec),
            "noise": noise(args.spec, args.run), "loop": loop(args.spec, args.run)}

    # Each document takes the blocks it has markers for, and must have at least one.
    for path in (args.datasheet, args.readme):
        found = sum(replace_block(path, marker, made[key], must=False) for key, marker in BLOCKS.items())
        if not found:
            sys.exit(f"datasheet_rows.py: no generated block in {path}")


if __name__ == "__main__":
    main()
