"""Tests of the model block decks' measures on stand-in circuits with known answers."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "benches" / "model"
HIGH = 1.2
RAMP = 0.1
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def control(deck):
    text = (MODEL / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def timing(deck):
    """The deck's .param and .csparam lines, which set its clock edge, check time and bracket."""
    return [line for line in (MODEL / deck).read_text().splitlines() if re.match(r"\.(cs)?param\b", line)]


def resolution(deck):
    """The width of the bracket after the deck's fixed number of halvings (ns)."""
    values = dict(re.findall(r"(?m)^\.csparam (early|late|steps)=(\S+)$", (MODEL / deck).read_text()))
    return (float(values["late"]) - float(values["early"])) * 1e9 / 2 ** int(values["steps"])


def simulate(tmp_path, lines):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "stand_in.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done, figures


def filtered_ramp(elapsed, tau):
    """An RC filter's output, as a share of the step, a time after a linear ramp of RAMP ns begins."""
    if elapsed <= RAMP:
        return (elapsed - tau * (1 - math.exp(-elapsed / tau))) / RAMP
    return 1 - tau / RAMP * (math.exp(RAMP / tau) - 1) * math.exp(-elapsed / tau)


def reaching_time(share, tau):
    """Time after the ramp begins at which the filtered ramp reaches the share of the step (ns)."""
    if filtered_ramp(RAMP, tau) >= share:
        times = np.linspace(0, RAMP, 100001)
        values = np.array([filtered_ramp(time, tau) for time in times])
        return float(np.interp(share, values, times))
    return tau * math.log(tau / RAMP * (math.exp(RAMP / tau) - 1) / (1 - share))


def known_window(tau, threshold):
    """Setup and hold at the pins of the stand-in latch, rising and falling (ns).

    The latch tracks the RC-filtered input until CLK crosses half, RAMP/2 after its edge starts,
    and its output shows the new level once the held voltage passes the threshold. A change
    whose ramp starts at shift after the clock edge is captured when the filter reaches the
    threshold before the clock's half point, so the boundary is shift = RAMP/2 - reaching time.
    The input's half point is RAMP/2 after its start, so the pin offset equals the shift.
    """
    rise = RAMP / 2 - reaching_time(threshold, tau)
    fall = RAMP / 2 - reaching_time(1 - threshold, tau)
    return {"setup_rise": -rise, "setup_fall": -fall, "hold_rise": rise, "hold_fall": fall}


def latch_stand_in(deck, tau=0.2, threshold=0.3, clock_delay=False, sample="sample"):
    """A sample-and-hold latch on an RC input, fed through the deck's own control block."""
    clock = "clk_late" if clock_delay else "clk"
    lines = ["* stand-in latch with a known threshold", f".param vdd={HIGH}"] + timing(deck)
    lines += [
        # A breakpoint at the clock's half point puts a time point exactly where the switch opens
        f"Vclk clk 0 PWL(0 0 {{edge}} 0 {{edge+{RAMP / 2}n}} {{vdd/2}} {{edge+{RAMP}n}} {{vdd}})",
        f"Vpin pin 0 PWL(0 {{(1-rising)*vdd}} {{edge}} {{(1-rising)*vdd}} {{edge+{RAMP}n}} {{rising*vdd}})",
        f"Rdata pin filtered {tau * 1000:g}",
        "Cdata filtered 0 1p",
        "Ebuffer buffered 0 filtered 0 1",
        "Rdelay clk clk_late 1k",
        "Cdelay clk_late 0 0.2p",
        f"Strack buffered held 0 {clock} track",
        "Chold held 0 10f",
        f".model track sw vt={-HIGH / 2} vh=0 ron=1 roff=1e15",
        f"B{sample} {sample} 0 V={HIGH}*(0.5+0.5*tanh(2000*(v(held)-{threshold * HIGH})))",
        control(deck),
        ".end",
    ]
    return lines


@pytest.mark.parametrize("deck,prefix", [("latch_setup.sp", ""), ("pd_setup.sp", "pd_")])
@pytest.mark.parametrize("threshold", [0.3, 0.7])
def test_bisection_finds_the_known_window(tmp_path, deck, prefix, threshold):
    print(f"{deck}: stand-in latch with tau 0.2 ns and threshold {threshold} of the rail")
    done, figures = simulate(tmp_path, latch_stand_in(deck, threshold=threshold))
    assert done.returncode == 0, done.stdout[-2000:]
    assert "Error" not in done.stdout
    known = known_window(0.2, threshold)
    known["setup"] = max(known["setup_rise"], known["setup_fall"])
    known["hold"] = max(known["hold_rise"], known["hold_fall"])
    print(f"known window {known}, step {resolution(deck) * 1e3:.2f} ps")

    # Each figure comes from the last run on its passing side, so it lies within one step above the
    # boundary. The 0.5 ps allows for the simulator's own timing error.
    for name, value in known.items():
        assert value - 0.0005 <= figures[f"{prefix}{name}_ns"] <= value + resolution(deck) + 0.0005, name

    # The two polarities differ, so the worse one is picked at threshold 0.3 (falling setup, rising hold)
    # and in the other order at 0.7
    assert abs(known["setup_fall"] - known["setup_rise"]) > 0.1


