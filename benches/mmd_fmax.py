#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess

# The divider's highest working input frequency at ss_hot, found by bisection on fck with the div-20
# deck of signoff/mmd.toml, once on the extraction and once on the schematic. A run passes when it
# reads 20 within 0.01; bisection assumes that it fails at every frequency above the first failure.
LOW, HIGH, STEP = 1.2e9, 4.0e9, 25e6


def works(out, netlist, fck):
    folder = os.path.join(out, f"{netlist}-{fck / 1e6:.0f}")
    command = ["signoff", "sim", "signoff/mmd.toml", "mmd", "--corner", "ss_hot", "--at", f"fck={fck:.6g}",
               "--out", folder] + (["--schematic"] if netlist == "schematic" else [])
    log = subprocess.run(command, capture_output=True, text=True).stdout
    found = re.search(r"div_n20=([-+0-9.eE]+)", log)
    return found is not None and abs(float(found.group(1)) - 20) < 0.01


def highest(out, netlist):
    if not works(out, netlist, LOW):
        raise SystemExit(f"mmd_fmax.py: the {netlist} fails at {LOW / 1e9} GHz")
    low, high = LOW, HIGH
    while high - low > STEP:
        middle = round((low + high) / 2 / STEP) * STEP
        if works(out, netlist, middle):
            low = middle
        else:
            high = middle
    return low, high


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--md", required=True)
    parser.add_argument("--run", default="")
    args = parser.parse_args()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    run = args.run or f"make mmd-fmax on {commit or 'a tree outside git'}"
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip(("extracted", "schematic"), pool.map(lambda n: highest(args.out, n), ("extracted", "schematic"))))
    ratio = found["extracted"][0] / found["schematic"][0]
    with open(args.md, "w") as f:
        f.write("# Divider speed at ss_hot\n\n")
        f.write(f"Written by `benches/mmd_fmax.py` (`make mmd-fmax`) from {run}. The div-20 deck of "
                "`signoff/mmd.toml` runs at ss_hot with fck bisected from 1.2 to 4 GHz to 25 MHz; a run works "
                "when fb's period reads 20 ck periods within 0.01.\n\n")
        f.write("| Netlist | Highest working fck (GHz) | First failing fck (GHz) |\n|---|---|---|\n")
        for netlist, (low, high) in found.items():
            f.write(f"| {netlist} | {low / 1e9:.3f} | {high / 1e9:.3f} |\n")
        f.write(f"\nExtracted to schematic: {ratio:.2f}.\n")
    print(f"mmd_fmax: extracted {found['extracted'][0] / 1e9:.3f} GHz, schematic {found['schematic'][0] / 1e9:.3f} GHz, "
          f"ratio {ratio:.2f}")


if __name__ == "__main__":
    main()
