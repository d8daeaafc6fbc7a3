"""Tests of the sequencer netlist writer."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_spice  # noqa: E402

CELLS = {
    "sg13g2_nor2b_1": ["Y", "A", "B_N", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
}


def gate_netlist(extra=""):
    """Build a small netlist that touches every port of the sequencer."""
    lines = ["module blerf8_sequencer(CLK, PD, RDL, RD, READY, CLAMP, WLE, WLOFF, HOFF, BIASON);",
             "  wire _05_;", "  wire clamp_low;"]
    for i in range(16):
        lines.append(f"  sg13g2_nor2b_1 \\gate[{i}].clamp_gate  (\n    .A(clamp_low),\n    .B_N(RDL[{i}]),\n    .Y(RD[{i}])\n  );")
    lines += ["  sg13g2_tiehi _20_ (\n    .L_HI(_05_)\n  );",
              "  sg13g2_buf_1 clamp_buffer_low (\n    .A(CLAMP),\n    .X(clamp_low)\n  );",
              "  sg13g2_inv_1 _07_ (\n    .A(WLE),\n    .Y(WLOFF)\n  );"]
    for name, d in (("READY", "PD"), ("CLAMP", "PD"), ("WLE", "PD"), ("HOFF", "PD"), ("BIASON", "PD")):
        lines.append(f"  sg13g2_dfrbpq_1 {name.lower()}_reg (\n    .CLK(CLK),\n    .D({d}),\n"
                     f"    .Q({name}),\n    .RESET_B(_05_)\n  );")
    lines += [extra, "endmodule"]
    return "\n".join(lines)


def test_ports_follow_kit_order():
    print("checking pin order and net names")
    text, count = sequencer_spice.convert(gate_netlist(), CELLS)
    assert count == 16 + 3 + 5
    assert text.splitlines()[0].split()[1:] == ["blerf8_sequencer"] + list(sequencer_spice.PORTS)
    assert "Xgate_3_clamp_gate RD3 clamp_low RDL3 VDD VSS sg13g2_nor2b_1" in text
    assert "Xclamp_buffer_low clamp_low CLAMP VDD VSS sg13g2_buf_1" in text
    assert "Xready_reg READY CLK PD n05 VDD VSS sg13g2_dfrbpq_1" in text
    assert "[" not in text and "\\" not in text


def test_unknown_cell_fails():
    print("checking a cell missing from the kit")
    netlist = gate_netlist("  sg13g2_mux9_1 _30_ (\n    .A(PD),\n    .X(_31_)\n  );")
    with pytest.raises(SystemExit):
        sequencer_spice.convert(netlist, CELLS)


def test_unconnected_pin_fails():
    print("checking a flop without its reset")
    netlist = gate_netlist().replace(".RESET_B(_05_)", "", 1).replace(".Q(READY),", ".Q(READY)", 1)
    with pytest.raises(SystemExit):
        sequencer_spice.convert(netlist, CELLS)


def test_constant_fails():
    print("checking a constant left in the netlist")
    netlist = gate_netlist().replace(".RESET_B(_05_)", ".RESET_B(1'h1)", 1)
    with pytest.raises(SystemExit):
        sequencer_spice.convert(netlist, CELLS)


def test_missing_file_fails(tmp_path):
    print("checking a missing netlist")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "sequencer_spice.py"),
                           "--verilog", str(tmp_path / "none.v"), "--out", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_netlist_fails():
    print("checking a netlist without the module")
    with pytest.raises(SystemExit):
        sequencer_spice.convert("module other(); endmodule", CELLS)
