#!/usr/bin/env python3
# Random jitter here is an estimate from simulated sensitivities and device noise: ngspice has no
# periodic noise analysis and its devices are silent in transient. The ring's sensitivity comes from
# charge kicks in a transient, the device noise from .noise at bias points that a cycle passes through.
import argparse
import concurrent.futures
import os
import resource
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import (EDGE, FREF, IVCO_LOAD, SETTLE, SOURCE_OHM, BenchError, bits, code_sources,  # noqa: E402
                    crossings, env, measure, pllmodel, print_value, run_deck, run_model, values)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_DIV = 19
F0 = N_DIV * FREF
BAND_LOW, BAND_HIGH = 10e3, 25e6
GRID = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 301)
STEPS_PER_CYCLE = 200
THREADS = 16

# KICKS
KICKS = 24              # phases over one cycle, for each ring node
CYCLES_APART = 5        # the ring's amplitude settles within two cycles of a kick
BASELINE_CYCLES = 12
KICK_AMPS = 0.3e-3
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12      # 4.5 fC a kick, about 3 % of the node's charge swing

# NOISE ANALYSES
PHASES = 12             # bias points over one cycle for the inverters
NOISE_SWEEP = "dec 5 1e3 1e9 1"   # the last 1 keeps each device's contribution
F_WHITE = 1e8           # white level of the ring's devices, above their flicker corner
INJECT_AMPS = 2e-6      # current step for the ring's gain at each bias net

RING_NODES = ["r1", "r2", "r3"]
SUPPLIES = {"vdd", "0"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SOURCES = ["ring_inverters", "ring_front_end", "bias_ivco", "pump", "r1", "reference"]


# NETLIST WALK

def read_cards(path, cards=None):
    cards = [] if cards is None else cards
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            name = line.split()[1].strip("\"'")
            read_cards(os.path.join(os.path.dirname(path), name), cards)
        else:
            cards.append(line)
    return cards


def read_subckts(path):
    subckts, current = {}, None
    for card in read_cards(path):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current and not key.startswith("."):
            subckts[current][1].append([w.lower() for w in words if "=" not in w])
    return subckts


def flatten(subckts, name, prefix, connections):
    """Leaf devices of one instance as (path, model, nets), nets named as ngspice names them."""
    ports, body = subckts[name]
    netmap = dict(zip(ports, connections))

    def net(n):
        return n if n in ("0", "gnd") else netmap.get(n, f"{prefix}.{n}")

    devices = []
    for words in body:
        element, model = words[0], words[-1]
        nodes = [net(n) for n in words[1:-1]]
        path = f"{prefix}.{element}"
        if element.startswith("x") and model in subckts:
            devices += flatten(subckts, model, path, nodes)
        elif element.startswith("x") or element.startswith("m"):
            devices.append((path, model, nodes))
        elif element[0] in "rc":
            devices.append((path, "r" if element[0] == "r" else "c", [net(n) for n in words[1:3]]))
    return devices


def ring_groups(devices):
    """Inverters (gate and drain on ring nodes), stage current devices (on the inverters' source
    nets) and the front end: everything reached from the stage devices' gate nets through channels,
    resistors and internal gate nets. The decoder, bank and tap buffer are never reached."""
    ring = {f"xring.{n}" for n in RING_NODES}
    found = {n for _, _, nodes in devices for n in nodes}
    if not ring <= found:
        raise BenchError(f"ring netlist has no nets {sorted(ring - found)}")
    mos = [d for d in devices if d[1] in MOS]
    inverters = [d for d in mos if d[2][1] in ring and (d[2][0] in ring or d[2][2] in ring)]
    stage_nets = {n for d in inverters for n in (d[2][0], d[2][2])} - ring - SUPPLIES
    stage = [d for d in mos if d not in inverters and ({d[2][0], d[2][2]} & stage_nets)]
    if len(inverters) < 6 or not stage:
        raise BenchError(f"ring netlist: {len(inverters)} inverter devices, {len(stage)} stage devices")
    gate_nets = sorted({d[2][1] for d in stage})
    ports = {"vctrl", "b0", "b1", "b2", "ivco", "en", "ck"}

    def channel(d):
        return [d[2][0], d[2][2]] if d[1] in MOS else d[2][:2] if d[1] in ("rppd", "r") else []

    front, nets, changed = [], set(gate_nets), True
    while changed:
        changed = False
        for d in devices:
            if d in inverters or d in stage or d in front or not set(channel(d)) & nets:
                continue
            front.append(d)
            new = set(channel(d)) | ({d[2][1]} if d[1] in MOS and d[2][1] not in ports else set())
            nets |= new - ring - SUPPLIES
            changed = True
    return {"inverters": inverters, "stage": stage, "front": front, "gate_nets": gate_nets}


# RAW FILES

def read_raw(path):
    """Binary ngspice raw file of real vectors: {name: array}."""
    data = open(path, "rb").read()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = data[:split].decode(errors="replace").split("\n")
    count = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    points = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
    start = head.index("Variables:") + 1
    names = [head[start + k].split("\t")[2] for k in range(count)]
    values_ = np.frombuffer(data[split + 8:], dtype="<f8")
    if values_.size != count * points:
        raise BenchError(f"{path}: {values_.size} numbers for {count} vectors of {points} points")
    table = values_.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def device_psd(raw, paths, source):
    """Output noise PSD of each device path (V^2/Hz, summed over the device's elements). The element
    totals must add up to the whole output noise, and every device must be found."""
    names = set(raw)
    out = {p: np.zeros(len(raw["frequency"])) for p in paths}
    matched = set()
    whole = np.zeros(len(raw["frequency"]))
    by_length = sorted(paths, key=len, reverse=True)
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        base = name.rpartition("_")[0]
        if base in names and base != "onoise":
            continue
        whole += raw[name] ** 2
        element = name[len("onoise_"):].split(".", 1)
        if len(element) < 2:
            continue
        owner = element[1].rpartition(".")[0]
        path = next((p for p in by_length if owner == p or owner.startswith(p + ".")), None)
        if path is not None:
            out[path] += raw[name] ** 2
            matched.add(path)
    if not np.allclose(whole, raw["onoise_spectrum"] ** 2, rtol=0.01):
        raise BenchError(f"{source}: device contributions do not add up to the output noise")
    missing = sorted(set(paths) - matched)
    if missing:
        raise BenchError(f"{source}: no noise contribution from {', '.join(missing[:5])}")
    return out


def loglog(f_new, f, s):
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, 1e-60))))


