#!/usr/bin/env python3
import argparse
import functools
import os
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402
from blocks import (IVCO_LOAD, TUNE_SETTLE, TUNE_V, BenchError, bits, crossings, env, measure,  # noqa: E402
                    measure_tune, run_deck, tuning_circuit, values)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.environ.get("PLLMODEL", os.path.join(ROOT, "build", "model", "pllmodel"))
FREF = 50e6
N_DIV = 19              # JAVSPECPLL_LOOP_N or --n runs the same bench at another N
CODE = 6                # the logic's preset code, which a cold start keeps at every N until the trim
TSTEP = 40e-12          # largest step: 25 a cycle at 1 GHz; the step control refines edges

# RELEASE FROM THE PRESET
T_REL = 150e-9          # the blocks start at their preset point, so only the ring and divider settle
T_PRE_RUN = 110e-9      # the release-timing run ends here and carries the divider's edges on to the release
T_RING_SETTLED = 30e-9  # the kicked ring's bias has settled; divider edges from here on set the period
START_ERROR = 1.5e-9    # divider edge this much after the first reference edge after the release
T_LEAD = 10e-9          # preset released this long before that reference edge
WHOLE_WINDOW = (2.3e-6, 3.2e-6)     # settled window of the whole run, from the release
SETTLE_WINDOW = (3.0e-6, 4.0e-6)    # the same for the fitted run, which costs a tenth as much

# RUN STARTED IN LOCK
LOCKED_ERROR = 0.15e-9  # divider edge this much after the first reference edge
SIGN_CYCLES = 10        # reference cycles of that run that carry the count and sign check
LOCKED_CYCLES = 60      # least length of the run with the edges aligned, in reference cycles
FIGURE_CYCLES = 20      # its last ones give the static phase error and the spur
SETTLE_TAUS = 5         # the loop's slow time constants that run before those cycles
SNAP_AFTER_FB = 1e-9    # the run starts from the state this long after fb falls, with the PFD armed
FIRST_FB_BY = 25e-9     # so the divider's first edge comes within this
SITU_START = 60e-9      # the ring has started in the loop's own deck, the preset holding vctrl
SITU_WINDOW = (10e-9, 70e-9)        # the ring's frequency there, from that state
LOCKED_FLOOR_PS = 50.0  # periods with a smaller phase error are not judged for the sign
TEST_LEAD = 4           # reference cycles from the first edge to the first dithered word (tt)
TEST_CYCLES = 20        # dithered reference cycles in test mode
TEST_TAIL = 16          # reference periods counted after the last dithered word
STIM_ENTRY = 1024       # reference cycles of the stimulus' entry ramp, from a mean word of N to N + 1/2

# LIMITS OF THE WINDOW
LOCK_PS = 150.0         # a tenth of the step, and the 100 ps static phase error plus the step's tail
VSETTLE_MV = 10.0       # vctrl's mean over the first and last fifth of the window

# STATIC PHASE ERROR
# The last SPE_CYCLES cycles give spe_ps only if their mean is within SPE_AGREE_PS of the mean of the
# SPE_CYCLES before them, else the figure is withheld. A tail that decays across the two windows leaves
# about 0.8 times their difference in the later one at the step's 0.25 us (tt), and 3 times at the
# filter's R1 C1 (up to 0.7 us), so 5 ps holds the figure within about 15 ps of where the loop settles.
SPE_CYCLES = 10
SPE_AGREE_PS = 5.0

# SOURCES
R_SOURCE = 200.0        # every clock and control pin is driven through this
T_EDGE = 200e-12

# NODES
CORE_PORTS = {"ref", "p0", "p1", "p2", "p3", "p4", "b0", "b1", "b2", "c0", "c1", "c2", "c3", "pre", "en", "ten",
              "clk_out", "fb", "q", "vctrl"}
PFD_NETS = {"up", "upb", "dn", "dnb"}
SLOW_NODES = ("xbias.fg", "xbias.xcf.1")            # the fixed current's filter, about 6.5 us
FILTER_NODES = ("vctrl", "xlf.vz", "xlf.xc1.1", "xlf.xc2.1")


def die(msg):
    print("pll.py: " + msg, file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck_path, log_path):
    # ngspice's notes (stderr) go to a file of their own, so that they never split an echoed line.
    notes_path = log_path[:-len(".log")] + ".err.log"
    with slots.slot(), open(log_path, "w") as log, open(notes_path, "w") as notes:
        r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=notes,
                           cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error)\b|Simulation interrupted|doAnalyses: |"
                                      r"Transient op started", text + "\n" + open(notes_path).read(), re.M):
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


def preset_bands(header, netlist, vdd, workdir):
    """vpre and every band's frequency at it, in one deck: the count that the band search makes, so the
    whole run can start before the rest of the block measurement ends. The tuning decks' circuit and
    settle."""
    lines = []
    for band in reversed(range(8)):
        lines += [f"alter vb{k} dc = {vdd * x}" for k, x in enumerate(bits(band, 3))]
        lines += ["tran $&tstep $&tstop 0 $&tstep",
                  f"meas tran ta when v(ck)={vdd / 2} rise=1 td={TUNE_SETTLE}",
                  f"meas tran tb when v(ck)={vdd / 2} rise=7 td={TUNE_SETTLE}",
                  "let fb = 6/(tb - ta)", f'echo "f_b{band} = $&fb"',
                  "let tstep = 1/(60*fb)", "let tstop = " + f"{TUNE_SETTLE} + 8/(fb/1.3)"]
    steps = "\n".join(lines)
    body = f"""{tuning_circuit(7, vdd, 0.6)}
.control
op
let vp = v(vpre)
echo "vpre = $&vp"
alter vvc dc = $&vp
let tstep = 1/(50*2.2e9)
let tstop = {TUNE_SETTLE} + 8/0.7e9
{steps}
.endc"""
    text = run_deck(workdir, "preset_bands", body, header, netlist)
    got = values(text, "preset_bands", ["vpre"] + [f"f_b{b}" for b in range(8)])
    return got["vpre"], {b: got[f"f_b{b}"] for b in range(8)}


def lock_voltage(params, band):
    """vctrl where the band's tuning curve crosses N x fref, and the band's gain around it."""
    volts, hertz = params["tune_v"], params[f"tune_b{band}_hz"]
    if not (hertz[0] < N_DIV * FREF < hertz[-1]):
        die(f"band {band} does not reach {N_DIV * FREF / 1e9:.2f} GHz on its tuning curve")
    v = float(np.interp(N_DIV * FREF, hertz, volts))
    kvco = (np.interp(v + 0.1, volts, hertz) - np.interp(v - 0.1, volts, hertz)) / 0.2
    return v, float(kvco)


