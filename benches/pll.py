#!/usr/bin/env python3
import argparse
import functools
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import IVCO_LOAD, TUNE_V, BenchError, bits, crossings, env, measure, measure_tune  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.environ.get("PLLMODEL", os.path.join(ROOT, "build", "model", "pllmodel"))
FREF = 50e6
N_DIV = 19

# TIMELINE
T_REL = 250e-9          # preset ends: the blocks start at their preset point, so only the ring and divider settle
START_ERROR = 1.5e-9    # divider edge this much after the first reference edge after the release
T_LEAD = 10e-9          # preset released this long before that reference edge
T_LOCK = 1.4e-6         # settled window, from the release
T_STOP = 1.9e-6         # end of the settled window
TSTEP = 40e-12          # largest step: 25 a cycle at 1 GHz; the step control refines edges

# SETTLING RUN WITH THE FITTED OSCILLATOR (it costs a tenth as much, so the window comes later)
SETTLE_LOCK = 2.2e-6
SETTLE_STOP = 3.4e-6

# SHORT TRANSISTOR RUN STARTED IN LOCK
T_BIAS = 250e-9         # PFD held in reset while the ring and divider settle, the filter at the start voltage
LOCKED_ERROR = 0.3e-9   # divider edge this much after the reference at the PFD's release
LOCKED_CYCLES = 10
LOCKED_FLOOR_PS = 50.0  # periods with a smaller phase error are not judged for the sign
TEST_LEAD = 4           # reference cycles from the release to the first dithered word (tt)
TEST_CYCLES = 20        # dithered reference cycles in test mode
TEST_TAIL = 16          # the count runs on after the dither until the 4 ns phase swing has returned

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


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error)\b|Simulation interrupted|doAnalyses: |"
                                      r"Transient op started", text, re.M):
        die(f"ngspice failed on {deck_path}; see {log_path}")
    return text


def driven(name, node, spec):
    """A pin driven through the source resistance."""
    return f"v{name} {node}_drv 0 {spec}\nr{name} {node}_drv {node} {R_SOURCE}"


def band_choice(params):
    """The band nearest N x fref at vpre on this run's tuning curves, as the band search picks it."""
    volts = params["tune_v"]
    vpre = params["vpre"][0]
    f = {b: float(np.interp(vpre, volts, params[f"tune_b{b}_hz"])) for b in range(8)}
    band = min(f, key=lambda b: abs(f[b] - N_DIV * FREF))
    return band, f


def lock_voltage(params, band):
    """vctrl where the band's tuning curve crosses N x fref, and the band's gain around it."""
    volts, hertz = params["tune_v"], params[f"tune_b{band}_hz"]
    if not (hertz[0] < N_DIV * FREF < hertz[-1]):
        die(f"band {band} does not reach {N_DIV * FREF / 1e9:.2f} GHz on its tuning curve")
    v = float(np.interp(N_DIV * FREF, hertz, volts))
    kvco = (np.interp(v + 0.1, volts, hertz) - np.interp(v - 0.1, volts, hertz)) / 0.2
    return v, float(kvco)


# LOOP DECKS

def p_sources(vdd, ref_delay, stim, t_dither):
    """p[4:0] as one PWL a bit: N_DIV, then the stimulus' words launched on ref's falling edges from
    t_dither, then N_DIV again. Returns the lines and the first launch."""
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


def fitted_oscillator(params, band, vdd):
    """Ring and divider replaced by a phase integrator on this corner's measured tuning of the band.
    th counts ck cycles; fb rises as th passes each multiple of N. The divider's ck-to-fb delay only
    shifts fb against ck, which this run does not use."""
    volts = params["tune_v"]
    hertz = params[f"tune_b{band}_hz"]
    table = ", ".join(f"{v:g}, {f:.6g}" for v, f in zip(volts, hertz))
    return f"""Bth 0 th i = pwl(v(vctrl), {table})
Cth th 0 1
Bfb fb_osc 0 v = {vdd / 2} * (1 + tanh(30 * sin(2 * pi * v(th) / {N_DIV})))
rfb fb_osc fb {R_SOURCE}
* stands for the ring's ivco diode
{IVCO_LOAD}
"""


