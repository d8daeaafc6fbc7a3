"""Tests of run_deck.py: its corner header, progress and verdict."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_deck  # noqa: E402


def sections_of(text):
    """The corner library and section of each .lib line, by library."""
    lines = [line.split() for line in text.splitlines() if line.startswith(".lib ")]
    return {Path(path).name: section for _, path, section in lines}


def test_plain_corner_keeps_its_own_sections():
    print("building the ff header without a crossing")
    table = run_deck.corners()
    text = run_deck.header(table["ff"], 0, None, None)
    assert sections_of(text) == {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerRES.lib": "res_bcs",
                                 "cornerCAP.lib": "cap_bcs", "cornerHBT.lib": "hbt_bcs", "cornerDIO.lib": "dio_ff"}
    assert ".temp 125\n" in text and ".param vdd=1.32\n" in text


def test_fast_transistors_against_worst_wires():
    print("building ff at 1.32 V, -40 C with the worst wire capacitors")
    corner = run_deck.corners()["ff"] | {"cap": "wcs", "res": "wcs"}
    sections = sections_of(run_deck.header(corner, 0, -40, 1.32))
    assert sections["cornerMOSlv.lib"] == "mos_ff"
    assert sections["cornerCAP.lib"] == "cap_wcs"
    assert sections["cornerRES.lib"] == "res_wcs"


def test_slow_transistors_against_best_wires_with_mismatch():
    print("building ss with the best wire capacitors and a mismatch seed")
    corner = run_deck.corners()["ss"] | {"cap": "bcs", "res": "bcs"}
    text = run_deck.header(corner, 3, None, 1.08)
    sections = sections_of(text)
    assert sections["cornerMOSlv.lib"] == "mos_ss_mismatch"
    assert sections["cornerCAP.lib"] == "cap_bcs_mismatch"
    assert sections["cornerDIO.lib"] == "dio_ss"
    assert ".option seed=3 " in text and ".temp -40\n" in text


def test_process_replaces_the_transistor_sections_only():
    print("building tt with the sf transistors")
    corner = run_deck.corners()["tt"] | {"process": "sf"}
    sections = sections_of(run_deck.header(corner, 0, None, None))
    assert sections["cornerMOSlv.lib"] == "mos_sf" and sections["cornerMOShv.lib"] == "mos_sf"
    assert sections["cornerCAP.lib"] == "cap_typ" and sections["cornerDIO.lib"] == "dio_tt"


@pytest.mark.parametrize("key", ["process", "cap", "res"])
def test_unknown_section_fails(key):
    print(f"building a header with {key} nokit")
    corner = run_deck.corners()["tt"] | {key: "nokit"}
    with pytest.raises(SystemExit, match="no section"):
        run_deck.header(corner, 0, None, None)


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("building a header from a kit folder without the corner libraries")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no kit library"):
        run_deck.header(run_deck.corners()["tt"], 0, None, None)


# Progress
def deck(*control):
    return "\n".join(["* progress deck", "V1 a 0 1", "R1 a 0 1k", ".control", *control, ".endc", ".end"])


def follow(progress, stream):
    """The messages for (line, minutes) pairs of a fake ngspice output."""
    return [message for line, minutes in stream if (message := progress.feed(line + "\n", minutes))]


def references(*pairs):
    return [(f" Reference value :  {seconds:.5e}", minutes) for seconds, minutes in pairs]


def test_percentages_of_a_known_stream():
    print("following a fake transient to 2710 ns")
    progress = run_deck.Progress(deck("tran 0.05n 2710.0n 0 1n", 'echo "bits_correct = 512"'))
    assert progress.opening() is None
    stream = [("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", 0), ("Initial Transient Solution", 0)]
    stream += references((100e-9, 0.5), (140e-9, 1.0), (200e-9, 1.5), (948e-9, 9.8), (1360e-9, 15.0), (2700e-9, 30.0))
    stream += [("No. of Data Rows : 54201", 30.1)]
    assert follow(progress, stream) == ["5% (140 of 2710 ns simulated, 1.0 min)",
                                        "34% (948 of 2710 ns simulated, 9.8 min)",
                                        "50% (1360 of 2710 ns simulated, 15.0 min)",
                                        "99% (2700 of 2710 ns simulated, 30.0 min)"]


def test_only_the_transient_counts():
    print("following a fake run of op, a dc sweep, the transient and an ac point")
    progress = run_deck.Progress(deck("op", "dc V1 0 1 0.01", "tran 1p 20n", "ac lin 1 1e8 1e8"))
    start = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", 0)
    end = ("No. of Data Rows : 1", 0)
    stream = [start, end, start, *references((0.5, 0.1), (0.9, 0.2)), end,
              start, *references((5e-9, 0.3), (10e-9, 0.4)), end, start, *references((1e8, 0.5)), end]
    assert follow(progress, stream) == ["25% (5.0 of 20 ns simulated, 0.3 min)",
                                        "50% (10.0 of 20 ns simulated, 0.4 min)"]


def test_time_beyond_the_stop_gives_no_percentage():
    print("following a fake transient that reports a time 1000 times its stop")
    progress = run_deck.Progress(deck("tran 1p 20n"))
    stream = [("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", 0), *references((2e-6, 0.1), (15e-9, 0.2))]
    messages = follow(progress, stream)
    assert len(messages) == 1 and messages[0].startswith("progress unknown")


@pytest.mark.parametrize("control, reason", [
    (["op"], "0 transient analyses"),
    (["tran 0.05n"], "without a step and a stop"),
    (["tran 1p {tstop}"], "not a number"),
    (["tran 1p 0"], "no positive run"),
    (["tran 1p 20n", "tran 1p 40n"], "2 transient analyses"),
    (["let n = 0", "while n < 2", "tran 1p 20n", "let n = n + 1", "end"], "inside a loop"),
])
def test_unreadable_transient_says_progress_unknown(control, reason):
    print(f"planning a deck with {' / '.join(control)}")
    progress = run_deck.Progress(deck(*control))
    assert progress.opening().startswith("progress unknown") and reason in progress.opening()
    stream = [("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", 0), *references((10e-9, 0.1), (19e-9, 0.2))]
    assert follow(progress, stream) == []


@pytest.mark.parametrize("line, stop", [
    ("tran 0.05n 2710.0n 0 1n", 2710e-9),
    ("tran 1p 20n", 20e-9),
    (".tran 0.1n 100n uic", 100e-9),
    (".tran 20p 61e-9", 61e-9),
    ("tran 1n 150100000.0n 0 500.0u uic", 0.1501),
    ("TRAN 1PS 2US", 2e-6),
])
def test_stop_time_of_tran_forms(line, stop):
    print(f"reading the stop time of '{line}'")
    assert run_deck.stop_time(line) == pytest.approx(stop, rel=1e-9)


def test_stop_time_of_a_card_run_from_the_control_section():
    print("planning a deck with a .tran card and run")
    text = "* card\nV1 a 0 1\n.tran 20p 61e-9\n.control\nrun\nmeas tran x find v(a) at=1n\n.endc\n.end\n"
    assert run_deck.plan(text) == (pytest.approx(61e-9), 0)


# Verdict
def test_missing_figure_fails():
    print("checking the bits_correct figure that the deck echoes")
    text = deck("tran 1p 20n", 'echo "bits_correct = $&bits"')
    assert run_deck.missing_figures(text, "bits_checked = 512\nbits_correct = 512\n") == []
    assert run_deck.missing_figures(text, "bits_correct = 3\n") == []
    assert run_deck.missing_figures(text, "bits_checked = 512\n") == ["bits_correct"]
    assert run_deck.missing_figures(text, "bits_correct = garbled\n") == ["bits_correct"]
    assert run_deck.missing_figures(deck("tran 1p 20n", 'echo "probe_bits_correct = 3"'), "") == []


# Streaming
def test_stream_keeps_the_whole_output(tmp_path):
    print("streaming a fake simulator that writes carriage returns on stdout and a line on stderr")
    script = ("import sys, time\nsys.stdout.write('start\\n')\nfor n in range(3):\n"
              "    sys.stdout.write(f' Reference value : {n}e-9\\r'); sys.stdout.flush(); time.sleep(0.05)\n"
              "sys.stdout.write('done\\n'); sys.stderr.write('note\\n'); sys.exit(3)\n")
    seen = []
    code, stdout, stderr = run_deck.simulate([sys.executable, "-c", script], tmp_path, None, 60,
                                             lambda line, seconds: seen.append(line))
    expected = "start\n Reference value : 0e-9\n Reference value : 1e-9\n Reference value : 2e-9\ndone\n"
    assert (code, stdout, stderr) == (3, expected, "note\n")
    assert "".join(line for line in seen if line) == expected


def test_stream_times_out(tmp_path):
    print("streaming a fake simulator that outlives a time-out of 1 s")
    script = "import time\nprint('start', flush=True)\ntime.sleep(60)\n"
    code, stdout, _ = run_deck.simulate([sys.executable, "-c", script], tmp_path, None, 1, lambda line, seconds: None)
    assert code is None and stdout == "start\n"
