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


def rd_for(words, flip=None):
    """RD levels that show each word from the edge after its read until the next edge."""
    program = make_benches.Program()
    program.edge(PD=0)
    times = program.times() + [program.times()[-1] + 10 * k for k in range(1, 4)]

    def levels(bit):
        points = [(0, 0)]
        for index, word in enumerate(words):
            value = 1.2 * (word >> bit & 1)
            if flip == (index, bit):
                value = 1.2 - value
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
