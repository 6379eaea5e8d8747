#!/usr/bin/env python3
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pll import phase_errors

USAGE = "usage: plots.py OSC_RUNS LOOP_RUN OUTDIR (osc runs folder, loop run folder, where the PNGs go)"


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


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    tuning(sys.argv[1], sys.argv[3])
    lock(sys.argv[2], sys.argv[3])
