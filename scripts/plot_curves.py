#!/usr/bin/env python3
"""Datasheet curves from the run folders of make curves."""
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != count:
        raise ValueError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, expected {count}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    return data.T


def read_figures(path):
    with open(path) as handle:
        figures = {name: float(value) for name, value in FIGURE.findall(handle.read())}
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def run_folder(runs, bench, run, out=None):
    return os.path.join(runs, out or bench, "spec", bench, run)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def loop(runs, output, corners):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT + 0.5))
    for corner in corners:
        folder = run_folder(runs, "loop", corner)
        frequency, loop_db, loop_phase = read_columns(os.path.join(folder, "loop.dat"), 3)
        figures = read_figures(os.path.join(folder, "run.log"))
        label = f"{corner}: {figures['ugf_mhz']:.1f} MHz, {figures['pm_deg']:.1f} deg"
        gain.semilogx(frequency, loop_db, label=label, linewidth=1)
        # unwrapped so that the curve stays continuous past -180 degrees
        phase.semilogx(frequency, np.degrees(np.unwrap(np.radians(loop_phase))), linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.legend(fontsize=8)
    phase.axhline(-120, color="grey", linewidth=0.5, linestyle="--")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1, 1e10)
    for axes in (gain, phase):
        axes.grid(True, which="major", linewidth=0.3)
    save(figure, output)


def step(runs, output, corners):
    figure, (rising, falling) = plt.subplots(1, 2, sharey=True, figsize=(WIDTH, HEIGHT))
    for index, corner in enumerate(corners):
        folder = run_folder(runs, "step", corner)
        time, source, out = read_columns(os.path.join(folder, "step.dat"), 3)
        figures = read_figures(os.path.join(folder, "run.log"))
        for axes, edge in ((rising, 2e-6), (falling, 3e-6)):
            shown = (time > edge - 20e-9) & (time < edge + 150e-9)
            if index == 0:
                axes.plot((time[shown] - edge) * 1e9, source[shown], color="grey", linewidth=0.8, label="input")
            label = f"{corner}: rising step settles in {figures['settle_ns']:.1f} ns"
            axes.plot((time[shown] - edge) * 1e9, out[shown], linewidth=1, label=label)
    rising.set_xlabel("time from the rising step (ns)")
    falling.set_xlabel("time from the falling step (ns)")
    rising.set_ylabel("output (V)")
    for axes in (rising, falling):
        axes.grid(True, linewidth=0.3)
    falling.legend(fontsize=8)
    save(figure, output)


def rejection(runs, output, corners):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in corners:
        folder = run_folder(runs, "rejection", corner)
        frequency, psrr, cmrr = read_columns(os.path.join(folder, "rejection.dat"), 3)
        line = axes.semilogx(frequency, psrr, linewidth=1, label=f"PSRR, {corner}")[0]
        axes.semilogx(frequency, cmrr, linewidth=1, linestyle="--", color=line.get_color(), label=f"CMRR, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, output)


def noise(runs, output, corners):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in corners:
        folder = run_folder(runs, "noise", corner)
        frequency, density = read_columns(os.path.join(folder, "noise.dat"), 2)
        figures = read_figures(os.path.join(folder, "run.log"))
        at_1k = np.interp(3.0, np.log10(frequency), density) * 1e9
        label = f"{corner}: {at_1k:.0f} nV/rtHz at 1 kHz, {figures['output_noise_uv']:.0f} uV rms at the output"
        axes.loglog(frequency, density * 1e9, linewidth=1, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Small-signal estimate from .noise (no periodic noise analysis)", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, output)


def samples(runs, count):
    names = [f"tt_sample_{index}" for index in range(1, count + 1)]
    return [(name, read_figures(os.path.join(run_folder(runs, "drift", name), "command.log"))) for name in names]


def offsets(runs, output, count):
    found = samples(runs, count)
    before = np.array([figures["offset_pre_uv"] for _, figures in found])
    after = np.array([figures["offset_27_uv"] for _, figures in found])
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT * 0.8))
    left.hist(before / 1e3, bins=12, color="tab:blue")
    left.set_xlabel("before trim (mV)")
    left.set_ylabel("samples")
    right.hist(after, bins=12, color="tab:green")
    right.set_xlabel("after trim (uV)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Offset at 27 C, tt, {count} mismatch samples", fontsize=10)
    save(figure, output)


def drift(runs, output, names):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for entry in names:
        # the nominal run has an output folder of its own, named before the slash
        out, _, name = entry.rpartition("/")
        folder = run_folder(runs, "drift", name, out or None)
        temp, offset = read_columns(os.path.join(folder, "sweep.dat"), 2)
        figures = read_figures(os.path.join(folder, "command.log"))
        title = "nominal" if name == "tt" else name.replace("tt_sample_", "sample ")
        label = f"{title}, code {figures['code']:+.0f}: {figures['uv_per_c']:.2f} uV/C"
        axes.plot(temp, offset * 1e6, marker=".", linewidth=1, label=label)
    axes.axvline(27, color="grey", linewidth=0.5)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("offset after a 27 C trim (uV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, output)


def retrim(runs, output, count):
    figure, (held, moved) = plt.subplots(1, 2, sharey=True, figsize=(WIDTH + 1.0, HEIGHT))
    worst_held = worst_moved = 0.0
    for index in range(1, count + 1):
        folder = run_folder(runs, "retrim_drift", f"tt_sample_{index}")
        temp, _, offset_moved, offset_held = read_columns(os.path.join(folder, "retrim_sweep.dat"), 4)
        held.plot(temp, offset_held * 1e6, color="tab:blue", linewidth=0.6, alpha=0.7)
        moved.plot(temp, offset_moved * 1e6, color="tab:green", linewidth=0.6, alpha=0.7)
        worst_held = max(worst_held, np.max(np.abs(offset_held)))
        worst_moved = max(worst_moved, np.max(np.abs(offset_moved)))
    held.set_title(f"27 C code held: worst {worst_held * 1e6:.0f} uV", fontsize=9)
    moved.set_title(f"nearest code at each temperature: worst {worst_moved * 1e6:.0f} uV", fontsize=9)
    held.set_ylabel("offset (uV)")
    for axes in (held, moved):
        axes.axvline(27, color="grey", linewidth=0.5)
        for limit in (-150, 150):
            axes.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
        axes.set_xlabel("temperature (C)")
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Offset after a 27 C trim, tt, {count} mismatch samples (static trim search, transistors)",
                    fontsize=10)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=("loop", "step", "rejection", "noise", "offsets", "drift", "retrim"))
    parser.add_argument("runs", help="folder that holds one signoff --out folder per bench")
    parser.add_argument("output")
    parser.add_argument("--corners", default="tt", help="comma-separated corners or drift runs")
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    try:
        if arguments.curve in ("offsets", "retrim"):
            globals()[arguments.curve](arguments.runs, arguments.output, arguments.samples)
        else:
            globals()[arguments.curve](arguments.runs, arguments.output, corners)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_curves: {arguments.curve}: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