# OPERATING POINTS

@functools.lru_cache(maxsize=None)
def operating_point(kind, header, netlist, vdd, band, code, workdir, v_hold):
    """The analog blocks' operating point as .ic entries for a loop deck, because ngspice finds no
    operating point of the whole loop by itself and a start from 0 V (uic) leaves the pump's servo
    about 0.8 us without its DN current. With these nodes held the deck's own operating point
    converges by source stepping, and the divider, discriminator and tap buffer settle in it too.
    preset: pre high, the filter on the bias block's vpre (the IP's own preset). lock: the PFD
    released and the filter held at v_hold, the state of a loop in lock."""
    b, c = bits(band, 3), bits(code, 4)
    src = [f"v{n}{k} {n}{k} 0 {vdd * x}" for n, xs in (("b", b), ("c", c)) for k, x in enumerate(xs)]
    ring = "xring vctrl b0 b1 b2 ivco en ck vdd 0 ring\ncck ck 0 30f\n.ic " + " ".join(ring_kick("xring", vdd,
                                                                                          kind == "lock"))
    if kind == "preset":
        pfd_rst, filter_in, hold = "hi", "vpre", ""
    elif kind == "lock":
        pfd_rst, filter_in, hold = "lo", "vhold", f"vhold vhold 0 {v_hold}"
    elif kind == "settle":
        pfd_rst, filter_in, hold, ring = "hi", "vpre", "", IVCO_LOAD
    else:
        raise ValueError(kind)
    # The sparse solver for this operating point: KLU's gmin and source stepping stop on the pump's idle
    # DN source drain (xcp.xg4_nd) at ff_cold, where the sparse solver converges (doc/failures.md).
    text = f"""* loop bench: {kind} operating point
.include {header}
.include {netlist}
.options sparse
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
{hold}
{chr(10).join(src)}
xpfd lo lo {pfd_rst} up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl {filter_in} hi vdd 0 lf
xbias en icp ivco vpre vdd 0 bias
{ring}
.control
op
print all
.endc
.end
"""
    name = f"{kind}_point" + (f"_{v_hold * 1e3:.2f}mv" if kind == "lock" else "")
    path = os.path.join(workdir, name + ".sp")
    open(path, "w").write(text)
    log = run_ngspice(path, os.path.join(workdir, name + ".log"))

    # subcircuit nodes and the nets between the blocks; the ring nodes take the kick instead. In lock
    # the filter's own complement of pre is high, so its preset value is left to the deck.
    nets = PFD_NETS | {"icp", "ivco", "vpre", "vctrl"}
    point = {}
    for name, value in re.findall(r"^([a-z][\w.]*) = ([-+0-9.eE]+)$", log, re.M):
        if re.match(r"xring\.r[123]$", name) or (kind == "lock" and name == "xlf.preb"):
            continue
        if "." in name or name in nets:
            point[name] = float(value)
    if "vctrl" not in point or len(point) < 20:
        die(f"no {kind} operating point; see {path[:-3]}.log")
    return point


def ring_kick(ring, vdd, settled):
    """.ic entries that start the ring. A switched-out bank plate is tied to its node while the node
    is low, so it takes its running level in the first cycles from either start. Runs that must start
    with the ring settled start every node low."""
    if settled:
        return [f"v({ring}.r1)=0", f"v({ring}.r2)=0", f"v({ring}.r3)=0"]
    return [f"v({ring}.r1)=0", f"v({ring}.r2)={vdd}"]


def ic_lines(point, inside, ring):
    ic = [f"v({name if name in CORE_PORTS else inside + name})={value:.6g}" for name, value in sorted(point.items())]
    ic += ring
    return "\n".join(".ic " + " ".join(ic[k:k + 6]) for k in range(0, len(ic), 6))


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


def deck(kind, run, ref_delay, t_rel, t_stop, out, point, v_hold=0.0, stim=(), t_dither=0.0, state=None):
    """kind: whole (pll_core from the preset, released at t_rel), locked (pll_core with pre low from
    the start), settle (PFD, pump, filter and bias on transistors, oscillator and divider fitted,
    released at t_rel) or situ (the blocks of pll_core with pre held high and the filter's preset input
    on a bench source at v_hold, for the ring's frequency in the loop's own deck). The discriminator
    runs (ten high) in every kind that has it. A situ run with out = None keeps every node's last value
    instead of waveforms; a locked run given that state starts from it."""
    vdd, band = run["vdd"], run["band"]
    lvl = lambda x: vdd if x else 0
    src, t_launch = p_sources(vdd, ref_delay, stim, t_dither)
    src += [driven(f"b{k}", f"b{k}", lvl(x)) for k, x in enumerate(bits(band, 3))]
    src += [driven(f"c{k}", f"c{k}", lvl(x)) for k, x in enumerate(bits(run["code"], 4))]
    half = 0.5 / FREF
    released = f"pwl(0 {vdd} {t_rel} {vdd} {t_rel + T_EDGE} 0)"
    blocks = """xpfd ref fb pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xbias en icp ivco vpre vdd 0 bias"""
    core = f""".include {os.path.join(ROOT, "blocks", "pll_core.spice")}
xcore ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd 0 pll_core
cout clk_out 0 200f
cq q 0 5f"""
    if kind in ("whole", "locked"):
        ring, inside = "xcore.xring", "xcore."
        body = f"""{driven("pre", "pre", released if kind == "whole" else 0)}
{driven("ten", "ten", vdd)}
{core}"""
        save = "v(ref) v(fb) v(vctrl) v(xcore.xlf.vz) v(clk_out) i(vdd)"
        if kind == "locked":
            save += " v(q)"
    elif kind == "settle":
        ring, inside = None, ""
        body = f"""{driven("pre", "pre", released)}
{blocks}
xlf vctrl vpre pre vdd 0 lf
{fitted_oscillator(run["params"], band, vdd)}"""
        save = "v(ref) v(fb) v(vctrl) v(xlf.vz) v(th) i(vdd)"
    elif kind == "situ":
        ring, inside = "xring", ""
        body = f"""{driven("pre", "pre", vdd)}
{driven("ten", "ten", vdd)}
vhold vhold 0 {v_hold}
{blocks}
xlf vctrl vhold pre vdd 0 lf
xring vctrl b0 b1 b2 ivco en ck vdd 0 ring
xmmd ck p0 p1 p2 p3 p4 fb vdd 0 mmd
xobuf ck clk_out vdd 0 obuf
xsdfd ck ref ten q vdd 0 sdfd
cout clk_out 0 200f
cq q 0 5f"""
        save = "v(clk_out) v(fb)"
        point = {k: v for k, v in point.items() if not k.startswith("xpfd.")}
    else:
        raise ValueError(kind)

    kick = ring_kick(ring, vdd, kind == "situ") if ring else ["v(th)=0"]
    if state and kind == "situ":
        point, kick = state, []
    elif state:
        point = {k: v for k, v in point.items() if k.startswith("xpfd.") or k in PFD_NETS} | state
        kick = []
    if out is None:
        save = ""
        analysis = f".tran {TSTEP} {t_stop} {t_stop - 3 * TSTEP} {TSTEP}"
        write = f"set filetype=ascii\nwrite {os.path.join(run['workdir'], 'state.raw')}"
    else:
        save = ".save " + save
        analysis = f".tran {TSTEP} {t_stop} 0 {TSTEP}"
        write = f"set wr_singlescale\nset wr_vecnames\nwrdata {os.path.join(run['workdir'], out)} {save[6:]}"
    text = f"""* loop bench: {kind} run, N = {N_DIV}, band {band}, pump code {run["code"]}
.include {run["header"]}
.include {run["netlist"]}
vdd vdd 0 {vdd}
{driven("ref", "ref", f"pulse(0 {vdd} {ref_delay} {T_EDGE} {T_EDGE} {half - T_EDGE} {1 / FREF})")}
{chr(10).join(src)}
{driven("en", "en", vdd)}
{body}
* logic input on fb (edge counter)
cfb fb 0 10f
{ic_lines(point, inside, kick)}
* gmin stepping fails on this deck after minutes; source stepping alone finds the point in seconds
.options method=trap gminsteps=0
{save}
{analysis}
.control
run
{write}
.endc
.end
"""
    return text, t_launch


