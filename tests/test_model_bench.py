"""Model bench: figure reading, composition and error"""
import shutil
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


def test_guard_widens_both_ends_by_known_amounts():
    timing = model_bench.compose(STAGE)
    wide = model_bench.guarded(timing, 0.05)
    assert wide["rd_min_ns"] == pytest.approx(0.551)
    assert wide["rd_max_ns"] == pytest.approx(0.9975)
    assert wide["rd_rise_ns"] == pytest.approx(0.95)
    assert model_bench.guarded(timing, 0.1)["rd_min_ns"] == pytest.approx(0.522)
    assert model_bench.guarded(timing, 0.0) == timing
    assert model_bench.guarded(timing)["rd_max_ns"] == pytest.approx(0.95 * (1 + model_bench.COMPOSITION_GUARD))


def test_guard_outside_zero_to_one_fails():
    timing = model_bench.compose(STAGE)
    with pytest.raises(model_bench.BenchError):
        model_bench.guarded(timing, -0.05)
    with pytest.raises(model_bench.BenchError):
        model_bench.guarded(timing, 1.0)


def test_enclosure_margins_inside_and_outside():
    # Model window 0.90 to 1.90 ns around a read bench's 0.92 to 1.87 ns, then the reverse
    wide = model_bench.enclosure({"model_shortest_ns": 0.90, "model_access_ns": 1.90},
                                 {"hold_ns": 0.92, "access_ns": 1.87})
    assert wide["model_hold_margin_ns"] == pytest.approx(0.02)
    assert wide["model_access_margin_ns"] == pytest.approx(0.03)
    narrow = model_bench.enclosure({"model_shortest_ns": 0.92, "model_access_ns": 1.87},
                                   {"hold_ns": 0.90, "access_ns": 1.90})
    assert narrow["model_hold_margin_ns"] == pytest.approx(-0.02)
    assert narrow["model_access_margin_ns"] == pytest.approx(-0.03)


def test_enclosure_missing_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.enclosure({"model_access_ns": 1.9}, {"hold_ns": 0.92, "access_ns": 1.87})
    with pytest.raises(model_bench.BenchError):
        model_bench.enclosure({"model_shortest_ns": 0.9, "model_access_ns": 1.9}, {"access_ns": 1.87})


def test_guard_encloses_the_review_figures_at_ss():
    # Composed 0.9327 to 1.841 ns against the read bench's 0.92 to 1.87 ns at ss
    composed = {"rd_min_ns": 0.9327, "rd_max_ns": 1.841, "rd_rise_ns": 1.841, "rd_fall_ns": 1.0}
    whole = {"hold_ns": 0.92, "access_ns": 1.87}
    for timing, encloses in ((composed, False), (model_bench.guarded(composed), True)):
        margins = model_bench.enclosure({"model_shortest_ns": timing["rd_min_ns"],
                                         "model_access_ns": timing["rd_max_ns"]}, whole)
        assert (min(margins.values()) >= 0) == encloses


# Round composed window of 0.6 to 1.0 ns and round blocks for the model's read bench
ROUND = {"rd_min_ns": 0.6, "rd_max_ns": 1.0, "rd_rise_ns": 1.0, "rd_fall_ns": 0.7, "ready_ns": 0.3,
         "clamp_ns": 0.8, "setup_ns": 0.3, "hold_ns": -0.1, "pd_setup_ns": 0.2, "pd_hold_ns": -0.1,
         "sleep_ua": 1.5, "corner": "tt"}


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_model_carries_the_guarded_window(tmp_path):
    whole = {"hold_ns": 0.59, "access_ns": 1.02}
    model = model_bench.run_model(tmp_path, model_bench.guarded(ROUND, 0.05))
    assert model["model_shortest_ns"] == pytest.approx(0.57, abs=0.0015)
    assert model["model_access_ns"] == pytest.approx(1.05, abs=0.0015)
    margins = model_bench.enclosure(model, whole)
    assert margins["model_hold_margin_ns"] == pytest.approx(0.02, abs=0.0015)
    assert margins["model_access_margin_ns"] == pytest.approx(0.03, abs=0.0015)
    bare = model_bench.enclosure(model_bench.run_model(tmp_path, ROUND), whole)
    assert bare["model_hold_margin_ns"] < 0 and bare["model_access_margin_ns"] < 0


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


MARGIN_TEXT = "model_hold_margin_ns = 0.025\nmodel_access_margin_ns = 0.04\nread_error_pct = 5.1\n"


def test_corner_margins_read_and_checked():
    assert make_model_corners.margins(MARGIN_TEXT) == {"model_hold_margin_ns": 0.025,
                                                       "model_access_margin_ns": 0.04}
    with pytest.raises(model_bench.BenchError):
        make_model_corners.margins(MARGIN_TEXT.replace("= 0.025", "= -0.003"))
    with pytest.raises(model_bench.BenchError):
        make_model_corners.margins(MARGIN_TEXT.replace("= 0.04", "= -0.001"))


def test_corner_margins_missing_or_garbled_fail():
    with pytest.raises(model_bench.BenchError):
        make_model_corners.margins("model_hold_margin_ns = 0.025\n")
    with pytest.raises(model_bench.BenchError):
        make_model_corners.margins("model_hold_margin_ns = 0.025\nmodel_access_margin_ns = 0.04x\n")
