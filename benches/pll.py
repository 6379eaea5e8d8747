#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.environ.get("PLLMODEL", os.path.join(ROOT, "build", "model", "pllmodel"))
FREF = 50e6
N_DIV = 19
BLOCKS = ["pfd", "cp", "lf", "ring", "mmd", "bias", "obuf", "sdfd"]

# TIMELINE
T_REL = 300e-9          # preset run ends (bias started, vpre and the filter settled)
START_ERROR = 1.5e-9    # reference this much after the divider's first edge after the release
T_LEAD = 10e-9          # preset released this long before that reference edge
T_LOCK = 1.5e-6         # settled window starts 1.2 us after the release
T_TEN_ON = 1.85e-6      # discriminator front end off from T_LOCK to here (self-test idle)
T_STOP = 2.2e-6         # settled window ends
TEST_CYCLES = 22        # dithered reference cycles in test mode, tt only
TEST_TAIL = 6           # cycles after the dither, for the divider and discriminator latency
TSTEP = 40e-12          # largest step: 25 a cycle at 1 GHz; the step control refines edges

# LIMITS OF THE WINDOW
LOCK_PS = 150.0         # a tenth of the step, and the 100 ps static phase error plus the step's tail
VSETTLE_MV = 10.0       # vctrl's mean over the first and last fifth of the window
RESIDUAL_PS = 10.0      # step residual counted as negligible for spe_ps (a tenth of its limit)

# SOURCES
R_SOURCE = 200.0        # every clock and control pin is driven through this
T_EDGE = 200e-12


def die(msg):
    print("pll.py: " + msg, file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        die(f"{name} is not set: run this as the signoff command bench `loop`")
    return v


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error)\b|Simulation interrupted|doAnalyses: ", text, re.M):
        die(f"ngspice failed on {deck_path}; see {log_path}")
    return text


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driven(name, node, spec):
    """A pin driven through the source resistance."""
    return f"v{name} {node}_drv 0 {spec}\nr{name} {node}_drv {node} {R_SOURCE}"


def core_netlist(beh, workdir):
    """The core to simulate: blocks/pll_core.spice, with the listed blocks behavioural."""
    src = open(os.path.join(ROOT, "blocks", "pll_core.spice")).read()
    if not beh:
        return f".include {os.path.join(ROOT, 'blocks', 'pll_core.spice')}\n"
    out = []
    for line in src.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in beh:
            words[-1] = "beh_" + words[-1]
            line = " ".join(words)
        out.append(line)
    path = os.path.join(workdir, "pll_core_mixed.spice")
    open(path, "w").write("\n".join(out) + "\n")
    return (f".include {os.path.join(ROOT, 'benches', 'behavioural.spice')}\n"
            f".include {path}\n")


# BAND CHOICE

def freq_lines(name, vdd):
    """ngspice control lines: a 35 ns transient and the ring's frequency over 6 periods into `name`."""
    return (f"tran 10p 35n 0 10p\n"
            f"meas tran ta when v(ck)={vdd / 2} rise=3\n"
            f"meas tran tb when v(ck)={vdd / 2} rise=9\n"
            f"let {name} = 6/(tb - ta)\n")


