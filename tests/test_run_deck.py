"""Tests of the corner header that run_deck.py puts ahead of a deck."""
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
