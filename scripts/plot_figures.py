#!/usr/bin/env python3
"""Datasheet plots from bench output files.

Usage: plot_figures.py read FILE OUT.png
       plot_figures.py wake FILE OUT.png
       plot_figures.py butterfly FILE OUT.png
       plot_figures.py sleep SWEEP_FOLDER OUT.png
"""
import re
import sys
from pathlib import Path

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


def traces(path, names):
    # wrdata writes a time column before each vector
    data = table(path)
    if data.shape[1] != 2 * len(names):
        sys.exit(f"plot_figures: {path} holds {data.shape[1] // 2} vectors, not {len(names)}")
    return data[:, 0] * 1e9, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def stack(time, signals, title, out, window=None, label="time (ns)"):
    figure, axes = plt.subplots(len(signals), 1, figsize=(6, 1.1 * len(signals) + 0.8), dpi=100, sharex=True)
    for axis, (name, values) in zip(axes, signals.items()):
        axis.plot(time, values, linewidth=1)
        axis.set_ylabel(name, rotation=0, labelpad=24, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    if window:
        axes[-1].set_xlim(*window)
    axes[-1].set_xlabel(label)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_figures: wrote {out}")


def read(path, out):
    time, signals = traces(path, ["CLK", "RWL[3]", "RLE", "RD a", "RD b"])
    stack(time, signals, "Read of row 3 at 20 ns, ss, 1.08 V, -40 C, extracted slice", out, (19, 26))


def wake(path, out):
    time, signals = traces(path, ["CLK", "PD", "READY", "VSSA", "VDDP", "RD[3]"])

    # Count time from PD's last fall, since the run has slept 100 ms before it
    pd = signals["PD"]
    falls = np.nonzero((pd[:-1] >= pd.max() / 2) & (pd[1:] < pd.max() / 2))[0]
    if not len(falls):
        sys.exit(f"plot_figures: PD never falls in {path}")
    stack(time - time[falls[-1] + 1], signals, "Wake-up from the settled sleep state", out, (-6, 70),
          "time from PD falling (ns)")


def butterfly(path, out):
    data = table(path)
    sweep, out_a, out_b = data[:, 0], data[:, 1], data[:, 2]
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.plot(sweep, out_a, label="half A")
    axes.plot(out_b, sweep, label="half B, mirrored")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Hold butterfly at the sleep rail", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_figures: wrote {out}")


def sleep_points(folder):
    """Sleep current by process corner and temperature from the run folders of a sweep.

    A run that printed no current is returned as None, so the plot marks it.
    """
    points = {}
    for run in sorted(Path(folder).glob("*_temp_*")):
        match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", run.name)
        if not match:
            sys.exit(f"plot_figures: unreadable run folder {run}")
        log = run / "run.log"
        found = re.findall(r"^idd_ua\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else []
        points.setdefault(match.group(1), []).append((float(match.group(2)), float(found[-1]) if found else None))
    if not points:
        sys.exit(f"plot_figures: no sweep runs in {folder}")
    return {corner: sorted(values) for corner, values in points.items()}


def sleep(folder, out):
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=100)
    for corner, values in sleep_points(folder).items():
        done = [(temp, current) for temp, current in values if current is not None]
        line, = axes.semilogy(*zip(*done), marker="o", label=corner)
        for temp, current in values:
            if current is None:
                axes.axvline(temp, color=line.get_color(), linewidth=1, linestyle=":")
                print(f"plot_figures: {corner} at {temp:g} C gave no current, marked by a dotted line")
    axes.axhline(3.0, color="red", linewidth=1, linestyle="--", label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("sleep current (uA)")
    axes.set_title("Whole macro asleep, CLK stopped, extracted slice", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_figures: wrote {out}")


def main(argv):
    plots = {"read": read, "wake": wake, "butterfly": butterfly, "sleep": sleep}
    if len(argv) != 4 or argv[1] not in plots:
        sys.exit(__doc__)
    plots[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
