#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import hashlib
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "benches", "temperature_swing.sp")
RING = os.path.join(ROOT, "build", "extracted", "ring_merged.spice")
BIAS = os.path.join(ROOT, "blocks", "bias.spice")
FREF = 50e6
N_RANGE = range(10, 20)
TEMPS = [-40, 0, 27, 85, 125]
WINDOW = (0.3, 0.9)             # vctrl over which the pump is matched and the bands are specified
INNER = (0.45, 0.75)            # for the vctrl table, the swing needs only the window's ends
SETTLE = 20e-9                  # kick to the first measured period, as bench blocks
STEPS_PER_CYCLE = 50
COUNT_CYCLES = 64               # rtl/band_search.sv
TOP_GUESS_HZ = (2.6e9, 0.7e9)   # band 7 at vpre, above and below every corner

# process, supply, passives
CORNERS = {
    "tt": ("tt", 1.20, "typ"),
    "ss": ("ss", 1.20, "wcs"),
    "ss_low": ("ss", 1.14, "wcs"),
    "ff": ("ff", 1.20, "bcs"),
}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"Unable to open input file|failed!|measure .* failed", re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def inputs_state():
    """Digest of every file the decks read, and the ones git sees changed against HEAD."""
    paths = [RING, BIAS, CIRCUIT]
    digest = hashlib.sha256(b"".join(open(p, "rb").read() for p in paths)).hexdigest()[:16]
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + paths, cwd=ROOT, capture_output=True,
                             text=True).stdout.split("\n")
    return digest, sorted(line[3:] for line in changed if line.strip())


# DECKS

def spiceinit(pdk):
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def header(pdk, corner, temp):
    process, vdd, passive = CORNERS[corner]
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return f"""* temperature swing at {process}, {vdd} V, {passive} passives, {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.temp {temp}
.param vdd={vdd}
.include {RING}
.include {BIAS}
.include {CIRCUIT}
"""


def point(band, vdd, name, vctrl, fhi, flo):
    """One kicked transient at a fixed band and vctrl. fhi and flo bound the frequency from above and
    below, and the point is run again with a finer step if the ring turns out faster than fhi."""
    bits = [(band >> k) & 1 for k in range(3)]
    sources = "\n".join(f"alter vb{k} dc = {vdd * b}" for k, b in enumerate(bits))
    return f"""{sources}
alter vvc dc = {vctrl}
let fhi = {fhi}
let flo = {flo}
let again = 1
while again > 0
  let tst = 1/({STEPS_PER_CYCLE}*fhi)
  let tstop = {SETTLE} + 8/flo
  tran $&tst $&tstop 0 $&tst
  meas tran ta when v(ck)={vdd / 2} rise=1 td={SETTLE}
  meas tran tb when v(ck)={vdd / 2} rise=7 td={SETTLE}
  let fk = 6/(tb - ta)
  let again = 0
  if fk > fhi
    let fhi = 1.03*fk
    let again = 1
  end
end
echo "{name} = $&fk"
let fprev = fk
"""


def control(body):
    names = ["vpre_v", "fprev", "fhi", "flo", "fk", "again", "tst", "tstop"]
    init = "\n".join(f"let {n} = 0" for n in names)
    return f""".control
{init}
alter vvc dc = 0.6
op
let vpre_v = v(vpre)
echo "vpre = $&vpre_v"
{body}.endc
.end
"""


def search_deck(vdd):
    """Every band at vctrl = vpre, from the top band down."""
    body = ""
    for band in reversed(range(8)):
        fhi, flo = TOP_GUESS_HZ if band == 7 else ("1.02*fprev", "fprev/1.6")
        body += point(band, vdd, f"f_b{band}_vpre", "$&vpre_v", fhi, flo)
    return body


def curve_deck(vdd, bands, at_vpre):
    """The chosen bands at the window's ends and two inner levels, from 0.9 V down. The first guess
    comes from the band's frequency at vpre in the search deck of the same corner and temperature."""
    body = ""
    levels = [WINDOW[1], INNER[1], INNER[0], WINDOW[0]]
    for band in bands:
        for k, v in enumerate(levels):
            if k == 0:
                fhi, flo = f"{1.35 * at_vpre[band]:.6g}", f"{at_vpre[band]:.6g}"
            elif v > 0.6:
                fhi, flo = "1.01*fprev", f"{0.85 * at_vpre[band]:.6g}"
            elif k == 2:
                fhi, flo = f"{1.01 * at_vpre[band]:.6g}", f"{at_vpre[band] / 1.5:.6g}"
            else:
                fhi, flo = "1.01*fprev", "fprev/1.5"
            body += point(band, vdd, f"f_b{band}_{int(round(v * 1000))}mv", v, fhi, flo)
    return body


