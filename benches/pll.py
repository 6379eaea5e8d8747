#!/usr/bin/env python3
"""Bench `loop`: the whole javspecpll core on transistors at one corner, N = 19 (0.95 GHz).

Run by signoff as a command bench (every block in `cell`); it reads SIGNOFF_HEADER (models, corner,
temperature, vdd), SIGNOFF_NETLIST (the eight blocks) and works in SIGNOFF_DIR.

1. Band choice by its own short ring run (benches share no results): bias and ring with vctrl tied to
   the bias block's vpre, every band for a few periods; the band whose preset frequency is nearest
   19 x 50 MHz is kept (design review R2). The same run gives that band's gain from vctrl = vpre +- 0.1 V.
2. The loop deck: pll_core at N = 19, the chosen band, pump code 6, started with `uic` (the ring
   kicked; the .ic of vpre and the filter at vdd/2 does not hold: with pre high from t = 0 they follow
   the bias block's vpre from about 0 V, settled well before T_REL); pre high (vctrl = vpre, PFD held reset) until T_REL, then
   released; ten high (discriminator front end running) until T_TEN_OFF, then low (self-test idle) to
   the end. Phase-aligned release: a preset-only run to T_REL finds the divider's edges, and the
   reference is started so that one of its edges meets the divider's first edge after the release.
3. From the written waveforms: lock (every |t_fb - t_ref| of the window within LOCK_PS, vctrl settled),
   spe_ps = |mean(t_fb - t_ref)| at the PFD inputs over every locked reference cycle, power_mw = supply
   power from T_TEN_OFF + 100 ns to the end, ten low (power_ten_mw: the ten-high part of the window),
   spur_dbc from the period sequence of clk_out (the residual edge-time error's component at fref,
   narrowband FM: spur = 20 log10(theta/2)), spur_vctrl_dbc from vctrl's fref ripple times the measured
   gain, q_bits / q_ones: the discriminator's bits sampled on ref's falling edges in the ten-high window.

--beh LIST swaps the named blocks for the behavioural stand-ins of benches/behavioural.spice (the
bring-up order of the transistor swap); the sign-off run uses none.
Exits non-zero when a simulation fails; prints no figure that its measurement did not produce.
"""
import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 50e6
N_DIV = 19
BLOCKS = ["pfd", "cp", "lf", "ring", "mmd", "bias", "obuf", "sdfd"]

T_REL = 300e-9        # preset released (bias started, vpre and the filter settled)
T_LOCK = 1.3e-6       # start of the locked window (1 us after the phase-aligned release)
T_TEN_OFF = 1.9e-6    # discriminator front end stopped (self-test idle)
T_STOP = 2.2e-6       # end of the run
LOCK_PS = 150.0       # every |t_fb - t_ref| in the window must be below this for lock
VSETTLE_MV = 10.0     # vctrl's mean over the first and last fifth of the window may differ this much
TSTEP = 40e-12        # largest step: 25 a cycle at 1 GHz; the step control refines edges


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
    # gain of the chosen band from vpre +- 0.1 V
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


