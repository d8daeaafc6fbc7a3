"""Tests of the pin capacitance bench and its table on stand-in capacitors with known values."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_pin_capacitance as bench  # noqa: E402
import pin_capacitance  # noqa: E402

FIGURE = re.compile(r"(?m)^(\w+_ff) = (\S+)$")
MEASURED = ["WA0", "WA1", "WA2", "WA3", "PD"]


def hold_flag():
    """A source that is 1 through each falling window of WA1 and 0 elsewhere, with 20 ps edges."""
    points = [(0, 0)]
    for _, pin, start, rising in bench.windows(MEASURED):
        if pin == "WA1" and not rising:
            points += [(start - 0.05, 0), (start - 0.03, 1), (start + bench.WINDOW_NS + 0.05, 1),
                       (start + bench.WINDOW_NS + 0.07, 0)]
    return "Vhold hold 0 " + bench.pwl(points)


def stand_in(replace=None):
    """Capacitors on the pin nets in place of the macro, by name.

    CLK and PD carry 50 fF, WA0 25 fF. The others reach a node that a source moves against the pin
    in some windows only, so their 25 fF counts twice there: WA1 takes 50 fF rising and 25 fF
    falling, WA2 50 fF with CLK high and 25 fF with CLK low, WA3 the reverse. The node of WA1 holds
    through each fall and returns while the pin rests low. RD0 is held high and READY low through
    2 kohm, with 25 fF and 50 fF.
    """
    parts = {"clk": "Cclk clk 0 50f", "pd": "Cpd pd 0 50f", "wa0": "Cwa0 wa0 0 25f",
             "wa1": "\n".join([hold_flag(), "Bwa1 wa1_miller 0 V = -v(wa1) * (1 - v(hold)) - v(vbench) * v(hold)",
                               "Cwa1 wa1 wa1_miller 25f"]),
             "wa2": "Bwa2 wa2_miller 0 V = -v(wa2) * v(clk) / v(vbench)\nCwa2 wa2 wa2_miller 25f",
             "wa3": "Bwa3 wa3_miller 0 V = -v(wa3) * (1 - v(clk) / v(vbench))\nCwa3 wa3 wa3_miller 25f",
             "rd0": "Rrd0 rd0 vbench 2k\nCrd0 rd0 0 25f", "ready": "Rready ready 0 2k\nCready ready 0 50f"}
    for pin in bench.INPUTS + bench.OUTPUTS:
        parts.setdefault(pin.lower(), f"C{pin.lower()} {pin.lower()} 0 10f" if pin in bench.INPUTS
                         else f"R{pin.lower()} {pin.lower()} 0 2k\nC{pin.lower()} {pin.lower()} 0 10f")
    parts.update(replace or {})
    return [line for part in parts.values() for line in part.split("\n")]


def run(tmp_path, replace=None, drop=None):
    """Run the bench on the stand-in at tt through run_deck.py; its exit code and figures."""
    lines = [line for line in bench.deck(macro=stand_in(replace), start=[], measured=MEASURED)
             if not line.startswith(".include") and not (drop and line.startswith(drop))]
    deck = tmp_path / "pin_capacitance.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(deck), "tt", "--dir",
                           str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    log = tmp_path / "run" / "run.log"
    text = log.read_text() if log.is_file() else ""
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(text)}, done.stdout + text


def test_known_capacitors(tmp_path):
    print("running the bench on stand-in capacitors")
    code, figures, _ = run(tmp_path)
    assert code == 0
    expected = {"clk_rise_ff": 50, "clk_fall_ff": 50, "pd_rise_clk_high_ff": 50, "pd_fall_clk_low_ff": 50,
                "wa0_rise_clk_high_ff": 25, "wa0_fall_clk_high_ff": 25, "wa0_rise_clk_low_ff": 25,
                "wa0_fall_clk_low_ff": 25, "wa1_rise_clk_high_ff": 50, "wa1_fall_clk_high_ff": 25,
                "wa1_rise_clk_low_ff": 50, "wa1_fall_clk_low_ff": 25, "wa2_rise_clk_high_ff": 50,
                "wa2_fall_clk_high_ff": 50, "wa2_rise_clk_low_ff": 25, "wa2_fall_clk_low_ff": 25,
                "wa3_rise_clk_high_ff": 25, "wa3_fall_clk_high_ff": 25, "wa3_rise_clk_low_ff": 50,
                "wa3_fall_clk_low_ff": 50, "rd0_out_ff": 25, "ready_out_ff": 50}
    for name, value in expected.items():
        print(f"checking {name} against {value} fF")
        assert figures[name] == pytest.approx(value, rel=0.02), name


def test_undriven_pin_fails(tmp_path):
    print("running the bench with the driver of WA0 left out")
    code, figures, output = run(tmp_path, drop="Xwa0_driver")
    assert code != 0
    assert "wa0_rise_clk_high_ff" not in figures


def test_slow_pin_fails(tmp_path):
    print("running the bench with WA0 behind 200 kohm, so that it settles after its window")
    code, _, output = run(tmp_path, replace={"wa0": "Rwa0 wa0 wa0_inner 200k\nCwa0 wa0_inner 0 25f"})
    assert code != 0
    assert "wa0 still took charge" in output


def test_output_between_the_rails_fails(tmp_path):
    print("running the bench with READY held at half the supply")
    code, _, output = run(tmp_path, replace={"ready": "Rready ready 0 2k\nRready_up ready vbench 2k\nCready ready 0 50f"})
    assert code != 0
    assert "ready sits at" in output


def log_text(changes=None, skip=None):
    """A run log with every figure that the table wants: 40 fF on CLK, 2 fF on the outputs, 1 fF elsewhere."""
    lines = ["noise before the figures", "rd0_level = 1"]
    for _, pins in pin_capacitance.GROUPS:
        for pin in pins:
            for figure in pin_capacitance.figures_of(pin):
                value = 40.0 if pin == "CLK" else 2.0 if pin in bench.OUTPUTS else 1.0
                if figure != skip:
                    lines.append(f"{figure} = {(changes or {}).get(figure, value)}")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_largest_over_corners_and_windows_in_either_order(tmp_path, order):
    print(f"reading the corners in the order {order}")
    changes = {"tt": {"wd7_rise_clk_low_ff": 3.0, "clk_rise_ff": 40.5},
               "ss": {"wd7_fall_clk_high_ff": 2.5, "clk_fall_ff": 41.0}}
    runs = {corner: pin_capacitance.read_run(write(tmp_path, f"{corner}.log", log_text(changes[corner])))
            for corner in order}
    table = pin_capacitance.worst(runs)
    assert table["WD7"] == (3.0, "tt", "wd7_rise_clk_low_ff")
    assert table["CLK"] == (41.0, "ss", "clk_fall_ff")
    assert table["WD6"][0] == 1.0
    rows = {row[0]: row for row in pin_capacitance.rows(table)}
    assert rows["WD[15:0]"] == ("WD[15:0]", 3.0, 1.0, "tt", "wd7_rise_clk_low_ff")
    assert rows["RD[15:0]"][1:3] == (2.0, 2.0)


def test_missing_figure_fails(tmp_path):
    print("reading a log without one window of WD7")
    path = write(tmp_path, "tt.log", log_text(skip="wd7_fall_clk_low_ff"))
    with pytest.raises(SystemExit, match="lacks 1 figures"):
        pin_capacitance.read_run(path)


@pytest.mark.parametrize("garble", ["nan", "-1.5", "0", "abc"])
def test_garbled_figure_fails(tmp_path, garble):
    print(f"reading a log with wd7_fall_clk_low_ff = {garble}")
    path = write(tmp_path, "tt.log", log_text({"wd7_fall_clk_low_ff": garble}))
    with pytest.raises(SystemExit, match="wd7_fall_clk_low_ff"):
        pin_capacitance.read_run(path)


def test_missing_log_fails(tmp_path):
    print("reading a log that does not exist")
    with pytest.raises(SystemExit, match="no run log"):
        pin_capacitance.read_run(tmp_path / "absent.log")


def test_run_without_corner_fails():
    print("calling the table script with a log but no corner")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "pin_capacitance.py"), "tt.log"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "CORNER=LOG" in done.stderr