@functools.lru_cache(maxsize=None)
def preset_point(kind, header, netlist, vdd, band, code, workdir, v_start):
    """Operating point of the analog blocks with the preset applied (PFD held, filter switched to its
    preset source), as .ic entries for the loop deck. ngspice finds no operating point of the whole
    loop by itself, and a start from 0 V (uic) leaves the pump's servo about 0.8 us (ss_hot) without
    its DN current. With these nodes held, the loop deck's own operating point converges by source
    stepping, and the divider, discriminator and tap buffer settle in it too. The release-timing run
    and the run itself share one point, so it is solved once for each kind."""
    b, c = bits(band, 3), bits(code, 4)
    src = [f"v{n}{k} {n}{k} 0 {vdd * x}" for n, xs in (("b", b), ("c", c)) for k, x in enumerate(xs)]
    ring = (IVCO_LOAD if kind == "settle" else
            "xring vctrl b0 b1 b2 ivco en ck vdd 0 ring\ncck ck 0 30f\n"
            f".ic v(xring.r1)=0 v(xring.r2)={vdd}")
    text = f"""* loop bench: {kind} run's preset point
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre pre 0 {vdd}
vlo lo 0 0
vlock vlock 0 {v_start}
{chr(10).join(src)}
xpfd lo lo pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl vlock pre vdd 0 lf
xbias en icp ivco vpre vdd 0 bias
{ring}
.control
op
print all
.endc
.end
"""
    path = os.path.join(workdir, f"{kind}_point.sp")
    open(path, "w").write(text)
    log = run_ngspice(path, os.path.join(workdir, f"{kind}_point.log"))

    # subcircuit nodes and the nets between the blocks; the ring nodes take the kick instead
    nets = {"up", "upb", "dn", "dnb", "icp", "ivco", "vpre", "vctrl"}
    point = {}
    for name, value in re.findall(r"^([a-z][\w.]*) = ([-+0-9.eE]+)$", log, re.M):
        if ("." in name and not re.match(r"xring\.r[123]$", name)) or name in nets:
            point[name] = float(value)
    if "vctrl" not in point or len(point) < 20:
        die(f"no operating point of the preset; see {kind}_point.log")
    return point


def core_with_preset_input(workdir):
    """blocks/pll_core.spice with the filter's preset input on a port of its own (vlock) instead of the
    bias block's vpre, so that the bench's source sets the voltage the preset holds. Every other line
    is the core's own."""
    text = open(os.path.join(ROOT, "blocks", "pll_core.spice")).read()
    old = "xlf vctrl vpre pre vdd vss lf"
    if text.count(old) != 1:
        die(f"blocks/pll_core.spice: expected one line '{old}'")
    text = text.replace(old, "xlf vctrl vlock pre vdd vss lf")
    text, heads = re.subn(r"^\.subckt pll_core (.*) vdd vss$", r".subckt pll_core_preset \1 vlock vdd vss", text,
                          flags=re.M)
    text, ends = re.subn(r"^\.ends pll_core$", ".ends pll_core_preset", text, flags=re.M)
    if heads != 1 or ends != 1:
        die("blocks/pll_core.spice: its .subckt and .ends lines were not found")
    path = os.path.join(workdir, "pll_core_preset.spice")
    open(path, "w").write("* made by benches/pll.py from blocks/pll_core.spice\n" + text)
    return path