def read_columns(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: empty or not finite")
    return data


# DECKS

def ring_setup(vdd, band, vctrl):
    b = bits(band, 3)
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {vdd * b[0]}
vb1 b1 0 {vdd * b[1]}
vb2 b2 0 {vdd * b[2]}
vvc vctrl 0 dc {vctrl} ac 1
xbias en icp ivco vpre vdd 0 bias
* the pump's iref input, a PMOS diode
xiref icp icp vdd vdd sg13_lv_pmos w=20u l=2u
xring vctrl b0 b1 b2 ivco en ck vdd 0 ring
* the mmd, sdfd and obuf inputs behind the tap buffer
cck ck 0 30f"""


def kick_times(period):
    first = SETTLE + BASELINE_CYCLES * period
    return [first + j * (CYCLES_APART + 1 / KICKS) * period for j in range(KICKS)]


def isf_deck(ctx, node, amps, out):
    """The reference run has the same source at zero amplitude, so both runs share their breakpoints."""
    period = 1 / F0
    points = ["0 0"]
    for t in kick_times(period):
        points.append(f"{t:.6e} 0 {t + KICK_RAMP:.6e} {amps} {t + KICK_RAMP + KICK_FLAT:.6e} {amps} "
                      f"{t + 2 * KICK_RAMP + KICK_FLAT:.6e} 0")
    tstop = kick_times(period)[-1] + (CYCLES_APART + 1) * period
    tstep = period / STEPS_PER_CYCLE
    return f"""{ring_setup(ctx['vdd'], ctx['band'], ctx['vctrl'])}
ikick 0 xring.{node} pwl({' '.join(points)})
.ic v(xring.r1)=0 v(xring.r2)={ctx['vdd']}
.options method=trap
.control
tran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e}
set wr_singlescale
wrdata {out} v(ck) v(xring.r1) v(xring.r2) v(xring.r3)
.endc"""


def gain_deck(ctx, net):
    """Ring frequency with and without a small current sunk from one bias net."""
    period = 1 / F0
    tstep = period / 50
    tstop = SETTLE + 24 * period
    half = ctx["vdd"] / 2
    runs = []
    for label, amps in (("base", 0), ("step", INJECT_AMPS)):
        runs.append(f"""alter iinj dc = {amps}
