#!/usr/bin/env python3
"""Pair diffuser strength from the pair's transfer curves and the two-spot case."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from icentra.geometry import PITCH_V, VB_FIRST_V  # noqa: E402

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", 0, 1.71), "ff_hot": ("ff", 70, 1.89)}
RATIOS = [0.5, 1.0, 1.25, 1.5, 1.75, 2.0, 3.0, 20.0]
FIXED_NA = 70
STEPPED_NA = range(10, 100, 10)
VC_SWEEP = (0.20, 0.55, 0.0025)
NDIODE_V = 0.45


def copy_ratio():
    """M6 instances per M5 in the TIA cell, each sized as M5."""
    text = open(os.path.join(ROOT, "cells/tia.spice")).read()
    copies = re.findall(r"^xm6\w* ", text, re.M)
    if not copies or not re.search(r"^xm5 ", text, re.M):
        sys.exit("diffuser_sweep: no M5 or M6 in cells/tia.spice")
    return len(copies)


COPY_RATIO = copy_ratio()


def tap_voltage(pixel):
    return VB_FIRST_V + (pixel - 1) * PITCH_V


def pair_with_ratio(ratio):
    text = open(os.path.join(ROOT, "cells/pair.spice")).read()
    input_match = re.search(r"^xma .* w=([\d.]+) l=([\d.]+)", text, re.M)
    if not input_match:
        sys.exit("diffuser_sweep: no input device xma in cells/pair.spice")
    width_in, length_in = (float(v) for v in input_match.groups())

    def resize(match):
        length = float(re.search(r"l=([\d.]+)", match.group(0)).group(1))
        width = ratio * (width_in / length_in) / 2 * length
        return re.sub(r"w=[\d.]+", f"w={width:.4g}", match.group(0))

    text, count = re.subn(r"^xd[ab][12] .*$", resize, text, flags=re.M)
    if count != 4:
        sys.exit(f"diffuser_sweep: expected four diffusers in cells/pair.spice, found {count}")
    return text


def run_curves(corner, ratio, workdir):
    process, temp, vdd = CORNERS[corner]
    pair = pair_with_ratio(ratio)
    currents = sorted({COPY_RATIO * FIXED_NA, *(COPY_RATIO * i for i in STEPPED_NA)})
    start, stop, step = VC_SWEEP
    lines = [f"pair transfer at {corner}, diffuser ratio {ratio}",
             f".lib {LIBRARY} {process}", f".temp {temp}", pair,
             f"itail 0 tail {COPY_RATIO * 10}n", "vtap tap 0 0.3", f"vnd nd 0 {NDIODE_V}", "vvc vc 0 0.36",
             "x1 tail tap vc nd vc pair", ".control", "set num_threads=1"]
    for pixel in (4, 12):
        for current in currents:
            name = f"p{pixel}_{current}"
            lines += [f"alter vtap dc = {tap_voltage(pixel):.6f}", f"alter itail dc = {current}n",
                      f"dc vvc {start} {stop} {step}",
                      "let ia = abs(i(vnd))", "let ib = abs(i(vvc))",
                      "let split = (ia-ib)/(ia+ib)",
                      f"wrdata {name}.txt split"]
    lines += [".endc", ".end"]
    tag = f"{corner}_{ratio}"
    folder = os.path.join(workdir, tag)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout:
        sys.exit(f"diffuser_sweep: ngspice failed at {tag}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    curves = {}
    for pixel in (4, 12):
        for current in currents:
            path = os.path.join(folder, f"p{pixel}_{current}.txt")
            rows = [line.split() for line in open(path) if line.strip()]
            if len(rows) < 10:
                sys.exit(f"diffuser_sweep: short curve {path}")
            curves[(pixel, current)] = ([float(r[0]) for r in rows], [float(r[1]) for r in rows])
    return curves


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"vc {x} outside the sweep")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)
    return ys[-1]


def solve_two_spot(curves, stepped):
    """vc where the two pairs' split currents balance, as a position in pixels."""
    fixed_curve = curves[(4, COPY_RATIO * FIXED_NA)]
    stepped_curve = curves[(12, COPY_RATIO * stepped)]

    def imbalance(vc):
        return (FIXED_NA * interpolate(*fixed_curve, vc)
                + stepped * interpolate(*stepped_curve, vc))

    low, high = tap_voltage(4), tap_voltage(12)
    if imbalance(low) * imbalance(high) > 0:
        raise ValueError("no balance between pixels 4 and 12")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if imbalance(low) * imbalance(middle) <= 0:
            high = middle
        else:
            low = middle
    return 1 + (0.5 * (low + high) - VB_FIRST_V) / PITCH_V


def worst_error(curves):
    worst = 0.0
    for stepped in STEPPED_NA:
        mean = (4 * FIXED_NA + 12 * stepped) / (FIXED_NA + stepped)
        error = solve_two_spot(curves, stepped) - mean
        if abs(error) > abs(worst):
            worst = error
    return worst


def plot(results, curves_tt, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for ratio in RATIOS:
        xs, ys = curves_tt[ratio][(12, COPY_RATIO * 10)]
        deltas = [(x - tap_voltage(12)) * 1e3 for x in xs]
        left.plot(deltas, ys, label=f"{ratio:g}", linewidth=2.2 if ratio == best else 1)
    left.set_xlabel("vC - tap (mV)")
    left.set_ylabel("(IA - IB) / (IA + IB)")
    left.set_title(f"Pair transfer, tt, {COPY_RATIO * 10} nA tail")
    left.legend(title="diffuser / input", fontsize=7)
    left.grid(alpha=0.3)
    for corner in CORNERS:
        right.plot(RATIOS, [abs(results[(corner, r)]) for r in RATIOS], marker="o", label=corner)
    right.axvline(best, color="grey", linestyle=":")
    right.set_xscale("log")
    right.set_xlabel("total diffuser strength / input strength")
    right.set_ylabel("worst two-spot error (px)")
    right.set_title("Two-spot error from the curves")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", help="write the transfer curves and errors to this PNG")
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    workdir = os.path.join(ROOT, "build", "diffuser")
    os.makedirs(workdir, exist_ok=True)
    jobs = [(corner, ratio) for corner in CORNERS for ratio in RATIOS]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        curves = dict(zip(jobs, pool.map(lambda job: run_curves(*job, workdir), jobs)))
    results = {job: worst_error(curves[job]) for job in jobs}

    print("ratio  " + "  ".join(f"{c:>8}" for c in CORNERS) + "     worst")
    for ratio in RATIOS:
        row = [results[(c, ratio)] for c in CORNERS]
        print(f"{ratio:5.2f}  " + "  ".join(f"{v:+8.3f}" for v in row) + f"  {max(map(abs, row)):8.3f}")
    best = min(RATIOS, key=lambda r: max(abs(results[(c, r)]) for c in CORNERS))
    print(f"best ratio = {best}")
    if args.plot:
        plot(results, {r: curves[("tt", r)] for r in RATIOS}, best, args.plot)
        print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