def pick_band(header, netlist, vdd, workdir, beh):
    """Every band at vctrl = vpre; returns (band, f at vpre per band, gain of the chosen band in Hz/V)."""
    ring = "beh_ring" if "ring" in beh else "ring"
    bias = "beh_bias" if "bias" in beh else "bias"
    cp = "beh_cp" if "cp" in beh else "cp"
    inc = f".include {os.path.join(ROOT, 'benches', 'behavioural.spice')}\n" if beh else ""
    # the transistor ring is started out of its balance point, as in the osc bench
    kick = "" if "ring" in beh else f".ic v(xring.r1)=0 v(xring.r2)={vdd}\n"
    deck = f"""* loop bench: band choice at vctrl = vpre
.include {header}
.include {netlist}
{inc}vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vlo lo 0 0
vhi hi 0 {vdd}
xbias en icp ivco vpre vdd 0 {bias}
xcp lo hi lo hi hi hi lo lo icp en vpre vdd 0 {cp}
* vctrl follows vpre plus an offset (0 for the choice, +-0.1 V for the gain)
voff vc vpre 0
xring vc b0 b1 b2 ivco en ck vdd 0 {ring}
cload ck 0 30f
{kick}.options method=trap
.control
set wr_singlescale
let k = 0
while k < 8
  if k % 2 = 1
    alter vb0 dc = {vdd}
  else
    alter vb0 dc = 0
  end
  if floor(k/2) % 2 = 1
    alter vb1 dc = {vdd}
  else
    alter vb1 dc = 0
  end
  if k >= 4
    alter vb2 dc = {vdd}
  else
    alter vb2 dc = 0
  end
{freq_lines("fk", vdd)}  echo "fband_$&k = $&fk"
  destroy all
  let k = k + 1
end
.endc
.end
"""
    path = os.path.join(workdir, "band.sp")
    open(path, "w").write(deck)
    log = run_ngspice(path, os.path.join(workdir, "band.log"))
    f = {}
    for m in re.finditer(r"^fband_(\d) = ([-+0-9.eE]+)", log, re.M):
        f[int(m.group(1))] = float(m.group(2))
    if len(f) != 8:
        die("band choice: not every band gave a frequency; see band.log")
    target = N_DIV * FREF
    band = min(f, key=lambda b: abs(f[b] - target))

    # gain of the chosen band
    deck2 = deck.split(".control")[0] + f""".control
alter vb0 dc = {vdd * (band & 1)}
alter vb1 dc = {vdd * ((band >> 1) & 1)}
alter vb2 dc = {vdd * ((band >> 2) & 1)}
alter voff dc = -0.1
{freq_lines("flo", vdd)}echo "flo = $&flo"
destroy all
alter voff dc = 0.1
{freq_lines("fhi", vdd)}echo "fhi = $&fhi"
.endc
.end
"""
    path2 = os.path.join(workdir, "gain.sp")
    open(path2, "w").write(deck2)
    log2 = run_ngspice(path2, os.path.join(workdir, "gain.log"))
    lo = re.search(r"^flo = ([-+0-9.eE]+)", log2, re.M)
    hi = re.search(r"^fhi = ([-+0-9.eE]+)", log2, re.M)
    if not (lo and hi):
        die("band gain: no frequency; see gain.log")
    kvco = (float(hi.group(1)) - float(lo.group(1))) / 0.2
    return band, f, kvco


# LOOP DECK

def p_sources(vdd, ref_delay, stim, t_dither):
    """p[4:0] as one PWL a bit: N_DIV, then the stimulus' words launched on ref's falling edges from
    t_dither, then N_DIV again."""
    words = [N_DIV] + list(stim) + [N_DIV]
    t_fall = ref_delay + 0.5 / FREF + T_EDGE / 2
    k0 = int(np.ceil((t_dither - t_fall) * FREF))
    lines = []
    for b in range(5):
        level = vdd * ((words[0] >> b) & 1)
        points = [(0.0, level)]
        for j, w in enumerate(words[1:]):
            new = vdd * ((w >> b) & 1)
            if new != level:
                t = t_fall + (k0 + j) / FREF
                points += [(t, level), (t + T_EDGE, new)]
                level = new
        if len(points) == 1:
            lines.append(driven(f"p{b}", f"p{b}", f"{level}"))
        else:
            pwl = " ".join(f"{t:.6g} {v:g}" for t, v in points)
            lines.append(driven(f"p{b}", f"p{b}", f"pwl({pwl})"))
    return lines, t_fall + k0 / FREF


