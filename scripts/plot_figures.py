#!/usr/bin/env python3
"""Datasheet plots from bench output files.

Usage: plot_figures.py butterfly FILE OUT.png
       plot_figures.py wake FILE OUT.png
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def table(path):
    """Numbers of a wrdata file, with or without its line of vector names."""
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        return np.loadtxt(path)
    except ValueError:
        return np.loadtxt(path, skiprows=1)


def butterfly(path, out):
    data = table(path)
    sweep, out_a, out_b = data[:, 0], data[:, 1], data[:, 2]
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.plot(sweep, out_a, label="half A")
    axes.plot(out_b, sweep, label="half B, mirrored")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Hold butterfly at the sleep rail")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_figures: wrote {out}")


def wake(path, out):
    # wrdata writes a time column before each vector
    data = table(path)
    time = data[:, 0] * 1e9
    names = ["CLK", "PD", "READY", "VSSA", "VDDP", "RD[3]"]
    traces = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    figure, axes = plt.subplots(len(names), 1, figsize=(6, 6), dpi=100, sharex=True)
    for axis, name in zip(axes, names):
        axis.plot(time, traces[name], linewidth=1)
        axis.set_ylabel(name, rotation=0, labelpad=22, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Wake-up from the settled sleep state")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_figures: wrote {out}")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("butterfly", "wake"):
        sys.exit(__doc__)
    {"butterfly": butterfly, "wake": wake}[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
