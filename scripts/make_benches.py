#!/usr/bin/env python3
"""Write the whole-macro benches (macro, power) from their access programs."""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10.0
EDGE = 0.1
FIRST_EDGE = 10.0
SAMPLE_BEFORE_EDGE = 0.3
SLEEP_NS = 1000.0
STEP_NS = 0.05
MAX_STEP_NS = 1
POWER_PATTERN_SEED = 20261225
CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(16)]
INPUTS = ["PD", "WE", "RE"] + [f"WA{i}" for i in range(4)] + [f"RA{i}" for i in range(4)] + [f"WD{i}" for i in range(16)]


class Program:
    """Clock edges with the inputs that each edge captures, and the reads to check."""

    def __init__(self):
        self.edges = []
        self.gaps = {}
        self.checks = []
        self.state = dict.fromkeys(INPUTS, 0)
        self.state["PD"] = 1

    def edge(self, **inputs):
        self.state = {**self.state, "WE": 0, "RE": 0, **inputs}
        self.edges.append(dict(self.state))
        return len(self.edges) - 1

    def access(self, write=None, read=None, pd=0):
        for word, data in filter(None, (write, read)):
            if not 0 <= word < 16 or not 0 <= data < 1 << 16:
                raise ValueError(f"word {word} or data {data:#x} is outside the macro")
        inputs = {"PD": pd}
        if write is not None:
            word, data = write
            inputs |= {"WE": 1, **{f"WA{i}": word >> i & 1 for i in range(4)}, **{f"WD{i}": data >> i & 1 for i in range(16)}}
        if read is not None:
            word, expected = read
            inputs |= {"RE": 1, **{f"RA{i}": word >> i & 1 for i in range(4)}}
        index = self.edge(**inputs)
        if read is not None:
            self.checks.append((index, word, expected))
        return index

    @classmethod
    def powered_up(cls):
        """A program that holds PD high for four edges after the supply ramp, then wakes."""
        program = cls()
        for _ in range(4):
            program.edge(PD=1)
        program.wake_edges()
        return program

    def wake_edges(self):
        self.edge(PD=0)
        self.edge(PD=0)

    def sleep(self):
        """PD high for three edges, CLK stopped for the sleep, two edges to restart, then PD low and READY."""
        for _ in range(3):
            self.edge(PD=1)
        self.gaps[len(self.edges)] = SLEEP_NS
        self.wake()

    def wake(self):
        for _ in range(2):
            self.edge(PD=1)
        self.edge(PD=0)
        self.edge(PD=0)

    def times(self):
        """The clock source's rising edge times."""
        found, time = [], FIRST_EDGE
        for index in range(len(self.edges)):
            time += self.gaps.get(index, 0)
            found.append(time)
            time += PERIOD
        return found

    def end(self):
        return self.times()[-1] + PERIOD


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def sources(program):
    if not program.edges:
        lines = ["* clock stopped and inputs held"]
        lines.append("Vclk clk_source 0 DC 0")
        lines.append("Xclk_driver clk clk_source vbench 0 sg13g2_buf_4")
        for name in INPUTS:
            lines.append(f"V{name.lower()} {name.lower()}_source 0 DC {'{vdd}' if program.state[name] else 0}")
            lines.append(f"X{name.lower()}_driver {name.lower()} {name.lower()}_source vbench 0 sg13g2_buf_1")
        return lines
    times = program.times()
    lines = ["* clock source, stopped while asleep"]
    clock = [(0, 0)]
    for time in times:
        clock += [(time, 0), (time + EDGE, "{vdd}"), (time + PERIOD / 2, "{vdd}"), (time + PERIOD / 2 + EDGE, 0)]
    lines.append(f"Vclk clk_source 0 {pwl(clock)}")
    lines.append("Xclk_driver clk clk_source vbench 0 sg13g2_buf_4")
    lines.append("")
    lines.append("* inputs change at the clock source's edge before the one that captures them")
    for name in INPUTS:
        level = program.edges[0][name]
        points = [(0, "{vdd}" if level else 0)]
        for index in range(1, len(program.edges)):
            new = program.edges[index][name]
            if new != level:
                start = times[index - 1]
                points += [(start, "{vdd}" if level else 0), (start + EDGE, "{vdd}" if new else 0)]
                level = new
        lines.append(f"V{name.lower()} {name.lower()}_source 0 {pwl(points)}")
        lines.append(f"X{name.lower()}_driver {name.lower()} {name.lower()}_source vbench 0 sg13g2_buf_1")
    return lines


