"""Tests of the whole-macro bench programs and their bit count."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_benches  # noqa: E402


def level_at(pwl, time_ns):
    """The value of a generated PWL source at a time, with {vdd} read as 1."""
    points = [(float(t), 1.0 if v == "{vdd}" else float(v)) for t, v in re.findall(r"([\d.]+)n (\{vdd\}|[\d.]+)", pwl)]
    before = [value for time, value in points if time <= time_ns]
    return before[-1]


def sources_of(program):
    return {line.split()[0][1:]: line for line in make_benches.sources(program) if line.startswith("V")}


def test_inputs_change_at_the_edge_before_capture():
    program = make_benches.Program()
    program.edge(PD=0)
    program.access(write=(5, 0x1234))
    program.access(read=(9, 0))
    times = program.times()
    lines = sources_of(program)
    print("checking the captured address and data at each edge")
    for index, edge in enumerate(program.edges):
        for name in ("WA0", "WA2", "RA0", "RA3", "WE", "RE", "WD2"):
            # Just before the capturing edge the new value is on the pin
            assert level_at(lines[name.lower()], times[index] - 0.01) == edge[name], (index, name)
    # The value captured at the previous edge is still there at that edge
    assert level_at(lines["ra0"], times[1]) == 0 and level_at(lines["ra0"], times[1] + 0.2) == 1


def test_macro_program_checks_512_bits_of_both_patterns():
    print("building the macro program")
    lines = make_benches.macro()
    checks = [line for line in lines if line.startswith("let bits = bits")]
    assert len(checks) == 512
    expected = [int(line.split()[-1].rstrip(")")) for line in checks]
    # Checkerboard first, its inverse last, half ones in each
    assert expected[:16] == [1, 0] * 8
    assert expected[-16:] == [1, 0] * 8
    assert sum(expected) == 256


def test_address_program_walks_a_single_one():
    lines = make_benches.address()
    checks = [line for line in lines if line.startswith("let bits = bits")]
    assert len(checks) == 256
    ones = [index for index, line in enumerate(checks) if line.endswith("eq 1)")]
    assert ones == [word * 16 + word for word in range(16)]


def test_access_outside_the_macro_fails():
    program = make_benches.Program()
    with pytest.raises(ValueError):
        program.access(write=(16, 0))
    with pytest.raises(ValueError):
        program.access(read=(3, 1 << 16))


def count_bits(tmp_path, rd_levels, drop=None):
    """Run the generated bit count on plain sources that stand for RD."""
    program = make_benches.Program()
    program.edge(PD=0)
    program.access(read=(1, 0xA5C3))
    program.access(read=(2, 0x0F0F))
    program.edge(PD=0)
    end = program.end()
    deck = ["* bit count known answer", "Vbench vbench 0 1.2"]
    for bit in range(16):
        if bit != drop:
            levels = " ".join(f"{t}n {v}" for t, v in rd_levels(bit))
            deck.append(f"Vrd{bit} rd{bit} 0 PWL({levels})")
    deck += [".control", f"tran {make_benches.STEP_NS}n {end:.1f}n 0 1n", "linearize",
             *make_benches.check_lines(program), 'echo "bits_correct = $&bits"', ".endc", ".end"]
    (tmp_path / "count.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^bits_correct = (\S+)", done.stdout, re.M)
    return float(found[0]) if found and not re.search(r"(?m)^Error", done.stdout + done.stderr) else None


def rd_for(words, flip=None, low=0.0):
    """RD levels that show each word from the edge after its read until the next edge."""
    program = make_benches.Program()
    program.edge(PD=0)
    times = program.times() + [program.times()[-1] + 10 * k for k in range(1, 4)]

    def levels(bit):
        points = [(0, 0)]
        for index, word in enumerate(words):
            value = 1.2 if word >> bit & 1 else low
            if flip == (index, bit):
                value = low if value == 1.2 else 1.2
            start = times[index + 1] + 1.0
            points += [(start, points[-1][1]), (start + 0.1, value)]
        return points

    return levels


def test_bit_count_known_answers(tmp_path):
    print("counting bits on plain sources")
    assert count_bits(tmp_path, rd_for([0xA5C3, 0x0F0F])) == 32
    assert count_bits(tmp_path, rd_for([0xA5C3, 0x0F0F], flip=(1, 4))) == 31
    assert count_bits(tmp_path, rd_for([0xA5C3 ^ 0xFFFF, 0x0F0F ^ 0xFFFF])) == 0
    # Swapped words give the bits that the two words share
    assert count_bits(tmp_path, rd_for([0x0F0F, 0xA5C3])) == 2 * (16 - bin(0xA5C3 ^ 0x0F0F).count("1"))


def test_bit_count_fails_on_a_missing_output(tmp_path):
    assert count_bits(tmp_path, rd_for([0xA5C3, 0x0F0F]), drop=5) is None


def run_deck_text(tmp_path, name, deck):
    (tmp_path / name).write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True)


# Early stop
@pytest.mark.parametrize("fraction, stopped", [(1.0, False), (0.5, True), (0.99, True)])
def test_early_stop_check(tmp_path, fraction, stopped):
    print(f"transient run to {fraction:.0%} of its planned end")
    end = 100.0
    deck = ["* early stop check", "Vbench vbench 0 1.2", "R1 vbench out 1k", "C1 out 0 1p", ".control",
            f"tran 0.1n {end * fraction:.1f}n", *make_benches.early_stop_lines(end), 'echo "finished = 1"', ".endc", ".end"]
    done = run_deck_text(tmp_path, "stop.sp", deck)
    assert ("Error: the run ended early" in done.stdout) == stopped
    assert (done.returncode != 0) == stopped
    assert ("finished = 1" in done.stdout) != stopped


def test_every_generated_bench_checks_for_an_early_stop():
    for name, build in make_benches.BENCHES.items():
        print(f"looking for the early-stop check in the {name} bench")
        assert "  echo \"Error: the run ended early\"" in build(), name


# Bits counted with measures
def sampled_bits(tmp_path, rd_levels, word, drop=None):
    program = make_benches.Program()
    program.edge(PD=0)
    index = program.access(read=(1, word))
    program.edge(PD=0)
    deck = ["* sampled bits", "Vbench vbench 0 1.2"]
    for bit in range(16):
        if bit != drop:
            levels = " ".join(f"{t}n {v}" for t, v in rd_levels(bit))
            deck.append(f"Vrd{bit} rd{bit} 0 PWL({levels})")
    deck += [".control", f"tran 0.05n {program.end():.1f}n", "let half = 0.6",
             *make_benches.bits_lines("probe", program, index, word), 'echo "probe_bits = $&probe_bits_correct"', ".endc", ".end"]
    done = run_deck_text(tmp_path, "sampled.sp", deck)
    found = re.findall(r"^probe_bits = (\S+)", done.stdout, re.M)
    return float(found[0]) if found and done.returncode == 0 else None


def test_sampled_bits_known_answers(tmp_path):
    print("sampling RD on plain sources")
    assert sampled_bits(tmp_path, rd_for([0xA5C3]), 0xA5C3) == 16
    assert sampled_bits(tmp_path, rd_for([0xA5C3], flip=(0, 7)), 0xA5C3) == 15
    assert sampled_bits(tmp_path, rd_for([0xA5C3]), 0xA5C3 ^ 0xFFFF) == 0
    assert sampled_bits(tmp_path, rd_for([0x00FF]), 0xFF00) == 0
    # A low output a little below ground is still a sample
    assert sampled_bits(tmp_path, rd_for([0xA5C3], low=-0.01), 0xA5C3) == 16


def test_sampled_bits_fail_on_a_missing_output(tmp_path):
    assert sampled_bits(tmp_path, rd_for([0xA5C3]), 0xA5C3, drop=11) is None


# Programs
def reads_of(program):
    return [(index, word, expected) for index, word, expected in program.checks]


def test_setup_inputs_change_one_setup_time_before_capture():
    program = make_benches.awake_program()
    program.access(write=(5, 0x5A5A), read=(10, 0))
    program.access(write=(10, 0xA5A5), read=(5, 0))
    program.edge(PD=1)
    times = program.times()
    lines = {line.split()[0][1:]: line for line in make_benches.sources(program, lead=0.4) if line.startswith("V")}
    print("checking that every input settles 0.4 ns before its edge and not earlier")
    for index in range(1, len(program.edges)):
        for name in ("WA0", "WA1", "RA1", "WD1", "WE", "RE", "PD"):
            new, old = program.edges[index][name], program.edges[index - 1][name]
            assert level_at(lines[name.lower()], times[index] - 0.4 + 0.1) == new, (index, name)
            assert level_at(lines[name.lower()], times[index] - 0.4 - 0.01) == old, (index, name)


@pytest.mark.parametrize("lead, pd_lead", [(0.4, 0.45), (0.45, 0.4)])
def test_setup_pd_keeps_its_own_lead(lead, pd_lead):
    program = make_benches.awake_program()
    program.access(write=(5, 0x5A5A), read=(10, 0))
    program.edge(PD=1)
    program.edge(PD=0)
    times = program.times()
    lines = {line.split()[0][1:]: line for line in make_benches.sources(program, lead=lead, pd_lead=pd_lead) if line.startswith("V")}
    print(f"checking PD {pd_lead} ns and the other inputs {lead} ns before their edges")
    changes = 0
    for index in range(1, len(program.edges)):
        for name, ahead in (("PD", pd_lead), ("WA0", lead), ("WE", lead), ("RE", lead)):
            new, old = program.edges[index][name], program.edges[index - 1][name]
            if new == old:
                continue
            changes += name == "PD"
            settled = times[index] - ahead + make_benches.EDGE
            assert level_at(lines[name.lower()], settled) == new, (index, name)
            assert level_at(lines[name.lower()], settled - 0.01) == old, (index, name)
    assert changes == 2


def test_setup_bench_gives_pd_its_published_setup():
    print("checking the setup bench's PD lead against the published PD setup")
    assert make_benches.PD_SETUP_NS == 0.45
    text = "\n".join(make_benches.setup())
    assert f"inputs change {make_benches.SETUP_NS} ns and PD {make_benches.PD_SETUP_NS} ns before" in text


def test_wake_reads_return_different_words_in_turn():
    lines = make_benches.wake()
    print("reading the expected word of each sampled read in the wake bench")
    names = ["entry_read", "first_read", "ignored_write", "later_read"]
    expected = {}
    for name in names:
        bits = [int(line.split()[-1].rstrip(")")) for line in lines if line.startswith(f"let {name}_bits_correct = {name}_bits_correct +")]
        assert len(bits) == 16, name
        expected[name] = sum(bit << index for index, bit in enumerate(bits))
    assert expected["first_read"] == make_benches.BEFORE_SLEEP[1]
    for first, second in zip(names[1:], names[2:]):
        assert expected[first] != expected[second], (first, second)
    # The ignored write must have changed its word, had it been done
    assert expected["ignored_write"] != 0x0F0F


def test_power_reads_only_written_words():
    print("replaying the power program against a plain array")
    program, first = make_benches.power_program()
    memory = {}
    reads = {index: (word, expected) for index, word, expected in program.checks}
    for index, edge in enumerate(program.edges):
        if index in reads:
            word, expected = reads[index]
            assert memory.get(word) == expected, (index, word)
            if index >= first:
                assert not edge["WE"] or sum(edge[f"WA{i}"] << i for i in range(4)) != word
        if edge["WE"]:
            memory[sum(edge[f"WA{i}"] << i for i in range(4))] = sum(edge[f"WD{i}"] << i for i in range(16))
    assert len(memory) == 16 and len(reads) == 20
    assert all(index >= first for index in reads)


def wake_timing(tmp_path, ready_delay_ns, ready_rises=True, pin=True):
    """Run the wake bench's timing measures on plain sources with edges 100 ms into the run."""
    lines = make_benches.wake()
    start = next(i for i, line in enumerate(lines) if line.startswith("* Time each step"))
    stop = next(i for i, line in enumerate(lines) if line.startswith("let vdd_droop_pct")) + 1
    after = float(re.search(r"td=([\d.]+)n", "\n".join(lines[start:stop])).group(1))
    pd_fall = after + 1
    ready = (0, 1.2) if ready_rises else (1.2, 0)

    def edge(name, time, levels):
        first, second = levels
        return f"V{name.replace('.', '_')} {name} 0 PWL(0 {first} {time:.3f}n {first} {time + 0.1:.3f}n {second})"

    deck = ["* wake timing known answers", "Vbench vbench 0 1.2", "Vpin vdd_pin 0 1.19" if pin else "",
            edge("pd", pd_fall, (1.2, 0)), edge("ready", pd_fall + ready_delay_ns, ready),
            edge("biason", pd_fall + 10, (1.2, 0)), edge("vssa", pd_fall + 10.3, (0.3, 0)),
            edge("hoff", pd_fall + 15, (1.2, 0)), edge("vddp", pd_fall + 19, (0.2, 1.2)),
            ".control", f"tran 0.05n {pd_fall + 40:.1f}n 0 100u", "let vbench_level = 1.2", "let half = 0.6",
            *lines[start:stop], 'echo "ready_ns = $&ready_ns"', 'echo "vssa_settle_ns = $&vssa_settle_ns"',
            'echo "vddp_settle_ns = $&vddp_settle_ns"', 'echo "vdd_droop_pct = $&vdd_droop_pct"', ".endc", ".end"]
    done = run_deck_text(tmp_path, "wake_timing.sp", deck)
    found = dict(re.findall(r"^(\w+_(?:ns|pct)) = (\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()} if done.returncode == 0 else None


def test_wake_timing_known_answers(tmp_path):
    print("wake timing measures on edges 100 ms into the run")
    figures = wake_timing(tmp_path, 20.4)
    assert figures["ready_ns"] == pytest.approx(20.4, abs=0.01)
    # BIASON crosses half at 10.05 ns, VSSA reaches 20 mV at 10.3 + 0.1 * 0.28 / 0.3 ns
    assert figures["vssa_settle_ns"] == pytest.approx(0.3 + 0.1 * 0.28 / 0.3 - 0.05, abs=0.005)
    # HOFF crosses half at 15.05 ns, VDDP reaches 95% at 19 + 0.1 * 0.94 ns
    assert figures["vddp_settle_ns"] == pytest.approx(4.0 + 0.1 * 0.94 - 0.05, abs=0.005)
    assert wake_timing(tmp_path, 10.2)["ready_ns"] == pytest.approx(10.2, abs=0.01)
    assert figures["vdd_droop_pct"] == pytest.approx(100 * 0.01 / 1.2, abs=0.001)


def test_wake_timing_refuses_a_missing_supply_pin(tmp_path):
    print("VDD sag without the supply pin")
    assert wake_timing(tmp_path, 20.4, pin=False) is None


def test_wake_timing_refuses_a_falling_ready(tmp_path):
    print("READY that falls instead of rising")
    assert wake_timing(tmp_path, 20.4, ready_rises=False) is None


# Macro held flat
def test_flat_macro_matches_the_subcircuit():
    print("comparing the flat macro with the blerf8 subcircuit")
    subckt = (Path(__file__).resolve().parent.parent / "cells" / "blerf8.spice").read_text().split("\n")
    start = next(i for i, line in enumerate(subckt) if line.startswith(".subckt blerf8 "))
    stop = next(i for i, line in enumerate(subckt) if line.startswith(".ends blerf8"))
    inside = [line for line in subckt[start + 1:stop] if line.startswith("X")]
    flat = [line for line in make_benches.flat_macro() if line.startswith("X")]
    assert len(flat) == len(inside) == 209
    for mine, theirs in zip(flat, inside):
        assert mine.split() == ["vdd_pin" if word == "VDD" else "0" if word == "VSS" else word for word in theirs.split()]
    assert not any(word in ("VDD", "VSS") for line in flat for word in line.split())


def test_flat_benches_reach_the_columns_at_top_level():
    for name in ("wake", "wake_unpowered", "sleep", "setup"):
        print(f"looking for top-level column probes in the {name} bench")
        text = "\n".join(make_benches.BENCHES[name]())
        assert "xdut" not in text and "Xdut " not in text
        assert "v(xcol0.x0.q)" in text and re.search(r"(?m)^Xcol15 ", text)


def test_no_control_vector_hides_a_node():
    print("comparing the flat benches' control vectors with the macro's nets")
    nets = {word.lower() for line in make_benches.flat_macro() if line.startswith("X") for word in line.split()[1:-1]}
    for name in ("wake", "wake_unpowered", "sleep", "setup"):
        text = "\n".join(make_benches.BENCHES[name]())
        control = text[text.index(".control"):]
        made = {found.lower() for found in re.findall(r"(?m)^\s*(?:let|meas tran)\s+(\w+)", control)}
        made -= {"tran"}
        assert not made & nets, (name, sorted(made & nets))


def test_collapse_breakpoints_only_in_long_sleeps():
    print("breakpoints of the stopped clock")
    delays = make_benches.collapse_breakpoints()
    assert delays[0] == pytest.approx(1000) and delays[1] == pytest.approx(1050)
    assert all(b / a == pytest.approx(1.05) for a, b in zip(delays, delays[1:]))
    assert delays[-1] < 200e3 <= delays[-1] * 1.05
    clock = {name: next(line for line in make_benches.BENCHES[name]() if line.startswith("Vclk")) for name in ("macro", "sleep")}
    # The macro bench's 1 us sleeps hold none, the 100 ms sleep holds every one
    points = {name: len(re.findall(r"[\d.]+n ", line)) for name, line in clock.items()}
    assert points["sleep"] == 1 + 4 * 4 + len(delays)
    assert (points["macro"] - 1) % 4 == 0
    for delay in (1000, 1050, delays[-1]):
        assert f"{40 + make_benches.PERIOD + delay:.4f}n 0" in clock["sleep"], delay


ROUTED = """.subckt blerf8_sequencer CLK PD READY CLAMP WLE WLOFF HOFF BIASON VDD VSS
Xtree0 clk0 CLK VDD VSS sg13g2_buf_2
Xtree1 clk1 clk0 VDD VSS sg13g2_buf_2
Xinv_a clkn clk1 VDD VSS sg13g2_inv_1
Xinv_b clkm clk1 VDD VSS sg13g2_inv_1
Xpd_1__DFF_P pd_1 clk1 PD tie VDD VSS sg13g2_dfrbpq_1
Xpd_2__DFF_P pd_2 clk1 pd_1 tie VDD VSS sg13g2_dfrbpq_1
XREADY__DFF_P net13 clk1 d1 tie VDD VSS sg13g2_dfrbpq_1
Xout_ready READY net13 VDD VSS sg13g2_buf_1
XCLAMP__DFF_P CLAMP clk0 d2 tie VDD VSS sg13g2_dfrbpq_1
XBIASON__DFF_P net10 CLK d3 tie VDD VSS sg13g2_dfrbpq_1
Xout_bias BIASON net10 VDD VSS sg13g2_buf_1
XWLE__DFF_N net14 clkn net13 tie VDD VSS sg13g2_dfrbpq_1
Xout_wle WLE net14 VDD VSS sg13g2_buf_1
Xwloff WLOFF net14 VDD VSS sg13g2_inv_1
XHOFF__DFF_N HOFF clkm d4 tie VDD VSS sg13g2_dfrbpq_1
.ends blerf8_sequencer
"""


def test_routed_flops_named_through_port_buffers_and_timed_through_the_tree(tmp_path, monkeypatch):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(ROUTED)
    monkeypatch.setattr(make_benches, "SEQUENCER_NETLIST", netlist)
    flops = make_benches.sequencer_flops()
    assert flops["READY"] == ("xready__dff_p", True)
    assert flops["BIASON"] == ("xbiason__dff_p", True)
    assert flops["WLE"] == ("xwle__dff_n", False)
    assert flops["HOFF"] == ("xhoff__dff_n", False)
    assert flops["pd_2"] == ("xpd_2__dff_p", True)


def test_routed_flop_with_a_clock_from_nowhere_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(ROUTED.replace("Xinv_b clkm clk1", "Xinv_b clkm stray"))
    monkeypatch.setattr(make_benches, "SEQUENCER_NETLIST", netlist)
    with pytest.raises(SystemExit):
        make_benches.sequencer_flops()


def test_routed_flop_missing_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(ROUTED.replace("Xout_ready READY net13", "Xout_ready READY_X net13"))
    monkeypatch.setattr(make_benches, "SEQUENCER_NETLIST", netlist)
    with pytest.raises(SystemExit):
        make_benches.sequencer_flops()


UNBUFFERED = """.subckt blerf8_sequencer CLK PD READY CLAMP WLE WLOFF HOFF BIASON VDD VSS
Xclock_inverter clkn CLK VDD VSS sg13g2_inv_1
Xpd_1__DFF_P pd_1 CLK PD tie VDD VSS sg13g2_dfrbpq_1
Xpd_2__DFF_P pd_2 CLK pd_1 tie VDD VSS sg13g2_dfrbpq_1
XREADY__DFF_P READY CLK d1 tie VDD VSS sg13g2_dfrbpq_1
XCLAMP__DFF_P CLAMP CLK d2 tie VDD VSS sg13g2_dfrbpq_1
Xclamp_buffer_low clamp_low CLAMP VDD VSS sg13g2_buf_1
Xclamp_buffer_high clamp_high CLAMP VDD VSS sg13g2_buf_1
XBIASON__DFF_P BIASON CLK d3 tie VDD VSS sg13g2_dfrbpq_1
XWLE__DFF_N WLE clkn READY tie VDD VSS sg13g2_dfrbpq_1
Xwloff WLOFF WLE VDD VSS sg13g2_inv_1
XHOFF__DFF_N HOFF clkn d4 tie VDD VSS sg13g2_dfrbpq_1
.ends blerf8_sequencer
"""


def test_routed_flops_found_without_a_clock_tree_or_port_buffers(tmp_path, monkeypatch):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(UNBUFFERED)
    monkeypatch.setattr(make_benches, "SEQUENCER_NETLIST", netlist)
    print("reading flip-flops that drive their pins directly, clocked from CLK and one inverter")
    flops = make_benches.sequencer_flops()
    assert flops["CLAMP"] == ("xclamp__dff_p", True)
    assert flops["READY"] == ("xready__dff_p", True)
    assert flops["WLE"] == ("xwle__dff_n", False)
    assert flops["HOFF"] == ("xhoff__dff_n", False)
    assert flops["pd_1"] == ("xpd_1__dff_p", True)
    assert len(flops) == 7


# Wake from the periphery at 0 V
def rtl_next_state():
    """The sequencer's registers as Python expressions, read from its RTL, by clock edge."""
    text = (Path(__file__).resolve().parent.parent / "rtl" / "blerf8_sequencer.sv").read_text()
    edges = {}
    for edge, body in re.findall(r"always_ff @\((posedge|negedge) CLK\) begin(.*?)end", text, re.S):
        for register, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", body):
            value = value.replace("&&", " and ").replace("||", " or ")
            edges.setdefault(edge, {})[register] = re.sub(r"!\s*", " not ", value)
    return edges


@pytest.mark.parametrize("start", [0, 1])
def test_asleep_levels_are_the_rtl_after_three_edges_with_pd_high(start):
    print(f"clocking the RTL's equations from every register at {start} with PD high")
    edges = rtl_next_state()
    state = dict.fromkeys(make_benches.ASLEEP, start)
    assert set(state) == set(edges["posedge"]) | set(edges["negedge"])
    for _ in range(3):
        for edge in ("posedge", "negedge"):
            state |= {register: int(eval(value, {}, {**state, "PD": 1})) for register, value in edges[edge].items()}
    assert state == make_benches.ASLEEP


def test_asleep_flops_forced_on_their_holding_nodes(tmp_path, monkeypatch):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(ROUTED)
    monkeypatch.setattr(make_benches, "SEQUENCER_NETLIST", netlist)
    print("reading the asleep flip-flop conditions on a routed netlist")
    forced = dict(re.findall(r"^\.ic v\((\S+)\)=(\S+)$", "\n".join(make_benches.flop_conditions(make_benches.ASLEEP)), re.M))
    # Rising-edge flops hold Q on net5, falling-edge ones its inverse on net6
    assert forced["xsequencer.xready__dff_p.net5"] == "{0}"
    assert forced["xsequencer.xclamp__dff_p.net5"] == "{vdd}"
    assert forced["xsequencer.xbiason__dff_p.net5"] == "{vdd}"
    assert forced["xsequencer.xpd_2__dff_p.net5"] == "{vdd}"
    assert forced["xsequencer.xhoff__dff_n.net6"] == "{0}"
    assert forced["xsequencer.xwle__dff_n.net6"] == "{vdd}"
    assert len(forced) == 7


def cells_stored(lines):
    """The words that a bench's .ic lines store, read from the high node of each cell."""
    words = [0] * 16
    found = re.findall(r"v\(xcol(\d+)\.x(\d+)\.(qb?)\)=\{vdd\}", "\n".join(line for line in lines if line.startswith(".ic")))
    assert len(found) == 256
    for bit, word, node in found:
        words[int(word)] |= (node == "q") << int(bit)
    return words


def test_unpowered_wake_starts_with_the_words_kept_through_the_sleep():
    lines = make_benches.wake_unpowered()
    print("reading the stored words and the expected reads of the unpowered wake bench")
    words = cells_stored(lines)
    assert words[make_benches.BEFORE_SLEEP[0]] == make_benches.BEFORE_SLEEP[1] == 0x3C96
    assert [word for index, word in enumerate(words) if index != 3] == [w for i, w in enumerate(make_benches.CHECKERBOARD) if i != 3]
    assert cells_stored(make_benches.wake()) == make_benches.CHECKERBOARD
    for name in ("first_read", "ignored_write", "later_read"):
        bits = [int(line.split()[-1].rstrip(")")) for line in lines if line.startswith(f"let {name}_bits_correct = {name}_bits_correct +")]
        assert sum(bit << index for index, bit in enumerate(bits)) == {"first_read": 0x3C96, "ignored_write": words[5], "later_read": words[6]}[name]


def test_unpowered_wake_forces_the_periphery_and_not_the_always_on_nets():
    lines = [line for line in make_benches.wake_unpowered() if line.startswith(".ic")]
    print("checking which nets the asleep start forces")
    forced = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", "\n".join(lines)))
    assert forced["vddp"] == "0"
    for net in ("le", "leb", "pchb", "wlck", "req", "wleq", "wwl0", "rwl15", "wwlb7", "rdo0", "rdl15", "wdq9", "rab3",
                "xcol0.wbl", "xcol7.wblb", "xcol15.rbl"):
        assert forced[net] == "0", net
    for net in ("vssa", "vdd_pin", "clamp", "wloff", "hoff", "biason", "wle", "clk", "pd", "ready", "rd0", "wa0", "wd15"):
        assert net not in forced, net
    # Count the clock's outputs, the latches' outputs, both ports' wordlines, RDO and RDL
    assert len(make_benches.periphery_nets()) == 7 + 4 * 4 + 2 * 16 + 5 + 4 * 16 + 2 * 16


def run_check(tmp_path, levels, lines):
    """Run generated check lines on DC sources at the given node levels."""
    deck = ["* start check known answers", "Vbench vbench 0 1.2"]
    deck += [f"V{index} {node} 0 DC {level}" for index, (node, level) in enumerate(levels.items())]
    deck += [".control", "tran 0.1n 20n", "let half = 0.6", *lines, 'echo "checked = 1"', ".endc", ".end"]
    done = run_deck_text(tmp_path, "start.sp", deck)
    return done.returncode == 0 and "checked = 1" in done.stdout, done.stdout


def held_levels(flip=None, drop=None):
    words = make_benches.stored_words()
    levels = {}
    for word in range(16):
        for bit in range(16):
            one = words[word] >> bit & 1
            if (word, bit) == flip:
                one = 1 - one
            cell = f"xcol{bit}.x{word}"
            levels[f"{cell}.q"], levels[f"{cell}.qb"] = (1.2, 0.3) if one else (0.3, 1.2)
            if (word, bit) == drop:
                del levels[f"{cell}.qb"]
    return levels


def test_held_cells_known_answers(tmp_path):
    lines = make_benches.held_cells_lines(10.0)
    print("checking held cells on plain sources")
    assert run_check(tmp_path, held_levels(), lines)[0]
    passed, stdout = run_check(tmp_path, held_levels(flip=(3, 1)), lines)
    assert not passed and "only 255 of 256" in stdout
    assert not run_check(tmp_path, held_levels(flip=(15, 15)), lines)[0]
    assert not run_check(tmp_path, held_levels(drop=(7, 4)), lines)[0]


@pytest.mark.parametrize("output", [None, "ready", "clamp", "biason", "wle", "hoff"])
def test_asleep_check_known_answers(tmp_path, output):
    print(f"sequencer outputs at their asleep levels, {output or 'none'} flipped")
    levels = {"ready": 0, "clamp": 1.2, "biason": 1.2, "wle": 0, "hoff": 1.2}
    if output:
        levels[output] = 1.2 - levels[output]
    passed, stdout = run_check(tmp_path, levels, make_benches.asleep_check_lines(10.0))
    assert passed == (output is None)
    if output:
        assert f"Error: {output.upper()} is not at its asleep level" in stdout


def test_asleep_check_fails_on_a_missing_output(tmp_path):
    levels = {"ready": 0, "clamp": 1.2, "biason": 1.2, "hoff": 1.2}
    assert not run_check(tmp_path, levels, make_benches.asleep_check_lines(10.0))[0]
