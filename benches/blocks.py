#!/usr/bin/env python3
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "pllmodel")
FREF = 50e6
SETTLE = 35e-9
TUNE_SETTLE = 20e-9     # kick to the first measured period, within 0.03 % of a 35 ns wait
TUNE_V = [round(0.2 + 0.1 * k, 2) for k in range(9)]
PFD_OFFSETS_NS = [-2.0, -1.0, -0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5, 1.0, 2.0]
PFD_WARMUP = 2          # reference periods at zero offset before the first measured one
PFD_CODE = 6
DIV_N = 19
DIV_FCK = DIV_N * FREF
DIV_FIRST_BY = 80e-9    # two fb edges by then: the first period from the uic start can run at N = 31
EDGE = 200e-12          # edges of ref, fb, the controls and the ring node
SOURCE_OHM = 200        # source impedance of ref, fb and the controls
# the ring's sum diode alone, for decks without the ring (same device as in blocks/ring.spice)
IVCO_LOAD = "xsum ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48"

PARAM_KEYS = ["corner", "vdd", "temp", "fref", "vpre", "bias_start_s", "r1_ohm", "c1_f", "c2_f", "tune_v"]
PARAM_KEYS += [f"tune_b{b}_hz" for b in range(8)]
PARAM_KEYS += ["icp_up_a", "icp_dn_a", "pfd_charge_slope", "pfd_charge_offset_s", "pfd_reset_s",
               "div_delay_s", "div_latency_periods"]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"failed!|measure .* failed|Transient op started", re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def run_deck(workdir, name, body, header, netlist):
    """Write NAME.sp, run it and return its log; any error or failed measure raises."""
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    notes = os.path.join(workdir, name + ".err.log")
    with open(deck, "w") as f:
        f.write(f"* blocks: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    # ngspice's notes (stderr) have their own file: written into the log they can split an echoed
    # value's line, as gmin stepping's notes did in the extracted pump's operating points.
    with slots.slot(), open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=err, cwd=workdir)
    text = open(log).read()
    bad = ERROR.search(text + "\n" + open(notes).read())
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"deck {deck} failed ({reason}); see {log}")
    return text


def values(text, deck, names):
    """The echoed `name = number` lines of a log; every name asked for must be there and finite."""
    found = {m.group(1): m.group(2) for m in VALUE.finditer(text)}
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"deck {deck}: no value for {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise BenchError(f"deck {deck}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(out[name]):
            raise BenchError(f"deck {deck}: {name} = {found[name]}")
    return out


def code_sources(code, vdd, prefix="c"):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {vdd * b}" for k, b in enumerate(bits(code, 4)))


# TUNING CURVES

def tuning_circuit(band, vdd, vctrl):
    """Bias and ring with the band's bits and vctrl from sources, the ring kicked."""
    b = bits(band, 3)
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {vdd * b[0]}
vb1 b1 0 {vdd * b[1]}
vb2 b2 0 {vdd * b[2]}
vvc vctrl 0 {vctrl}
xbias en icp ivco vpre vdd 0 bias
* the pump's iref input, a PMOS diode
xiref icp icp vdd vdd sg13_lv_pmos w=20u l=2u
xring vctrl b0 b1 b2 ivco en ck vdd 0 ring
* 30 fF stands for the mmd, sdfd and obuf inputs. The tap buffer shields the ring nodes: the real
* blocks there moved the frequency by a few ppm and took seven times as long to simulate.
cck ck 0 30f
.ic v(xring.r1)=0 v(xring.r2)=0 v(xring.r3)=0
.options method=trap"""


def tune_deck(band, vdd, max_step=None):
    """Bias and ring, vctrl from a source stepped down the grid, one kicked transient a point with the
    periods read from TUNE_SETTLE on. The step is 50 a cycle unless max_step is given.
    Each point starts from its own operating point. A staircase on vctrl in one transient read up
    to 0.25 % fast at 0.2 V, because every ivco step couples through Xfout's gate-drain capacitance
    into the bias block's filter node fg (about 6.5 us), which keeps the charge."""
    n = len(TUNE_V)
    grid = " ".join(str(v) for v in TUNE_V)
    return f"""{tuning_circuit(band, vdd, TUNE_V[-1])}
.control
compose grid values {grid}
let freq = vector({n})*0
let fstep = 2e9
let flong = 0.32e9
let k = {n - 1}
while k >= 0
  let vv = grid[k]
  alter vvc dc = $&vv
  let tstep = {max_step if max_step else "1/(50*fstep)"}
  let tstop = {TUNE_SETTLE} + 8/flong
  tran $&tstep $&tstop 0 $&tstep
  meas tran ta when v(ck)={vdd / 2} rise=1 td={TUNE_SETTLE}
  meas tran tb when v(ck)={vdd / 2} rise=7 td={TUNE_SETTLE}
  let fk = 6/(tb - ta)
  let freq[k] = fk
  echo "f_$&k = $&fk"
  let fstep = fk*1.1
  let flong = fk/1.3
  let k = k - 1
end
.endc"""