def run(workdir, name, pdk, corner, temp, body):
    deck = os.path.abspath(os.path.join(workdir, name + ".sp"))
    log = os.path.join(workdir, name + ".log")
    notes = os.path.join(workdir, name + ".err.log")
    with open(deck, "w") as f:
        f.write(header(pdk, corner, temp) + control(body))
    # ngspice's notes (stderr) have their own file, so that they never split an echoed line.
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=err, cwd=workdir)
    text = open(log).read()
    bad = ERROR.search(text + "\n" + open(notes).read())
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"deck {deck} failed ({reason}); see {log}")
    found = {}
    for m in VALUE.finditer(text):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"deck {deck}: {m.group(1)} = {m.group(2)} is not a number") from None
    return found


def need(found, name, where):
    if name not in found or not np.isfinite(found[name]) or found[name] <= 0:
        raise BenchError(f"{where}: no valid {name}")
    return found[name]


# BAND SEARCH
# The logic's search with the loop open and vctrl at vpre. The edge count of each band is taken as
# the whole fb periods in 64 reference cycles, and the count's phase can add one.

def nearer(low_band, low_count, high_count):
    if low_count >= COUNT_CYCLES or COUNT_CYCLES - low_count < high_count - COUNT_CYCLES:
        return low_band
    return low_band + 1


def band_search(counts):
    kept, band = 0, 4
    below_valid, below, above = False, 0, 0
    for bit_index in (2, 1, 0):
        edges = counts[band]
        slow = edges < COUNT_CYCLES
        kept = band if slow else kept
        if bit_index:
            if slow:
                below_valid, below = True, edges
            else:
                above = edges
            band = kept | (1 << (bit_index - 1))
        elif not slow and not below_valid:
            return nearer(0, counts[0], edges)
        elif kept == 7:
            return 7
        elif slow:
            return nearer(kept, edges, above)
        else:
            return nearer(kept, below, edges)


# INTERPOLATION
# Monotone cubic (Fritsch-Carlson) through the simulated levels, inverted by bisection. Only the
# vctrl table uses it, because the window's ends are simulated points.

def pchip(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])

    def value(v):
        k = min(max(np.searchsorted(x, v) - 1, 0), len(x) - 2)
        t = (v - x[k]) / h[k]
        return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h[k] * m[k]
                + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h[k] * m[k + 1])
    return value


def vctrl_for(levels, freqs, target):
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"tuning curve not monotone: {list(zip(levels, freqs))}")
    if target < freqs[0] or target > freqs[-1]:
        return None
    f = pchip(levels, freqs)
    lo, hi = levels[0], levels[-1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return (lo + hi) / 2


# SWING

def held(edges, band, target, start):
    """Temperatures held from start at a fixed band, as (low, low_end, high, high_end), or None if the
    band does not hold target at start. Each side ends at the first crossing of a window end, linear
    in temperature between simulated points."""
    index = TEMPS.index(start)
    # positive inside the window
    margin = {"0.9 V": [edges[t][band][1] - target for t in TEMPS],
              "0.3 V": [target - edges[t][band][0] for t in TEMPS]}
    if min(m[index] for m in margin.values()) < 0:
        return None
    result = []
    for step in (-1, 1):
        reach, end = TEMPS[0] if step < 0 else TEMPS[-1], ""
        k = index
        while 0 <= k + step < len(TEMPS) and not end:
            j = k + step
            for name, m in margin.items():
                if m[j] < 0:
                    t = TEMPS[k] + (TEMPS[j] - TEMPS[k]) * m[k] / (m[k] - m[j])
                    if not end or abs(t - start) < abs(reach - start):
                        reach, end = t, name
            k = j
        result += [reach, end]
    return tuple(result)


# MAIN

def measure_corner(corner, out, pdk, pool):
    vdd = CORNERS[corner][1]
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit(pdk))

    def search_at(t):
        found = run(folder, f"search_{t}c", pdk, corner, t, search_deck(vdd))
        where = f"{corner}, {t} C, search"
        return {"vpre": need(found, "vpre", where),
                "f": [need(found, f"f_b{b}_vpre", where) for b in range(8)]}

    at_vpre = dict(zip(TEMPS, pool.map(search_at, TEMPS)))

    picks = {}
    for start in TEMPS:
        for n in N_RANGE:
            counts = [int(np.floor(COUNT_CYCLES * f / (n * FREF))) for f in at_vpre[start]["f"]]
            picks[(n, start)] = band_search(counts)
    bands = sorted(set(picks.values()))

    def curve_at(t):
        found = run(folder, f"curve_{t}c", pdk, corner, t, curve_deck(vdd, bands, at_vpre[t]["f"]))
        where = f"{corner}, {t} C, curves"
        curves = {}
        for b in bands:
            levels = [WINDOW[0], INNER[0], at_vpre[t]["vpre"], INNER[1], WINDOW[1]]
            freqs = [need(found, f"f_b{b}_{int(round(v * 1000))}mv", where)
                     for v in (WINDOW[0], INNER[0])]
            freqs += [at_vpre[t]["f"][b]]
            freqs += [need(found, f"f_b{b}_{int(round(v * 1000))}mv", where)
                      for v in (INNER[1], WINDOW[1])]
            order = np.argsort(levels)
            curves[b] = ([levels[i] for i in order], [freqs[i] for i in order])
        return curves

    curves = dict(zip(TEMPS, pool.map(curve_at, TEMPS)))
    return {"vpre": {t: at_vpre[t]["vpre"] for t in TEMPS}, "picks": picks, "curves": curves}