def supply_ramp(start=0.5, stop=8.5, step=0.1):
    """VDD ramped from 0 with a corner every step.

    Each corner is a breakpoint, so the solver keeps its steps short while every transistor of the
    macro crosses its subthreshold region. A plain ramp let it step too far and stop with
    "Timestep too small" at ss or sf, -40 C.
    """
    count = round((stop - start) / step)
    points = ["0 0", f"{start}n 0"] + [f"{start + index * step:.3f}n {{{index / count:.4f}*vdd}}" for index in range(1, count + 1)]
    return "PWL(" + " ".join(points) + ")"


def harness(title, program, ramp):
    supply = supply_ramp() if ramp else "DC {vdd}"
    pins = ("clk " + " ".join(f"wa{i}" for i in range(4)) + " " + " ".join(f"wd{i}" for i in range(16)) + " we "
            + " ".join(f"ra{i}" for i in range(4)) + " re pd " + " ".join(f"rd{i}" for i in range(16)) + " ready vdd_pin 0")
    lines = [
        f"* {title}",
        f"* Generated by scripts/make_benches.py; edit the script, not this file.",
        "",
        ".include $ROOT/cells/blerf8.spice",
        ".include $ROOT/build/blerf8_sequencer.spice",
        ".param vdd=1.2",
        "",
        "* KLU serves the large matrix of the whole macro several times faster",
        ".option klu",
        "",
        "* macro supply through 2 ohm with 20 pF at the pins",
        f"Vsupply vdd_source 0 {supply}",
        "Rsupply vdd_source vdd_pin 2",
        "Cdecouple vdd_pin 0 20p",
        "",
        "* bench supply for driver and load cells",
        "Vbench vbench 0 DC {vdd}",
        "",
        *sources(program),
        "",
        "* macro",
        f"Xdut {pins} blerf8",
        "",
        "* output loads",
    ]
    for name in [f"rd{i}" for i in range(16)] + ["ready"]:
        lines.append(f"Cload_{name} {name} 0 20f")
        lines.append(f"Xload_{name} {name}_load {name} vbench 0 sg13g2_inv_1")
    lines += ["", ".save v(vbench) v(clk) v(pd) v(ready) v(xdut.vssa) v(xdut.vddp) i(vsupply) " + " ".join(f"v(rd{i})" for i in range(16))]
    return lines


def check_lines(program):
    """Count correct bits, sampling RD just before the edge after each read."""
    times = program.times()
    lines = ["meas tran vbench_level find v(vbench) at=5n", "let bits = 0", "let half = vbench_level / 2"]
    for index, word, expected in program.checks:
        sample = times[index] + PERIOD - SAMPLE_BEFORE_EDGE
        if index + 1 < len(times):
            sample = times[index + 1] - SAMPLE_BEFORE_EDGE
        point = round(sample / STEP_NS)
        for bit in range(16):
            lines.append(f"let bits = bits + ((v(rd{bit})[{point}] gt half) eq {expected >> bit & 1})")
    return lines


def read_back(program):
    """The control block that runs the program and counts the correct bits of its reads."""
    end = program.end()
    return [
        "",
        ".control",
        f"tran {STEP_NS}n {end:.1f}n 0 {MAX_STEP_NS}n",
        "linearize",
        *check_lines(program),
        f"if length(v(rd0)) lt {round(end / STEP_NS)}",
        "  echo \"Error: the run ended early\"",
        "end",
        f"echo \"bits_checked = {16 * len(program.checks)}\"",
        "echo \"bits_correct = $&bits\"",
        ".endc",
        ".end",
        "",
    ]


def macro():
    program = Program.powered_up()

    # Write the checkerboard
    for word in range(16):
        program.access(write=(word, CHECKERBOARD[word]))
    program.sleep()

    # Read word i while writing the inverse into word i-1
    for word in range(17):
        write = (word - 1, CHECKERBOARD[word - 1] ^ 0xFFFF) if word else None
        read = (word, CHECKERBOARD[word]) if word < 16 else None
        program.access(write=write, read=read)
    program.sleep()

    # Read the inverse back
    for word in range(16):
        program.access(read=(word, CHECKERBOARD[word] ^ 0xFFFF))
    program.edge(PD=0)

    return harness("Whole macro write, sleep and read back", program, ramp=True) + read_back(program)