def measure_tune(band, ctx, max_step=None):
    name = f"tune_b{band}" if max_step is None else f"tune_b{band}_step{max_step * 1e12:.0f}ps"
    text = run_deck(ctx["dir"], name, tune_deck(band, ctx["vdd"], max_step), ctx["header"], ctx["netlist"])
    got = values(text, name, [f"f_{k}" for k in range(len(TUNE_V))])
    freq = [got[f"f_{k}"] for k in range(len(TUNE_V))]
    if min(freq) <= 0:
        raise BenchError(f"deck {name}: a frequency is not positive")
    return {f"tune_b{band}_hz": freq}


# ---------------- BIAS START-UP ----------------

def bias_deck(vdd):
    """en rises at 20 ns; icp runs into the real pump's iref, ivco into the ring's sum diode."""
    return f"""vdd vdd 0 {vdd}
vens ens 0 pwl(0 0 20n 0 {20e-9 + EDGE} {vdd})
ren ens en {SOURCE_OHM}
vlo lo 0 0
vhi hi 0 {vdd}
vpre pre 0 {vdd}
xbias en icpb ivco vpre vdd 0 bias
vicp icpb icp 0
xcp lo hi lo hi lo hi hi lo icp en vctrl vdd 0 cp
xlf vctrl vpre pre vdd 0 lf
* the ring's sum diode alone, so the run needs no ring-rate steps
{IVCO_LOAD}
.options method=trap
.control
tran 1n 600n 0 0.1n uic
meas tran ifinal avg i(vicp) from=500n to=600n
let ierr = abs(i(vicp)/ifinal - 1)
meas tran tlast when ierr=0.01 cross=last
meas tran ten when v(en)={vdd / 2} rise=1
let bias_start_s = tlast - ten
let icp_final_a = -ifinal
echo "bias_start_s = $&bias_start_s"
echo "icp_final_a = $&icp_final_a"
.endc"""


def measure_bias(ctx):
    text = run_deck(ctx["dir"], "bias", bias_deck(ctx["vdd"]), ctx["header"], ctx["netlist"])
    got = values(text, "bias", ["bias_start_s", "icp_final_a"])
    return {"bias_start_s": got["bias_start_s"], "bias_icp_a": abs(got["icp_final_a"])}


# PUMP CURRENT PER CODE