def analyse(corner, data):
    curves = data["curves"]
    edges = {t: {b: (c[1][0], c[1][-1]) for b, c in curves[t].items()} for t in TEMPS}
    rows = []
    for n in N_RANGE:
        target = n * FREF
        for start in TEMPS:
            band = data["picks"][(n, start)]
            vctrl = {t: vctrl_for(*curves[t][band], target) for t in TEMPS}
            rows.append({"corner": corner, "n": n, "start": start, "band": band, "vctrl": vctrl,
                         "held": held(edges, band, target, start),
                         "f_low": {t: edges[t][band][0] for t in TEMPS},
                         "f_high": {t: edges[t][band][1] for t in TEMPS}})
    return rows


def summary(rows):
    """Worst case over N: highest temperature held from -40 C, lowest from 125 C, both from 27 C, and
    the smallest change held from any simulated start in a direction that meets a window end."""
    out = {}
    unlocked = [r for r in rows if r["held"] is None]
    out["unlocked"] = len(unlocked)
    pick = lambda start: [r for r in rows if r["start"] == start and r["held"]]
    heat = min(pick(TEMPS[0]), key=lambda r: r["held"][2], default=None)
    cool = max(pick(TEMPS[-1]), key=lambda r: r["held"][0], default=None)
    low27 = max(pick(27), key=lambda r: r["held"][0], default=None)
    high27 = min(pick(27), key=lambda r: r["held"][2], default=None)
    out["heat_from_m40"] = heat and (heat["held"][2], heat["n"])
    out["cool_from_125"] = cool and (cool["held"][0], cool["n"])
    out["from_27_low"] = low27 and (low27["held"][0], low27["n"])
    out["from_27_high"] = high27 and (high27["held"][2], high27["n"])
    worst = None
    for r in rows:
        if not r["held"]:
            continue
        low, low_end, high, high_end = r["held"]
        for change, end, direction in ((r["start"] - low, low_end, "cooled"), (high - r["start"], high_end, "heated")):
            if end and (worst is None or change < worst[0]):
                worst = (change, r["n"], r["start"], direction, end)
    out["worst"] = worst

    # vctrl over every start and temperature held
    inside = [v for r in rows if r["held"] for t, v in r["vctrl"].items()
              if v is not None and r["held"][0] <= t <= r["held"][2]]
    out["vctrl"] = (min(inside), max(inside)) if inside else None
    out["margin"] = min(min(v - WINDOW[0], WINDOW[1] - v) for v in inside) if inside else None
    drifts = []
    for r in rows:
        if r["held"]:
            span = [v for t, v in r["vctrl"].items() if v is not None and r["held"][0] <= t <= r["held"][2]]
            drifts.append(max(span) - min(span))
    out["drift"] = max(drifts) if drifts else None
    return out


def tag(t):
    return f"m{-t}" if t < 0 else str(t)


def text(v, digits=1):
    return "" if v is None else f"{v:.{digits}f}"


def write_csv(path, rows, command, commit, state):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = ["# generated by benches/temperature_swing.py (make temperature-swing)",
            f"# command: {command}",
            f"# commit: {commit}",
            f"# inputs: sha256 {state[0]}, changed against the commit: {' '.join(state[1]) or 'none'}",
            f"# date: {stamp}",
            "# vctrl between the simulated levels (0.3, 0.45, vpre, 0.75, 0.9 V) is interpolated by a monotone cubic,"
            " and is empty where the band cannot reach N x 50 MHz inside 0.3-0.9 V",
            "# held_low_c and held_high_c are linear in temperature between simulated points, and low_end and"
            " high_end name the window end met (empty where the range end is reached)"]
    cols = ["corner", "n", "start_c", "band"] + [f"vctrl_{tag(t)}c_v" for t in TEMPS]
    cols += [f"f03_{tag(t)}c_ghz" for t in TEMPS] + [f"f09_{tag(t)}c_ghz" for t in TEMPS]
    cols += ["held_low_c", "low_end", "held_high_c", "high_end"]
    with open(path, "w") as f:
        f.write("\n".join(head) + "\n" + ",".join(cols) + "\n")
        for r in rows:
            h = r["held"] or (None, "no lock", None, "no lock")
            cells = [r["corner"], str(r["n"]), str(r["start"]), str(r["band"])]
            cells += [text(r["vctrl"][t], 4) for t in TEMPS]
            cells += [f"{r['f_low'][t] / 1e9:.5f}" for t in TEMPS]
            cells += [f"{r['f_high'][t] / 1e9:.5f}" for t in TEMPS]
            cells += [text(h[0]), h[1], text(h[2]), h[3]]
            f.write(",".join(cells) + "\n")