def simulate(kind, run, name, t_stop, **options):
    text, t_launch = deck(kind, run, t_stop=t_stop, out=f"{name}.dat", **options)
    path = os.path.join(run["workdir"], f"{name}.sp")
    open(path, "w").write(text)
    t0 = time.time()
    run_ngspice(path, os.path.join(run["workdir"], f"{name}.log"))
    return read_waves(os.path.join(run["workdir"], f"{name}.dat")), t_launch, time.time() - t0


def situ_state(run, name, t_stop, point, v_hold, state=None):
    """Every node of a situ run at t_stop, for a run that starts from the state of a loop in lock; the
    inputs that the deck drives are left out. The fixed current's filter node (1.6 us) would keep the
    kick it takes when the ring starts, so it keeps its operating point, which is also its value in a
    loop that has run for long."""
    text, _ = deck("situ", run, ref_delay=2e-9, t_rel=0.0, t_stop=t_stop, out=None, point=point, v_hold=v_hold,
                   state=state)
    path = os.path.join(run["workdir"], f"{name}.sp")
    open(path, "w").write(text)
    run_ngspice(path, os.path.join(run["workdir"], f"{name}.log"))
    names, last = read_raw_last(os.path.join(run["workdir"], "state.raw"))
    found = {}
    for vector, value in zip(names, last):
        m = re.fullmatch(r"v\((.+)\)", vector) or re.fullmatch(r"([a-z][\w.]*)", vector)
        if not m or "#" in vector:
            continue
        node = m.group(1)
        if node in CORE_PORTS:
            if node in ("clk_out", "fb", "q", "vctrl"):
                found[node] = value
        elif node.startswith("x") and "." in node:
            if not node.startswith("xpfd.") and node != "xlf.preb":
                found[node] = value
        elif "_drv" not in node and node not in ("vdd", "vhold", "time") and node not in PFD_NETS:
            found[node] = value
    if len(found) < 100 or "xring.r1" not in found:
        die(f"{name}: {len(found)} nodes read from state.raw")
    for node in SLOW_NODES:
        if node not in point:
            die(f"{name}: the operating point has no {node}")
        found[node] = point[node]
    return found


def held_at(state, v_hold):
    """The state with the filter moved to v_hold."""
    return state | {node: v_hold for node in FILTER_NODES}


def read_raw_last(path):
    """Vector names and their last values from an ASCII raw file."""
    lines = open(path).read().split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        die(f"{path}: not an ASCII raw file")
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) < count + 1:
        die(f"{path}: no values")
    points = len(numbers) // (count + 1)
    last = numbers[(points - 1) * (count + 1):points * (count + 1)]
    return names, [float(x) for x in last[1:]]


def release_timing(kind, run, point):
    """Runs the deck with the preset held up to T_PRE_RUN and returns (reference delay, release time,
    divider period). The first reference edge after the release comes START_ERROR before a divider
    edge. Before the release the reference reaches only the held PFD and the discriminator, so the
    divider runs the same in the whole run, and its edges are carried on to the release at the same
    period."""
    wave, _, _ = simulate(kind, run, f"{kind}_pre", T_PRE_RUN, ref_delay=2e-9, t_rel=1.0, point=point)
    tf = crossings(wave["time"], wave["v(fb)"], run["vdd"] / 2)
    tf = tf[tf > T_RING_SETTLED]
    if len(tf) < 3:
        die(f"{kind}: too few divider edges before the release; see {kind}_pre.dat")
    period = float(np.mean(np.diff(tf[-3:])))
    t_fb = tf[-1] + period * np.ceil((T_REL + T_LEAD + START_ERROR - tf[-1]) / period)
    t_ref = t_fb - START_ERROR

    # the source's midpoint is half an edge after its delay
    delay = (t_ref - T_EDGE / 2) % (1 / FREF)
    return float(delay), float(t_ref - T_LEAD), period


def situ_frequency(run, name, v_hold, state):
    """The ring's frequency in the loop's own deck, the filter's preset holding vctrl at v_hold, from a
    state of the ring already running; and the times fb falls."""
    vdd = run["vdd"]
    wave, _, _ = simulate("situ", run, name, SITU_WINDOW[1], ref_delay=2e-9, t_rel=0.0, point={}, v_hold=v_hold,
                          state=held_at(state, v_hold))
    ck = crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
    ck = ck[(ck > SITU_WINDOW[0]) & (ck < SITU_WINDOW[1])]
    fall = crossings(wave["time"], -wave["v(fb)"], -vdd / 2)
    fall = fall[fall > SITU_WINDOW[0]]
    if len(ck) < 20 or not len(fall):
        die(f"{name}: too few clk_out or fb edges; see {name}.dat")
    return (len(ck) - 1) / (ck[-1] - ck[0]), fall