def icp_deck(vdd):
    """DC points: vpre first, then vctrl held at it, each code with UP and then DN on."""
    lines = []
    for code in range(16):
        for k, b in enumerate(bits(code, 4)):
            lines.append(f"alter vc{k} dc = {vdd * b}")
        lines += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
                  "op", "let iup = i(vvc)", f'echo "iup_{code} = $&iup"',
                  "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                  "op", "let idn = -i(vvc)", f'echo "idn_{code} = $&idn"']
    steps = "\n".join(lines)
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{code_sources(0, vdd)}
vvc vctrl 0 {vdd / 2}
xbias en icp ivco vpre vdd 0 bias
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
xlf vctrl vpre lo vdd 0 lf
xring vctrl lo lo lo ivco en ck vdd 0 ring
.control
op
let vp = v(vpre)
echo "vpre = $&vp"
alter vvc dc = $&vp
{steps}
.endc"""


def measure_icp(ctx):
    text = run_deck(ctx["dir"], "icp", icp_deck(ctx["vdd"]), ctx["header"], ctx["netlist"])
    names = ["vpre"] + [f"iup_{c}" for c in range(16)] + [f"idn_{c}" for c in range(16)]
    got = values(text, "icp", names)
    up = [got[f"iup_{c}"] for c in range(16)]
    dn = [got[f"idn_{c}"] for c in range(16)]
    if min(up + dn) <= 0:
        raise BenchError("deck icp: a pump current has the wrong sign")
    return {"vpre": got["vpre"], "icp_up_a": up, "icp_dn_a": dn}


# PFD AND PUMP CHARGE

def pfd_deck(vdd):
    """ref and fb through the source impedance, pump at the preset code into vctrl held at vpre.
    Reference edges every period from 5 ns. fb runs PFD_WARMUP periods at zero offset, then one
    period at each offset, and each period's charge is integrated from 5 ns before its reference
    edge."""
    period = 1 / FREF
    high = period / 2 - EDGE
    sequence = [0.0] * PFD_WARMUP + [d * 1e-9 for d in PFD_OFFSETS_NS]
    points = ["0 0"]
    for k, offset in enumerate(sequence):
        rise = 5e-9 + k * period + offset
        points.append(f"{rise:.12g} 0 {rise + EDGE:.12g} {vdd} {rise + EDGE + high:.12g} {vdd} "
                      f"{rise + 2 * EDGE + high:.12g} 0")
    fb = " ".join(points)

    lines = []
    for k, offset in enumerate(PFD_OFFSETS_NS):
        edge = 5e-9 + (PFD_WARMUP + k) * period
        lines += [f"meas tran q{k} integ i(vvc) from={edge - 5e-9:.12g} to={edge + 15e-9:.12g}",
                  f'echo "charge_{k} = $&q{k}"']
        # UP steers current into vctrl while upb is low, DN while dn is high
        if offset == 0.0:
            for side, gate, on, off in (("up", "upb", "fall", "rise"), ("dn", "dn", "rise", "fall")):
                lines += [f"meas tran {side}r when v({gate})={vdd / 2} {on}=1 td={edge - 3e-9:.12g}",
                          f"meas tran {side}f when v({gate})={vdd / 2} {off}=1 td={edge - 3e-9:.12g}"]
            lines += ["let overlap = min(upf, dnf) - max(upr, dnr)", 'echo "overlap = $&overlap"']
    measures = "\n".join(lines)
    tstop = 5e-9 + len(sequence) * period
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vrsts rsts 0 pwl(0 {vdd} 2n {vdd} {2e-9 + EDGE} 0)
rrst rsts rst {SOURCE_OHM}
vrefs refs 0 pulse(0 {vdd} 5n {EDGE} {EDGE} {high} {period})
vfbs fbs 0 pwl({fb})
rref refs ref {SOURCE_OHM}
rfb fbs fb {SOURCE_OHM}
{code_sources(PFD_CODE, vdd)}
vvc vctrl 0 {vdd / 2}
xbias en icp ivco vpre vdd 0 bias
{IVCO_LOAD}
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 cp
* the discriminator's ref input, idle
xsdfd lo ref lo q vdd 0 sdfd
.options method=trap
.control
op
let vp = v(vpre)
alter vvc dc = $&vp
tran 10p {tstop:.12g} 0 20p
{measures}
.endc"""


def measure_pfd(ctx):
    text = run_deck(ctx["dir"], "pfd", pfd_deck(ctx["vdd"]), ctx["header"], ctx["netlist"])
    names = [f"charge_{k}" for k in range(len(PFD_OFFSETS_NS))] + ["overlap"]
    got = values(text, "pfd", names)
    charge = [got[f"charge_{k}"] for k in range(len(PFD_OFFSETS_NS))]
    return {"pfd_charge": charge, "pfd_overlap": got["overlap"]}


# DIVIDER DELAY AND LATENCY

def div_deck(vdd, words, tstop, out):
    """mmd on a 0.95 GHz ck with the sdfd and obuf on ck and the pfd on fb; words holds (time, N)
    pairs, the first at time 0."""
    period = 1 / DIV_FCK
    sources = []
    for k in range(5):
        level = vdd * bits(words[0][1], 5)[k]
        points = [f"0 {level}"]
        for t, n in words[1:]:
            new = vdd * bits(n, 5)[k]
            points.append(f"{t} {level} {t + EDGE} {new}")
            level = new
        sources.append(f"vps{k} ps{k} 0 pwl({' '.join(points)})\nrp{k} ps{k} p{k} {SOURCE_OHM}")
    sources = "\n".join(sources)
    return f"""vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* ck from two inverters of the ring's tap-buffer sizes, driven by a ramp like the ring node
vring ring 0 pulse(0 {vdd} 0.1n {EDGE} {EDGE} {period / 2 - EDGE} {period})
xtap1p tap ring vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n tap ring 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck tap vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck tap 0 0 sg13_lv_nmos w=3.2u l=0.13u
{sources}
xmmd ck p0 p1 p2 p3 p4 fb vdd 0 mmd
xobuf ck clk_out vdd 0 obuf
cout clk_out 0 200f
xsdfd ck lo lo q vdd 0 sdfd
xpfd lo fb hi up upb dn dnb vdd 0 pfd
.options method=trap
.control
tran 20p {tstop} 0 50p uic
set wr_singlescale
wrdata {out} v(ck) v(fb)
.endc"""


