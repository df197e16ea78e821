#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py      start-up, stress and trip plots of a spec run
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import startup_post  # noqa: E402
import stress  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
PERIOD = 250e-9
SCOPES = ["xmacro.xdbl"] + startup_post.STAGES


class PlotError(ValueError):
    pass


def corner_vdd(folder):
    match = re.search(r"(?m)^\.param vdd=([0-9.]+)", (folder / "header.spice").read_text())
    if not match:
        raise PlotError(f"no vdd in {folder / 'header.spice'}")
    return float(match[1])


def startup_runs(spec):
    runs = {}
    for corner in CORNERS:
        folder = spec / "startup" / corner
        raw = folder / "startup.raw"
        if not raw.exists():
            raise PlotError(f"no start-up run at {corner}: {raw}")
        runs[corner] = (folder, rawfile.read(raw)[0], corner_vdd(folder))
    return runs


def worst_trace(folder, plot, vdd):
    """Largest gate-source or gate-drain voltage of any pump or doubler device
    at each time point, over VDD."""
    texts = [(folder / name).read_text(errors="replace") for name in ("run.sp", "cells.spice")]
    judged = [device for device in stress.devices(texts, "xmacro")
              if any(device.path.lower().startswith(scope + ".") for scope in SCOPES)]
    trace = np.zeros_like(plot["time"])
    for device in judged:
        gate = stress.voltage(plot, device.gate)
        for net in (device.source, device.drain):
            trace = np.maximum(trace, np.abs(gate - stress.voltage(plot, net)))
    return trace / vdd


def cycle_peaks(time, trace):
    """Peak of a trace in each clock cycle, with the cycle numbers."""
    # A point on a cycle boundary opens the next cycle despite rounding.
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    numbers = np.unique(cycle)
    peaks = np.full(len(numbers), -np.inf)
    np.maximum.at(peaks, np.searchsorted(numbers, cycle), trace)
    return numbers, peaks


def plot_startup(runs, output, view):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (_, plot, _) in runs.items():
        axis.plot(plot["time"] * 1e6, plot["v(vout)"], label=corner, color=COLOURS[corner])
    axis.axhline(3.8, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"start-up into 50 pF and 5 uA, EN at 6 us, {view}")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_stress(runs, output, view):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (folder, plot, vdd) in runs.items():
        cycles, peaks = cycle_peaks(plot["time"], worst_trace(folder, plot, vdd))
        axis.step(cycles * PERIOD * 1e6, peaks, where="post", label=corner, color=COLOURS[corner], linewidth=1.0)
    axis.axhline(1.1, color="black", linestyle="--", linewidth=0.8)
    axis.set_ylim(0.95, 1.15)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("worst |VGS|, |VGD| / VDD")
    axis.set_title(f"gate oxide stress, {view}")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def trip_samples(values):
    samples = {corner: [] for corner in CORNERS}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "trip_point":
                continue
            corner = row["where"].split()[0]
            if corner in samples and "sample" in row["where"]:
                samples[corner].append(float(row["value"]))
    if not all(samples.values()):
        raise PlotError(f"{values} lacks trip_point samples at some corner")
    return samples


def plot_trip(samples, output):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.arange(3.48, 3.7201, 0.01)
    for corner, values in samples.items():
        axis.hist(values, bins=bins, alpha=0.6, label=f"{corner}, {len(values)} samples", color=COLOURS[corner])
    for limit in (3.48, 3.72):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trip point referred to VOUT (V)")
    axis.set_ylabel("samples")
    axis.set_title("detector trip point over mismatch, schematic")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off spec folder")
    parser.add_argument("spec", type=Path, help="build/signoff/kanboost/spec of a whole run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--view", default="extracted stage and dbl")
    args = parser.parse_args(argv)
    runs = startup_runs(args.spec)
    plot_startup(runs, args.out / "startup_corners.png", args.view)
    plot_stress(runs, args.out / "stress_time.png", args.view)
    plot_trip(trip_samples(args.spec / "values.csv"), args.out / "trip_histogram.png")
    print(f"plot_datasheet: wrote three plots to {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, stress.StressError, rawfile.RawError, OSError, KeyError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