def locked_start(run, v_tuned, kvco):
    """Where a run started in lock begins. The loop's own deck with the filter's preset holding vctrl
    (situ) runs from the analog blocks' operating point until the ring has started, and its state is
    the start of the next runs. The ring's frequency there, at the tuned voltage and at the voltage the
    band's gain predicts, gives the lock voltage by a secant. A last situ run at that voltage ends just
    after fb falls, and the run in lock starts from its state with the PFD released and armed, so the
    divider's next period is a whole one. A run with the reference held low finds that divider edge
    (t_fb), against which run_in_lock places the first reference edge. Until that reference edge the
    PFD has seen no edge, so the run itself is the same."""
    header, netlist, vdd, band, code, workdir = (run[k] for k in ("header", "netlist", "vdd", "band", "code",
                                                                   "workdir"))
    target = N_DIV * FREF
    v0 = round(v_tuned, 5)
    point = operating_point("lock", header, netlist, vdd, band, code, workdir, v0)
    started = situ_state(run, "situ_start", SITU_START, point, v0)
    f0, _ = situ_frequency(run, "situ_a", v0, started)
    v1 = round(v0 + (target - f0) / kvco, 5)
    f1, fall = situ_frequency(run, "situ_b", v1, started)
    slope = (f1 - f0) / (v1 - v0) if abs(v1 - v0) > 0.2e-3 else kvco
    if not slope > 0:
        die(f"situ: the ring's frequency does not rise with vctrl ({f0:.6g} Hz at {v0} V, {f1:.6g} Hz at {v1} V)")
    v_lock = round(v1 + (target - f1) / slope, 5)

    state = situ_state(run, "situ_lock", float(fall[0]) + SNAP_AFTER_FB, point, v_lock, held_at(started, v_lock))
    point = operating_point("lock", header, netlist, vdd, band, code, workdir, v_lock)
    wave, _, _ = simulate("locked", run, "locked_first_fb", FIRST_FB_BY, ref_delay=1.0, t_rel=0.0, point=point,
                          state=state)
    tf = crossings(wave["time"], wave["v(fb)"], vdd / 2)
    if not len(tf):
        die(f"locked_first_fb: no divider edge within {FIRST_FB_BY * 1e9:.0f} ns")
    if tf[0] - LOCKED_ERROR - T_EDGE / 2 <= 0:
        die(f"locked_first_fb: the divider's first edge at {tf[0] * 1e9:.3f} ns leaves no room for the reference")
    return {"f_situ": float(f0), "f_situ_b": float(f1), "v_lock": v_lock, "point": point, "state": state,
            "t_fb": float(tf[0])}


def run_in_lock(run, name, start, cycles, error, stim=()):
    """A run from the start that locked_start found, its first reference edge `error` ahead of the
    divider's first edge. A stimulus dithers p from TEST_LEAD cycles on."""
    t_first = start["t_fb"] - error
    t_dither = t_first + TEST_LEAD / FREF
    wave, t_launch, wall = simulate("locked", run, name, t_first + (cycles + 0.5) / FREF,
                                    ref_delay=t_first - T_EDGE / 2, t_rel=0.0, point=start["point"],
                                    state=start["state"], stim=stim, t_dither=t_dither)
    return {"wave": wave, "t_first": t_first, "t_launch": t_launch, "t_dither": t_dither, "wall": wall}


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


def phase_errors(wave, half, t0, t1):
    """Reference edges after t0 and their divider edges counted on from the pair at the release, as
    the PFD counts them: a pull-in passes half a reference period, where the nearest edge would jump."""
    t = wave["time"]
    tr = crossings(t, wave["v(ref)"], half)
    tf = crossings(t, wave["v(fb)"], half)
    tr = tr[(tr > t0) & (tr < t1)]
    if len(tr) < 10 or len(tf) < 10:
        die("too few reference or divider edges after the release")
    first = int(np.argmin(np.abs(tf - tr[0])))
    count = min(len(tr), len(tf) - first)
    return tr[:count], tf[first:first + count] - tr[:count]


def spur_from_edges(edges, f_vco):
    """Reference spur from the residual of N_DIV-spaced ck edge times at fref (narrowband FM)."""
    n_cyc = (len(edges) - 1) // N_DIV * N_DIV
    k = np.arange(n_cyc + 1)
    tk = edges[: n_cyc + 1]
    res = tk - np.polyval(np.polyfit(k, tk, 1), k)
    ph = 2 * np.pi * k / N_DIV
    amp_t = 2 * np.hypot(np.mean(res * np.cos(ph)), np.mean(res * np.sin(ph)))
    return float(20 * np.log10(max(np.pi * amp_t * f_vco, 1e-12)))


def spur(wave, vdd, kvco, t0, t1):
    """Larger of the spur from the clock's period sequence and from vctrl's ripple at fref through the
    band's gain (narrowband FM), over [t0, t1]."""
    t = wave["time"]
    if "v(clk_out)" in wave:
        ck = crossings(t, wave["v(clk_out)"], vdd / 2)
    else:
        th = wave["v(th)"]
        ck = np.interp(np.arange(np.ceil(th[0]), np.floor(th[-1])), th, t)
    ck = ck[(ck > t0) & (ck < t1)]
    fig = {"fvco_ghz": float((len(ck) - 1) / (ck[-1] - ck[0]) / 1e9)}
    fig["spur_period_dbc"] = spur_from_edges(ck, fig["fvco_ghz"] * 1e9)
    t_end = t0 + np.floor((t1 - t0) * FREF) / FREF
    av = tone_amplitude(t, wave["v(vctrl)"], FREF, t0, t_end)
    fig["spur_vctrl_dbc"] = float(20 * np.log10(max(abs(kvco) * av / FREF / 2, 1e-12)))
    fig["spur_dbc"] = max(fig["spur_period_dbc"], fig["spur_vctrl_dbc"])
    return fig


def agreed_error(err, run_name):
    """Static phase error from the last SPE_CYCLES phase errors, given only where their mean agrees
    with that of the SPE_CYCLES before them."""
    try:
        err = np.asarray(err, dtype=float)
    except (TypeError, ValueError):
        die(f"{run_name}: the phase errors are not numbers")
    if err.ndim != 1 or len(err) < 2 * SPE_CYCLES:
        die(f"{run_name}: {err.size} cycles for the static phase error, {2 * SPE_CYCLES} wanted")
    if not np.all(np.isfinite(err[-2 * SPE_CYCLES:])):
        die(f"{run_name}: a phase error of the last {2 * SPE_CYCLES} cycles is not finite")
    earlier = float(np.mean(err[-2 * SPE_CYCLES:-SPE_CYCLES]) * 1e12)
    later = float(np.mean(err[-SPE_CYCLES:]) * 1e12)
    agree = abs(later - earlier) <= SPE_AGREE_PS
    fig = {"spe_earlier_ps": earlier, "spe_later_ps": later, "spe_change_ps": later - earlier,
           "spe_tolerance_ps": SPE_AGREE_PS, "spe_agree": 1 if agree else 0}
    if agree:
        fig["spe_ps"] = abs(later)
        fig["spe_signed_ps"] = later
    else:
        print(f"spe: withheld, the {run_name}'s last {SPE_CYCLES} cycles moved {later - earlier:+.1f} ps from the "
              f"{SPE_CYCLES} before them (tolerance {SPE_AGREE_PS:g} ps)")
    return fig