def deck(kind, header, netlist, vdd, band, code, workdir, ref_delay, t_rel, t_stop, out, v_start,
         stim=(), t_dither=0.0, params=None):
    """kind: whole (every block on transistors, pll_core), settle (PFD, pump, filter and bias on
    transistors, oscillator and divider fitted) or locked (every block on transistors, the
    discriminator on). In each the filter's preset holds vctrl at v_start from the bench's source."""
    b = bits(band, 3)
    c = bits(code, 4)
    lvl = lambda x: vdd if x else 0
    src, t_launch = p_sources(vdd, ref_delay, stim, t_dither)
    src += [driven(f"b{k}", f"b{k}", lvl(b[k])) for k in range(3)]
    src += [driven(f"c{k}", f"c{k}", lvl(c[k])) for k in range(4)]
    half = 0.5 / FREF
    pre = f"pwl(0 {vdd} {t_rel} {vdd} {t_rel + T_EDGE} 0)"
    if kind == "whole":
        ring = "xcore.xring"
        core = f"""{driven("pre", "pre", pre)}
{driven("lock", "vlock", v_start)}
{driven("ten", "ten", 0)}
.include {core_with_preset_input(workdir)}
xcore ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vlock vdd 0 pll_core_preset
cout clk_out 0 200f
cq q 0 5f"""
        save = "v(ref) v(fb) v(vctrl) v(clk_out) i(vdd)"
    elif kind == "settle":
        ring = None
        core = f"""{driven("pre", "pre", pre)}
{driven("lock", "vlock", v_start)}
xpfd ref fb pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl vlock pre vdd 0 lf
xbias en icp ivco vpre vdd 0 bias
{fitted_oscillator(params, band, vdd)}"""
        save = "v(ref) v(fb) v(vctrl) v(th) i(vdd)"
    else:
        ring = "xring"
        core = f"""{driven("pre", "pre", pre)}
{driven("lock", "vlock", v_start)}
{driven("ten", "ten", vdd)}
xpfd ref fb pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl vlock pre vdd 0 lf
xring vctrl b0 b1 b2 ivco en ck vdd 0 ring
xmmd ck p0 p1 p2 p3 p4 fb vdd 0 mmd
xbias en icp ivco vpre vdd 0 bias
xobuf ck clk_out vdd 0 obuf
xsdfd ck ref ten q vdd 0 sdfd
cout clk_out 0 200f
cq q 0 5f"""
        save = "v(ref) v(fb) v(vctrl) v(xlf.vz) v(q) v(clk_out) i(vdd)"

    # the analog blocks start at their preset point, the ring kicked
    point = preset_point(kind, header, netlist, vdd, band, code, workdir, v_start)
    inside = "xcore." if kind == "whole" else ""
    ic = [f"v({name if name == 'vctrl' else inside + name})={value:.6g}" for name, value in sorted(point.items())]
    ic += [f"v({ring}.r1)=0", f"v({ring}.r2)={vdd}"] if ring else ["v(th)=0"]
    ic_lines = "\n".join(".ic " + " ".join(ic[k:k + 6]) for k in range(0, len(ic), 6))
    text = f"""* loop bench: {kind} run, N = {N_DIV}, band {band}, pump code {code}
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{driven("ref", "ref", f"pulse(0 {vdd} {ref_delay} {T_EDGE} {T_EDGE} {half - T_EDGE} {1 / FREF})")}
{chr(10).join(src)}
{driven("en", "en", vdd)}
{core}
* logic input on fb (edge counter)
cfb fb 0 10f
{ic_lines}
* gmin stepping fails on this deck after minutes; source stepping alone finds the point in seconds
.options method=trap gminsteps=0
.save {save}
.tran {TSTEP} {t_stop} 0 {TSTEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {os.path.join(workdir, out)} {save}
.endc
.end
"""
    return text, t_launch


def release_timing(kind, t_pre, error, workdir, **run):
    """Runs the deck with the PFD held up to t_pre and returns (reference delay, release time, divider
    period). The first reference edge after the release comes `error` before a divider edge. Before
    the release the reference reaches only the held PFD and the discriminator, so the divider runs the
    same in the full run, and its edges are carried on past t_pre at the same period."""
    text, _ = deck(kind, ref_delay=2e-9, t_rel=2 * t_pre, t_stop=t_pre, out=f"{kind}_pre.dat",
                   workdir=workdir, **run)
    path = os.path.join(workdir, f"{kind}_pre.sp")
    open(path, "w").write(text)
    run_ngspice(path, os.path.join(workdir, f"{kind}_pre.log"))
    wave = read_waves(os.path.join(workdir, f"{kind}_pre.dat"))
    tf = crossings(wave["time"], wave["v(fb)"], run["vdd"] / 2)
    tf = tf[tf > t_pre / 2]
    if len(tf) < 3:
        die(f"{kind}: too few divider edges before the release; see {kind}_pre.dat")
    period = float(np.mean(np.diff(tf[-3:])))
    t_fb = tf[-1] + period * np.ceil((t_pre + T_LEAD + error - tf[-1]) / period)
    t_ref = t_fb - error

    # the source's midpoint is half an edge after its delay
    delay = (t_ref - T_EDGE / 2) % (1 / FREF)
    return float(delay), float(t_ref - T_LEAD), period


