#!/usr/bin/env python3
"""Plot a calibration run: output about vcm, trim code and comparator decisions against clock."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CLOCK_NS = 200.0
COLUMNS = ("time", "v(out)", "v(vcm)", "v(comp)", "v(strobe)", "v(cal)", "codev")


def read_run(path):
    with open(path) as handle:
        names = handle.readline().split()
        if tuple(names) != COLUMNS:
            raise ValueError(f"{path}: columns {names}, expected {list(COLUMNS)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: no samples")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def decisions(run):
    """Comparator level just before each rising edge of strobe after cal rises."""
    supply_half = 0.5 * np.max(run["v(strobe)"])
    strobe = run["v(strobe)"] > supply_half
    cal = run["v(cal)"] > supply_half
    rising = np.flatnonzero(~strobe[:-1] & strobe[1:]) + 1
    rising = rising[cal[rising]]
    comp = run["v(comp)"] > supply_half
    # the latch is read one clock after strobe, when the controller samples it
    times = run["time"][rising] + 0.5 * CLOCK_NS * 1e-9
    index = np.searchsorted(run["time"], times)
    index = index[index < len(comp)]
    return run["time"][index], comp[index]


def plot(run, output, title):
    cycles = run["time"] / (CLOCK_NS * 1e-9)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=100)

    axes[0].plot(cycles, (run["v(out)"] - run["v(vcm)"]) * 1e3, linewidth=0.6)
    axes[0].set_ylabel("out - vcm (mV)")
    # the offset is a few mV; switching spikes run off this scale
    axes[0].set_ylim(-4, 4)

    axes[1].step(cycles, run["codev"], where="post", linewidth=0.8)
    axes[1].set_ylabel("trim code")

    times, levels = decisions(run)
    axes[2].plot(times / (CLOCK_NS * 1e-9), levels.astype(int), "o", markersize=3)
    axes[2].set_ylabel("comp")
    axes[2].set_yticks([0, 1])
    axes[2].set_xlabel("clock cycles (200 ns)")

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="calibration.dat written by the calibration bench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="Calibration at tt")
    args = parser.parse_args(argv)
    plot(read_run(args.data), args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