def with_error(fig, readings, run_name):
    """The readings of the judged window (spur, power), given only where the static phase error of the
    same window is."""
    if "spe_ps" in fig:
        return dict(readings)
    if readings:
        print(f"{', '.join(readings)}: withheld with the static phase error of the {run_name}")
    return {}


# LOOP RESPONSE

def loop_matrix(params, kvco, code):
    """The loop in lock as a linear system, from this run's block parameters. State: the phase error
    at the PFD (s, divider late positive), the C1 node and vctrl (V, from the lock point)."""
    r1, c1, c2 = (params[key][0] for key in ("r1_ohm", "c1_f", "c2_f"))
    icp = (params["icp_up_a"][code] + params["icp_dn_a"][code]) / 2 * params["pfd_charge_slope"][0]
    return np.array([[0.0, 0.0, -kvco / (N_DIV * FREF)],
                     [0.0, -1 / (r1 * c1), 1 / (r1 * c1)],
                     [icp * FREF / c2, 1 / (r1 * c2), -1 / (r1 * c2)]])


def time_constants(matrix):
    """The loop's time constants in reference cycles, slowest first (a complex pair gives one twice)."""
    rates = np.linalg.eigvals(matrix)
    if not np.all(rates.real < 0):
        die(f"the loop's linear model is not stable (eigenvalues {rates})")
    return sorted((float(-FREF / r.real) for r in rates), reverse=True)


def aligned_length(tau_cycles):
    """Reference cycles of the aligned run: SETTLE_TAUS slow time constants, then the judged ones."""
    return max(LOCKED_CYCLES, int(np.ceil(SETTLE_TAUS * tau_cycles)) + FIGURE_CYCLES)


def loop_response(matrix, state, cycles):
    """The linear loop's state at the given reference cycles after a start state."""
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.asarray(state, dtype=float))
    return np.real(vectors @ (weights[:, None] * np.exp(np.outer(rates, np.asarray(cycles, dtype=float) / FREF))))


def offset_left(matrix, cycles):
    """The share of a start offset (C1 and vctrl off the lock point together, no phase error) left on
    C1 at each of the given reference cycles by the loop's own response."""
    return loop_response(matrix, [0.0, 1.0, 1.0], cycles)[1]


def window_response(loop, wave, node, tr, err, start):
    """How settled the judged cycles (the last FIGURE_CYCLES of err, at the reference edges tr) are,
    from the cycle `start` on (the run's start in lock, or where a released run enters lock). Gives
    the loop's time constants, how many slow ones lie between the start and the judged cycles, the
    share of a start offset left on C1 there (tail ratio), the start's offset on C1 from the judged
    cycles, and the phase error that the linear loop's response leaves in the later window of the
    start's state (phase error, C1 and vctrl, each from its mean over the judged cycles)."""
    taus = loop["taus"]
    judged = len(err) - FIGURE_CYCLES
    t = wave["time"]
    marks = np.asarray(tr) - 0.25 / FREF
    vz, vctrl = np.interp(marks, t, wave[node]), np.interp(marks, t, wave["v(vctrl)"])
    state = [value[start] - np.mean(value[judged:]) for value in (np.asarray(err), vz, vctrl)]
    later = np.arange(len(err) - SPE_CYCLES, len(err)) - start
    return {"loop_tau_cycles": taus[0], "loop_tau_mid_cycles": taus[1], "loop_tau_fast_cycles": taus[2],
            "judged_after_taus": (judged - start) / taus[0],
            "tail_ratio": float(np.max(np.abs(offset_left(loop["matrix"], np.arange(judged, len(err)) - start)))),
            "start_offset_mv": float(state[1] * 1e3),
            "spe_tail_model_ps": float(np.mean(loop_response(loop["matrix"], state, later)[0]) * 1e12)}


def filter_drift(wave, node, edges, c1, c2):
    """C1's drift over the reference edges given and the net pump current it implies, read a quarter
    period before each edge, where the pump is off."""
    t = wave["time"]
    marks = np.asarray(edges) - 0.25 / FREF
    vz = np.interp(marks, t, wave[node])
    charge = c1 * vz + c2 * np.interp(marks, t, wave["v(vctrl)"])
    return {"c1_drift_mv_us": float(np.polyfit(marks, vz, 1)[0] * 1e-3),
            "net_pump_na": float(np.polyfit(marks, charge, 1)[0] * 1e9)}


