#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pll import phase_errors

USAGE = ("usage: plots.py OSC_RUNS LOOP_RUN BLOCKS_RUN OUTDIR (osc runs folder, loop run folder, blocks run "
         "folder at tt, where the PNGs go)")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.environ.get("PLLMODEL", os.path.join(ROOT, "build", "model", "pllmodel"))


def tuning(osc_dir, out):
    runs = sorted(d for d in os.listdir(osc_dir) if os.path.isfile(os.path.join(osc_dir, d, "run.log")))
    if not runs:
        sys.exit(f"plots.py: no osc runs under {osc_dir}")
    fig, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.4), sharey=True, squeeze=False)
    for ax, run in zip(axes[0], runs):
        log = open(os.path.join(osc_dir, run, "run.log")).read()
        got = {(int(b), v): float(f) for v, b, f in
               re.findall(r"^f(03|06|09)_b(\d)_ghz\s*=\s*([-+0-9.eE]+)", log, re.M)}
        if len(got) != 24:
            sys.exit(f"plots.py: {run}: expected 24 band frequencies, found {len(got)}")
        for b in range(8):
            ax.plot([0.3, 0.6, 0.9], [got[(b, "03")], got[(b, "06")], got[(b, "09")]], "o-", ms=3,
                    label=f"b{b}")
        ax.axhline(0.5, color="k", ls=":", lw=0.8)
        ax.axhline(1.0, color="k", ls=":", lw=0.8)
        ax.set_title(run.replace("_temp_", " "), fontsize=8)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("f (GHz)")
    axes[0][-1].legend(fontsize=6, ncol=2)
    fig.suptitle(f"Ring tuning by band (bench osc, {os.path.relpath(osc_dir)})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tuning.png"), dpi=80)


def lock(loop_dir, out):
    log = os.path.join(loop_dir, "command.log")
    got = re.search(r"^release_us = ([-+0-9.eE]+)", open(log).read(), re.M) if os.path.isfile(log) else None
    if not got:
        sys.exit(f"plots.py: no release_us in {log}")
    t_rel = float(got.group(1)) * 1e-6
    data = np.loadtxt(os.path.join(loop_dir, "whole.dat"), skiprows=1)
    t, vref, vfb, vctrl = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    half = 0.5 * (vref.max() + vref.min())
    tr, err = phase_errors({"time": t, "v(ref)": vref, "v(fb)": vfb}, half, t_rel, t[-1])

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    a1.plot(t * 1e6, vctrl, lw=0.6)
    a1.axvline(t_rel * 1e6, color="k", ls=":", lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a1.grid(alpha=0.3)
    a2.plot(tr * 1e6, err * 1e9, ".", ms=2.5, label="transistors")

    # the model's release (the band's curve at the run's own step), cycle k against the k-th reference edge
    model_path = os.path.join(loop_dir, "model_step.txt")
    if os.path.isfile(model_path):
        rows = np.loadtxt(model_path, ndmin=2)
        n = min(len(rows), len(tr))
        a2.plot(tr[:n] * 1e6, rows[:n, 2] * 1e9, "-", lw=0.9, label="model")
        a2.legend(fontsize=7)
    a2.set_ylabel("t_fb - t_ref (ns)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"Release from the preset at vpre, N = 19 (bench loop, {os.path.relpath(loop_dir)})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lock.png"), dpi=80)


def model(*args):
    done = subprocess.run([MODEL, *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"plots.py: pllmodel {' '.join(map(str, args[1:]))}: {done.stderr.strip()}")
    return done.stdout


def tone_f1():
    """The self-test's f1 check tone from the stimulus' coefficient, a rotation of F1_COEF / 2^15 a cycle."""
    text = open(os.path.join(ROOT, "rtl", "stim.sv")).read()
    got = re.search(r"F1_COEF\s*=\s*9'd(\d+)", text)
    if not got:
        sys.exit("plots.py: no F1_COEF in rtl/stim.sv")
    return int(got.group(1)) / 2 ** 15 * 50e6 / (2 * np.pi)


def selftest(blocks_dir, out):
    params = os.path.join(blocks_dir, "params.txt")
    if not os.path.isfile(params):
        sys.exit(f"plots.py: no {params}")
    f1 = tone_f1()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for n, colour in ((10, "C0"), (19, "C1")):
        bw = dict(re.findall(r"^(\w+) = (\S+)$", model(params, "bw", "--n", n), re.M))
        rows = np.loadtxt(model(params, "hf", "--n", n, "--code", bw["code_trim"], "--band", bw["band"],
                                "--fmin", 1e4, "--fmax", 1e7, "--points", 200).splitlines())
        f, gain = rows[:, 0], 20 * np.log10(np.hypot(rows[:, 1], rows[:, 2]))
        ax.semilogx(f, gain, color=colour, lw=1,
                    label=f"N = {n}: model, band {bw['band']}, code {bw['code_trim']}")
        ax.semilogx([float(bw["selftest_mhz"]) * 1e6], [-3], "o", color=colour, ms=5,
                    label=f"N = {n}: self-test f3 {float(bw['selftest_mhz']):.3f} MHz")
        ax.semilogx([f1], [20 * np.log10(float(bw["h1_read"]))], "s", color=colour, ms=5,
                    label=f"N = {n}: self-test abs(H(f1))")
    ax.axhline(-3, color="k", ls=":", lw=0.8)
    ax.set_xlabel("f (Hz)")
    ax.set_ylabel("abs(H) (dB)")
    ax.set_ylim(-20, 6)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6)
    fig.suptitle(f"Self-test readings against the model's abs(H) (pllmodel bw, {os.path.relpath(blocks_dir, ROOT)})",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "selftest.png"), dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(USAGE)
    tuning(sys.argv[1], sys.argv[4])
    lock(sys.argv[2], sys.argv[4])
    selftest(sys.argv[3], sys.argv[4])