@pytest.mark.parametrize("deck,prefix", [("latch_setup.sp", ""), ("pd_setup.sp", "pd_")])
def test_boundary_outside_the_bracket_fails(tmp_path, deck, prefix):
    print(f"{deck}: a 5 ns filter puts the boundary before the bracket's early end")
    done, figures = simulate(tmp_path, latch_stand_in(deck, tau=5))
    assert done.returncode != 0
    assert "boundary is not inside the bracket" in done.stdout
    assert f"{prefix}setup_ns" not in figures


@pytest.mark.parametrize("deck,prefix", [("latch_setup.sp", ""), ("pd_setup.sp", "pd_")])
def test_missing_sample_fails(tmp_path, deck, prefix):
    print(f"{deck}: the sampled output is missing")
    done, figures = simulate(tmp_path, latch_stand_in(deck, sample="other"))
    assert done.returncode != 0
    assert "Error: pin or sample measure missing" in done.stdout
    assert f"{prefix}hold_ns" not in figures


@pytest.mark.parametrize("deck,message", [("latch_setup.sp", "hold at the pins is not below zero"),
                                           ("pd_setup.sp", "does not keep the old level")])
def test_late_closing_latch_fails_the_known_answer(tmp_path, deck, message):
    print(f"{deck}: the stand-in closes on a clock delayed by 0.2 ns, so its hold is positive")
    done, figures = simulate(tmp_path, latch_stand_in(deck, tau=0.05, clock_delay=True))
    assert done.returncode != 0
    assert message in done.stdout
    assert "hold_ns" not in figures and "pd_hold_ns" not in figures


def edge(half_time, old, new):
    """A ramp of RAMP ns from old to new whose half point is at half_time (ns)."""
    return f"{half_time - RAMP / 2:.4f}n {old} {half_time + RAMP / 2:.4f}n {new}"


def sequencer_stand_in(ready=(0.3, 0.45), clamp=None, release=None, ready_fall_edge=20, stuck_bit=None):
    """Sources that stand for CLK, READY and RD, with known delays after CLK crosses half."""
    clamp = clamp or {}
    release = release or {}
    lines = ["* stand-in sequencer outputs with known delays", f".csparam rail={HIGH}",
             f"Vclk clk 0 PULSE(0 {HIGH} 10n {RAMP}n {RAMP}n 4.9n 10n)",
             f"Vready ready 0 PWL(0 {HIGH} {edge(ready_fall_edge + 0.05 + ready[0], HIGH, 0)}"
             f" {edge(60.05 + ready[1], 0, HIGH)})"]
    for bit in range(16):
        fall = edge(30.05 + clamp.get(bit, 1.0), HIGH, 0)
        rise = edge(60.05 + release.get(bit, 0.8), 0, HIGH)
        points = f"0 {HIGH}" if bit == stuck_bit else f"0 {HIGH} {fall} {rise}"
        lines.append(f"Vrd{bit} rd{bit} 0 PWL({points})")
    return lines + [control("sequencer.sp"), ".end"]


@pytest.mark.parametrize("ready,worst_clamp,worst_release", [((0.3, 0.45), 3, 12), ((0.45, 0.3), 12, 3)])
def test_sequencer_delays_take_the_slowest(tmp_path, ready, worst_clamp, worst_release):
    print(f"READY {ready} ns, slowest clamp on rd{worst_clamp}, slowest release on rd{worst_release}")
    lines = sequencer_stand_in(ready=ready, clamp={worst_clamp: 1.25, 7: 1.1}, release={worst_release: 0.95, 5: 0.9})
    done, figures = simulate(tmp_path, lines)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["ready_fall_ns"] == pytest.approx(ready[0], abs=0.001)
    assert figures["ready_rise_ns"] == pytest.approx(ready[1], abs=0.001)
    assert figures["ready_ns"] == pytest.approx(0.45, abs=0.001)
    assert figures["clamp_ns"] == pytest.approx(1.25, abs=0.001)
    assert figures["release_ns"] == pytest.approx(0.95, abs=0.001)