def settling(wave, vdd, loop, t_rel, window, name, power_key=None):
    """Start error, lock, static phase error and spur of a run released at t_rel with a phase error,
    judged over the window (from the release), and its power where power_key names it. Locked means
    every cycle's phase error in the window under LOCK_PS and vctrl's drift across it under
    VSETTLE_MV."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    half = vdd / 2
    t_lock, t_stop = t_rel + window[0], t_rel + window[1]
    fig = {}

    # start error and lock time
    tr_all, e_all = phase_errors(wave, half, t_rel, t_stop - 5e-9)
    fig["start_error_ns"] = float(e_all[0] * 1e9)
    fig["error_peak_ns"] = float(e_all[np.argmax(np.abs(e_all))] * 1e9)
    bad = np.nonzero(np.abs(e_all) >= LOCK_PS * 1e-12)[0]
    if not len(bad):
        die("the first pair after the release is already within the lock bound: no phase step")
    if bad[-1] + 1 < len(tr_all):
        fig["lock_time_us"] = float((tr_all[bad[-1] + 1] - t_rel) * 1e6)

    # settled window
    err = e_all[tr_all > t_lock]
    span = t_stop - t_lock
    v_a = window_mean(t, vctrl, t_lock, t_lock + span / 5)
    v_b = window_mean(t, vctrl, t_stop - span / 5, t_stop)
    locked = bool(np.all(np.abs(err) < LOCK_PS * 1e-12) and abs(v_b - v_a) * 1e3 < VSETTLE_MV)
    fig["lock_ok"] = 1 if locked else 0
    fig["err_max_ps"] = float(np.max(np.abs(err)) * 1e12)
    fig["vctrl_lock_v"] = float(v_b)
    fig["vctrl_drift_mv"] = float((v_b - v_a) * 1e3)

    # static phase error, and how far the loop's own tail has run out by its cycles
    fig.update(agreed_error(err, f"{name} run"))
    if not locked:
        for key in ("spe_ps", "spe_signed_ps"):
            fig.pop(key, None)
    entry = bad[-1] + 1
    judged = len(e_all) - FIGURE_CYCLES
    fig["lock_cycles"] = int(entry)
    fig["judged_from_cycles"] = int(judged)
    node = next(key for key in wave if key.endswith("xlf.vz)"))
    if entry <= judged:
        fig.update(window_response(loop, wave, node, tr_all, e_all, entry))
        needed = entry + np.ceil(SETTLE_TAUS * loop["taus"][0]) + FIGURE_CYCLES
        fig["end_needed_us"] = float((tr_all[0] - t_rel + needed / FREF) * 1e6)

    # The release is the step, so the judged cycles must lie SETTLE_TAUS slow time constants after it,
    # as the runs started in lock count from their start.
    fig["judged_after_release_taus"] = float((tr_all[judged] - t_rel) * FREF / loop["taus"][0])
    if fig["judged_after_release_taus"] < SETTLE_TAUS and "spe_ps" in fig:
        print(f"spe: withheld, the {name} run's judged cycles start {fig['judged_after_release_taus']:.2f} slow "
              f"time constants after the release, {SETTLE_TAUS} wanted")
        for key in ("spe_ps", "spe_signed_ps"):
            fig.pop(key)
    fig.update(filter_drift(wave, node, tr_all[judged:], loop["c1"], loop["c2"]))

    # spur and power of the same window
    readings = spur(wave, vdd, loop["kvco"], t_lock, t_stop)
    fig["fvco_ghz"] = readings.pop("fvco_ghz")
    if power_key:
        readings[power_key] = power(wave, vdd, t_lock, t_stop)
    fig.update(with_error(fig, readings, f"{name} run"))
    return fig, tr_all, e_all


def power(wave, vdd, t0, t1):
    return float(window_mean(wave["time"], -wave["i(vdd)"] * vdd, t0, t1) * 1e3)


def test_mode(wave, vdd, stim, t_launch, latency):
    """Discriminator count against the dither. The word launched at ref's fall in period m sets the
    divider period `latency` fb edges later, and the q taken at the ref edge that ends it carries it.
    The count is that of ring cycles between the window's two ref edges, so besides the dither it
    holds the ring's phase change across the window, which the loop has not pulled back by its end."""
    t = wave["time"]
    tr = crossings(t, wave["v(ref)"], vdd / 2)
    k0 = int(np.searchsorted(tr, t_launch)) + latency
    k1 = k0 + len(stim) + TEST_TAIL
    if k1 + 1 > len(tr):
        die("test mode: the run ends before the discriminator window")

    # q holds the sample of a ref edge from ref's fall on, so it is read three quarters of a period on
    q = np.interp(tr[k0 - 1:k1] + 0.75 / FREF, t, wave["v(q)"]) > vdd / 2
    ones = int(np.sum(q[1:] ^ q[:-1] ^ bool(N_DIV & 1)))
    dither = int(np.sum(np.asarray(stim) - N_DIV))

    _, fb_late = phase_errors(wave, vdd / 2, tr[k0 - 1] - 0.5 / FREF, tr[k1 - 1] + 0.5 / FREF)
    phase_ck = (fb_late[0] - fb_late[-1]) * N_DIV * FREF
    return {"testmode_cycles": len(stim), "testmode_ones": ones, "dither_ones": dither,
            "testmode_phase_ck": phase_ck, "testmode_ones_err": abs(ones - dither - phase_ck)}


def locked_edges(wave, vdd, t_first, cycles, name):
    """The first cycles + 1 reference edges of a run in lock, the divider edges and each reference
    edge's phase error."""
    t = wave["time"]
    tr = crossings(t, wave["v(ref)"], vdd / 2)
    tr = tr[tr > t_first - 1e-9]
    if len(tr) < cycles + 1:
        die(f"{name} run: {len(tr)} reference edges, {cycles + 1} wanted")
    tr = tr[: cycles + 1]
    tf = crossings(t, wave["v(fb)"], vdd / 2)
    return tr, tf, nearest_edges(tf, tr) - tr


def lock_check(wave, vdd, t_first, c1, c2):
    """The first SIGN_CYCLES reference cycles of a run started in lock with a phase error: one divider
    edge and N_DIV ck edges a period, and in every period whose phase error clears LOCKED_FLOOR_PS the
    filter's net charge has its sign."""
    t = wave["time"]
    tr, tf, err = locked_edges(wave, vdd, t_first, SIGN_CYCLES, "locked")
    ck = crossings(t, wave["v(clk_out)"], vdd / 2)
    fig = {"locked_error_first_ps": float(err[0] * 1e12)}

    # counts and filter charge from a quarter period before each reference edge
    marks = tr[: SIGN_CYCLES + 1] - 0.25 / FREF
    fb_count = np.diff(np.searchsorted(tf, marks))
    ck_count = np.diff(np.searchsorted(ck, marks))
    vz = wave["v(xcore.xlf.vz)"]
    charge = np.diff(c1 * np.interp(marks, t, vz) + c2 * np.interp(marks, t, wave["v(vctrl)"]))
    first = err[:SIGN_CYCLES]
    judged = np.abs(first) > LOCKED_FLOOR_PS * 1e-12
    agree = np.sign(charge[judged]) == np.sign(first[judged])
    right_count = bool(np.all(fb_count == 1) and abs(int(np.sum(ck_count)) - N_DIV * SIGN_CYCLES) <= 1)
    right_sign = bool(np.sum(judged) >= 3 and np.all(agree))
    fig.update({"locked_ck_count": int(np.sum(ck_count)), "locked_fb_count": int(np.sum(fb_count)),
                "locked_sign_cycles": int(np.sum(judged)), "locked_sign_right": int(np.sum(agree)),
                "locked_ok": 1 if right_count and right_sign else 0})
    return fig


