"""Tests of the solver time table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def write_log(folder, parts, *seconds):
    path = Path(folder, *parts, "run.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"bits = 1\nTotal analysis time (seconds) = {value}\n" for value in seconds))


def test_one_segment_takes_its_last_value():
    print("a log with one growing count")
    assert run_times.solver_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    text = "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 7.5\n"
    assert run_times.solver_seconds(text) == 7.5


def test_reset_starts_a_new_segment():
    print("a log whose count restarts after a reset")
    text = "".join(f"Total analysis time (seconds) = {value}\n" for value in (2, 5, 1, 4))
    assert run_times.solver_seconds(text) == 9


@pytest.mark.parametrize("text", ["", "no timing here\n", "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = -3\n", "Total analysis time = 4\n"])
def test_missing_or_garbled_time_fails(text):
    print(f"refusing {text!r}")
    with pytest.raises(run_times.TimesError):
        run_times.solver_seconds(text)


@pytest.mark.parametrize("order", [(60, 600), (600, 60)])
def test_table_sums_benches_and_finds_the_slowest(tmp_path, order):
    print(f"two macro runs of {order[0]} and {order[1]} s, and a fault's read run")
    write_log(tmp_path, ("spec", "macro", "tt"), order[0])
    write_log(tmp_path, ("spec", "macro", "ss"), order[1])
    write_log(tmp_path, ("spec", "read", "tt"), 30)
    write_log(tmp_path, ("faults", "swapped", "run", "spec", "read", "tt"), 90)
    rows = run_times.table(run_times.collect(tmp_path))
    assert rows[0] == ("", "macro", 2, 11.0, "ss" if order[1] > order[0] else "tt", 10.0)
    assert rows[1] == ("", "read", 1, 0.5, "tt", 0.5)
    assert rows[2] == ("swapped", "read", 1, 1.5, "tt", 1.5)


def test_a_run_without_its_time_stops_the_table(tmp_path):
    print("a run log that printed no solver time")
    write_log(tmp_path, ("spec", "macro", "tt"), 60)
    path = tmp_path / "spec" / "sleep" / "ff" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("idd_ua = 1.5\n")
    with pytest.raises(run_times.TimesError, match="no solver time"):
        run_times.collect(tmp_path)


def test_a_folder_that_is_no_run_fails(tmp_path):
    print("a folder without spec/")
    with pytest.raises(run_times.TimesError):
        run_times.collect(tmp_path)


def test_command_benches_count_the_cpu_they_print(tmp_path):
    print("a flow line, a model line and a command that printed nothing")
    flow = "flow_sequencer: the flow took 55.01 s of wall time and 63.5 s of CPU time\n"
    assert run_times.command_seconds(flow) == 63.5
    assert run_times.command_seconds("model: the simulations took 210.0 s of CPU time\n") == 210.0
    assert run_times.command_seconds("sequencer_failures = 0\n") is None
    for bench, text in (("flow", flow), ("sequencer", "failures = 0\n")):
        path = tmp_path / "spec" / bench / "tt" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    write_log(tmp_path, ("spec", "macro", "tt"), 120)
    rows = run_times.table(run_times.collect(tmp_path, {"flow", "sequencer"}))
    assert rows[0][:4] == ("", "macro", 1, 2.0)
    assert rows[1][:4] == ("", "flow", 1, 63.5 / 60)
    assert rows[2] == ("", "sequencer", 1, None, "", None)


def test_command_benches_come_from_the_configuration(tmp_path):
    print("reading the command benches of a small configuration")
    config = tmp_path / "small.toml"
    config.write_text('[[bench]]\nname = "read"\ndeck = "r.sp"\n[[bench]]\nname = "flow"\ncommand = "make flow"\n')
    assert run_times.command_benches(config) == {"flow"}


def test_a_command_log_of_a_deck_bench_fails(tmp_path):
    print("a command log under a bench that the configuration runs as a deck")
    path = tmp_path / "spec" / "read" / "tt" / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("took 3 s of CPU time\n")
    with pytest.raises(run_times.TimesError, match="as a deck"):
        run_times.collect(tmp_path, {"flow"})