def test_sequencer_rd_that_never_clamps_fails(tmp_path):
    print("rd9 stays high through the sleep")
    done, figures = simulate(tmp_path, sequencer_stand_in(stuck_bit=9))
    assert done.returncode != 0
    assert "Error" in done.stdout
    assert "clamp_ns" not in figures


def test_sequencer_late_ready_fails(tmp_path):
    print("READY falls at n+1 instead of n")
    done, figures = simulate(tmp_path, sequencer_stand_in(ready_fall_edge=30))
    assert done.returncode != 0
    assert "did not enter and leave sleep on the expected edges" in done.stdout
    assert "ready_ns" not in figures


def column_stand_in(name, parity, flipped=None):
    """Sixteen storage nodes tied to the rail or to ground in the checkerboard that sleep.sp stores."""
    lines = [f".subckt {name} vdd"]
    for row in range(16):
        high = (row + parity) % 2 == 1
        if row == flipped:
            high = not high
        lines.append(f"R{row} x{row}_q {'vdd' if high else '0'} 1k")
    return lines + [f".ends {name}"]


def sleep_stand_in(vssa_drift=0.1e-3, clamp_level=HIGH, flip_cell=False, header_source=True):
    """Supplies drawing known currents, a settling VSSA and the sleep state's levels.

    The array's current ramps from 1 to 3 uA over the last 10 ms and the sequencer's from 0.5 to
    0.3 uA, so only the averaging window gives 2 and 0.4 uA. The header draws 0.25 uA throughout.
    """
    lines = ["* stand-in sleep state with known currents", f".csparam rail={HIGH}", f"Vbench bench 0 {HIGH}",
             f"Vsupply_array supply_array 0 {HIGH}", "Iarray supply_array 0 PWL(0 0.5u 90m 1u 100m 3u 101m 3u)",
             f"Vsupply_sequencer supply_sequencer 0 {HIGH}",
             "Isequencer supply_sequencer 0 PWL(0 0 90m 0.5u 100m 0.3u 101m 0.3u)",
             f"Vvssa vssa 0 PWL(0 0 10m 0.24 90m 0.24 100m {0.24 + vssa_drift} 101m {0.24 + vssa_drift})",
             "Vready ready 0 0", f"Vclamp clamp 0 {clamp_level}", f"Vhoff hoff_out 0 {HIGH}",
             f"Vbias biason_out 0 {HIGH}", "Vrd0 rd0 0 0", "Vrd15 rd15 0 0"]
    if header_source:
        lines += [f"Vsupply_header supply_header 0 {HIGH}", "Iheader supply_header 0 0.25u"]
    lines += column_stand_in("column_even", 0) + column_stand_in("column_odd", 1) + column_stand_in("column_lost", 1, 7)
    for column in range(16):
        kind = "column_lost" if flip_cell and column == 5 else ("column_odd" if column % 2 else "column_even")
        lines.append(f"Xcol{column} bench {kind}")
    return lines + [control("sleep.sp"), ".end"]


def test_sleep_currents_average_the_last_stretch(tmp_path):
    print("array 2 uA, header 0.25 uA and sequencer 0.4 uA over the last 10 ms")
    done, figures = simulate(tmp_path, sleep_stand_in())
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["sleep_array_ua"] == pytest.approx(2.0, abs=0.002)
    assert figures["sleep_header_ua"] == pytest.approx(0.25, abs=0.0005)
    assert figures["sleep_sequencer_ua"] == pytest.approx(0.4, abs=0.0005)
    assert figures["sleep_ua"] == pytest.approx(2.65, abs=0.003)
    assert figures["vssa_mv"] == pytest.approx(240.1, abs=0.01)
    assert figures["vssa_tenth_mv"] == pytest.approx(240.0, abs=0.01)


@pytest.mark.parametrize("case,arguments,message", [
    ("VSSA still rising 2 mV in the last 10 ms", {"vssa_drift": 2e-3}, "VSSA still moves"),
    ("one cell lost", {"flip_cell": True}, "1 cells lost the checkerboard"),
    ("CLAMP low", {"clamp_level": 0}, "the sequencer is not in its sleep state"),
    ("no header supply", {"header_source": False}, "Error"),
])
def test_sleep_refuses_a_bad_state(tmp_path, case, arguments, message):
    print(case)
    done, figures = simulate(tmp_path, sleep_stand_in(**arguments))
    assert done.returncode != 0
    assert message in done.stdout
    assert "sleep_ua" not in figures
