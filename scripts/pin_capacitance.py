#!/usr/bin/env python3
"""Pin capacitance table from the bench's runs."""
import argparse
import math
import re
import sys
from pathlib import Path

import make_pin_capacitance as bench

FIGURE = re.compile(r"(?m)^(\w+_ff) = (\S+)\s*$")
GROUPS = [("CLK", ["CLK"]), ("WA[3:0]", [f"WA{index}" for index in range(4)]),
          ("WD[15:0]", [f"WD{index}" for index in range(16)]), ("WE", ["WE"]),
          ("RA[3:0]", [f"RA{index}" for index in range(4)]), ("RE", ["RE"]), ("PD", ["PD"]),
          ("RD[15:0]", [f"RD{index}" for index in range(16)]), ("READY", ["READY"])]


def figures_of(pin):
    """The names of the figures that the bench prints for one pin."""
    name = pin.lower()
    if pin == "CLK":
        return ["clk_rise_ff", "clk_fall_ff"]
    if pin in bench.OUTPUTS:
        return [f"{name}_out_ff"]
    return [f"{name}_{edge}_{state}_ff" for state, _ in bench.CLOCK_STATES for edge in ("rise", "fall")]


def read_run(path):
    """{figure: value} from one run's log, refusing a log that is missing, garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"pin_capacitance: no run log {path}")
    found = {}
    for name, text in FIGURE.findall(path.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            raise SystemExit(f"pin_capacitance: {name} = {text} in {path} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SystemExit(f"pin_capacitance: {name} = {text} in {path} is not a capacitance")
        found[name] = value
    wanted = [figure for _, pins in GROUPS for pin in pins for figure in figures_of(pin)]
    if missing := [figure for figure in wanted if figure not in found]:
        raise SystemExit(f"pin_capacitance: {path} lacks {len(missing)} figures, the first {missing[0]}")
    return found


def worst(runs):
    """{pin: (fF, corner, figure)} with the largest figure of each pin over every run."""
    table = {}
    for corner, found in runs.items():
        for _, pins in GROUPS:
            for pin in pins:
                for figure in figures_of(pin):
                    if pin not in table or found[figure] > table[pin][0]:
                        table[pin] = (found[figure], corner, figure)
    return table


def rows(table):
    """One row for each pin group: its largest figure, where it was found and the least over its pins."""
    found = []
    for group, pins in GROUPS:
        value, corner, figure = max(table[pin] for pin in pins)
        least = min(table[pin][0] for pin in pins)
        found.append((group, value, least, corner, figure))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="CORNER=LOG")
    args = parser.parse_args()
    runs = {}
    for run in args.runs:
        corner, separator, log = run.partition("=")
        if not separator or not corner or not log:
            raise SystemExit(f"pin_capacitance: give each run as CORNER=LOG, not {run}")
        print(f"pin_capacitance: reading {corner} from {log}", flush=True)
        runs[corner] = read_run(log)
    print("| Pin | Capacitance (fF) | Least of the group (fF) | Corner | Figure |")
    print("|---|---|---|---|---|")
    for group, value, least, corner, figure in rows(worst(runs)):
        print(f"| {group} | {value:.2f} | {least:.2f} | {corner} | {figure} |")


if __name__ == "__main__":
    sys.exit(main())
