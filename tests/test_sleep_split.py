"""Tests of the sleep current split."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sleep_split  # noqa: E402

KIT = """* test kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
XN0 B B_N VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 B B_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP1 net1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y A net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1
.ends
"""

SEQUENCER = """* test sequencer
.subckt blerf8_sequencer CLK PD RD0 READY VDD VSS
Xgate_0_clamp_gate RD0 n1 n2 VDD VSS sg13g2_nor2b_1
Xpd_1__DFF_P__8 t1 VDD VSS sg13g2_tiehi
X07 n2 n1 VDD VSS sg13g2_inv_1
.ends
"""


def test_kit_cells_list_only_devices_on_vdd():
    kit = sleep_split.kit_supply_devices(KIT)
    print("checking the VDD devices of three kit cells")
    assert kit["sg13g2_inv_1"] == [("xp0", "sg13_lv_pmos")]
    # The series pmos of the NOR's stack has neither drain nor source on VDD
    assert kit["sg13g2_nor2b_1"] == [("xp0", "sg13_lv_pmos"), ("xp1", "sg13_lv_pmos")]
    assert kit["sg13g2_tiehi"] == [("xp1", "sg13_lv_pmos")]


def test_sequencer_devices_get_the_group_of_their_cell():
    devices = sleep_split.sequencer_devices(SEQUENCER, sleep_split.kit_supply_devices(KIT))
    print("checking the sequencer's device paths and groups")
    assert devices == [("xsequencer.xgate_0_clamp_gate.xp0.nsg13_lv_pmos", "clamp_gates"),
                       ("xsequencer.xgate_0_clamp_gate.xp1.nsg13_lv_pmos", "clamp_gates"),
                       ("xsequencer.xpd_1__dff_p__8.xp1.nsg13_lv_pmos", "ties"),
                       ("xsequencer.x07.xp0.nsg13_lv_pmos", "logic")]


def test_sequencer_with_an_unknown_cell_or_no_subcircuit_fails():
    with pytest.raises(SystemExit, match="lacks"):
        sleep_split.sequencer_devices(SEQUENCER.replace("sg13g2_inv_1", "sg13g2_inv_9"),
                                      sleep_split.kit_supply_devices(KIT))
    with pytest.raises(SystemExit, match="no blerf8_sequencer"):
        sleep_split.sequencer_devices(SEQUENCER.replace("blerf8_sequencer", "other"),
                                      sleep_split.kit_supply_devices(KIT))


def test_sequencer_groups_by_name_and_master():
    assert sleep_split.sequencer_group("XREADY__DFF_P", "sg13g2_dfrbpq_1") == "flops"
    assert sleep_split.sequencer_group("Xclkbuf_0_CLK", "sg13g2_buf_2") == "clock_tree"
    assert sleep_split.sequencer_group("Xhold19", "sg13g2_buf_1") == "hold_buffers"
    assert sleep_split.sequencer_group("Xoutput11", "sg13g2_buf_1") == "port_buffers"
    assert sleep_split.sequencer_group("Xclamp_buffer_low1", "sg13g2_buf_1") == "clamp_buffers"
    assert sleep_split.sequencer_group("X08", "sg13g2_a21o_1") == "logic"


def test_cell_devices_follow_the_stored_bit():
    words = [0] * 16
    words[2] = 0x0001
    devices = dict(sleep_split.cell_devices(words))
    print("checking the off devices of a stored 1 and a stored 0")
    # Bit 0 of word 2 holds a 1: Q is high, so the left pull-down and the right pull-up are off
    assert devices["xcol0.x2.xl.xmd.nsg13_lv_nmos"] == "pull_downs"
    assert devices["xcol0.x2.xr.xmu.nsg13_lv_pmos"] == "pull_ups"
    assert devices["xcol0.x2.xl.xmu.nsg13_lv_pmos"] == "array_supply_on"
    assert "xcol0.x2.xr.xmd.nsg13_lv_nmos" not in devices
    # Bit 1 of word 2 holds a 0, so the other two are off
    assert devices["xcol1.x2.xr.xmd.nsg13_lv_nmos"] == "pull_downs"
    assert devices["xcol1.x2.xl.xmu.nsg13_lv_pmos"] == "pull_ups"
    groups = [group for _, group in sleep_split.cell_devices(words)]
    assert groups.count("pull_ups") == 256 and groups.count("access") == 512 and groups.count("read_stacks") == 256


def test_split_lines_sum_each_group():
    lines = sleep_split.split_lines([("x1.xmn.nsg13_lv_nmos", "access"), ("x2.xmn.nsg13_lv_nmos", "access"),
                                     ("x3.xmp.nsg13_lv_pmos", "pull_ups")])
    assert "let device_access_ua = device_access_ua + abs(@n.x2.xmn.nsg13_lv_nmos[ids]) * 1e6" in lines
    assert lines.count("let device_access_ua = 0") == 1
    assert 'echo "device_pull_ups_ua = $&device_pull_ups_ua"' in lines


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    output = "idd_ua = 2.5\ndevice_header_switch_ua = 0.4\ndevice_access_ua = 0.1\n"
    found = sleep_split.figures(output, ["header_switch", "access"])
    assert found == {"idd_ua": 2.5, "device_header_switch_ua": 0.4, "device_access_ua": 0.1}
    with pytest.raises(SystemExit, match="no figure device_flops_ua"):
        sleep_split.figures(output, ["header_switch", "flops"])
    with pytest.raises(SystemExit, match="unreadable"):
        sleep_split.figures(output.replace("0.4", "0.4.1"), ["header_switch"])


KNOWN_DECK = """* Drain current sums on a known circuit
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
X1 low y1 vdd 0 inv
X2 low y2 vdd 0 inv
X3 high y3 vdd 0 inv
.control
tran 1n 20n
let idd_ua = -i(vdd)[length(time) - 1] * 1e6
echo "idd_ua = $&idd_ua"
"""


def test_drain_current_sums_match_the_supply_of_a_known_circuit(tmp_path):
    # Two inverters with a low input leak through their off nmos, one with a high input through
    # its off pmos. Each on device carries the leakage of the off device below or above it.
    devices = [("x1.xmp.nsg13_lv_pmos", "on_pull_ups"), ("x2.xmp.nsg13_lv_pmos", "on_pull_ups"),
               ("x1.xmn.nsg13_lv_nmos", "off_pull_downs"), ("x2.xmn.nsg13_lv_nmos", "off_pull_downs"),
               ("x1.xmn.nsg13_lv_nmos", "one_off_pull_down"),
               ("x3.xmp.nsg13_lv_pmos", "off_pull_up"), ("x3.xmn.nsg13_lv_nmos", "on_pull_down")]
    deck = tmp_path / "known.sp"
    deck.write_text(KNOWN_DECK + "\n".join(sleep_split.split_lines(devices)) + "\n.endc\n.end\n")
    print("running the known circuit at ff")
    done = sleep_split.subprocess.run([sys.executable, str(sleep_split.ROOT / "scripts" / "run_deck.py"), str(deck), "ff",
                                       "--dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = sleep_split.figures(done.stdout, ["on_pull_ups", "off_pull_downs", "one_off_pull_down", "off_pull_up",
                                              "on_pull_down"])
    assert found["idd_ua"] > 0.01

    # The devices on VDD carry the supply current, less the junction current of the drains
    supply = found["device_on_pull_ups_ua"] + found["device_off_pull_up_ua"]
    assert 0.8 * found["idd_ua"] < supply <= 1.01 * found["idd_ua"]

    # The on devices carry the off devices' leakage, and the drains' junction current too
    assert found["device_on_pull_ups_ua"] == pytest.approx(found["device_off_pull_downs_ua"], rel=0.05)
    assert found["device_on_pull_down_ua"] == pytest.approx(found["device_off_pull_up_ua"], rel=0.05)

    # A group of two equal devices sums to twice one of them
    assert found["device_off_pull_downs_ua"] == pytest.approx(2 * found["device_one_off_pull_down_ua"], rel=0.01)