def loop_deck(header, netlist, vdd, band, code, workdir, beh, ref_delay, t_rel, t_stop, out, stim=()):
    b = bits(band, 3)
    c = bits(code, 4)
    lvl = lambda x: vdd if x else 0
    src, t_dither = p_sources(vdd, ref_delay, stim, T_STOP + 2 / FREF)
    src += [driven(f"b{k}", f"b{k}", lvl(b[k])) for k in range(3)]
    src += [driven(f"c{k}", f"c{k}", lvl(c[k])) for k in range(4)]
    sources = "\n".join(src)
    half = 0.5 / FREF
    ring_ic = "" if "ring" in beh else f" v(xcore.xring.r1)=0 v(xcore.xring.r2)={vdd}"
    ten = f"pwl(0 {vdd} {T_LOCK} {vdd} {T_LOCK + T_EDGE} 0 {T_TEN_ON} 0 {T_TEN_ON + T_EDGE} {vdd})"
    deck = f"""* loop bench: whole core, N = {N_DIV}, band {band}, pump code {code}
.include {header}
.include {netlist}
{core_netlist(beh, workdir)}vdd vdd 0 {vdd}
{driven("ref", "ref", f"pulse(0 {vdd} {ref_delay} {T_EDGE} {T_EDGE} {half - T_EDGE} {1 / FREF})")}
{sources}
{driven("en", "en", vdd)}
{driven("ten", "ten", ten)}
{driven("pre", "pre", f"pwl(0 {vdd} {t_rel} {vdd} {t_rel + T_EDGE} 0)")}
xcore ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd 0 pll_core
cout clk_out 0 200f
* logic inputs on fb (edge counter) and q (sampling flop)
cfb fb 0 10f
cq q 0 5f
* start from zero (bias start-up runs), the ring kicked; the filter's .ic gives way to the preset switches
.ic v(xcore.vpre)={vdd / 2} v(vctrl)={vdd / 2} v(xcore.xlf.vz)={vdd / 2}{ring_ic}
.options method=trap
.save v(ref) v(fb) v(vctrl) v(q) v(clk_out) i(vdd)
.tran {TSTEP} {t_stop} 0 {TSTEP} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {os.path.join(workdir, out)} v(ref) v(fb) v(vctrl) v(q) v(clk_out) i(vdd)
.endc
.end
"""
    return deck, t_dither


def release_timing(header, netlist, vdd, band, code, workdir, beh):
    """Runs the preset alone up to T_REL and returns (reference delay, release time, divider period at
    preset). The first reference edge after the release comes START_ERROR after a divider edge. Before
    the release the reference reaches only the held PFD and the discriminator, so the divider runs the
    same in the loop deck, and its edges are carried on past T_REL at the preset period."""
    deck, _ = loop_deck(header, netlist, vdd, band, code, workdir, beh, 2e-9, 2 * T_REL, T_REL, "pre.dat")
    path = os.path.join(workdir, "pre.sp")
    open(path, "w").write(deck)
    run_ngspice(path, os.path.join(workdir, "pre.log"))
    data = np.loadtxt(os.path.join(workdir, "pre.dat"), skiprows=1)
    tf = crossings(data[:, 0], data[:, 2], vdd / 2)
    tf = tf[tf > T_REL / 2]
    if len(tf) < 3:
        die("release: too few divider edges in the preset run; see pre.dat")
    period = float(np.mean(np.diff(tf[-3:])))
    t_fb = tf[-1] + period * np.ceil((T_REL + T_LEAD - START_ERROR - tf[-1]) / period)
    t_ref = t_fb + START_ERROR

    # the source's midpoint is half an edge after its delay
    delay = (t_ref - T_EDGE / 2) % (1 / FREF)
    return float(delay), float(t_ref - T_LEAD), period


# WAVEFORM MEASURES

def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def nearest_edges(tf, tr):
    """For each reference edge time in tr, the nearest divider edge time in tf."""
    i = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    return np.where(np.abs(tf[i] - tr) < np.abs(tf[i - 1] - tr), tf[i], tf[i - 1])


def window_mean(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0])