def main():
    parser = argparse.ArgumentParser(description="temperature swing held at a fixed band")
    parser.add_argument("--out", default="build/run/temperature-swing")
    parser.add_argument("--csv", default="doc/results/temperature_swing.csv")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, "ihp-sg13g2")):
        raise BenchError("PDK_ROOT does not name a folder that holds ihp-sg13g2")
    for path in (RING, BIAS, CIRCUIT):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing (make layout builds the extraction)")
    corners = args.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            raise BenchError(f"unknown corner {c}")
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    command = "python3 benches/temperature_swing.py " + " ".join(sys.argv[1:])

    state = inputs_state()
    start = time.time()
    rows, figures = [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for c in corners:
            data = measure_corner(c, args.out, pdk, pool)
            corner_rows = analyse(c, data)
            rows += corner_rows
            figures[c] = (data, summary(corner_rows))
            print(f"# {c}: {time.time() - start:.0f} s", flush=True)

    # TABLE
    print("corner  N  band at -40/27/125 C  held from -40 C  held from 125 C  held from 27 C  vctrl (V)")
    for r in rows:
        if r["start"] != 27:
            continue
        same = {s["start"]: s for s in rows if s["corner"] == r["corner"] and s["n"] == r["n"]}
        bands = "/".join(str(same[t]["band"]) for t in (-40, 27, 125))
        fmt = lambda h, k: "no lock" if h is None else f"{h[k]:.0f}" + (f" ({h[k + 1]})" if h[k + 1] else "")
        h27 = same[27]["held"]
        from27 = "no lock" if h27 is None else f"{fmt(h27, 0)} to {fmt(h27, 2)}"
        span = [v for row in same.values() if row["held"] for t, v in row["vctrl"].items()
                if v is not None and row["held"][0] <= t <= row["held"][2]]
        span = f"{min(span):.3f}-{max(span):.3f}" if span else ""
        print(f"{r['corner']:7s} {r['n']:2d} {bands:>21s}  {fmt(same[-40]['held'], 2):>15s}  "
              f"{fmt(same[125]['held'], 0):>15s}  {from27:>14s}  {span}")

    # FIGURES
    for c, (data, s) in figures.items():
        for t in TEMPS:
            print(f"{c}_vpre_{tag(t)}c_v = {data['vpre'][t]:.4f}")
        print(f"{c}_unlocked_starts = {s['unlocked']}")
        if s["vctrl"]:
            print(f"{c}_vctrl_min_v = {s['vctrl'][0]:.4f}")
            print(f"{c}_vctrl_max_v = {s['vctrl'][1]:.4f}")
            print(f"{c}_window_margin_mv = {1e3 * s['margin']:.1f}")
            print(f"{c}_vctrl_drift_mv = {1e3 * s['drift']:.1f}")
        for key in ("heat_from_m40", "cool_from_125", "from_27_low", "from_27_high"):
            if s[key]:
                print(f"{c}_{key}_c = {s[key][0]:.1f}")
                print(f"{c}_{key}_n = {s[key][1]}")
        if s["worst"]:
            change, n, begin, direction, end = s["worst"]
            print(f"{c}_swing_c = {change:.1f}")
            print(f"# {c}: smallest change held is {change:.1f} C at N = {n}, locked at {begin} C and "
                  f"{direction}, vctrl leaving the window at {end}")
        else:
            print(f"{c}_swing_c = {TEMPS[-1] - TEMPS[0]:.1f}")
            print(f"# {c}: every start holds the whole range")

    os.makedirs(os.path.dirname(os.path.abspath(args.csv)), exist_ok=True)
    if inputs_state() != state:
        raise BenchError("the ring, bias or circuit file changed during the run")
    write_csv(args.csv, rows, command, commit, state)
    print(f"wall_min = {(time.time() - start) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"temperature_swing: {error}", file=sys.stderr)
        sys.exit(1)
