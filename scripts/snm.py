#!/usr/bin/env python3
"""Static noise margin from a butterfly file."""
import sys

import numpy as np

MINIMUM_POINTS = 20
# Curve ends closer than this share of the sweep count as touching. A transient sweep closes
# its corners only to the solver's tolerance, tens of nanovolts apart.
TOUCH = 1e-5


def load(path):
    """Read the sweep and both outputs, refusing anything malformed."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < MINIMUM_POINTS:
        raise ValueError(f"{len(lines)} data rows, need at least {MINIMUM_POINTS}")
    if any(len(row) != 3 or not _numeric(row) for row in lines):
        raise ValueError("every data row must hold exactly three numbers")
    data = np.array(lines, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError("data holds a non-finite value")
    sweep, out_a, out_b = data.T
    if not np.all(np.diff(sweep) > 0):
        raise ValueError("the input sweep must rise strictly")
    return sweep, out_a, out_b


def _numeric(row):
    try:
        [float(value) for value in row]
    except ValueError:
        return False
    return True


def margin(sweep, out_a, out_b):
    """Side of the largest square in the smaller lobe, in the sweep's unit.

    Half A is drawn as y = A(x) and half B mirrored as x = B(y). Rotated by 45
    degrees, the separation of the two curves along the diagonal is the
    diagonal of the largest square that fits at that point.
    """
    root2 = np.sqrt(2.0)
    u_a = (sweep - out_a) / root2
    v_a = (sweep + out_a) / root2
    u_b = (out_b - sweep) / root2
    v_b = (out_b + sweep) / root2

    # Order both curves by u; each must be single-valued in u
    order_a = np.argsort(u_a)
    order_b = np.argsort(u_b)
    u_a, v_a = u_a[order_a], v_a[order_a]
    u_b, v_b = u_b[order_b], v_b[order_b]
    if np.any(np.diff(u_a) <= 0) or np.any(np.diff(u_b) <= 0):
        raise ValueError("a transfer curve is not single-valued along the rotated axis")

    # Compare on the shared span of u
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ValueError("the two curves share no span")
    grid = np.linspace(low, high, 20 * len(sweep))
    separation = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # Keep the lobes between the outer crossings and drop the tails beyond them
    sign = np.sign(separation)
    sign[np.abs(separation) < TOUCH * np.ptp(sweep)] = 0
    crossings = np.flatnonzero((sign[:-1] * sign[1:] < 0) | (sign[:-1] == 0))
    if sign[-1] == 0:
        crossings = np.append(crossings, len(sign) - 1)
    if len(crossings) < 2:
        return 0.0
    inside = separation[crossings[0]:crossings[-1] + 1]
    return max(0.0, min(inside.max(), -inside.min())) / root2


def main(argv):
    if len(argv) != 2:
        print("usage: snm.py FILE", file=sys.stderr)
        return 2
    path = argv[1]
    print(f"snm: reading {path}", flush=True)
    try:
        sweep, out_a, out_b = load(path)
        value = margin(sweep, out_a, out_b)
    except (OSError, ValueError) as problem:
        print(f"snm: {path}: {problem}", file=sys.stderr)
        return 1
    print(f"snm: {len(sweep)} points from {sweep[0]:.3f} V to {sweep[-1]:.3f} V", flush=True)
    print(f"snm_mv = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
