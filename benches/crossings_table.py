#!/usr/bin/env python3
import glob
import re
import sys
import tomllib

base = sys.argv[1]
crossings = ["ss_cold_low", "ff_hot_low", "ss_bcs", "ff_wcs", "sf", "fs"]
benches = ["osc", "pfd", "cp", "cp_pulse", "mmd", "sdfd", "bias", "lfbuf", "blocks"]
# run folder of each bench, BENCH=FOLDER on the command line for a rerun; --only=A,B for some benches
options = [a for a in sys.argv[2:] if a.startswith("--only=")]
folder = {b: b for b in benches}
folder.update(dict(a.split("=") for a in sys.argv[2:] if not a.startswith("--")))
if options:
    benches = options[-1].split("=", 1)[1].split(",")

# rows that hold at every corner, from both configuration files
limits = {}
for f in ("signoff/javspecpll.limits.toml", "signoff/javspecpll.toml"):
    with open(f, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("corners") or row.get("samples") or row.get("stretch"):
            continue
        limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
limits["blocks.code_trim_n10"] = [("code_inside", 2, 13)]
limits["blocks.code_trim_n19"] = [("code_inside", 2, 13)]

def figures(bench, corner):
    d = f"{base}/{folder[bench]}-{corner}/spec/{bench}/{corner}"
    logs = glob.glob(d + "/run.log") + glob.glob(d + "/command.log")
    if not logs:
        return None
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", open(logs[0], errors="replace").read(), re.M):
        vals[m.group(1)] = float(m.group(2))
    return vals

def verdict(bench, v):
    missed = []
    for key, rows in limits.items():
        b, name = key.split(".")
        if b != bench:
            continue
        for row, lo, hi in rows:
            if name not in v:
                missed.append(row + " (not printed)")
            elif (lo is not None and v[name] < lo) or (hi is not None and v[name] > hi):
                missed.append(row)
    return "met" if not missed else "missed " + ", ".join(missed)

def cell(bench, v):
    g = lambda k: v.get(k, float("nan"))
    if bench == "osc":
        s = f"{g('fmin_ghz'):.3f} / {g('fmax_ghz'):.2f} GHz, {g('overlap_pct'):.0f} %"
    elif bench == "pfd":
        s = f"{g('reset_ps'):.0f} / {g('deadzone_rel_ps'):.0f} / {g('skew_ps'):.1f} ps"
    elif bench == "cp":
        s = f"{g('mismatch_pct'):.1f} %, {g('power_uw'):.0f} uW"
    elif bench == "cp_pulse":
        s = f"{g('q10_err_pct_v045'):.1f} / {g('q10_err_pct_vpre'):.1f} / {g('q10_err_pct_v075'):.1f} %"
    elif bench == "mmd":
        s = (f"{g('div_n10'):.3f}, {g('div_n19'):.3f}, {g('div_n20'):.3f} / {g('r1_near_fb_ok'):.0f}, "
             f"{g('r1_at_ref_fall_ok'):.0f} / {g('capture_split_periods'):.0f} / {g('alt1516_bad'):.0f} / "
             f"{g('latency_periods'):.0f} / {g('div_n19_1g3'):.3f}, {g('power_uw'):.0f} uW")
    elif bench == "sdfd":
        s = f"{g('ones_density'):.3f} / {g('blind_samples'):.0f} / {g('power_uw'):.0f} uW"
    elif bench == "bias":
        s = f"{g('settle_us'):.2f} us / {g('icp_ua'):.2f} uA / {g('powerup_dev_mv'):.3f} mV"
    elif bench == "lfbuf":
        s = f"{g('lf_preset_ns'):.0f} ns"
    else:
        s = f"{g('code_trim_n10'):.0f}, {g('code_trim_n19'):.0f} / {g('bw_n10_mhz'):.2f}, {g('bw_n19_mhz'):.2f} MHz / {g('peak_n10_db'):.2f}, {g('peak_n19_db'):.2f} dB"
    verdict_text = verdict(bench, v)
    return s + (" (met)" if verdict_text == "met" else " (" + verdict_text + ")")

heads = {"osc": "osc: fmin / fmax, overlap", "pfd": "pfd: reset / dead zone / skew",
         "cp": "cp: mismatch, power", "cp_pulse": "cp_pulse: 10 ns charge at 0.45 V / vpre / 0.75 V",
         "mmd": "mmd: N = 10, 19, 20 / R1 checks / split words / 15-16 errors / latency / N = 19 at 1.3 GHz, power", "sdfd": "sdfd: density / blind / power",
         "bias": "bias: settle / icp / power-up against op", "lfbuf": "lfbuf: preset", "blocks": "blocks: trim code / f3 / peaking at N = 10, 19"}
heads = [heads[b] for b in benches]
print("| Crossing | " + " | ".join(heads) + " |")
print("|---" * (len(benches) + 1) + "|")
for c in crossings:
    row = []
    for b in benches:
        v = figures(b, c)
        row.append("not run" if v is None else cell(b, v))
    print(f"| {c} | " + " | ".join(row) + " |")
if "blocks" not in benches:
    sys.exit(0)
print()
print("| Crossing | Band N = 10, 19 | Preset f3 N = 10, 19 (MHz) | Trim code N = 10, 19 | f3 after trim N = 10, 19 (MHz) | Peaking N = 10, 19 (dB) | Self-test error N = 10, 19 (%) | Lock (us) | Verdict |")
print("|---" * 9 + "|")
for c in crossings:
    v = figures("blocks", c)
    if v is None:
        print(f"| {c} | not run |  |  |  |  |  |  |  |"); continue
    g = lambda k: v.get(k, float("nan"))
    pair = lambda k, f: f"{g(k.format(10)):{f}}, {g(k.format(19)):{f}}"
    print(f"| {c} | {pair('band_n{}', '.0f')} | {pair('f3_preset_n{}_mhz', '.2f')} | {pair('code_trim_n{}', '.0f')} | {pair('bw_n{}_mhz', '.2f')} | {pair('peak_n{}_db', '.2f')} | {pair('selftest_err_n{}_pct', '.1f')} | {g('lock_us'):.1f} | {verdict('blocks', v)} |")
