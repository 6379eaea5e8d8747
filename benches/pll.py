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
T_REL = 700e-9          # preset run ends: bias start-up, then the filter's preset of up to 0.5 us
START_ERROR = 1.5e-9    # divider edge this much after the first reference edge after the release
T_LEAD = 10e-9          # preset released this long before that reference edge
T_LOCK = 1.4e-6         # settled window, from the release
T_TEN_ON = 1.9e-6       # discriminator front end off from T_LOCK to here (self-test idle)
T_STOP = 2.4e-6         # end of the settled window
TEST_CYCLES = 20        # dithered reference cycles in test mode, tt only
TEST_TAIL = 16          # the count runs on after the dither until the 4 ns phase swing has returned
TSTEP = 40e-12          # largest step: 25 a cycle at 1 GHz; the step control refines edges

# SETTLING RUN WITH THE FITTED OSCILLATOR (it costs a tenth as much, so the window comes later)
SETTLE_LOCK = 2.2e-6
SETTLE_STOP = 3.4e-6

# SHORT TRANSISTOR RUN STARTED IN LOCK
T_BIAS = 500e-9         # PFD held in reset while the bias starts and the filter is preset to the lock voltage
LOCKED_ERROR = 0.3e-9   # divider edge this much after the reference at the PFD's release
LOCKED_CYCLES = 10
LOCKED_FLOOR_PS = 50.0  # periods with a smaller phase error are not judged for the sign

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
xivco ivco ivco vdd vdd sg13_lv_pmos w=16u l=0.5u
"""


def deck(kind, header, netlist, vdd, band, code, workdir, beh, ref_delay, t_rel, t_stop, out,
         stim=(), t_dither=0.0, params=None, v_lock=None):
    """kind: whole (every block on transistors, pll_core), settle (PFD, pump, filter and bias on
    transistors, oscillator and divider fitted) or locked (every block on transistors, the filter
    preset to v_lock)."""
    b = bits(band, 3)
    c = bits(code, 4)
    lvl = lambda x: vdd if x else 0
    src, t_launch = p_sources(vdd, ref_delay, stim, t_dither)
    src += [driven(f"b{k}", f"b{k}", lvl(b[k])) for k in range(3)]
    src += [driven(f"c{k}", f"c{k}", lvl(c[k])) for k in range(4)]
    half = 0.5 / FREF
    pre = f"pwl(0 {vdd} {t_rel} {vdd} {t_rel + T_EDGE} 0)"
    ring_ic = "" if "ring" in beh else f" v(xcore.xring.r1)=0 v(xcore.xring.r2)={vdd}"
    if kind == "whole":
        t_lock, t_on = t_rel + T_LOCK, t_rel + T_TEN_ON
        ten = f"pwl(0 {vdd} {t_lock} {vdd} {t_lock + T_EDGE} 0 {t_on} 0 {t_on + T_EDGE} {vdd})"
        core = f"""{core_netlist(beh, workdir)}{driven("pre", "pre", pre)}
{driven("ten", "ten", ten)}
xcore ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd 0 pll_core
cout clk_out 0 200f
cq q 0 5f
* start from zero (bias start-up runs), the ring kicked; the filter's .ic gives way to the preset switches
.ic v(xcore.vpre)={vdd / 2} v(vctrl)={vdd / 2} v(xcore.xlf.vz)={vdd / 2}{ring_ic}"""
        save = "v(ref) v(fb) v(vctrl) v(q) v(clk_out) i(vdd)"
    elif kind == "settle":
        core = f"""{driven("pre", "pre", pre)}