def locked_figures(wave, vdd, loop, t_first, cycles, name):
    """The last FIGURE_CYCLES reference cycles of a run in lock: static phase error, how settled they
    are, C1's drift, spur and power."""
    tr, _, err = locked_edges(wave, vdd, t_first, cycles, name)
    last = err[-FIGURE_CYCLES - 1:-1]
    t0, t1 = tr[-FIGURE_CYCLES - 1], tr[-1]
    fig = {"aligned_cycles": cycles}
    fig.update(agreed_error(last, f"{name} run"))
    fig["locked_err_max_ps"] = float(np.max(np.abs(last)) * 1e12)
    node = "v(xcore.xlf.vz)"
    fig.update(window_response(loop, wave, node, tr[:-1], err[:-1], 0))
    fig.update(filter_drift(wave, node, tr[-FIGURE_CYCLES - 1:], loop["c1"], loop["c2"]))
    readings = spur(wave, vdd, loop["kvco"], t0, t1)
    fig["fvco_ghz"] = readings.pop("fvco_ghz")
    readings["power_ten_mw"] = power(wave, vdd, t0, t1)
    fig.update(with_error(fig, readings, f"{name} run"))
    return fig


def loop_of(params, kvco):
    """The linear loop of this run's block parameters, at the preset code."""
    matrix = loop_matrix(params, kvco, CODE)
    return {"matrix": matrix, "taus": time_constants(matrix), "kvco": kvco, "c1": params["c1_f"][0],
            "c2": params["c2_f"][0]}


# BLOCKS AND MODEL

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
    """The logic's test-mode words after its entry ramp, so the window dithers at full depth."""
    text = model(params_path, "stim", "--n", N_DIV, "--skip", STIM_ENTRY, "--cycles", cycles)
    words = [int(x) for x in text.split()]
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


def model_compare(params_path, band, code, start_error_ns, e_all, workdir, tag):
    """The model's release from vpre against the run's per-cycle phase error: the largest difference
    as a share of the run's largest phase error (the size of the step, a frequency and a phase step
    together) and of the start error alone. The model's start error counts a late reference as
    positive."""
    out = os.path.join(workdir, f"model_{tag}.txt")
    model(params_path, "release", "--n", N_DIV, "--band", band, "--code", code,
          "--start-error-ns", f"{-start_error_ns:.4f}", "--cycles", len(e_all), "--out", out)
    rows = np.loadtxt(out, ndmin=2)
    if len(rows) < len(e_all):
        die(f"model_{tag}.txt: {len(rows)} cycles, {len(e_all)} wanted")
    diff = float(np.max(np.abs(rows[: len(e_all), 2] - e_all)))
    return diff / float(np.max(np.abs(e_all))) * 100, diff / abs(start_error_ns * 1e-9) * 100


# MAIN

def show(fig):
    for key, val in fig.items():
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    sys.stdout.flush()


