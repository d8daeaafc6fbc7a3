"""Tests of the read bench's measures on plain sources with known edges."""
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "read.sp"
HIGH = 1.2
EDGE = 0.2


def ramp(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def step(start, old, new):
    """A straight edge of 0.2 ns from old to new, starting at start (ns)."""
    return [(start, old), (start + EDGE, new)]


def run(tmp_path, rise=(1.2, 1.3), dip=True, drop=None, replace=None):
    """Run the read bench's control block on sources that stand for the macro's nets.

    CLK crosses half at 10.05, 20.05, ... ns. RD A reads 0, 1, 0, 1, 1 and RD B the opposite;
    each edge starts at the delay after CLK given here, so the 50% point lies 0.1 ns later.
    """
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    rda = [(0, 0)] + step(20.05 + rise[0] - 0.1, 0, HIGH) + step(30.65, HIGH, 0) + step(40.05 + rise[1] - 0.1, 0, HIGH)
    if dip:
        rda += step(50.55, HIGH, 0) + step(51.55, 0, HIGH)
    sources = {
        "rda": rda,
        "rdb": [(0, HIGH)] + step(20.75, HIGH, 0) + step(30.95, 0, HIGH) + step(40.8, HIGH, 0),
        "rwl3": [(0, 0)] + step(20.3, 0, HIGH) + step(25.3, HIGH, 0) + step(40.3, 0, HIGH) + step(45.3, HIGH, 0),
        "rle": [(0, 0)] + step(20.1, 0, HIGH) + step(25.1, HIGH, 0) + step(40.1, 0, HIGH) + step(45.1, HIGH, 0),
        "pchb": [(0, HIGH)] + step(25.5, HIGH, 0) + step(30.1, 0, HIGH) + step(45.5, HIGH, 0),
        "le": [(0, HIGH)] + step(20.1, HIGH, 0) + step(25.6, 0, HIGH) + step(40.1, HIGH, 0) + step(45.6, 0, HIGH),
    }
    sources.update(replace or {})
    lines = ["* read bench measures on known edges", f".csparam rail={HIGH}", f"Vbench bench 0 {HIGH}",
             f"Vclk clk 0 PULSE(0 {HIGH} 10n 0.1n 0.1n 4.9n 10n)"]
    lines += [f"V{name} {name} 0 {ramp(points)}" for name, points in sources.items() if name != drop]
    lines += [".tran 20p 61e-9", control, ".end"]
    (tmp_path / "read.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ns) = (\S+)$", done.stdout)}
    return done.returncode, figures


def test_dip_sets_hold_and_access(tmp_path):
    print("a read of a 1 after a 1 that dips for 1 ns")
    code, figures = run(tmp_path)
    assert code == 0
    # RD A leaves 90% 0.52 ns after CLK, is back above 90% at 1.68 ns and above half at 1.6 ns
    assert figures["hold_ns"] == pytest.approx(0.52, abs=0.005)
    assert figures["dip_ns"] == pytest.approx(1.16, abs=0.005)
    assert figures["access_ns"] == pytest.approx(1.6, abs=0.005)
    assert figures["rise_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["fall_ns"] == pytest.approx(0.85, abs=0.005)


def test_without_dip_the_earliest_change_is_the_hold(tmp_path):
    print("no dip: the hold is RD A leaving 90% after the third edge")
    code, figures = run(tmp_path, dip=False)
    assert code == 0
    assert figures["hold_ns"] == pytest.approx(0.62, abs=0.005)
    assert figures["dip_ns"] == 0
    assert figures["access_ns"] == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("rise", [(1.2, 1.3), (1.3, 1.2)])
def test_slower_read_wins_in_either_order(tmp_path, rise):
    print(f"RD A rising after {rise[0]} and {rise[1]} ns")
    code, figures = run(tmp_path, rise=rise, dip=False)
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["access_ns"] == pytest.approx(1.3, abs=0.005)


def test_missing_output_fails(tmp_path):
    print("RD B missing")
    code, figures = run(tmp_path, drop="rdb")
    assert code != 0
    assert "access_ns" not in figures and "hold_ns" not in figures


def test_wrong_read_counts_as_an_access_beyond_the_cycle(tmp_path):
    print("RD B rises again at 27 ns, before the edge at 30 ns, so the first read of a 0 is lost")
    rdb = [(0, HIGH)] + step(20.75, HIGH, 0) + step(27.0, 0, HIGH) + step(40.8, HIGH, 0)
    code, figures = run(tmp_path, replace={"rdb": rdb})
    assert code == 0
    assert figures["access_ns"] == 99