def loop_deck(header, netlist, vdd, band, code, workdir, beh, ref_delay=2e-9, t_stop=None, out='loop.dat'):
    p = bits(N_DIV, 5)
    b = bits(band, 3)
    c = bits(code, 4)
    lvl = lambda x: vdd if x else 0
    src = [f"vp{k} p{k} 0 {lvl(p[k])}" for k in range(5)]
    src += [f"vb{k} b{k} 0 {lvl(b[k])}" for k in range(3)]
    src += [f"vc{k} c{k} 0 {lvl(c[k])}" for k in range(4)]
    sources = "\n".join(src)
    half = 0.5 / FREF
    ref_delay = max(ref_delay, 1e-9)
    ring_ic = "" if "ring" in beh else f" v(xcore.xring.r1)=0 v(xcore.xring.r2)={vdd}"
    return f"""* loop bench: whole core, N = {N_DIV}, band {band}, pump code {code}
.include {header}
.include {netlist}
{core_netlist(beh, workdir)}vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {ref_delay} 50p 50p {half - 50e-12} {1 / FREF})
{sources}
ven en 0 {vdd}
vten ten 0 pwl(0 {vdd} {T_TEN_OFF} {vdd} {T_TEN_OFF + 1e-9} 0)
vpre pre 0 pwl(0 {vdd} {T_REL} {vdd} {T_REL + 1e-9} 0)
xcore ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd 0 pll_core
cout clk_out 0 200f
* start from zero (bias start-up runs), the ring kicked; the filter's .ic gives way to the preset switches
.ic v(xcore.vpre)={vdd / 2} v(vctrl)={vdd / 2} v(xcore.xlf.vz)={vdd / 2}{ring_ic}
.options method=trap
.save v(ref) v(fb) v(vctrl) v(q) v(clk_out) i(vdd)
.tran {TSTEP} {t_stop or T_STOP} 0 {TSTEP} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {os.path.join(workdir, out)} v(ref) v(fb) v(vctrl) v(q) v(clk_out) i(vdd)
.endc
.end
"""


def aligned_ref_delay(header, netlist, vdd, band, code, workdir, beh):
    """Phase-aligned release: the preset alone (PFD held reset, pump idle) up to T_REL, then the
    reference's phase is chosen so that a reference edge meets the divider's first edge after T_REL.
    Until the release the reference reaches only the held PFD and the discriminator, so the divider's
    run is the same in the loop deck."""
    deck = loop_deck(header, netlist, vdd, band, code, workdir, beh, t_stop=T_REL, out="pre.dat")
    path = os.path.join(workdir, "pre.sp")
    open(path, "w").write(deck)
    run_ngspice(path, os.path.join(workdir, "pre.log"))
    data = np.loadtxt(os.path.join(workdir, "pre.dat"), skiprows=1)
    tf = crossings(data[:, 0], data[:, 2], vdd / 2)
    tf = tf[tf > T_REL / 2]
    if len(tf) < 3:
        die("aligned release: too few divider edges before the release; see pre.dat")
    period = float(np.mean(np.diff(tf[-3:])))
    t_next = tf[-1] + period * np.ceil((T_REL + 2e-9 - tf[-1]) / period)
    return float(t_next % (1 / FREF)), period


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


