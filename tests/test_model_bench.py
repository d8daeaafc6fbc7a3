"""Model bench: figure reading, composition and error"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402

STAGE = {"clk_rwl_ns": 0.3, "rwl_rdo_ns": 0.25, "rdo_rd_ns": 0.4, "rdo_rd_depart_ns": 0.35,
         "clk_rle_ns": 0.28, "rle_rd_ns": 0.33, "rle_rd_depart_ns": 0.3}


def test_figures_known_values():
    text = "noise line\naccess_ns = 1.25\n  hold_ns=5.7e-1  \nother = 3\n"
    assert model_bench.figures(text, ["access_ns", "hold_ns"]) == {"access_ns": 1.25, "hold_ns": 0.57}


def test_figures_missing_garbled_or_twice_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("access_ns = 1.0\n", ["access_ns", "hold_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("access_ns = 1.0x\nhold_ns = 0.5\n", ["access_ns", "hold_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("access_ns = nan\n", ["access_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("access_ns = 1\naccess_ns = 2\n", ["access_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("", ["access_ns"])


def test_compose_known_sums():
    timing = model_bench.compose(STAGE)
    assert timing["rd_rise_ns"] == pytest.approx(0.95)
    assert timing["rd_fall_ns"] == pytest.approx(0.61)
    assert timing["rd_max_ns"] == pytest.approx(0.95)
    assert timing["rd_min_ns"] == pytest.approx(0.58)


def test_compose_takes_the_slower_and_the_earlier_either_way():
    # Make the latch path the slow one and the bitline path the early one
    stage = dict(STAGE, clk_rle_ns=1.0, rle_rd_ns=0.5, rle_rd_depart_ns=0.45, rdo_rd_depart_ns=0.05)
    timing = model_bench.compose(stage)
    assert timing["rd_max_ns"] == pytest.approx(1.5)
    assert timing["rd_min_ns"] == pytest.approx(0.6)


def test_compose_refuses_a_delay_that_is_not_positive():
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(dict(STAGE, clk_rle_ns=-0.5))
    with pytest.raises(KeyError):
        model_bench.compose({key: value for key, value in STAGE.items() if key != "rwl_rdo_ns"})


def test_error_pct_both_signs_and_factor_two():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10)
    assert model_bench.error_pct(2.0, 1.0) == pytest.approx(100)
    assert model_bench.error_pct(1.0, 2.0) == pytest.approx(50)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(1.0, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(-1.0, 1.0)


def test_kit_cells_leaves_out_the_cells_already_defined():
    kit = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS n\n.ends\n"
    netlist = ".subckt SG13G2_INV_1 Y A VDD VSS\n.ends\n"
    cells = model_bench.kit_cells(kit, netlist)
    assert "sg13g2_buf_1" in cells
    assert "sg13g2_inv_1" not in cells


def test_cell_nodes_map_only_onto_an_extracted_column():
    deck = ".ic v(xcola.x3.q)=1 v(xcolb.x15.qb)=0 v(xdut.x3.q)=1\n"
    extracted = ".subckt blerf8_column A B\nX0 x3_q x3_qb A B n\n.ends\n"
    schematic = ".subckt blerf8_column A B\nX3 WWL3 A B blerf8_bitcell\n.ends\n"
    assert model_bench.map_cell_nodes(deck, extracted) == ".ic v(xcola.x3_q)=1 v(xcolb.x15_qb)=0 v(xdut.x3.q)=1\n"
    assert model_bench.map_cell_nodes(deck, schematic) == deck


def test_localise_swaps_project_includes_for_the_run_files():
    deck = "* Title\n\n.include $ROOT/cells/blerf8_column.spice\nVdd vdd 0 1\n"
    text = model_bench.localise(deck)
    lines = text.splitlines()
    assert lines[0] == "* Title"
    assert lines[1:4] == [".include header.spice", ".include netlist.spice", ".include stdcells.spice"]
    assert "$ROOT" not in text
    assert model_bench.localise(text) == text


import make_model_corners  # noqa: E402

PARAMETERS = """// blerf8 model parameters at ss
`define BLERF8_RD_MIN_NS 0.95
`define BLERF8_RD_MAX_NS 1.7
`define BLERF8_CORNER "ss"
"""


def test_corner_parameters_read_in_order():
    found = make_model_corners.parameters(PARAMETERS)
    assert list(found) == ["BLERF8_RD_MIN_NS", "BLERF8_RD_MAX_NS", "BLERF8_CORNER"]
    assert found["BLERF8_RD_MAX_NS"] == "1.7"


def test_corner_parameters_garbled_or_short_fail():
    with pytest.raises(ValueError):
        make_model_corners.parameters(PARAMETERS + "`define BLERF8_SLEEP_UA\n")
    with pytest.raises(ValueError):
        make_model_corners.parameters("`define BLERF8_RD_MIN_NS 0.95\n`define BLERF8_CORNER \"ss\"\n")


def test_corner_file_selects_each_corner_and_defaults_to_typical():
    corners = {"tt": {"BLERF8_RD_MAX_NS": "1.0"}, "ss": {"BLERF8_RD_MAX_NS": "1.7"},
               "ff": {"BLERF8_RD_MAX_NS": "0.6"}}
    lines = make_model_corners.render(corners).splitlines()
    body = [line.strip() for line in lines if not line.startswith("//") and line.strip()]
    assert body == ["`ifdef BLERF8_CORNER_SS", "`define BLERF8_RD_MAX_NS 1.7",
                    "`elsif BLERF8_CORNER_FF", "`define BLERF8_RD_MAX_NS 0.6",
                    "`else", "`define BLERF8_RD_MAX_NS 1.0", "`endif"]
