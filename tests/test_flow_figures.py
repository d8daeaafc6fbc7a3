"""Tests of the routed sequencer's figures."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST_SETUP = (CASES / "flow_timing_fast_setup.rpt").read_text()


def test_hold_worse_than_setup():
    print("checking a report whose hold slack is the worse")
    assert flow_figures.worst_slack(SLOW, "slow") == pytest.approx(0.1844, abs=1e-9)


def test_setup_worse_than_hold():
    print("checking a report whose setup slack is the worse, and negative")
    assert flow_figures.worst_slack(FAST_SETUP, "fast") == pytest.approx(-0.0510, abs=1e-9)


def test_line_order_does_not_matter():
    print("checking both reports with the hold line ahead of the setup line")
    for text, corner, expected in ((SLOW, "slow", 0.1844), (FAST_SETUP, "fast", -0.0510)):
        lines = text.splitlines()
        swapped = lines[:-2] + [lines[-1], lines[-2]]
        assert flow_figures.worst_slack("\n".join(swapped), corner) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("change", [
    ("worst slack min 0.1844\n", ""),
    ("worst slack max 0.7261\n", ""),
    ("worst slack min 0.1844", "worst slack min 0.18x4"),
    ("worst slack min 0.1844", "worst slack min INF"),
    ("worst slack min 0.1844", "worst slack min 1e+30"),
    ("worst slack max 0.7261\n", "worst slack max 0.7261\nworst slack max 0.9000\n"),
    ("corner slow\n", ""),
    ("corner slow", "corner fast"),
], ids=["no hold", "no setup", "garbled", "infinite", "unconstrained", "twice", "no corner", "other corner"])
def test_bad_timing_report_fails(change):
    print(f"checking a timing report with {change[0].strip()!r} replaced")
    assert change[0] in SLOW
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack(SLOW.replace(change[0], change[1]), "slow")


def test_empty_timing_report_fails():
    print("checking an empty timing report")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack("", "slow")


def test_route_counts():
    print("checking the clean and the violating route")
    clean = flow_figures.route_violations((CASES / "flow_route_clean.json").read_text(),
                                          (CASES / "flow_route_clean_drc.rpt").read_text())
    violating = flow_figures.route_violations((CASES / "flow_route_violations.json").read_text(),
                                              (CASES / "flow_route_violations_drc.rpt").read_text())
    assert (clean, violating) == (0, 2)


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_clean.json", "flow_route_violations_drc.rpt"),
    ("flow_route_violations.json", "flow_route_clean_drc.rpt"),
], ids=["clean count, listed violations", "violations counted, empty report"])
def test_route_count_and_report_disagree(metrics, report):
    print(f"checking {metrics} against {report}")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations((CASES / metrics).read_text(), (CASES / report).read_text())


@pytest.mark.parametrize("metrics", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 1441}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": false}",
    "[0]",
], ids=["empty", "cut short", "no count", "negative", "text", "boolean", "list"])
def test_bad_route_metrics_fail(metrics):
    print(f"checking route metrics {metrics!r}")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(metrics, "")


def run_script(*files):
    names = ("--slow", "--fast", "--route-metrics", "--route-report")
    command = [sys.executable, str(ROOT / "scripts" / "flow_figures.py")]
    for name, path in zip(names, files):
        command += [name, str(path)]
    return subprocess.run(command, capture_output=True, text=True)


def test_script_prints_three_figures(tmp_path):
    print("checking the script's printed figures")
    fast = tmp_path / "fast.rpt"
    fast.write_text(SLOW.replace("corner slow", "corner fast").replace("0.1844", "0.0772"))
    result = run_script(CASES / "flow_timing_slow.rpt", fast, CASES / "flow_route_clean.json",
                        CASES / "flow_route_clean_drc.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["slow_slack_ns = 0.1844", "fast_slack_ns = 0.0772", "route_violations = 0"]


def test_script_fails_on_missing_report(tmp_path):
    print("checking the script without a fast report")
    result = run_script(CASES / "flow_timing_slow.rpt", tmp_path / "missing.rpt", CASES / "flow_route_clean.json",
                        CASES / "flow_route_clean_drc.rpt")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "missing.rpt" in result.stderr


def test_script_fails_on_swapped_corners():
    print("checking the script with the slow and fast reports swapped")
    result = run_script(CASES / "flow_timing_fast_setup.rpt", CASES / "flow_timing_slow.rpt",
                        CASES / "flow_route_clean.json", CASES / "flow_route_clean_drc.rpt")
    assert result.returncode != 0
    assert " = " not in result.stdout