def analyse(workdir, vdd, kvco):
    data = np.loadtxt(os.path.join(workdir, "loop.dat"), skiprows=1)
    t, vref, vfb, vctrl, vq, vout, idd = (data[:, k] for k in range(7))
    half = vdd / 2
    tr = crossings(t, vref, half)
    tf = crossings(t, vfb, half)
    # pair each reference edge of the window with the nearest divider edge
    tr_w = tr[(tr > T_LOCK) & (tr < T_STOP - 5e-9)]
    if len(tr_w) < 10 or len(tf) < 10:
        die("too few reference or divider edges in the window; see loop.dat")
    err = nearest_edges(tf, tr_w) - tr_w
    span = T_STOP - T_LOCK
    v_a = window_mean(t, vctrl, T_LOCK, T_LOCK + span / 5)
    v_b = window_mean(t, vctrl, T_STOP - span / 5, T_STOP)
    locked = bool(np.all(np.abs(err) < LOCK_PS * 1e-12) and abs(v_b - v_a) * 1e3 < VSETTLE_MV)
    fig = {}
    fig["lock_ok"] = 1 if locked else 0
    fig["err_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    fig["vctrl_lock_v"] = float(v_b)
    fig["vctrl_drift_mv"] = float((v_b - v_a) * 1e3)
    # lock time: first reference edge after release from which every |error| stays under LOCK_PS
    tr_all = tr[(tr > T_REL) & (tr < T_STOP - 5e-9)]
    e_all = np.abs(nearest_edges(tf, tr_all) - tr_all)
    bad = np.nonzero(e_all >= LOCK_PS * 1e-12)[0]
    if not len(bad):
        fig["lock_time_us"] = float((tr_all[0] - T_REL) * 1e6)
    elif bad[-1] + 1 < len(tr_all):
        fig["lock_time_us"] = float((tr_all[bad[-1] + 1] - T_REL) * 1e6)
    # clk_out edges and frequency over the window
    to = crossings(t, vout, half)
    to_w = to[(to > T_LOCK) & (to < T_STOP)]
    n_cyc = (len(to_w) - 1) // N_DIV * N_DIV
    fig["fvco_ghz"] = float(n_cyc / (to_w[n_cyc] - to_w[0]) / 1e9)
    # reference spur from the period sequence: residual of the edge times, its fref component
    k = np.arange(n_cyc + 1)
    tk = to_w[: n_cyc + 1]
    res = tk - np.polyval(np.polyfit(k, tk, 1), k)
    ph = 2 * np.pi * k / N_DIV
    amp_t = 2 * np.hypot(np.mean(res * np.cos(ph)), np.mean(res * np.sin(ph)))
    theta = 2 * np.pi * amp_t * fig["fvco_ghz"] * 1e9
    fig["spur_dbc"] = float(20 * np.log10(max(theta / 2, 1e-12)))
    # the same from vctrl's ripple at fref and the measured gain (narrowband FM)
    t1 = T_LOCK + np.floor((T_STOP - T_LOCK) * FREF) / FREF
    av = tone_amplitude(t, vctrl, FREF, T_LOCK, t1)
    fig["spur_vctrl_dbc"] = float(20 * np.log10(max(abs(kvco) * av / FREF / 2, 1e-12)))
    # power: ten low window (self-test idle) and ten high window (front end running)
    p = -idd * vdd
    fig["power_mw"] = float(window_mean(t, p, T_TEN_OFF + 100e-9, T_STOP) * 1e3)
    fig["power_ten_mw"] = float(window_mean(t, p, T_LOCK, T_TEN_OFF) * 1e3)
    # discriminator bits on ref's falling edges while ten is high
    tfall = crossings(t, vref, half, rising=False)
    tfall = tfall[(tfall > T_LOCK) & (tfall < T_TEN_OFF)]
    q = np.interp(tfall, t, vq) > half
    fig["q_bits"] = int(len(q))
    fig["q_ones"] = int(np.sum(q))
    fig["q_toggles"] = int(np.sum(q[1:] != q[:-1]))
    if locked:
        fig["spe_ps"] = float(abs(np.mean(err)) * 1e12)
    fig["spe_signed_ps"] = float(np.mean(err) * 1e12)
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--beh", default="", help="comma-separated blocks to run behavioural")
    ap.add_argument("--code", type=int, default=6, help="pump code (preset: 6)")
    a = ap.parse_args()
    beh = [x for x in a.beh.split(",") if x]
    for x in beh:
        if x not in BLOCKS:
            die(f"--beh: unknown block {x}")
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    t_start = time.time()
    band, fbands, kvco = pick_band(header, netlist, vdd, workdir, beh)
    ref_delay, fb_period = aligned_ref_delay(header, netlist, vdd, band, a.code, workdir, beh)
    deck = loop_deck(header, netlist, vdd, band, a.code, workdir, beh, ref_delay=ref_delay)
    path = os.path.join(workdir, "loop.sp")
    open(path, "w").write(deck)
    t_loop = time.time()
    run_ngspice(path, os.path.join(workdir, "loop.log"))
    wall_loop = time.time() - t_loop
    fig = analyse(workdir, vdd, kvco)
    for b in sorted(fbands):
        print(f"fpre_b{b}_ghz = {fbands[b] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"ref_delay_ns = {ref_delay * 1e9:.3f}")
    print(f"fb_preset_period_ns = {fb_period * 1e9:.4f}")
    print(f"kvco_band_mhz_v = {kvco / 1e6:.1f}")
    for key, val in fig.items():
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    print(f"wall_loop_s = {wall_loop:.0f}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if beh:
        print("behavioural blocks: " + ", ".join(beh))
    if not fig["lock_ok"]:
        print("pll.py: the loop did not lock in the window; spe_ps not printed", file=sys.stderr)


if __name__ == "__main__":
    main()