def tone_amplitude(t, y, f, t0, t1):
    """Amplitude of y's component at f over [t0, t1] (a whole number of periods), by quadrature."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m] - window_mean(t, y, t0, t1)
    c = np.trapezoid(yy * np.cos(2 * np.pi * f * tt), tt)
    s = np.trapezoid(yy * np.sin(2 * np.pi * f * tt), tt)
    return 2 * np.hypot(c, s) / (tt[-1] - tt[0])


def tail_fit(t, err):
    """Least-squares err = a + b exp(-(t - t[0]) / tau) over a grid of tau; returns (a, b, tau)."""
    best = None
    for tau in np.geomspace(50e-9, 2e-6, 120):
        x = np.exp(-(t - t[0]) / tau)
        m = np.vstack([np.ones_like(t), x]).T
        coef, *_ = np.linalg.lstsq(m, err, rcond=None)
        cost = float(np.sum((m @ coef - err) ** 2))
        if best is None or cost < best[0]:
            best = (cost, coef[0], coef[1], tau)
    return best[1], best[2], best[3]


def phase_errors(t, vref, vfb, half, t0, t1):
    tr = crossings(t, vref, half)
    tf = crossings(t, vfb, half)
    tr = tr[(tr > t0) & (tr < t1)]
    if len(tr) < 10 or len(tf) < 10:
        die("too few reference or divider edges; see loop.dat")
    return tr, nearest_edges(tf, tr) - tr


def analyse(workdir, vdd, kvco, t_rel):
    data = np.loadtxt(os.path.join(workdir, "loop.dat"), skiprows=1)
    t, vref, vfb, vctrl, vq, vout, idd = (data[:, k] for k in range(7))
    half = vdd / 2
    fig = {}

    # start error and lock time
    tr_all, e_all = phase_errors(t, vref, vfb, half, t_rel, T_STOP - 5e-9)
    fig["start_error_ns"] = float(-e_all[0] * 1e9)
    bad = np.nonzero(np.abs(e_all) >= LOCK_PS * 1e-12)[0]
    if not len(bad):
        die("the first pair after the release is already within the lock bound: no phase step")
    if bad[-1] + 1 < len(tr_all):
        fig["lock_time_us"] = float((tr_all[bad[-1] + 1] - t_rel) * 1e6)

    # settled window
    win = tr_all > T_LOCK
    tr_w, err = tr_all[win], e_all[win]
    span = T_STOP - T_LOCK
    v_a = window_mean(t, vctrl, T_LOCK, T_LOCK + span / 5)
    v_b = window_mean(t, vctrl, T_STOP - span / 5, T_STOP)
    locked = bool(np.all(np.abs(err) < LOCK_PS * 1e-12) and abs(v_b - v_a) * 1e3 < VSETTLE_MV)
    fig["lock_ok"] = 1 if locked else 0
    fig["err_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    fig["vctrl_lock_v"] = float(v_b)
    fig["vctrl_drift_mv"] = float((v_b - v_a) * 1e3)

    # static phase error where the step's tail has died out
    a, b, tau = tail_fit(tr_w, err)
    residual = np.abs(b * np.exp(-(tr_w - tr_w[0]) / tau))
    calm = residual < RESIDUAL_PS * 1e-12
    fig["tail_start_ps"] = float(b * 1e12)
    fig["tail_tau_us"] = float(tau * 1e6)
    fig["spe_cycles"] = int(np.sum(calm))
    if locked and np.sum(calm) >= 8:
        fig["spe_ps"] = float(abs(np.mean(err[calm])) * 1e12)
        fig["spe_signed_ps"] = float(np.mean(err[calm]) * 1e12)

    # clk_out over the window
    to = crossings(t, vout, half)
    to_w = to[(to > T_LOCK) & (to < T_STOP)]
    n_cyc = (len(to_w) - 1) // N_DIV * N_DIV
    fig["fvco_ghz"] = float(n_cyc / (to_w[n_cyc] - to_w[0]) / 1e9)

    # spur from the period sequence: the edge-time residual's component at fref
    k = np.arange(n_cyc + 1)
    tk = to_w[: n_cyc + 1]
    res = tk - np.polyval(np.polyfit(k, tk, 1), k)
    ph = 2 * np.pi * k / N_DIV
    amp_t = 2 * np.hypot(np.mean(res * np.cos(ph)), np.mean(res * np.sin(ph)))
    theta = 2 * np.pi * amp_t * fig["fvco_ghz"] * 1e9
    fig["spur_period_dbc"] = float(20 * np.log10(max(theta / 2, 1e-12)))

    # spur from vctrl's ripple at fref and the measured gain (narrowband FM)
    t1 = T_LOCK + np.floor((T_STOP - T_LOCK) * FREF) / FREF
    av = tone_amplitude(t, vctrl, FREF, T_LOCK, t1)
    fig["spur_vctrl_dbc"] = float(20 * np.log10(max(abs(kvco) * av / FREF / 2, 1e-12)))
    fig["spur_dbc"] = max(fig["spur_period_dbc"], fig["spur_vctrl_dbc"])

    # power with the front end off, then on
    p = -idd * vdd
    fig["power_mw"] = float(window_mean(t, p, T_LOCK + 50e-9, T_TEN_ON) * 1e3)
    fig["power_ten_mw"] = float(window_mean(t, p, T_TEN_ON + 50e-9, T_STOP) * 1e3)
    return fig, (tr_all, e_all)


def test_mode(workdir, vdd, stim, t_dither, latency):
    """Discriminator count against the dither. The word launched at ref's fall in period m sets the
    divider period `latency` fb edges later, and q taken at the ref edge that ends it carries it."""
    data = np.loadtxt(os.path.join(workdir, "loop.dat"), skiprows=1)
    t, vref, vq = data[:, 0], data[:, 1], data[:, 4]
    tr = crossings(t, vref, vdd / 2)
    first = int(np.searchsorted(tr, t_dither))
    k0 = first + latency
    k1 = k0 + len(stim) + TEST_TAIL
    if k1 + 1 > len(tr):
        die("test mode: the run ends before the discriminator window")

    # q is read halfway through each reference period
    q = np.interp(tr[k0 - 1:k1] + 0.25 / FREF, t, vq) > vdd / 2
    ones = int(np.sum(q[1:] ^ q[:-1] ^ bool(N_DIV & 1)))
    dither = int(np.sum(np.asarray(stim) - N_DIV))
    return {"testmode_cycles": len(stim), "testmode_ones": ones, "dither_ones": dither,
            "testmode_ones_err": abs(ones - dither)}


# BLOCKS AND MODEL

def blocks_measure(header, netlist, vdd, workdir, result):
    """This corner's block parameters by bench `blocks`' own measurement; it writes params.txt."""
    try:
        path = os.path.join(ROOT, "benches", "blocks.py")
        if not os.path.isfile(path):
            raise RuntimeError("benches/blocks.py is missing: no block parameters for the model")
        spec = importlib.util.spec_from_file_location("blocks", path)
        blocks = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(blocks)
        result["params"] = blocks.measure(header, netlist, vdd, workdir, jobs=1)
        if not os.path.isfile(os.path.join(workdir, "params.txt")):
            raise RuntimeError("the block measurement wrote no params.txt")
    except SystemExit as e:
        result["error"] = f"block measurement stopped ({e.code})"
    except Exception as e:
        result["error"] = f"block measurement: {e}"


def model(*args):
    if not os.access(MODEL, os.X_OK):
        die(f"{MODEL} is missing: build it with `make -C model`")
    r = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    if r.returncode != 0:
        die(f"pllmodel {args[1]} failed: {r.stderr.strip()}")
    return r.stdout


def read_param(path, key):
    for line in open(path):
        words = line.split("#")[0].split()
        if words and words[0] == key:
            return float(words[1])
    die(f"{path}: no {key}")


def stimulus(params, cycles):
    words = [int(x) for x in model(params, "stim", "--n", N_DIV, "--cycles", cycles).split()]
    if len(words) != cycles or any(w not in (N_DIV, N_DIV + 1) for w in words):
        die(f"pllmodel stim: expected {cycles} words of {N_DIV} or {N_DIV + 1}")
    return words


def model_compare(params, band, code, start_error_ns, tr_all, e_all, workdir):
    out = os.path.join(workdir, "model.txt")
    model(params, "release", "--n", N_DIV, "--band", band, "--code", code,
          "--start-error-ns", f"{start_error_ns:.4f}", "--cycles", len(e_all), "--out", out)
    rows = np.loadtxt(out, ndmin=2)
    if len(rows) < len(e_all):
        die(f"model.txt: {len(rows)} cycles, {len(e_all)} wanted")
    diff = np.abs(rows[: len(e_all), 2] - e_all)
    return float(np.max(diff) / (start_error_ns * 1e-9) * 100)


# MAIN

def main():
    ap = argparse.ArgumentParser(description="Bench loop: the whole core on transistors, N = 19.")
    ap.add_argument("--beh", default="", help="comma-separated blocks to run behavioural")
    ap.add_argument("--code", type=int, default=6, help="pump code (preset: 6)")
    a = ap.parse_args()
    beh = [x for x in a.beh.split(",") if x]
    for x in beh:
        if x not in BLOCKS:
            die(f"--beh: unknown block {x}")
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    testing = env("SIGNOFF_CORNER") == "tt"
    t_start = time.time()

    # blocks beside the band choice and the preset run
    blocks = {}
    worker = threading.Thread(target=blocks_measure, args=(header, netlist, vdd, workdir, blocks))
    worker.start()
    band, fbands, kvco = pick_band(header, netlist, vdd, workdir, beh)
    ref_delay, t_rel, fb_period = release_timing(header, netlist, vdd, band, a.code, workdir, beh)
    worker.join()
    params = os.path.join(workdir, "params.txt")
    wall_blocks = time.time() - t_start

    # test mode needs the logic's stimulus before the deck is written
    stim, latency = [], 0
    t_stop = T_STOP
    if testing:
        if "error" in blocks:
            die(blocks["error"])
        stim = stimulus(params, TEST_CYCLES)
        latency = int(read_param(params, "div_latency_periods"))
        t_stop = T_STOP + (TEST_CYCLES + latency + TEST_TAIL + 4) / FREF

    deck, t_dither = loop_deck(header, netlist, vdd, band, a.code, workdir, beh, ref_delay, t_rel,
                               t_stop, "loop.dat", stim)
    path = os.path.join(workdir, "loop.sp")
    open(path, "w").write(deck)
    t_loop = time.time()
    run_ngspice(path, os.path.join(workdir, "loop.log"))
    wall_loop = time.time() - t_loop

    fig, (tr_all, e_all) = analyse(workdir, vdd, kvco, t_rel)
    if testing:
        fig.update(test_mode(workdir, vdd, stim, t_dither, latency))

    for b in sorted(fbands):
        print(f"fpre_b{b}_ghz = {fbands[b] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"ref_delay_ns = {ref_delay * 1e9:.3f}")
    print(f"release_us = {t_rel * 1e6:.4f}")
    print(f"fb_preset_period_ns = {fb_period * 1e9:.4f}")
    print(f"kvco_band_mhz_v = {kvco / 1e6:.1f}")
    for key, val in fig.items():
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    print("run: every figure above from the whole transistor loop of this run"
          + (f" ({', '.join(beh)} behavioural)" if beh else ""))
    print(f"wall_blocks_s = {wall_blocks:.0f}")
    print(f"wall_loop_s = {wall_loop:.0f}")
    sys.stdout.flush()

    # model comparison over the settling
    if "error" in blocks:
        die(blocks["error"])
    settle = tr_all < T_STOP - 5e-9
    err_pct = model_compare(params, band, a.code, fig["start_error_ns"], tr_all[settle], e_all[settle],
                            workdir)
    print(f"model_err_pct = {err_pct:.4g}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if not fig["lock_ok"]:
        die("the loop did not lock in the window; spe_ps not printed")


if __name__ == "__main__":
    main()