def address():
    program = Program.powered_up()

    # Write a walking one, then read every word
    for word in range(16):
        program.access(write=(word, 1 << word))
    for word in range(16):
        program.access(read=(word, 1 << word))
    program.edge(PD=0)

    return harness("Whole macro addressing with a walking one", program, ramp=True) + read_back(program)


SEQUENCER_NETLIST = ROOT / "build" / "blerf8_sequencer.spice"
ASLEEP = {"pd_1": 1, "pd_2": 1, "READY": 0, "CLAMP": 1, "BIASON": 1, "WLE": 0, "HOFF": 1}


def sequencer_flops():
    """{output net: (instance, clocked on the rising edge)} of the synthesised sequencer's flip-flops."""
    if not SEQUENCER_NETLIST.is_file():
        raise SystemExit(f"make_benches: {SEQUENCER_NETLIST} is missing; build the sequencer first")
    flops = {}
    for line in SEQUENCER_NETLIST.read_text().split("\n"):
        words = line.split()
        if words and words[-1] == "sg13g2_dfrbpq_1":
            instance, output, clock = words[0], words[1], words[2]
            flops[output] = (instance.lower(), clock == "CLK")
    if missing := set(ASLEEP) - set(flops):
        raise SystemExit(f"make_benches: the sequencer netlist has no flip-flop for {', '.join(sorted(missing))}")
    return flops


def asleep_conditions():
    """Initial conditions that hold the operating point at the asleep macro with the checkerboard stored.

    Each flip-flop's holding latch is forced: with CLK stopped low a rising-edge flip-flop holds in its
    slave (net5 is Q) and a falling-edge one in its master (net6 is the inverse of Q). Each bit cell's high
    node is forced and its low node is left to settle at VSSA.
    """
    lines = []
    for output, (instance, rising) in sequencer_flops().items():
        if output in ASLEEP:
            level = ASLEEP[output] if rising else 1 - ASLEEP[output]
            node = f"xdut.xsequencer.{instance}.{'net5' if rising else 'net6'}"
            lines.append(f".ic v({node})={{{'vdd' if level else 0}}}")
    for word in range(16):
        cells = []
        for bit in range(16):
            node = "q" if CHECKERBOARD[word] >> bit & 1 else "qb"
            cells.append(f"v(xdut.xcol{bit}.x{word}.{node})={{vdd}}")
        lines.append(".ic " + " ".join(cells))
    return lines


def asleep_program():
    """A program that starts asleep with CLK stopped."""
    program = Program()
    program.state["PD"] = 1
    return program