def crossings(t, v, level):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def div_edges(ctx, name, words, tstop):
    out = os.path.join(ctx["dir"], name + ".dat")
    run_deck(ctx["dir"], name, div_deck(ctx["vdd"], words, tstop, out), ctx["header"], ctx["netlist"])
    data = np.loadtxt(out)
    t, ck, fb = data[:, 0], data[:, 1], data[:, 2]
    return crossings(t, ck, ctx["vdd"] / 2), crossings(t, fb, ctx["vdd"] / 2)


def measure_div(ctx):
    """Pass 1 finds the first fb edge at N = 19 and the ck-to-fb delay. Pass 2 repeats it and launches
    N = 18 half a reference period after that edge, where ref falls in lock."""
    tck, tfb = div_edges(ctx, "div_find", [(0, DIV_N)], DIV_FIRST_BY)
    if len(tfb) < 2:
        raise BenchError(f"deck div_find: no fb edge within {DIV_FIRST_BY * 1e9:g} ns")
    delays = [tf - tck[tck < tf][-1] for tf in tfb[1:]]
    launch = tfb[1] + 0.5 / FREF
    _, tfb2 = div_edges(ctx, "div_step", [(0, DIV_N), (launch, DIV_N - 1)], launch + 4 * DIV_N / DIV_FCK)
    before, after = tfb2[tfb2 <= launch], tfb2[tfb2 > launch]
    if not len(before) or not len(after) or round((after[0] - before[-1]) * DIV_FCK) != DIV_N:
        raise BenchError("deck div_step: the divider does not run at N = 19")
    lengths = np.round(np.diff(after) * DIV_FCK).astype(int)
    if len(lengths) < 3:
        raise BenchError("deck div_step: too few fb edges after the change")
    new = np.nonzero(lengths == DIV_N - 1)[0]
    if not len(new) or np.any(lengths[new[0]:] != DIV_N - 1) or np.any(lengths[:new[0]] != DIV_N):
        raise BenchError(f"deck div_step: periods after the change {list(lengths)} do not settle at 18")
    return {"div_delay_s": float(np.mean(delays)), "div_latency_periods": int(new[0]) + 1}


# LOOP FILTER