xpfd ref fb pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl vpre pre vdd 0 lf
xbias en icp ivco vpre vdd 0 bias
{fitted_oscillator(params, band, vdd)}.ic v(vpre)={vdd / 2} v(vctrl)={vdd / 2} v(xlf.vz)={vdd / 2} v(th)=0"""
        save = "v(ref) v(fb) v(vctrl) v(th) i(vdd)"
    else:
        core = f"""{driven("pre", "pre", pre)}
{driven("lock", "vlock", v_lock)}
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
cq q 0 5f
* The filter's own preset switches take it to the settling run's lock voltage, because a .ic on
* the filter nodes does not hold under uic. The bias block's vpre is left unloaded.
.ic v(vctrl)={v_lock} v(xlf.vz)={v_lock} v(xring.r1)=0 v(xring.r2)={vdd}"""
        save = "v(ref) v(fb) v(vctrl) v(xlf.vz) v(clk_out) i(vdd)"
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
.options method=trap
.save {save}
.tran {TSTEP} {t_stop} 0 {TSTEP} uic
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


def power(wave, vdd, t_rel):
    p = -wave["i(vdd)"] * vdd
    t = wave["time"]
    return {"power_mw": float(window_mean(t, p, t_rel + T_LOCK + 50e-9, t_rel + T_TEN_ON) * 1e3),
            "power_ten_mw": float(window_mean(t, p, t_rel + T_TEN_ON + 50e-9, t_rel + T_STOP) * 1e3)}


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

def blocks_measure(header, netlist, vdd, workdir, jobs, result):
    """This corner's block parameters by bench `blocks`' own measurement; it writes params.txt."""
    try:
        path = os.path.join(ROOT, "benches", "blocks.py")
        if not os.path.isfile(path):
            raise RuntimeError("benches/blocks.py is missing: no block parameters for the model")
        spec = importlib.util.spec_from_file_location("blocks", path)
        blocks = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(blocks)
        blocks.measure(header, netlist, vdd, workdir, jobs=jobs)
        if not os.path.isfile(os.path.join(workdir, "params.txt")):
            raise RuntimeError("the block measurement wrote no params.txt")
    except SystemExit as e:
        result["error"] = f"block measurement stopped ({e.code})"
    except Exception as e:
        result["error"] = f"block measurement: {e}"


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


def model_compare(params_path, band, code, start_error_ns, e_all, workdir):
    """Largest difference of the per-cycle phase error against the model's release, as a share of the
    step. The model's start error counts a late reference as positive."""
    out = os.path.join(workdir, "model.txt")
    model(params_path, "release", "--n", N_DIV, "--band", band, "--code", code,
          "--start-error-ns", f"{-start_error_ns:.4f}", "--cycles", len(e_all), "--out", out)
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
    ap.add_argument("--beh", default="", help="comma-separated blocks to run behavioural (whole run)")
    ap.add_argument("--code", type=int, default=6, help="pump code (preset: 6)")
    a = ap.parse_args()
    beh = [x for x in a.beh.split(",") if x]
    for x in beh:
        if x not in BLOCKS:
            die(f"--beh: unknown block {x}")
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    whole = env("SIGNOFF_CORNER") == "tt"
    t_start = time.time()

    # block parameters beside the band choice and the preset run, or before them with LOOP_JOBS=1
    # the whole run at tt waits on the parameters, so their decks run eight side by side there
    blocks = {}
    jobs = 8 if whole else 1
    worker = threading.Thread(target=blocks_measure, args=(header, netlist, vdd, workdir, jobs, blocks))
    worker.start()
    if os.environ.get("LOOP_JOBS") == "1":
        worker.join()
    band, fbands, kvco = pick_band(header, netlist, vdd, workdir, beh)
    run = dict(header=header, netlist=netlist, vdd=vdd, band=band, code=a.code, beh=beh)
    if whole:
        ref_delay, t_rel, fb_period = release_timing("whole", T_REL, START_ERROR, workdir, **run)
    worker.join()
    if "error" in blocks:
        die(blocks["error"])
    params_path = os.path.join(workdir, "params.txt")
    params = read_params(params_path)
    print(f"wall_blocks_s = {time.time() - t_start:.0f}")
    for b in sorted(fbands):
        print(f"fpre_b{b}_ghz = {fbands[b] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"kvco_band_mhz_v = {kvco / 1e6:.1f}")
    run["params"] = params

    if whole:
        # every block on transistors from preset to the settled window, then test mode
        stim = stimulus(params_path, TEST_CYCLES)
        latency = int(params["div_latency_periods"][0])
        t_dither = t_rel + T_STOP + 2 / FREF
        t_stop = t_dither + (TEST_CYCLES + latency + TEST_TAIL + 2) / FREF
        wave, t_launch, wall = run_deck("whole", workdir, t_stop, ref_delay=ref_delay, t_rel=t_rel,
                                        stim=stim, t_dither=t_dither, **run)
        print(f"release_us = {t_rel * 1e6:.4f}")
        print(f"fb_preset_period_ns = {fb_period * 1e9:.4f}")
        fig, tr_all, e_all = settling(wave, vdd, kvco, t_rel, (T_LOCK, T_STOP))
        fig.update(power(wave, vdd, t_rel))
        fig.update(test_mode(wave, vdd, stim, t_launch, latency))
        show(fig)
        print("run: whole (every block on transistors" + (f", except {', '.join(beh)}" if beh else "")
              + ") gave every figure above")
        print(f"wall_whole_s = {wall:.0f}")
    else:
        # settling with the oscillator and divider fitted, then ten cycles on transistors from lock
        ref_delay, t_rel, fb_period = release_timing("settle", T_REL, START_ERROR, workdir, **run)
        wave, _, wall = run_deck("settle", workdir, t_rel + SETTLE_STOP, ref_delay=ref_delay, t_rel=t_rel,
                                 **run)
        print(f"release_us = {t_rel * 1e6:.4f}")
        fig, tr_all, e_all = settling(wave, vdd, kvco, t_rel, (SETTLE_LOCK, SETTLE_STOP))
        settled = fig.pop("lock_ok")
        show(fig)
        print(f"lock_settle_ok = {settled}")
        print("run: settle (PFD, pump, filter and bias on transistors, oscillator and divider fitted to "
              "this run's tuning of the band) gave every figure above")
        print(f"wall_settle_s = {wall:.0f}")

        v_lock = fig["vctrl_lock_v"]
        locked_delay, t_locked, _ = release_timing("locked", T_BIAS, LOCKED_ERROR, workdir, v_lock=v_lock,
                                                   **run)
        wave, _, wall = run_deck("locked", workdir, t_locked + (LOCKED_CYCLES + 1.5) / FREF,
                                 ref_delay=locked_delay, t_rel=t_locked, v_lock=v_lock, **run)
        locked = locked_cycles(wave, vdd, t_locked, params["c1_f"][0], params["c2_f"][0])
        show(locked)
        print("run: locked (every block on transistors, ten reference cycles from vctrl_lock_v) gave the "
              "locked_ figures")
        fig["lock_ok"] = 1 if settled and locked["locked_ok"] else 0
        print(f"lock_ok = {fig['lock_ok']}")
        print(f"wall_locked_s = {wall:.0f}")

    # model comparison over the settling
    settle = tr_all < t_rel + (T_STOP if whole else SETTLE_STOP) - 5e-9
    err_pct = model_compare(params_path, band, a.code, fig["start_error_ns"], e_all[settle], workdir)
    print(f"model_err_pct = {err_pct:.4g}")
    print(f"run: {'whole' if whole else 'settle'} gave model_err_pct")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if not fig["lock_ok"]:
        print("pll.py: no lock in the settled window, so spe_ps is not printed", file=sys.stderr)


if __name__ == "__main__":
    main()
