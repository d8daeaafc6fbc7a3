"""Tests of the butterfly noise-margin script."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "snm.py"
SPEC = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(snm)

RAIL = 1.0
SWEEP = np.linspace(0.0, RAIL, 2001)


def step(trip):
    return np.where(SWEEP < trip, RAIL, 0.0)


def ramp(trip, half_width):
    return np.clip(RAIL * (trip + half_width - SWEEP) / (2 * half_width), 0.0, RAIL)


def write(folder, out_a, out_b, header=True):
    path = folder / "butterfly.txt"
    rows = [" v-sweep v(outa) v(outb)"] if header else []
    rows += [f"{x:.9e} {a:.9e} {b:.9e}" for x, a, b in zip(SWEEP, out_a, out_b)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("snm_mv = "))
    return float(line.split("=")[1])


# Known curves
def test_ideal_steps_give_half_the_rail():
    print("ideal step inverters")
    assert snm.margin(SWEEP, step(0.5), step(0.5)) == pytest.approx(0.5, abs=0.002)


def test_straight_ramps_give_known_square():
    # Symmetric ramps of half width w leave a square of side rail/2 - w
    print("straight-line ramps, half width 0.1")
    assert snm.margin(SWEEP, ramp(0.5, 0.1), ramp(0.5, 0.1)) == pytest.approx(0.4, abs=0.002)


def test_factor_of_two_is_caught():
    print("ramps of half width 0.25 against a doubled or halved answer")
    value = snm.margin(SWEEP, ramp(0.5, 0.25), ramp(0.5, 0.25))
    assert value == pytest.approx(0.25, abs=0.002)
    assert abs(value - 0.5) > 0.1 and abs(value - 0.125) > 0.1


# Worst lobe in both orders
def test_smaller_lobe_is_chosen_in_either_order():
    print("unequal lobes, both orders")
    assert snm.margin(SWEEP, step(0.3), step(0.5)) == pytest.approx(0.3, abs=0.002)
    assert snm.margin(SWEEP, step(0.5), step(0.3)) == pytest.approx(0.3, abs=0.002)


def test_unequal_ramps_in_either_order():
    # The upper square spans from B's flat end at 0.55 to A's ramp, side 1.95 / 11
    print("unequal ramps, both orders")
    assert snm.margin(SWEEP, ramp(0.2, 0.05), ramp(0.5, 0.05)) == pytest.approx(1.95 / 11, abs=0.002)
    assert snm.margin(SWEEP, ramp(0.5, 0.05), ramp(0.2, 0.05)) == pytest.approx(1.95 / 11, abs=0.002)


# Sign
def test_single_stable_point_gives_no_margin():
    # The curves part again beyond their one crossing, which must not count as a lobe
    print("one half stuck at 0.9, a single stable point")
    falling = np.where(SWEEP < 0.5, RAIL, 0.2)
    stuck = np.full_like(SWEEP, 0.9)
    assert snm.margin(SWEEP, falling, stuck) == 0.0
    assert snm.margin(SWEEP, stuck, falling) == 0.0


def test_corners_closed_to_solver_tolerance():
    # A transient sweep leaves the corners 60 nV apart, of either sign
    print("ramps with corners offset by +60 nV and -60 nV")
    offset = np.linspace(6e-8, -6e-8, len(SWEEP))
    assert snm.margin(SWEEP, ramp(0.5, 0.1) + offset, ramp(0.5, 0.1)) == pytest.approx(0.4, abs=0.002)
    assert snm.margin(SWEEP, ramp(0.5, 0.1), ramp(0.5, 0.1) - offset) == pytest.approx(0.4, abs=0.002)


def test_tail_beyond_stable_point_is_ignored():
    # Halves that end at 0.2 leave tails beyond both stable points
    print("outputs bottoming at 0.2, square side 0.3")
    low = np.where(SWEEP < 0.5, RAIL, 0.2)
    assert snm.margin(SWEEP, low, low) == pytest.approx(0.3, abs=0.002)


# Command line
def test_command_prints_millivolts(tmp_path):
    print("command line on a written file with a header")
    assert printed(run(write(tmp_path, ramp(0.5, 0.1), ramp(0.5, 0.1)))) == pytest.approx(400, abs=2)


def test_command_reads_file_without_header(tmp_path):
    print("command line on a file without a header")
    assert printed(run(write(tmp_path, step(0.3), step(0.5), header=False))) == pytest.approx(300, abs=2)


@pytest.mark.parametrize("content", [
    "",
    "no numbers here\n",
    "\n".join(f"{x} {x}" for x in range(50)) + "\n",
    "\n".join(f"{x} 1.0 nan" for x in range(50)) + "\n",
    "\n".join(f"{x} 1.0 0.5 0.2" for x in range(50)) + "\n",
    "\n".join(f"{x} 1.0 0.5" for x in range(5)) + "\n",
    "\n".join(f"{-x} 1.0 0.5" for x in range(50)) + "\n",
    "\n".join(f"{x} 1.0 0.5" for x in range(50)) + "\n12 bad 0.5\n",
])
def test_garbled_input_fails(tmp_path, content):
    print(f"garbled input of {len(content)} characters")
    path = tmp_path / "garbled.txt"
    path.write_text(content)
    result = run(path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    print("missing file")
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_missing_argument_fails():
    print("no argument")
    assert run().returncode != 0