def lf_deck(vdd):
    """Admittance at vctrl with pre low, vpre from the bias block."""
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
xbias en icp ivco vpre vdd 0 bias
{IVCO_LOAD}
xiref icp icp vdd vdd sg13_lv_pmos w=20u l=2u
vac vctrl 0 dc {vdd / 2} ac 1
xlf vctrl vpre lo vdd 0 lf
.control
ac lin 1 300k 300k
let yre = real(-i(vac))
let yim = imag(-i(vac))
echo "ymid_re = $&yre"
echo "ymid_im = $&yim"
ac lin 1 100meg 100meg
let yre = real(-i(vac))
let yim = imag(-i(vac))
echo "yhigh_re = $&yre"
echo "yhigh_im = $&yim"
.endc"""


def measure_lf(ctx):
    """Y = jwC2 + 1/(R1 + 1/(jwC1)): C2 from 100 MHz, R1 and C1 from 300 kHz, refined twice."""
    text = run_deck(ctx["dir"], "lf", lf_deck(ctx["vdd"]), ctx["header"], ctx["netlist"])
    got = values(text, "lf", ["ymid_re", "ymid_im", "yhigh_re", "yhigh_im"])
    w_mid, w_high = 2 * np.pi * 300e3, 2 * np.pi * 100e6
    y_mid = complex(got["ymid_re"], got["ymid_im"])
    y_high = complex(got["yhigh_re"], got["yhigh_im"])
    c2, r1, c1 = 0.0, None, None
    for _ in range(3):
        z1 = 1 / (y_mid - 1j * w_mid * c2)
        r1, c1 = z1.real, -1 / (w_mid * z1.imag)
        c2 = (y_high - 1 / (r1 + 1 / (1j * w_high * c1))).imag / w_high
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise BenchError("deck lf: the admittance does not fit R1, C1, C2")
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}


# ALL MEASUREMENTS

def measure(header, netlist, vdd, workdir, corner=None, temp=None):
    """Every block parameter at one corner; writes workdir/params.txt and returns the parameters.
    The corner's name and temperature come from signoff's environment unless given. Every deck is
    started at once and waits in run_deck for a core slot."""
    corner = corner or env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP")) if temp is None else temp
    ctx = {"header": header, "netlist": netlist, "vdd": vdd, "dir": workdir}

    # longest first
    tasks = [(measure_pfd, ()), (measure_div, ())] + [(measure_tune, (b,)) for b in reversed(range(8))]
    tasks += [(measure_icp, ()), (measure_bias, ()), (measure_lf, ())]
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {pool.submit(task, *args, ctx): (task.__name__, args) for task, args in tasks}
        for future in concurrent.futures.as_completed(futures):
            try:
                found.update(future.result())
            except BenchError:
                pool.shutdown(cancel_futures=True)
                raise
            except Exception as error:
                pool.shutdown(cancel_futures=True)
                task, args = futures[future]
                raise BenchError(f"{task}{args or ''} stopped: {error!r}") from error

    # PFD charge law in units of Icp at the same code
    icp = (found["icp_up_a"][PFD_CODE] + found["icp_dn_a"][PFD_CODE]) / 2
    offsets = np.array(PFD_OFFSETS_NS) * 1e-9
    charge = np.array(found["pfd_charge"])
    reset = found["pfd_overlap"]
    slope = np.polyfit(offsets, charge, 1)[0]
    params = {
        "corner": corner, "vdd": vdd, "temp": temp, "fref": FREF,
        "vpre": found["vpre"], "bias_start_s": found["bias_start_s"],
        "r1_ohm": found["r1_ohm"], "c1_f": found["c1_f"], "c2_f": found["c2_f"],
        "tune_v": TUNE_V,
    }
    for b in range(8):
        params[f"tune_b{b}_hz"] = found[f"tune_b{b}_hz"]
    params.update({
        "icp_up_a": found["icp_up_a"], "icp_dn_a": found["icp_dn_a"],
        "pfd_charge_slope": slope / icp,
        "pfd_charge_offset_s": charge[PFD_OFFSETS_NS.index(0.0)] / icp,
        "pfd_reset_s": reset,
        "div_delay_s": found["div_delay_s"], "div_latency_periods": found["div_latency_periods"],
    })
    if reset <= 0:
        raise BenchError(f"deck pfd: up and dn do not overlap at zero offset ({reset:.3g} s)")
    params["pfd_charge_c"] = dict(zip(PFD_OFFSETS_NS, charge))
    params["bias_icp_a"] = found["bias_icp_a"]
    write_params(params, os.path.join(workdir, "params.txt"))
    return params


def number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_params(params, path):
    with open(path, "w") as f:
        for key in PARAM_KEYS:
            value = params[key]
            if isinstance(value, str):
                text = value
            elif isinstance(value, (list, tuple)):
                text = " ".join(number(v) for v in value)
            else:
                text = number(value)
            f.write(f"{key} {text}\n")


# MODEL

MODEL_KEYS = ["band", "vctrl_v", "code_preset", "f3_preset_mhz", "peak_preset_db", "code_trim", "f3_trim_mhz",
              "peak_trim_db", "selftest_mhz", "selftest_err_pct", "trim_sat", "meas_bad", "lock_us",
              "vctrl_test_min_v", "vctrl_test_max_v", "code_fallback", "f3_fallback_mhz", "gain_referral",
              "least_capture_ns", "test_ms", "cpu_s_per_ms", "ready_after_busy_us", "settled_after_busy_us",
              "ready_test_phase_ps", "ready_test_freq_ppm", "ready_test_cycles", "fb_max_mhz"]
MODES_KEYS = ["band", "code_untrimmed", "f3_untrimmed_mhz", "peak_untrimmed_db", "ready_after_lock_us",
              "settled_after_lock_us", "ready_lock_phase_ps", "ready_lock_freq_ppm", "ready_lock_cycles",
              "ref_lost_lock_low_us", "ref_lost_ready_low_us", "ref_lost_pin", "ref_return_lock_us",
              "ref_return_ready_us", "ref_lost_held", "ready_return_phase_ps", "ready_return_freq_ppm",
              "ready_return_cycles", "fb_max_mhz"]
N_RANGE = range(10, 20)


def pllmodel(args):
    """pllmodel's output for PARAMS COMMAND OPTIONS..."""
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{MODEL} is missing: build it with `make -C model`")
    done = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"pllmodel {' '.join(str(a) for a in args[1:])} exited with {done.returncode}: "
                         f"{done.stderr.strip()[:300]}")
    return done.stdout