def main():
    global N_DIV
    ap = argparse.ArgumentParser(description="Bench loop: the core at N (19 unless given), released from its "
                                 "preset.")
    ap.add_argument("--n", type=int, default=int(os.environ.get("JAVSPECPLL_LOOP_N", N_DIV)),
                    help="division ratio, 10 to 19 (default: JAVSPECPLL_LOOP_N, else 19)")
    N_DIV = ap.parse_args().n
    if not 10 <= N_DIV <= 19:
        die(f"N = {N_DIV} is outside 10 to 19")
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    whole = env("SIGNOFF_CORNER") == "tt"
    slots.priority = whole
    t_start = time.time()

    # BAND AND BLOCK PARAMETERS
    # The band is the one nearest N x fref at vpre, as the search counts it, from a deck of this run.
    # The rest of the block measurement runs beside the whole run, which needs only the band.
    vpre, fbands = preset_bands(header, netlist, vdd, workdir)
    band = min(fbands, key=lambda b: abs(fbands[b] - N_DIV * FREF))
    for b in sorted(fbands):
        print(f"fpre_b{b}_ghz = {fbands[b] / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"release_freq_error_pct = {(fbands[band] / (N_DIV * FREF) - 1) * 100:.3f}")
    run = dict(header=header, netlist=netlist, vdd=vdd, band=band, code=CODE, workdir=workdir)
    params_path = os.path.join(workdir, "params.txt")
    runs = {}

    def measured():
        measure(header, netlist, vdd, workdir)
        if not os.path.isfile(params_path):
            die("the block measurement wrote no params.txt")
        run["params"] = read_params(params_path)
        runs["measured_s"] = time.time() - t_start

    def released(kind, window):
        point = operating_point("preset" if kind == "whole" else "settle", header, netlist, vdd, band, CODE,
                                workdir, 0.0)
        delay, t_rel, period = release_timing(kind, run, point)
        wave, _, wall = simulate(kind, run, kind, t_rel + window[1], ref_delay=delay, t_rel=t_rel, point=point)
        runs[kind] = (wave, t_rel, period, wall)

    def started_in_lock(stim=()):
        params = run["params"]
        v_tuned, kvco = lock_voltage(params, band)
        start = locked_start(run, v_tuned, kvco)
        runs["start"] = start
        if stim:
            latency = int(params["div_latency_periods"][0])
            cycles = TEST_LEAD + len(stim) + latency + TEST_TAIL + 2
            runs["locked"] = run_in_lock(run, "locked", start, cycles, LOCKED_ERROR, stim)
            return

        # Two runs from the same start. The one with the divider late carries the count and sign check,
        # and the one with the edges aligned gives the figures, so its C1 holds no charge from the
        # planted error, which the loop would take out only with R1 C1. The secant start still lies
        # up to about a millivolt from the loop's own lock point, so the aligned run lasts SETTLE_TAUS
        # of the loop's slow time constants (this run's R1, C1, C2, Icp and Kvco) before its judged
        # cycles.
        cycles = aligned_length(loop_of(params, kvco)["taus"][0])

        def late():
            runs["locked"] = run_in_lock(run, "locked", start, SIGN_CYCLES + 1, LOCKED_ERROR)

        def aligned():
            runs["aligned"] = run_in_lock(run, "aligned", start, cycles, 0.0)
            runs["aligned"]["cycles"] = cycles

        side_by_side([late, aligned])

    def beside_whole():
        measured()
        runs["stim"] = stimulus(params_path, TEST_CYCLES)

        def step_tuning():
            runs["tuning"] = tuning_at_loop_step(params_path, band, header, netlist, vdd, workdir)

        side_by_side([lambda: started_in_lock(runs["stim"]), step_tuning])

    if whole:
        side_by_side([lambda: released("whole", WHOLE_WINDOW), beside_whole])
    else:
        measured()
        side_by_side([lambda: released("settle", SETTLE_WINDOW), started_in_lock])
    params = run["params"]
    v_tuned, kvco = lock_voltage(params, band)
    loop = loop_of(params, kvco)
    latency = int(params["div_latency_periods"][0])
    print(f"wall_blocks_s = {runs['measured_s']:.0f}")
    print(f"band_from_curves = {band_choice(params)[0]}")
    print(f"kvco_band_mhz_v = {kvco / 1e6:.1f}")
    print(f"vctrl_tuned_v = {v_tuned:.4f}")

    if whole:
        # every block on transistors from the preset to the settled window, and beside it a run started
        # in lock that dithers p in test mode
        stim = runs["stim"]
        wave, t_rel, fb_period, wall = runs["whole"]
        print(f"release_us = {t_rel * 1e6:.4f}")
        print(f"fb_preset_period_ns = {fb_period * 1e9:.4f}")
        print(f"release_freq_error_run_pct = {(1 / (fb_period * FREF) - 1) * 100:.3f}")
        fig, tr_all, e_all = settling(wave, vdd, loop, t_rel, WHOLE_WINDOW, "whole", "power_mw")
        show(fig)
        if "end_needed_us" in fig:
            print(f"window: the judged cycles start {fig['judged_after_release_taus']:.2f} slow time constants "
                  f"after the release and {fig['judged_after_taus']:.2f} after the run enters lock (cycle "
                  f"{fig['lock_cycles']}); {SETTLE_TAUS} after lock would end the run "
                  f"{fig['end_needed_us']:.2f} us after the release, against {WHOLE_WINDOW[1] * 1e6:g} us")
        print(f"run: whole (every block on transistors, from the preset at vpre, ten high, window "
              f"{WHOLE_WINDOW[0] * 1e6:g}-{WHOLE_WINDOW[1] * 1e6:g} us after the release) gave every figure above")
        print(f"wall_whole_s = {wall:.0f}")

        start, locked = runs["start"], runs["locked"]
        wave = locked["wave"]
        test_fig = test_mode(wave, vdd, stim, locked["t_launch"], latency)
        test_fig["power_ten_dither_mw"] = power(wave, vdd, locked["t_dither"], wave["time"][-1])
        print(f"f_situ_ghz = {start['f_situ'] / 1e9:.5f}")
        print(f"f_situ_b_ghz = {start['f_situ_b'] / 1e9:.5f}")
        print(f"vctrl_locked_start_v = {start['v_lock']:.5f}")
        show(test_fig)
        print("run: locked (every block on transistors, started in lock from initial conditions, ten high, "
              "p dithered by the logic's stimulus) gave the testmode_ figures and power_ten_dither_mw")
        print(f"wall_locked_s = {locked['wall']:.0f}")
    else:
        # settling with the oscillator and divider fitted, and beside it a run started in lock on transistors
        wave, t_rel, fb_period, wall = runs["settle"]
        print(f"release_us = {t_rel * 1e6:.4f}")
        print(f"release_freq_error_run_pct = {(1 / (fb_period * FREF) - 1) * 100:.3f}")
        fig, tr_all, e_all = settling(wave, vdd, loop, t_rel, SETTLE_WINDOW, "settle")
        settled = fig.pop("lock_ok")
        window_keys = ("spe_", "spur_", "fvco_", "loop_", "judged_", "tail_", "end_", "c1_", "net_", "start_offset")
        for key in [k for k in fig if k.startswith(window_keys)]:
            fig["settle_" + key] = fig.pop(key)
        show(fig)
        print(f"lock_settle_ok = {settled}")
        print(f"run: settle (PFD, pump, filter and bias on transistors, oscillator and divider fitted to this "
              f"run's tuning of the band, from the preset at vpre, window {SETTLE_WINDOW[0] * 1e6:g}-"
              f"{SETTLE_WINDOW[1] * 1e6:g} us after the release) gave every figure above")
        print(f"wall_settle_s = {wall:.0f}")

        start, locked, aligned = runs["start"], runs["locked"], runs["aligned"]
        check = lock_check(locked["wave"], vdd, locked["t_first"], params["c1_f"][0], params["c2_f"][0])
        print(f"f_situ_ghz = {start['f_situ'] / 1e9:.5f}")
        print(f"f_situ_b_ghz = {start['f_situ_b'] / 1e9:.5f}")
        print(f"vctrl_locked_start_v = {start['v_lock']:.5f}")
        show(check)
        print(f"run: locked (every block on transistors with the extracted ring, started in lock from initial "
              f"conditions with the divider {LOCKED_ERROR * 1e12:.0f} ps late, ten high, {SIGN_CYCLES + 1} "
              f"reference cycles) gave the figures above from its first {SIGN_CYCLES}")
        print(f"wall_locked_s = {locked['wall']:.0f}")

        figures = locked_figures(aligned["wave"], vdd, loop, aligned["t_first"], aligned["cycles"], "aligned")
        show(figures)
        print(f"run: aligned (the same start with the reference and divider edges aligned, {aligned['cycles']} "
              f"reference cycles, {SETTLE_TAUS} slow time constants and {FIGURE_CYCLES}) gave the figures above "
              f"from its last {FIGURE_CYCLES} cycles")
        print(f"wall_aligned_s = {aligned['wall']:.0f}")
        fig["lock_ok"] = 1 if settled and check["locked_ok"] else 0
        print(f"lock_ok = {fig['lock_ok']}")

    # model comparison over the settling, on the same release from vpre
    window = WHOLE_WINDOW if whole else SETTLE_WINDOW
    settle = tr_all < tr_all[0] + window[1] - 10e-9
    if whole:
        step_path, step_freq = runs["tuning"]
        f_v = float(np.interp(v_tuned, TUNE_V, params[f"tune_b{band}_hz"]))
        f_v_step = float(np.interp(v_tuned, TUNE_V, step_freq))
        print(f"tuning_loop_step_pct = {(f_v_step / f_v - 1) * 100:.4g}")
        fine = model_compare(params_path, band, CODE, fig["start_error_ns"], e_all[settle], workdir, "fine")
        print(f"model_err_fine_tuning_pct = {fine[0]:.4g}")
        err_pct, err_start_pct = model_compare(step_path, band, CODE, fig["start_error_ns"], e_all[settle],
                                               workdir, "step")
    else:
        err_pct, err_start_pct = model_compare(params_path, band, CODE, fig["start_error_ns"], e_all[settle],
                                               workdir, "fine")
    print(f"model_err_pct = {err_pct:.4g}")
    print(f"model_err_start_pct = {err_start_pct:.4g}")
    print(f"run: {'whole' if whole else 'settle'} gave model_err_pct (largest difference of the per-cycle phase "
          "error as a share of the run's largest phase error) and model_err_start_pct (as a share of the start "
          "error alone)"
          + (", the model with the band's curve at the run's 40 ps step; model_err_fine_tuning_pct with the "
             "tuning decks' 50 steps a cycle" if whole else ""))
    print(f"wall_s = {time.time() - t_start:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if not fig["lock_ok"]:
        print("pll.py: no lock in the settled window", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        die(str(error))