tran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e}
meas tran ta when v(ck)={half} rise=1 td={SETTLE}
meas tran tb when v(ck)={half} rise=21 td={SETTLE}
let f_{label} = 20/(tb - ta)
echo "f_{label} = $&f_{label}"
""")
    body = "\n".join(runs)
    return f"""{ring_setup(ctx['vdd'], ctx['band'], ctx['vctrl'])}
iinj {net} 0 dc 0
.ic v(xring.r1)=0 v(xring.r2)={ctx['vdd']}
.options method=trap
.control
{body}
.endc"""


def held_deck(ctx, phases, levels, prefix):
    """Ring nodes held at the levels of each phase; noise current into each held node, and the
    node's capacitance at 1 GHz."""
    lines, count = [], 0
    for i in phases:
        for k in range(3):
            lines.append(f"alter vh{k + 1} dc = {levels[i][k]:.6f}")
        for k in range(3):
            count += 1
            lines += [f"noise v(s{k + 1}) vvc {NOISE_SWEEP}", f"setplot noise{2 * count - 1}",
                      f"write {prefix}_p{i}_r{k + 1}.raw"]
        lines += ["ac lin 1 1e9 1e9", "let cnode = -imag(i(vh1))/(2*pi*1e9)", f'echo "c_p{i} = $&cnode"']
    body = "\n".join(lines)
    half = ctx["vdd"] / 2
    return f"""{ring_setup(ctx['vdd'], ctx['band'], ctx['vctrl'])}
vh1 xring.r1 0 dc {half} ac 1
vh2 xring.r2 0 dc {half}
vh3 xring.r3 0 dc {half}
hs1 s1 0 vh1 1
hs2 s2 0 vh2 1
hs3 s3 0 vh3 1
.options sparse
.control
set filetype=binary
{body}
.endc"""


def front_deck(ctx, nets):
    """Ring nodes held mid-rail; noise voltage at each bias net and the transimpedances between them."""
    half = ctx["vdd"] / 2
    sources = "\n".join(f"iz{j} 0 {net} dc 0 ac 0" for j, net in enumerate(nets))
    lines = []
    for j, net in enumerate(nets):
        lines += [f"noise v({net}) vvc {NOISE_SWEEP}", f"setplot noise{2 * j + 1}", f"write front_{j}.raw"]
    for j in range(len(nets)):
        lines += [f"alter iz{m} acmag = {1 if m == j else 0}" for m in range(len(nets))]
        lines.append("ac lin 1 1e3 1e3")
        for m, net in enumerate(nets):
            lines += [f"let z = real(v({net}))", f'echo "z_{m}_{j} = $&z"']
    body = "\n".join(lines)
    return f"""{ring_setup(ctx['vdd'], ctx['band'], ctx['vctrl'])}
vh1 xring.r1 0 dc {half}
vh2 xring.r2 0 dc {half}
vh3 xring.r3 0 dc {half}
{sources}
.options sparse
.control
set filetype=binary
{body}
.endc"""


def pump_deck(ctx):
    """Pump at the trimmed code into vctrl held at the lock voltage: both switches on, as in the
    reset overlap, then both off."""
    vdd = ctx["vdd"]
    controls = "\n".join(f"v{n}s {n}s 0 dc 0\nr{n} {n}s {n} {SOURCE_OHM}" for n in ("up", "upb", "dn", "dnb"))
    states = []
    for count, (label, on) in enumerate((("on", True), ("off", False))):
        levels = {"up": vdd if on else 0, "upb": 0 if on else vdd, "dn": vdd if on else 0, "dnb": 0 if on else vdd}
        states += [f"alter v{n}s dc = {v}" for n, v in levels.items()]
        states += [f"noise v(s) vhold {NOISE_SWEEP}", f"setplot noise{2 * count + 1}",
                   f"wrdata pump_{label}.dat onoise_spectrum"]
    body = "\n".join(states)
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{controls}
{code_sources(ctx['code'], vdd)}
xbias en icp ivco vpre vdd 0 bias
* the ring's sum diode
{IVCO_LOAD}
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
vhold vctrl 0 dc {ctx['vctrl']} ac 1
hs s 0 vhold 1
.options sparse
.control
set wr_singlescale
{body}
.endc"""


def lf_deck(ctx):
    """Filter noise at vctrl with the pump open. The 1 Tohm resistor only sets the DC level."""
    return f"""vdd vdd 0 {ctx['vdd']}