def run_deck(kind, workdir, t_stop, **run):
    text, t_launch = deck(kind, t_stop=t_stop, out=f"{kind}.dat", workdir=workdir, **run)
    path = os.path.join(workdir, f"{kind}.sp")
    open(path, "w").write(text)
    t0 = time.time()
    run_ngspice(path, os.path.join(workdir, f"{kind}.log"))
    return read_waves(os.path.join(workdir, f"{kind}.dat")), t_launch, time.time() - t0


# WAVEFORM MEASURES

def read_waves(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        die(f"{path}: {len(names)} names over {data.shape[-1]} columns")
    return {name: data[:, k] for k, name in enumerate(names)}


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
    """Least-squares err = a + b exp(-(t - t[0]) / tau) over a grid of tau; returns (a, b, tau). The
    grid ends at the window's length, because a longer time constant cannot be told from a drift there
    and its fit puts a and b far apart (tt: +165 and -232 ps on errors of -66 to -15 ps)."""
    best = None
    for tau in np.geomspace(50e-9, t[-1] - t[0], 120):
        x = np.exp(-(t - t[0]) / tau)
        m = np.vstack([np.ones_like(t), x]).T
        coef, *_ = np.linalg.lstsq(m, err, rcond=None)
        cost = float(np.sum((m @ coef - err) ** 2))
        if best is None or cost < best[0]:
            best = (cost, coef[0], coef[1], tau)
    return best[1], best[2], best[3]


def phase_errors(wave, half, t0, t1):
    t = wave["time"]
    tr = crossings(t, wave["v(ref)"], half)
    tf = crossings(t, wave["v(fb)"], half)
    tr = tr[(tr > t0) & (tr < t1)]
    if len(tr) < 10 or len(tf) < 10:
        die("too few reference or divider edges after the release")
    return tr, nearest_edges(tf, tr) - tr


def spur_from_edges(edges, f_vco):
    """Reference spur from the residual of N_DIV-spaced ck edge times at fref (narrowband FM)."""
    n_cyc = (len(edges) - 1) // N_DIV * N_DIV
    k = np.arange(n_cyc + 1)
    tk = edges[: n_cyc + 1]
    res = tk - np.polyval(np.polyfit(k, tk, 1), k)
    ph = 2 * np.pi * k / N_DIV
    amp_t = 2 * np.hypot(np.mean(res * np.cos(ph)), np.mean(res * np.sin(ph)))
    return float(20 * np.log10(max(np.pi * amp_t * f_vco, 1e-12)))


def settling(wave, vdd, kvco, t_rel, window):
    """Start error, lock, static phase error and spur of a run released at t_rel with a phase step,
    judged over the window (from the release)."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    half = vdd / 2
    t_lock, t_stop = t_rel + window[0], t_rel + window[1]
    fig = {}

    # start error and lock time
    tr_all, e_all = phase_errors(wave, half, t_rel, t_stop - 5e-9)
    fig["start_error_ns"] = float(e_all[0] * 1e9)
    bad = np.nonzero(np.abs(e_all) >= LOCK_PS * 1e-12)[0]
    if not len(bad):
        die("the first pair after the release is already within the lock bound: no phase step")
    if bad[-1] + 1 < len(tr_all):
        fig["lock_time_us"] = float((tr_all[bad[-1] + 1] - t_rel) * 1e6)

    # settled window
    win = tr_all > t_lock
    tr_w, err = tr_all[win], e_all[win]
    span = t_stop - t_lock
    v_a = window_mean(t, vctrl, t_lock, t_lock + span / 5)
    v_b = window_mean(t, vctrl, t_stop - span / 5, t_stop)
    locked = bool(np.all(np.abs(err) < LOCK_PS * 1e-12) and abs(v_b - v_a) * 1e3 < VSETTLE_MV)
    fig["lock_ok"] = 1 if locked else 0
    fig["err_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    fig["vctrl_lock_v"] = float(v_b)
    fig["vctrl_drift_mv"] = float((v_b - v_a) * 1e3)

    # static phase error where the step's tail has died out
    a, b, tau = tail_fit(tr_w, err)
    calm = np.abs(b * np.exp(-(tr_w - tr_w[0]) / tau)) < RESIDUAL_PS * 1e-12
    fig["tail_start_ps"] = float(b * 1e12)
    fig["tail_tau_us"] = float(tau * 1e6)
    fig["spe_cycles"] = int(np.sum(calm))
    if locked and np.sum(calm) >= 8:
        fig["spe_ps"] = float(abs(np.mean(err[calm])) * 1e12)
        fig["spe_signed_ps"] = float(np.mean(err[calm]) * 1e12)

    # A tail still above the bound at the window's end (tt decays with 0.47 us) is taken out by its fit:
    # the static phase error is then the window's mean less the fitted tail.
    elif locked:
        rest = err - b * np.exp(-(tr_w - tr_w[0]) / tau)
        fig["spe_ps"] = float(abs(np.mean(rest)) * 1e12)
        fig["spe_signed_ps"] = float(np.mean(rest) * 1e12)
        print("spe: the window's mean less its fitted tail, because fewer than 8 cycles had a tail under "
              f"{RESIDUAL_PS:.0f} ps")

    # ck edges over the window: clk_out on transistors, the phase integrator's whole cycles when fitted
    if "v(clk_out)" in wave:
        ck = crossings(t, wave["v(clk_out)"], half)
    else:
        th = wave["v(th)"]
        ck = np.interp(np.arange(np.ceil(th[0]), np.floor(th[-1])), th, t)
    ck = ck[(ck > t_lock) & (ck < t_stop)]
    fig["fvco_ghz"] = float((len(ck) - 1) / (ck[-1] - ck[0]) / 1e9)
    fig["spur_period_dbc"] = spur_from_edges(ck, fig["fvco_ghz"] * 1e9)

    # the same from vctrl's ripple at fref and the measured gain (narrowband FM)
    t1 = t_lock + np.floor(span * FREF) / FREF
    av = tone_amplitude(t, vctrl, FREF, t_lock, t1)
    fig["spur_vctrl_dbc"] = float(20 * np.log10(max(abs(kvco) * av / FREF / 2, 1e-12)))
    fig["spur_dbc"] = max(fig["spur_period_dbc"], fig["spur_vctrl_dbc"])
    return fig, tr_all, e_all


def power(wave, vdd, t0, t1):
    return float(window_mean(wave["time"], -wave["i(vdd)"] * vdd, t0, t1) * 1e3)


def test_mode(wave, vdd, stim, t_launch, latency):
    """Discriminator count against the dither. The word launched at ref's fall in period m sets the
    divider period `latency` fb edges later, and the q taken at the ref edge that ends it carries it."""
    t = wave["time"]
    tr = crossings(t, wave["v(ref)"], vdd / 2)
    k0 = int(np.searchsorted(tr, t_launch)) + latency
    k1 = k0 + len(stim) + TEST_TAIL
    if k1 + 1 > len(tr):
        die("test mode: the run ends before the discriminator window")

    # q is read a quarter period after each reference edge
    q = np.interp(tr[k0 - 1:k1] + 0.25 / FREF, t, wave["v(q)"]) > vdd / 2
    ones = int(np.sum(q[1:] ^ q[:-1] ^ bool(N_DIV & 1)))
    dither = int(np.sum(np.asarray(stim) - N_DIV))
    return {"testmode_cycles": len(stim), "testmode_ones": ones, "dither_ones": dither,
            "testmode_ones_err": abs(ones - dither)}


def locked_cycles(wave, vdd, t_rel, c1, c2):
    """Ten reference cycles from the PFD's release: one divider edge and N_DIV ck edges a period, and
    in every period whose phase error clears the static one the filter's net charge has its sign."""
    t = wave["time"]
    half = vdd / 2
    tr = crossings(t, wave["v(ref)"], half)
    tr = tr[tr > t_rel][: LOCKED_CYCLES + 1]
    tf = crossings(t, wave["v(fb)"], half)
    ck = crossings(t, wave["v(clk_out)"], half)
    if len(tr) < LOCKED_CYCLES + 1:
        die("locked run: too few reference edges")
    err = (nearest_edges(tf, tr) - tr)[:-1]

    # counts and filter charge from a quarter period before each reference edge
    marks = tr - 0.25 / FREF
    fb_count = np.diff(np.searchsorted(tf, marks))
    ck_count = np.diff(np.searchsorted(ck, marks))
    charge = np.diff(c1 * np.interp(marks, t, wave["v(xlf.vz)"]) + c2 * np.interp(marks, t, wave["v(vctrl)"]))
    judged = np.abs(err) > LOCKED_FLOOR_PS * 1e-12
    agree = np.sign(charge[judged]) == np.sign(err[judged])
    right_count = bool(np.all(fb_count == 1) and abs(int(np.sum(ck_count)) - N_DIV * LOCKED_CYCLES) <= 1)
    right_sign = bool(np.sum(judged) >= 3 and np.all(agree))
    return {"locked_error_first_ps": float(err[0] * 1e12), "locked_error_last_ps": float(err[-1] * 1e12),
            "locked_ck_count": int(np.sum(ck_count)), "locked_fb_count": int(np.sum(fb_count)),
            "locked_sign_cycles": int(np.sum(judged)), "locked_sign_right": int(np.sum(agree)),
            "locked_ok": 1 if right_count and right_sign else 0}


# BLOCKS AND MODEL

def blocks_measure(header, netlist, vdd, workdir, jobs):
    """This corner's block parameters by bench `blocks`' own measurement; it writes params.txt."""
    measure(header, netlist, vdd, workdir, jobs=jobs)
    if not os.path.isfile(os.path.join(workdir, "params.txt")):
        die("the block measurement wrote no params.txt")


def side_by_side(tasks):
    """Runs each task in its own thread (each starts its own ngspice); a task that stops stops the bench."""
    stops = []

    def guarded(task):
        try:
            task()
        except BaseException as e:
            stops.append(e)

    threads = [threading.Thread(target=guarded, args=(t,)) for t in tasks]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if stops:
        raise stops[0]


def read_params(path):
    params = {}
    for line in open(path):
        words = line.split("#")[0].split()
        if len(words) >= 2:
            try:
                params[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                params[words[0]] = words[1:]
    return params


def model(*args):
    if not os.access(MODEL, os.X_OK):
        die(f"{MODEL} is missing: build it with `make -C model`")
    r = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    if r.returncode != 0:
        die(f"pllmodel {args[1]} failed: {r.stderr.strip()}")
    return r.stdout


def stimulus(params_path, cycles):
    words = [int(x) for x in model(params_path, "stim", "--n", N_DIV, "--cycles", cycles).split()]
    if len(words) != cycles or any(w not in (N_DIV, N_DIV + 1) for w in words):
        die(f"pllmodel stim: expected {cycles} words of {N_DIV} or {N_DIV + 1}")
    return words


def tuning_at_loop_step(params_path, band, header, netlist, vdd, workdir):
    """A copy of params.txt whose band curve is measured at the loop deck's own largest step. The whole
    run's 40 ps step runs the ring about 0.4 % slower than the tuning decks' 50 steps a cycle, and the
    model compared with that run must see the same ring."""
    ctx = {"header": header, "netlist": netlist, "vdd": vdd, "dir": workdir}
    key = f"tune_b{band}_hz"
    freq = measure_tune(band, ctx, max_step=TSTEP)[key]
    lines, found = [], False
    for line in open(params_path):
        if line.split()[:1] == [key]:
            line = key + " " + " ".join(f"{f:.6g}" for f in freq) + "\n"
            found = True
        lines.append(line)
    if not found:
        die(f"{params_path} has no {key}")
    path = os.path.join(workdir, "params_loop_step.txt")
    with open(path, "w") as f:
        f.writelines(lines)
    return path, freq


def model_compare(params_path, band, code, v_start, start_error_ns, e_all, workdir):
    """Largest difference of the per-cycle phase error against the model's release from the same
    preset voltage, as a share of the step. The model's start error counts a late reference as
    positive."""
    out = os.path.join(workdir, "model.txt")
    model(params_path, "release", "--n", N_DIV, "--band", band, "--code", code,
          "--start-error-ns", f"{-start_error_ns:.4f}", "--cycles", len(e_all), "--preset-v", f"{v_start:.6f}",
          "--out", out)
    rows = np.loadtxt(out, ndmin=2)
    if len(rows) < len(e_all):
        die(f"model.txt: {len(rows)} cycles, {len(e_all)} wanted")
    diff = np.abs(rows[: len(e_all), 2] - e_all)
    return float(np.max(diff) / abs(start_error_ns * 1e-9) * 100)


# MAIN

def show(fig):
    for key, val in fig.items():
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    sys.stdout.flush()


def main():
    ap = argparse.ArgumentParser(description="Bench loop: the core at N = 19, released with a phase step.")
    ap.add_argument("--code", type=int, default=6, help="pump code (preset: 6)")
    a = ap.parse_args()
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    whole = env("SIGNOFF_CORNER") == "tt"
    t_start = time.time()

    # block parameters: the tuning curves give the band (nearest at vpre, as the search picks it), the
    # voltage where it meets N x fref and its gain there. Every run starts with the filter preset to
    # that voltage, so it shows the loop's response to the phase step alone; the pull-in from vpre
    # (up to half a band step) is the model's, in bench blocks' cold start.
    blocks_measure(header, netlist, vdd, workdir, 8 if whole else 4)
    params_path = os.path.join(workdir, "params.txt")
    params = read_params(params_path)
    band, fbands = band_choice(params)
    v_lock, kvco = lock_voltage(params, band)
    print(f"wall_blocks_s = {time.time() - t_start:.0f}")
    for b in sorted(fbands):
        print(f"fpre_b{b}_ghz = {fbands[b] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"kvco_band_mhz_v = {kvco / 1e6:.1f}")
    print(f"vctrl_tuned_v = {v_lock:.4f}")
    run = dict(header=header, netlist=netlist, vdd=vdd, band=band, code=a.code, params=params)
    latency = int(params["div_latency_periods"][0])

    if whole:
        # every block on transistors from the preset to the settled window, and beside it a run started
        # in lock that dithers p in test mode
        stim = stimulus(params_path, TEST_CYCLES)
        runs = {}

        def released():
            delay, t_rel, period = release_timing("whole", T_REL, START_ERROR, workdir, v_start=v_lock, **run)
            wave, _, wall = run_deck("whole", workdir, t_rel + T_STOP, ref_delay=delay, t_rel=t_rel,
                                     v_start=v_lock, **run)
            runs["whole"] = (wave, t_rel, period, wall)

        def test():
            delay, t_rel, _ = release_timing("locked", T_BIAS, LOCKED_ERROR, workdir, v_start=v_lock, **run)
            t_dither = t_rel + TEST_LEAD / FREF
            t_stop = t_dither + (TEST_CYCLES + latency + TEST_TAIL + 2) / FREF
            wave, t_launch, wall = run_deck("locked", workdir, t_stop, ref_delay=delay, t_rel=t_rel,
                                            v_start=v_lock, stim=stim, t_dither=t_dither, **run)
            runs["locked"] = (wave, t_launch, t_dither, t_stop, wall)

        def step_tuning():
            runs["tuning"] = tuning_at_loop_step(params_path, band, header, netlist, vdd, workdir)

        side_by_side([released, test, step_tuning])
        wave, t_rel, fb_period, wall = runs["whole"]
        print(f"release_us = {t_rel * 1e6:.4f}")
        print(f"fb_preset_period_ns = {fb_period * 1e9:.4f}")
        fig, tr_all, e_all = settling(wave, vdd, kvco, t_rel, (T_LOCK, T_STOP))
        fig["power_mw"] = power(wave, vdd, t_rel + T_LOCK + 50e-9, t_rel + T_STOP)
        show(fig)
        print("run: whole (every block on transistors, the discriminator off) gave every figure above")
        print(f"wall_whole_s = {wall:.0f}")

        wave, t_launch, t_dither, t_stop, wall = runs["locked"]
        test_fig = test_mode(wave, vdd, stim, t_launch, latency)
        test_fig["power_ten_mw"] = power(wave, vdd, t_dither, t_stop)
        show(test_fig)
        print("run: locked (every block on transistors, started at vctrl_tuned_v, the discriminator on, "
              "p dithered) gave the testmode_ figures and power_ten_mw")
        print(f"wall_locked_s = {wall:.0f}")
    else:
        # settling with the oscillator and divider fitted, then ten cycles on transistors from lock
        ref_delay, t_rel, fb_period = release_timing("settle", T_REL, START_ERROR, workdir, v_start=v_lock,
                                                     **run)
        wave, _, wall = run_deck("settle", workdir, t_rel + SETTLE_STOP, ref_delay=ref_delay, t_rel=t_rel,
                                 v_start=v_lock, **run)
        print(f"release_us = {t_rel * 1e6:.4f}")
        fig, tr_all, e_all = settling(wave, vdd, kvco, t_rel, (SETTLE_LOCK, SETTLE_STOP))
        settled = fig.pop("lock_ok")
        show(fig)
        print(f"lock_settle_ok = {settled}")
        print("run: settle (PFD, pump, filter and bias on transistors, oscillator and divider fitted to "
              "this run's tuning of the band) gave every figure above")
        print(f"wall_settle_s = {wall:.0f}")

        v_settled = fig["vctrl_lock_v"]
        locked_delay, t_locked, _ = release_timing("locked", T_BIAS, LOCKED_ERROR, workdir, v_start=v_settled,
                                                   **run)
        wave, _, wall = run_deck("locked", workdir, t_locked + (LOCKED_CYCLES + 1.5) / FREF,
                                 ref_delay=locked_delay, t_rel=t_locked, v_start=v_settled, **run)
        locked = locked_cycles(wave, vdd, t_locked, params["c1_f"][0], params["c2_f"][0])
        show(locked)
        print("run: locked (every block on transistors, ten reference cycles from vctrl_lock_v) gave the "
              "locked_ figures")
        fig["lock_ok"] = 1 if settled and locked["locked_ok"] else 0
        print(f"lock_ok = {fig['lock_ok']}")
        print(f"wall_locked_s = {wall:.0f}")

    # model comparison over the settling
    settle = tr_all < t_rel + (T_STOP if whole else SETTLE_STOP) - 5e-9
    if whole:
        # the whole run against the model given the band's curve at that run's own step
        step_path, step_freq = runs["tuning"]
        f_pre = float(np.interp(v_lock, TUNE_V, params[f"tune_b{band}_hz"]))
        f_pre_step = float(np.interp(v_lock, TUNE_V, step_freq))
        print(f"tuning_loop_step_pct = {(f_pre_step / f_pre - 1) * 100:.4g}")
        fine_pct = model_compare(params_path, band, a.code, v_lock, fig["start_error_ns"], e_all[settle], workdir)
        print(f"model_err_fine_tuning_pct = {fine_pct:.4g}")
        err_pct = model_compare(step_path, band, a.code, v_lock, fig["start_error_ns"], e_all[settle], workdir)
    else:
        err_pct = model_compare(params_path, band, a.code, v_lock, fig["start_error_ns"], e_all[settle], workdir)
    print(f"model_err_pct = {err_pct:.4g}")
    print(f"run: {'whole' if whole else 'settle'} gave model_err_pct"
          + (" (the model with the band's curve at the run's 40 ps step; model_err_fine_tuning_pct with the "
             "tuning decks' 50 steps a cycle)" if whole else ""))
    print(f"wall_s = {time.time() - t_start:.0f}")
    if not fig["lock_ok"]:
        print("pll.py: no lock in the settled window, so spe_ps is not printed", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        die(str(error))