def wake():
    program = asleep_program()
    program.edge(PD=1)
    fall = program.edge(PD=1)
    program.edge(PD=0)

    # Write at m+1 while READY is still low, which must be ignored
    program.access(write=(5, 0x0F0F))

    # Read the first word with READY high, then the word of the ignored write
    first = program.access(read=(3, CHECKERBOARD[3]))
    ignored = program.access(read=(5, CHECKERBOARD[5]))

    # Read on the entry edge, which must still be delivered
    entry = program.access(read=(6, CHECKERBOARD[6]), pd=1)
    program.edge(PD=1)
    times = program.times()

    lines = harness("Wake-up from the settled sleep state", program, ramp=False)
    lines += ["", "* settled sleep state", *asleep_conditions()]
    lines += [".save v(xdut.biason) v(xdut.hoff) v(vdd_pin)", "", ".control", f"tran {STEP_NS}n {program.end():.1f}n 0 {MAX_STEP_NS}n", "linearize"]
    lines.append("meas tran vbench_level find v(vbench) at=5n")
    lines.append("let half = vbench_level / 2")
    lines.append(f"meas tran vssa_asleep find v(xdut.vssa) at={times[fall]:.1f}n")
    lines.append(f"meas tran vddp_asleep find v(xdut.vddp) at={times[fall]:.1f}n")
    lines.append(f"meas tran pd_fall when v(pd)=half fall=1")
    lines.append(f"meas tran ready_rise when v(ready)=half rise=1")
    lines.append(f"meas tran bias_off when v(xdut.biason)=half fall=1")
    lines.append(f"meas tran vssa_low when v(xdut.vssa)=0.02 fall=1")
    lines.append(f"meas tran header_on when v(xdut.hoff)=half fall=1")
    lines.append(f"let vddp_target = 0.95 * vbench_level")
    lines.append(f"meas tran vddp_up when v(xdut.vddp)=vddp_target rise=1")
    lines.append(f"meas tran vdd_lowest min v(vdd_pin) from={times[fall]:.1f}n to={times[first]:.1f}n")
    lines += ["let ready_ns = (ready_rise - pd_fall) * 1e9",
              "let vssa_mv = vssa_asleep * 1e3",
              "let vddp_mv = vddp_asleep * 1e3",
              "let vssa_settle_ns = (vssa_low - bias_off) * 1e9",
              "let vddp_settle_ns = (vddp_up - header_on) * 1e9",
              "let vdd_droop_pct = (1 - vdd_lowest / vbench_level) * 100"]
    for name, index, word in (("first_read", first, CHECKERBOARD[3]), ("ignored_write", ignored, CHECKERBOARD[5]),
                              ("entry_read", entry, CHECKERBOARD[6])):
        point = round((times[index + 1] - SAMPLE_BEFORE_EDGE) / STEP_NS)
        lines.append(f"let {name}_bits_correct = 0")
        for bit in range(16):
            lines.append(f"let {name}_bits_correct = {name}_bits_correct + ((v(rd{bit})[{point}] gt half) eq {word >> bit & 1})")
    for name in ("vssa_mv", "vddp_mv", "ready_ns", "vssa_settle_ns", "vddp_settle_ns", "vdd_droop_pct",
                 "first_read_bits_correct", "ignored_write_bits_correct", "entry_read_bits_correct"):
        lines.append(f"echo \"{name} = $&{name}\"")
    lines += [".endc", ".end", ""]
    return lines


def sleep():
    lines = harness("Sleep current in the settled sleep state", asleep_program(), ramp=False)
    lines += ["", "* settled sleep state", *asleep_conditions()]
    lines += ["", ".control", "tran 0.1n 60n",
              "meas tran supply_current avg i(vsupply) from=30n to=60n",
              "meas tran vssa_first find v(xdut.vssa) at=30n",
              "meas tran vssa_last find v(xdut.vssa) at=60n",
              "meas tran vddp_last find v(xdut.vddp) at=60n",
              "let idd_ua = -supply_current * 1e6",
              "let vssa_mv = vssa_last * 1e3",
              "let vssa_drift_mv = (vssa_last - vssa_first) * 1e3",
              "let vddp_mv = vddp_last * 1e3",
              "echo \"idd_ua = $&idd_ua\"",
              "echo \"vssa_mv = $&vssa_mv\"",
              "echo \"vssa_drift_mv = $&vssa_drift_mv\"",
              "echo \"vddp_mv = $&vddp_mv\"",
              ".endc", ".end", ""]
    return lines


def power():
    program = Program.powered_up()

    # Run random reads and writes of different words
    generator = random.Random(POWER_PATTERN_SEED)
    first = len(program.edges)
    for _ in range(20):
        write_word = generator.randrange(16)
        read_word = (write_word + 1 + generator.randrange(15)) % 16
        program.access(write=(write_word, generator.randrange(1 << 16)), read=(read_word, 0))
    program.checks = []
    program.edge(PD=0)
    times = program.times()
    start, stop = times[first], times[first + 20]

    lines = harness("Supply power with a read and a write every cycle", program, ramp=True)
    lines += [
        "",
        ".control",
        f"tran {STEP_NS}n {program.end():.1f}n 0 {MAX_STEP_NS}n",
        f"meas tran supply_current avg i(vsupply) from={start:.1f}n to={stop:.1f}n",
        "meas tran vbench_level find v(vbench) at=5n",
        "let supply_uw = -supply_current * vbench_level * 1e6",
        "echo \"supply_uw = $&supply_uw\"",
        ".endc",
        ".end",
        "",
    ]
    return lines


def main():
    for name, build in (("macro", macro), ("address", address), ("wake", wake), ("sleep", sleep), ("power", power)):
        path = ROOT / "benches" / f"{name}.sp"
        path.write_text("\n".join(build()))
        print(f"make_benches: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