ven en 0 {ctx['vdd']}
vlo lo 0 0
xbias en icp ivco vpre vdd 0 bias
{IVCO_LOAD}
xiref icp icp vdd vdd sg13_lv_pmos w=20u l=2u
xlf vctrl vpre lo vdd 0 lf
vset set 0 dc {ctx['vctrl']} ac 1
rset set vctrl 1e12
.options sparse
.control
set filetype=binary
noise v(vctrl) vset {NOISE_SWEEP}
setplot noise1
write lf_noise.raw
.endc"""


def ref_deck(ctx):
    """PFD inputs through the source resistance, one at a time at mid-rail, with the pump and the
    discriminator's ref input as loads."""
    vdd = ctx["vdd"]
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vrefs refs 0 dc {vdd / 2} ac 1
rref refs ref {SOURCE_OHM}
vfbs fbs 0 dc 0 ac 1
rfb fbs fb {SOURCE_OHM}
vrsts rsts 0 dc 0
rrst rsts rst {SOURCE_OHM}
{code_sources(ctx['code'], vdd)}
xbias en icp ivco vpre vdd 0 bias
{IVCO_LOAD}
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
vvc vctrl 0 {ctx['vctrl']}
xsdfd lo ref lo q vdd 0 sdfd
.options sparse
.control
set wr_singlescale
noise v(ref) vrefs dec 10 1e3 1e13
setplot noise1
wrdata ref_ref.dat onoise_spectrum
alter vrefs dc = 0
alter vfbs dc = {vdd / 2}
noise v(fb) vfbs dec 10 1e3 1e13
setplot noise3
wrdata ref_fb.dat onoise_spectrum
.endc"""


# MEASUREMENTS

def run_isf(ctx, node, amps=KICK_AMPS):
    name = f"isf_{node}" if amps else "isf_reference"
    out = os.path.join(ctx["dir"], name + ".dat")
    run_deck(ctx["dir"], name, isf_deck(ctx, node, amps, out), ctx["header"], ctx["netlist"])
    return read_columns(out)


def kick_response(ctx, data, reference):
    """Phase shift each kick leaves, edge by edge against the run without kicks. The ring's bias is
    still settling slowly when the kicks start, and the reference run carries the same drift."""
    edges = crossings(data[:, 0], data[:, 1], ctx["vdd"] / 2)
    plain = crossings(reference[:, 0], reference[:, 1], ctx["vdd"] / 2)
    period_guess = 1 / F0
    kicks = kick_times(period_guess)
    count = min(len(edges), len(plain))
    residual = edges[:count] - plain[:count]
    if count < len(plain) - 1 or np.max(np.abs(residual)) > period_guess / 4:
        raise BenchError("kick transient: its edges do not pair with the reference run's")
    edges = edges[:count]
    base = plain[(plain > SETTLE) & (plain < kicks[0])]
    if len(base) < 5:
        raise BenchError("kick transient: fewer than 5 ring edges before the first kick")
    period, offset = np.polyfit(np.arange(len(base)), base, 1)
    phases, shifts = [], []
    for j, start in enumerate(kicks):
        stop = kicks[j + 1] if j + 1 < len(kicks) else edges[-1] + 1e-12
        before = edges[edges < start]
        after = edges[(edges > start + 3 * period) & (edges < stop)]
        if not len(before) or len(after) < 2:
            raise BenchError(f"kick transient: too few edges around kick {j}")
        ib = len(before) - 1
        ia = np.nonzero(edges == after[-1])[0][0]
        shift = np.mean(residual[ia - 1:ia + 1]) - residual[ib]
        centre = start + KICK_RAMP + KICK_FLAT / 2
        phases.append(((centre - before[-1]) / period) % 1.0)
        shifts.append(shift)
    charge = KICK_AMPS * (KICK_RAMP + KICK_FLAT)
    sensitivity = -2 * np.pi * np.array(shifts) / period / charge
    order = np.argsort(phases)
    return {"x": np.array(phases)[order], "h": sensitivity[order], "period": period, "offset": offset,
            "base_error": float(np.max(np.abs(residual[edges < kicks[0]])))}


def cycle_mean(x, y):
    xs = np.concatenate([x, [x[0] + 1]])
    ys = np.concatenate([y, [y[0]]])
    return float(np.trapezoid(ys, xs) / (xs[-1] - xs[0]))


def run_gain(ctx, net, label):
    name = f"gain_{label}"
    text = run_deck(ctx["dir"], name, gain_deck(ctx, net), ctx["header"], ctx["netlist"])
    got = values(text, name, ["f_base", "f_step"])
    return net, got["f_base"], (got["f_step"] - got["f_base"]) / INJECT_AMPS


def run_held(ctx, phases, levels, label, paths):
    name = f"held_{label}"
    text = run_deck(ctx["dir"], name, held_deck(ctx, phases, levels, name), ctx["header"], ctx["netlist"])
    caps = values(text, name, [f"c_p{i}" for i in phases])
    out = {}
    for i in phases:
        for k in range(3):
            path = os.path.join(ctx["dir"], f"{name}_p{i}_r{k + 1}.raw")
            raw = read_raw(path)
            out[(i, k)] = (raw["frequency"], device_psd(raw, paths, path))
    return out, {i: caps[f"c_p{i}"] for i in phases}


def run_front(ctx, nets, paths):
    text = run_deck(ctx["dir"], "front", front_deck(ctx, nets), ctx["header"], ctx["netlist"])
    z = values(text, "front", [f"z_{m}_{j}" for m in range(len(nets)) for j in range(len(nets))])
    matrix = np.array([[z[f"z_{m}_{j}"] for j in range(len(nets))] for m in range(len(nets))])
    spectra = []
    for j in range(len(nets)):
        path = os.path.join(ctx["dir"], f"front_{j}.raw")
        raw = read_raw(path)
        spectra.append((raw["frequency"], device_psd(raw, paths, path)))
    return matrix, spectra


def run_pump(ctx):
    run_deck(ctx["dir"], "pump", pump_deck(ctx), ctx["header"], ctx["netlist"])
    return {s: read_columns(os.path.join(ctx["dir"], f"pump_{s}.dat")) for s in ("on", "off")}


def run_lf(ctx, paths):
    run_deck(ctx["dir"], "lf_noise", lf_deck(ctx), ctx["header"], ctx["netlist"])
    path = os.path.join(ctx["dir"], "lf_noise.raw")
    raw = read_raw(path)
    psd = device_psd(raw, paths, path)
    return raw["frequency"], sum(psd.values())


def run_ref(ctx):
    run_deck(ctx["dir"], "ref", ref_deck(ctx), ctx["header"], ctx["netlist"])
    return {s: read_columns(os.path.join(ctx["dir"], f"ref_{s}.dat")) for s in ("ref", "fb")}


# MODEL

def closed_loop(params_path, code, band):
    text = pllmodel([params_path, "hf", "--n", str(N_DIV), "--code", str(code), "--band", str(band),
                        "--fmin", str(BAND_LOW), "--fmax", str(BAND_HIGH), "--points", str(len(GRID))])
    rows = np.array([[float(w) for w in line.split()] for line in text.strip().split("\n")])
    if rows.shape != (len(GRID), 3) or not np.allclose(rows[:, 0], GRID, rtol=1e-5):
        raise BenchError("pllmodel hf: unexpected grid")
    return rows[:, 1] + 1j * rows[:, 2]


def loop_figures(params_path, code, band):
    text = pllmodel([params_path, "hs", "--n", str(N_DIV), "--code", str(code), "--band", str(band)])
    return values(text, "pllmodel hs", ["f3_mhz", "peak_db", "kvco_hz_v", "vctrl_v"])


# PLOT

def plot(spectra, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for name in SOURCES:
        ax.semilogx(GRID, 10 * np.log10(spectra[name] / 2), label=name.replace("_", " "))
    total = sum(spectra[name] for name in SOURCES)
    ax.semilogx(GRID, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


# ESTIMATE

def estimate(header, netlist, workdir, vdd):
    start = time.time()
    ctx = {"header": header, "netlist": netlist, "vdd": vdd, "dir": workdir}

    # OPERATING POINT
    params = measure(header, netlist, vdd, workdir)
    params_path = os.path.join(workdir, "params.txt")
    lock = run_model(params_path, N_DIV)
    band, code = int(lock["band"]), int(lock["code_trim"])
    ctx.update(band=band, code=code, vctrl=lock["vctrl_v"])
    loop = loop_figures(params_path, code, band)
    h = closed_loop(params_path, code, band)
    icp_eff = (params["icp_up_a"][code] + params["icp_dn_a"][code]) / 2 * params["pfd_charge_slope"]
    wall_params = time.time() - start

    # DEVICES
    subckts = read_subckts(netlist)
    for cell in ("ring", "bias", "lf"):
        if cell not in subckts:
            raise BenchError(f"{netlist} has no subcircuit {cell}")
    ring = flatten(subckts, "ring", "xring", ["vctrl", "b0", "b1", "b2", "ivco", "en", "ck", "vdd", "0"])
    groups = ring_groups(ring)
    bias = flatten(subckts, "bias", "xbias", ["en", "icp", "ivco", "vpre", "vdd", "0"])
    lf = flatten(subckts, "lf", "xlf", ["vctrl", "vpre", "lo", "vdd", "0"])
    if not groups["front"]:
        raise BenchError("ring netlist: no front-end device feeds the stage devices' gates")
    held_paths = [d[0] for d in groups["inverters"] + groups["stage"]]
    front_paths = [d[0] for d in groups["front"] + bias if d[1] != "c"]
    lf_paths = [d[0] for d in lf if d[1] != "c"]
    nets = groups["gate_nets"]
    net_labels = [n.split(".")[-1] for n in nets]

    # SIMULATIONS
    # every deck waits in run_deck for a core slot
    with concurrent.futures.ThreadPoolExecutor(max_workers=THREADS) as pool:
        plain = pool.submit(run_isf, ctx, RING_NODES[0], 0)
        isf = {n: pool.submit(run_isf, ctx, n) for n in RING_NODES}
        gains = [pool.submit(run_gain, ctx, net, label) for net, label in zip(nets, net_labels)]
        front = pool.submit(run_front, ctx, nets, front_paths)
        pump = pool.submit(run_pump, ctx)
        filt = pool.submit(run_lf, ctx, lf_paths)
        ref = pool.submit(run_ref, ctx)

        # node levels over one settled cycle of the run without kicks
        reference = plain.result()
        t, levels_data = reference[:, 0], reference[:, 2:5]
        edges = crossings(t, reference[:, 1], vdd / 2)
        edges = edges[(edges > SETTLE) & (edges < kick_times(1 / F0)[0])]
        if len(edges) < 4:
            raise BenchError("isf_reference: fewer than 4 settled ring edges")
        period = edges[-2] - edges[-3]
        times = edges[-3] + (np.arange(PHASES) + 0.5) / PHASES * period
        levels = [[float(np.interp(tt, t, levels_data[:, k])) for k in range(3)] for tt in times]
        swing = float(np.ptp(levels_data[(t > edges[-3]) & (t < edges[-2]), 0]))
        halves = [list(range(0, PHASES, 2)), list(range(1, PHASES, 2))]
        held = [pool.submit(run_held, ctx, p, levels, label, held_paths) for p, label in zip(halves, ("even", "odd"))]
        kicks = {node: kick_response(ctx, isf[node].result(), reference) for node in RING_NODES}
        noise_held, caps = {}, {}
        for future in held:
            spectra, c = future.result()
            noise_held.update(spectra)
            caps.update(c)
        gain = {net: (f_base, k) for net, f_base, k in (g.result() for g in gains)}
        z_matrix, front_spectra = front.result()
        pump_data = pump.result()
        lf_f, lf_psd = filt.result()
        ref_data = ref.result()

    # RING NODE SENSITIVITY
    period = kicks[RING_NODES[0]]["period"]
    c_node = float(np.mean(list(caps.values())))
    if not c_node > 0:
        raise BenchError(f"ring node capacitance {c_node:.3g} F is not positive")
    qmax = c_node * swing
    gamma = {n: kicks[n]["h"] * qmax for n in RING_NODES}
    gamma_rms = {n: np.sqrt(cycle_mean(kicks[n]["x"], gamma[n] ** 2)) for n in RING_NODES}
    gamma_dc = {n: cycle_mean(kicks[n]["x"], gamma[n]) for n in RING_NODES}
    phase_points = (np.arange(PHASES) + 0.5) / PHASES
    h_at = {k: np.interp(phase_points, kicks[n]["x"], kicks[n]["h"], period=1.0) for k, n in enumerate(RING_NODES)}

    # HELD-NODE SOURCES
    # Each device's noise current into a node is weighted by that node's sensitivity at the phase. White
    # parts add in power over the cycle; a flicker part is one slow process, so it adds in amplitude.
    omega2 = (2 * np.pi * GRID) ** 2
    inverter_set = {d[0] for d in groups["inverters"]}
    free = {name: np.zeros(len(GRID)) for name in SOURCES}
    device_free = {}
    for path in held_paths:
        white, flicker = 0.0, np.zeros(len(GRID))
        for k in range(3):
            amplitude = np.zeros(len(GRID))
            for i in range(PHASES):
                f, psd = noise_held[(i, k)]
                s = loglog(GRID, f, psd[path])
                s_white = float(loglog(np.array([F_WHITE]), f, psd[path])[0])
                white += h_at[k][i] ** 2 * s_white / PHASES
                amplitude += h_at[k][i] * np.sqrt(np.maximum(s - s_white, 0)) / PHASES
            flicker += amplitude ** 2
        share = "ring_inverters" if path in inverter_set else "ring_front_end"
        device_free[path] = (share, "node", (white + flicker) / omega2)
        free[share] += device_free[path][2]

    # BIAS-NET SOURCES
    # A device is referred to the bias net whose transimpedance pattern matches its noise best, then
    # to the ring frequency through the gain measured by a current step at that net.
    ring_front_set = {d[0] for d in groups["front"]}
    for path in front_paths:
        low = [float(loglog(np.array([1e4]), f, psd[path])[0]) for f, psd in front_spectra]
        best, best_error = None, None
        for j in range(len(nets)):
            current = np.sqrt(low[j]) / abs(z_matrix[j, j])
            error = sum((np.log(abs(z_matrix[m, j]) * current + 1e-30) - np.log(np.sqrt(low[m]) + 1e-30)) ** 2
                        for m in range(len(nets)))
            if best_error is None or error < best_error:
                best, best_error = j, error
        f, psd = front_spectra[best]
        s_current = loglog(GRID, f, psd[path]) / z_matrix[best, best] ** 2
        k_net = gain[nets[best]][1]
        share = "ring_front_end" if path in ring_front_set else "bias_ivco"
        device_free[path] = (share, net_labels[best], k_net ** 2 * s_current / GRID ** 2)
        free[share] += device_free[path][2]

    # LOOP SHAPING
    high_pass = np.abs(1 - h) ** 2
    low_pass = np.abs(h) ** 2
    spectra = {name: free[name] * high_pass for name in ("ring_inverters", "ring_front_end", "bias_ivco")}

    duty = params["pfd_reset_s"] * FREF
    s_on = loglog(GRID, pump_data["on"][:, 0], pump_data["on"][:, 1] ** 2)
    s_off = loglog(GRID, pump_data["off"][:, 0], pump_data["off"][:, 1] ** 2)
    s_pump = duty * s_on + (1 - duty) * s_off
    spectra["pump"] = N_DIV ** 2 * low_pass * s_pump * (2 * np.pi / icp_eff) ** 2

    s_filter = loglog(GRID, lf_f, lf_psd)
    spectra["r1"] = loop["kvco_hz_v"] ** 2 * s_filter / GRID ** 2 * high_pass

    # Node noise at a PFD input is read as timing jitter through the input edge's slope, one sample a
    # reference edge, so it is white at the input. The PFD's internal gates are not in this figure.
    slope = vdd / EDGE
    sigma2 = 0.0
    for data in ref_data.values():
        sigma2 += np.trapezoid(data[:, 1] ** 2, data[:, 0]) / slope ** 2
    s_reference = 2 * (2 * np.pi * FREF) ** 2 * sigma2 / FREF
    spectra["reference"] = N_DIV ** 2 * low_pass * s_reference

    # JITTER
    def jitter_ps(s):
        return float(np.sqrt(np.trapezoid(s, GRID)) / (2 * np.pi * F0) * 1e12)

    total = sum(spectra[name] for name in SOURCES)
    figures = {"jitter_ps": jitter_ps(total)}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = jitter_ps(spectra[name])
    figures["jitter_current_front_end_ps"] = jitter_ps(spectra["ring_front_end"] + spectra["bias_ivco"])
    figures["gamma_rms"] = gamma_rms[RING_NODES[0]]
    figures["gamma_dc"] = gamma_dc[RING_NODES[0]]
    for n in RING_NODES:
        figures[f"gamma_rms_{n}"] = gamma_rms[n]
        figures[f"gamma_dc_{n}"] = gamma_dc[n]
    ivco_net = next((n for n in nets if n == "ivco"), nets[0])
    figures["kring_hz_per_ua"] = gain[ivco_net][1] * 1e-6
    for net, label in zip(nets, net_labels):
        figures[f"kring_{label}_mhz_per_ua"] = gain[net][1] * 1e-12
    figures["f_ring_ghz"] = 1e-9 / period
    figures["c_node_ff"] = c_node * 1e15
    figures["qmax_fc"] = qmax * 1e15
    figures["kick_fc"] = KICK_AMPS * (KICK_RAMP + KICK_FLAT) * 1e15
    figures["kick_base_error_fs"] = max(kicks[n]["base_error"] for n in RING_NODES) * 1e15
    figures["band"] = band
    figures["code_trim"] = code
    figures["vctrl_v"] = ctx["vctrl"]
    figures["f3_mhz"] = loop["f3_mhz"]
    figures["kvco_mhz_v"] = loop["kvco_hz_v"] * 1e-6
    figures["icp_eff_ua"] = icp_eff * 1e6
    figures["pump_duty_pct"] = duty * 100
    figures["reference_edge_fs"] = np.sqrt(sigma2) * 1e15
    for offset in (1e5, 1e6, 1e7):
        free_total = sum(free[name] for name in ("ring_inverters", "ring_front_end", "bias_ivco"))
        figures[f"ring_free_pn_{offset / 1e6:g}mhz_dbc_hz".replace(".", "p")] = float(
            10 * np.log10(loglog(np.array([offset]), GRID, free_total)[0] / 2))
        figures[f"pn_{offset / 1e6:g}mhz_dbc_hz".replace(".", "p")] = float(
            10 * np.log10(loglog(np.array([offset]), GRID, total)[0] / 2))
    figures["wall_params_s"] = round(wall_params)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")

    rows = sorted(((jitter_ps(s * high_pass), path, share, via) for path, (share, via, s) in device_free.items()),
                  reverse=True)
    with open(os.path.join(workdir, "jitter_by_device.txt"), "w") as f:
        f.write("# device share path jitter_ps (closed loop)\n")
        for value, path, share, via in rows:
            f.write(f"{path} {share} {via} {value:.4g}\n")

    np.savetxt(os.path.join(workdir, "phase_noise.dat"),
               np.column_stack([GRID] + [spectra[name] for name in SOURCES] + [total]),
               header="f_hz " + " ".join(f"sphi_{name}" for name in SOURCES) + " sphi_total (rad^2/Hz, one-sided)")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    plot(spectra, os.path.join(workdir, "phase_noise.png"),
         f"N = {N_DIV}, {F0 / 1e9:.2f} GHz, {corner}: {figures['jitter_ps']:.1f} ps rms (estimate)")
    figures["wall_s"] = round(time.time() - start)
    return figures


def copy_plot(run):
    """Copy a run's plot into doc/, naming the run."""
    found = [os.path.join(d, "phase_noise.png") for d, _, files in os.walk(run) if "phase_noise.png" in files]
    if len(found) != 1:
        raise BenchError(f"{run}: {len(found)} phase_noise.png files, expected one")
    target = os.path.join(ROOT, "doc", "phase_noise.png")
    shutil.copyfile(found[0], target)
    print(f"{found[0]} -> {target}")


def check_plotting():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot  # noqa: F401
    except ImportError as error:
        raise BenchError(f"the plotting package matplotlib does not import ({error}). Run make setup, which "
                         "makes build/venv from requirements.txt, and start the bench through make "
                         "(make bench BENCH=noise CORNER=ss_hot)") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--copy-plot", metavar="RUN", help="copy RUN's phase_noise.png into doc/")
    args = parser.parse_args()
    if args.copy_plot:
        copy_plot(args.copy_plot)
        return

    # The plot is drawn only after the whole run, so its package is checked before the first simulation.
    check_plotting()

    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    figures = estimate(header, netlist, workdir, float(env("SIGNOFF_VDD")))
    for name, value in figures.items():
        print_value(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