def model_values(params_path, command, n, keys):
    stdout = pllmodel([params_path, command, "--n", n])
    found = {m.group(1): m.group(2) for m in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", stdout, re.M)}
    out = {}
    for key in keys:
        if key not in found:
            raise BenchError(f"pllmodel {command} --n {n} printed no {key}")
        try:
            out[key] = float(found[key])
        except ValueError:
            raise BenchError(f"pllmodel {command} --n {n}: {key} = {found[key]} is not a number") from None
    return out


def run_model(params_path, n):
    return model_values(params_path, "bw", n, MODEL_KEYS)


def run_modes(params_path, n):
    return model_values(params_path, "modes", n, MODES_KEYS)


# REPORT

def figure_name(key, n):
    """f3_trim_mhz at N = 10 becomes f3_trim_n10_mhz: the unit stays last."""
    for unit in ("_mhz", "_v", "_s_per_ms", "_ns", "_us", "_ms", "_db"):
        if key.endswith(unit):
            return f"{key[:-len(unit)]}_n{n}{unit}"
    return f"{key}_n{n}"


def print_value(name, value):
    print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


def print_params(params):
    print_value("vpre_v", params["vpre"])
    print_value("bias_start_us", params["bias_start_s"] * 1e6)
    print_value("bias_icp_ua", params["bias_icp_a"] * 1e6)
    print_value("r1_kohm", params["r1_ohm"] / 1e3)
    print_value("c1_pf", params["c1_f"] * 1e12)
    print_value("c2_pf", params["c2_f"] * 1e12)
    for c in range(16):
        print_value(f"icp_up_c{c}_ua", params["icp_up_a"][c] * 1e6)
        print_value(f"icp_dn_c{c}_ua", params["icp_dn_a"][c] * 1e6)
    for offset, charge in params["pfd_charge_c"].items():
        print_value(f"pfd_q_{'m' if offset < 0 else 'p'}{abs(offset) * 1000:.0f}ps_fc", charge * 1e15)
    print_value("pfd_charge_slope", params["pfd_charge_slope"])
    print_value("pfd_charge_offset_ps", params["pfd_charge_offset_s"] * 1e12)
    print_value("pfd_reset_ps", params["pfd_reset_s"] * 1e12)
    print_value("div_delay_ps", params["div_delay_s"] * 1e12)
    print_value("div_latency_periods", params["div_latency_periods"])
    v = np.array(params["tune_v"])
    for b in range(8):
        f = np.array(params[f"tune_b{b}_hz"])
        print_value(f"f_b{b}_v03_ghz", float(np.interp(0.3, v, f)) / 1e9)
        print_value(f"f_b{b}_v09_ghz", float(np.interp(0.9, v, f)) / 1e9)


def print_gain(params, bands):
    """Ring gain at vpre of the bands the model chose, over the grid points either side."""
    v = np.array(params["tune_v"])
    for b in sorted(set(bands)):
        f = np.array(params[f"tune_b{b}_hz"])
        i = int(np.argmin(np.abs(v - params["vpre"])))
        lo, hi = max(i - 1, 0), min(i + 1, len(v) - 1)
        print_value(f"kvco_b{b}_mhz_v", float((f[hi] - f[lo]) / (v[hi] - v[lo])) / 1e6)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this as the signoff command bench `blocks`")
    return value


def main():
    start = time.time()
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    params = measure(header, netlist, vdd, workdir, corner=env("SIGNOFF_CORNER"),
                     temp=float(env("SIGNOFF_TEMP")))
    wall_measure = time.time() - start
    print_params(params)

    path = os.path.join(workdir, "params.txt")
    results = {n: run_model(path, n) for n in N_RANGE}
    for n in (10, 19):
        r = results[n]
        print_value(f"bw_n{n}_mhz", r["f3_trim_mhz"])
        print_value(f"peak_n{n}_db", r["peak_trim_db"])
        print_value(f"selftest_err_n{n}_pct", abs(r["selftest_err_pct"]))
    print_value("lock_us", max(results[n]["lock_us"] for n in (10, 19)))

    # EVERY N
    # The self-test's error is taken against the model's continuous-time H(s), as the bandwidth rows.
    print_value("selftest_err_max_pct", max(abs(r["selftest_err_pct"]) for r in results.values()))
    print_value("trim_margin_codes", min(min(int(r["code_trim"]), 15 - int(r["code_trim"])) for r in results.values()))
    print_value("selftest_flagged", sum(int(r["meas_bad"]) + int(r["trim_sat"]) for r in results.values()))
    print_value("fallback_bw_min_mhz", min(r["f3_fallback_mhz"] for r in results.values()))
    print_value("fallback_bw_max_mhz", max(r["f3_fallback_mhz"] for r in results.values()))
    print_value("word_capture_ns", min(r["least_capture_ns"] for r in results.values()))

    # MODE CHANGES
    # ready after the self-test (above) and, without it, after lock and after a lost reference's return
    modes = {n: run_modes(path, n) for n in N_RANGE}
    watched = [(r, "test") for r in results.values()] + [(m, w) for m in modes.values() for w in ("lock", "return")]
    if min(r[f"ready_{w}_cycles"] for r, w in watched) < 900:
        raise BenchError("a watch after ready's rise holds under 900 reference cycles")
    print_value("ready_phase_err_max_ps", max(r[f"ready_{w}_phase_ps"] for r, w in watched))
    print_value("ready_freq_err_max_ppm", max(r[f"ready_{w}_freq_ppm"] for r, w in watched))
    print_value("settled_after_test_max_us", max(r["settled_after_busy_us"] for r in results.values()))
    print_value("settled_after_lock_max_us", max(m["settled_after_lock_us"] for m in modes.values()))
    print_value("ready_after_test_us", max(r["ready_after_busy_us"] for r in results.values()))
    print_value("ready_after_lock_us", max(m["ready_after_lock_us"] for m in modes.values()))
    print_value("bw_cal_clear_min_mhz", min(m["f3_untrimmed_mhz"] for m in modes.values()))
    print_value("bw_cal_clear_max_mhz", max(m["f3_untrimmed_mhz"] for m in modes.values()))
    print_value("peak_cal_clear_max_db", max(m["peak_untrimmed_db"] for m in modes.values()))
    print_value("ref_lost_lock_low_max_us", max(m["ref_lost_lock_low_us"] for m in modes.values()))
    print_value("ref_lost_ready_low_max_us", max(m["ref_lost_ready_low_us"] for m in modes.values()))
    print_value("ref_return_lock_max_us", max(m["ref_return_lock_us"] for m in modes.values()))
    print_value("ref_return_ready_max_us", max(m["ref_return_ready_us"] for m in modes.values()))
    print_value("fb_max_mhz", max(r["fb_max_mhz"] for r in list(results.values()) + list(modes.values())))
    print_value("ref_lost_flag_misses", sum(2 - int(m["ref_lost_pin"]) - int(m["ref_lost_held"]) for m in modes.values()))
    for n, r in results.items():
        for key in ["band", "code_preset", "code_trim", "code_fallback", "trim_sat", "meas_bad"]:
            print_value(f"{key}_n{n}", int(r[key]))
        if n not in (10, 19):
            print_value(f"selftest_err_n{n}_pct", r["selftest_err_pct"])
        for key in ["f3_preset_mhz", "f3_trim_mhz", "peak_trim_db", "f3_fallback_mhz", "selftest_mhz",
                    "least_capture_ns", "test_ms", "vctrl_test_min_v", "vctrl_test_max_v", "cpu_s_per_ms"]:
            print_value(figure_name(key, n), r[key])
        print_value(f"gain_referral_n{n}", r["gain_referral"])
        m = modes[n]
        print_value(f"code_cal_clear_n{n}", int(m["code_untrimmed"]))
        for key in ["f3_untrimmed_mhz", "ref_lost_lock_low_us", "ref_return_lock_us"]:
            print_value(figure_name(key, n), m[key])
    print_gain(params, [int(r["band"]) for r in results.values()])
    print_value("wall_measure_s", round(wall_measure))
    print_value("wall_s", round(time.time() - start))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_value("cpu_s", round(usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"blocks.py: {error}", file=sys.stderr)
        sys.exit(1)
