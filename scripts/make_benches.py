#!/usr/bin/env python3
"""Write the whole-macro benches (macro, power) from their access programs."""
import random
import re
import sys
from pathlib import Path

import make_top

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10.0
EDGE = 0.1
FIRST_EDGE = 10.0
SAMPLE_BEFORE_EDGE = 0.3
SLEEP_NS = 1000.0
SETTLED_SLEEP_NS = 100e6
SETTLED_MAX_STEP_NS = 100e3
STEP_NS = 0.05
MAX_STEP_NS = 1
SETUP_NS = 0.4
PD_SETUP_NS = 0.45
COLLAPSE_WINDOW_NS = (1e3, 200e3)
COLLAPSE_SHARE = 0.05
# A measure that fails keeps its old value, so each starts at a value no node can reach
MISSING = -100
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


def collapse_breakpoints():
    """Delays after CLK stops at which the stopped clock holds a breakpoint, 5% of the time apart.

    VDDP collapses within microseconds at the hot corners, where its MOS decoupling loses its
    channel below threshold, and a step that had grown to a fifth of the time slept stopped the
    run there with "Timestep too small". The breakpoints hold the step near 5% of the time slept
    while the periphery collapses; a bound of 100 ns on the step for the whole 100 ms would cost
    a million steps.
    """
    delays, delay = [], COLLAPSE_WINDOW_NS[0]
    while delay < COLLAPSE_WINDOW_NS[1]:
        delays.append(delay)
        delay *= 1 + COLLAPSE_SHARE
    return delays


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def sources(program, lead=None, pd_lead=None):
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
    for index, time in enumerate(times):
        clock += [(time, 0), (time + EDGE, "{vdd}"), (time + PERIOD / 2, "{vdd}"), (time + PERIOD / 2 + EDGE, 0)]
        if program.gaps.get(index + 1, 0) >= COLLAPSE_WINDOW_NS[1]:
            clock += [(time + PERIOD + delay, 0) for delay in collapse_breakpoints()]
    lines.append(f"Vclk clk_source 0 {pwl(clock)}")
    lines.append("Xclk_driver clk clk_source vbench 0 sg13g2_buf_4")
    lines.append("")
    if lead is None:
        lines.append("* inputs change at the clock source's edge before the one that captures them")
    elif pd_lead is None:
        lines.append(f"* inputs change {lead} ns before the edge that captures them")
    else:
        lines.append(f"* inputs change {lead} ns and PD {pd_lead} ns before the edge that captures them")
    for name in INPUTS:
        ahead = pd_lead if name == "PD" and pd_lead is not None else lead
        level = program.edges[0][name]
        points = [(0, "{vdd}" if level else 0)]
        for index in range(1, len(program.edges)):
            new = program.edges[index][name]
            if new != level:
                start = times[index - 1] if ahead is None else times[index] - ahead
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


def flat_macro():
    """The macro's own instances at the deck's top level, on the bench's pin nets.

    The benches that set or probe the columns' inner nodes hold the macro this way, since the
    sign-off maps a probe onto an extracted column only where the column is a top-level instance.
    The lines come from the function that writes the macro's subcircuit, so the two cannot differ.
    """
    return [re.sub(r"\bVSS\b", "0", re.sub(r"\bVDD\b", "vdd_pin", line)) for line in make_top.body()]


def harness(title, program, ramp, lead=None, flat=False, pd_lead=None):
    dut = "" if flat else "xdut."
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
        *sources(program, lead, pd_lead),
        "",
        "* macro",
        *(flat_macro() if flat else [f"Xdut {pins} blerf8"]),
        "",
        "* output loads",
    ]
    for name in [f"rd{i}" for i in range(16)] + ["ready"]:
        lines.append(f"Cload_{name} {name} 0 20f")
        lines.append(f"Xload_{name} {name}_load {name} vbench 0 sg13g2_inv_1")
    lines += ["", f".save v(vbench) v(clk) v(pd) v(ready) v({dut}vssa) v({dut}vddp) i(vsupply) " + " ".join(f"v(rd{i})" for i in range(16))]
    return lines


def early_stop_lines(end):
    """Report the solver's CPU time, then fail the run when the transient stopped before END ns."""
    return [
        "rusage time",
        f"let reached = {MISSING}",
        f"meas tran reached find v(vbench) at={end - 0.5:.1f}n",
        f"if reached = {MISSING}",
        "  echo \"Error: the run ended early\"",
        "  quit 1",
        "end",
    ]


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
        *early_stop_lines(end),
        "linearize",
        *check_lines(program),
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
AWAKE = {"pd_1": 0, "pd_2": 0, "READY": 1, "CLAMP": 0, "BIASON": 0, "WLE": 1, "HOFF": 0}
ASLEEP = {"pd_1": 1, "pd_2": 1, "READY": 0, "CLAMP": 1, "BIASON": 1, "WLE": 0, "HOFF": 1}
# Column nets that the write driver and the read precharge drive from VDDP
COLUMN_BITLINES = ("wbl", "wblb", "rbl")
# Sequencer outputs and rails held from VDD
ALWAYS_ON = {"CLAMP", "WLE", "WLOFF", "HOFF", "BIASON", "VSSA", "VDD", "VSS"}


def sequencer_flops():
    """{register: (instance, clocked on the rising edge)} of the routed sequencer's flip-flops.

    A register is named by the net that its output reaches through buffers, and its edge by
    the number of inverters between its clock pin and CLK, so clock tree buffers and port
    buffers are followed wherever a flow adds them.
    """
    if not SEQUENCER_NETLIST.is_file():
        raise SystemExit(f"make_benches: {SEQUENCER_NETLIST} is missing; build the sequencer first")
    instances = [line.split() for line in SEQUENCER_NETLIST.read_text().split("\n") if line[:1] in ("X", "x")]
    drivers = {}
    for words in instances:
        kind = re.fullmatch(r"sg13g2_(buf|inv)_\d+", words[-1])
        if kind:
            drivers[words[1]] = (words[2], kind.group(1) == "inv")
    flops = {}
    for words in instances:
        if words[-1] == "sg13g2_dfrbpq_1":
            instance, output, clock = words[0], words[1], words[2]
            names = [output] + [net for net, (source, inverted) in drivers.items()
                                if source == output and not inverted]
            register = next((name for name in names if name in AWAKE), output)
            flops[register] = (instance.lower(), clock_is_rising(clock, drivers))
    if missing := set(AWAKE) - set(flops):
        raise SystemExit(f"make_benches: the sequencer netlist has no flip-flop for {', '.join(sorted(missing))}")
    return flops


def clock_is_rising(net, drivers):
    """Whether a clock pin's net follows CLK, through buffers and an even number of inverters."""
    inverted = False
    for _ in range(len(drivers) + 1):
        if net == "CLK":
            return not inverted
        if net not in drivers:
            raise SystemExit(f"make_benches: clock net {net} is not driven from CLK by a buffer or inverter")
        net, flip = drivers[net]
        inverted ^= flip
    raise SystemExit(f"make_benches: clock net {net} is in a loop")


def awake_conditions():
    """Initial conditions that start the macro, held flat, awake with the checkerboard stored.

    Each flip-flop's holding latch is forced: with CLK low a rising-edge flip-flop holds in its
    slave (net5 is Q) and a falling-edge one in its master (net6 is the inverse of Q). Each bit
    cell's high node is forced and its low node is left to settle. The awake operating point
    converges at every corner, while the asleep one does not at ss, -40 C, so the benches that
    need the sleep state reach it by transient from here.
    """
    return flop_conditions(AWAKE) + cell_conditions(CHECKERBOARD)


def flop_conditions(levels):
    """Force each flip-flop's holding node to give the outputs LEVELS with CLK low."""
    lines = []
    for output, (instance, rising) in sequencer_flops().items():
        if output in levels:
            level = levels[output] if rising else 1 - levels[output]
            node = f"xsequencer.{instance}.{'net5' if rising else 'net6'}"
            lines.append(f".ic v({node})={{{'vdd' if level else 0}}}")
    return lines


def cell_conditions(words):
    """Force the high node of every bit cell to store WORDS."""
    lines = []
    for word in range(16):
        cells = []
        for bit in range(16):
            node = "q" if words[word] >> bit & 1 else "qb"
            cells.append(f"v(xcol{bit}.x{word}.{node})={{vdd}}")
        lines.append(".ic " + " ".join(cells))
    return lines


def stored_words():
    """The words held through the wake bench's sleep: the checkerboard and the word written before it."""
    words = list(CHECKERBOARD)
    words[BEFORE_SLEEP[0]] = BEFORE_SLEEP[1]
    return words


def periphery_nets():
    """The macro's nets on the blocks that VDDP supplies, other than pins, always-on nets and VDDP."""
    pins = {net for group in make_top.PINS for net in group.split()}
    nets = {}
    for line in make_top.body():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("X") and "VDDP" in words[1:-1]:
            nets |= dict.fromkeys(words[1:-1])
    return [net for net in nets if net not in pins | ALWAYS_ON | {"VDDP"}]


def asleep_conditions():
    """Initial conditions that start the macro, held flat, asleep with its periphery at 0 V.

    The flip-flops hold the state that three edges with PD high leave, every bit cell holds the
    words kept through the wake bench's sleep, and VDDP, the nets between the periphery's blocks
    and each column's bitlines are at 0 V, as after the longest sleep. VSSA, each cell's low
    node and the blocks' inner nodes are left to the operating point.

    The bitlines are forced because, with VDDP at 0 V, the write driver leaves WBL and WBLB
    floating, and the operating point failed at ss, -40 C once VSSA sat near 0.54 V. Held at
    0 V, they draw the cells' low nodes down through the access devices, so at the hot corners
    VSSA starts below the settled sleep's level (fs: 185 mV against 382 mV with them free).
    """
    lines = flop_conditions(ASLEEP) + cell_conditions(stored_words()) + [".ic v(vddp)=0"]
    nets = [net.lower() for net in periphery_nets()]
    nets += [f"xcol{bit}.{line}" for bit in range(16) for line in COLUMN_BITLINES]
    for start in range(0, len(nets), 16):
        lines.append(".ic " + " ".join(f"v({net})=0" for net in nets[start:start + 16]))
    return lines


def asleep_check_lines(time):
    """Stop the run unless the sequencer's outputs show the asleep state at TIME."""
    sequencer = next(line for line in make_top.body() if line.startswith("Xsequencer")).split()
    lines = []
    for output, level in ASLEEP.items():
        if output in sequencer:
            name = f"{output.lower()}_start"
            lines += [f"let {name} = {MISSING}",
                      f"meas tran {name} find v({output.lower()}) at={time:.1f}n",
                      f"if {name} = {MISSING} or ({name} gt half) ne {level}",
                      f"  echo \"Error: {output} is not at its asleep level at the restart\"",
                      "  quit 1",
                      "end"]
    return lines


def held_cells_lines(time):
    """Stop the run unless every bit cell holds its stored word at TIME.

    A failed operating point becomes a transient one that ignores the initial conditions, so
    the cells show whether the start was really reached.
    """
    words = stored_words()
    lines = ["let cells_held = 0"]
    for word in range(16):
        for bit in range(16):
            cell = f"xcol{bit}.x{word}"
            lines += [f"let cell_q = {MISSING}",
                      f"let cell_qb = {MISSING}",
                      f"meas tran cell_q find v({cell}.q) at={time:.1f}n",
                      f"meas tran cell_qb find v({cell}.qb) at={time:.1f}n",
                      f"if cell_q = {MISSING} or cell_qb = {MISSING}",
                      f"  echo \"Error: {cell} measure missing\"",
                      "  quit 1",
                      "end",
                      f"let cells_held = cells_held + ((cell_q gt cell_qb) eq {words[word] >> bit & 1})"]
    lines += ["if cells_held < 256",
              "  echo \"Error: only $&cells_held of 256 cells hold their word at the restart\"",
              "  quit 1",
              "end"]
    return lines


def awake_program():
    """A program that starts awake with the checkerboard stored and PD low."""
    program = Program()
    program.state["PD"] = 0
    return program


BEFORE_SLEEP = (3, 0x3C96)


def enter_settled_sleep(program):
    """Write a word, read on the entry edge, enter sleep and stop CLK for the settled sleep.

    Returns the entry read's edge and the first edge after the sleep.
    """
    program.access(write=BEFORE_SLEEP, read=(5, CHECKERBOARD[5]))
    entry = program.access(read=(6, CHECKERBOARD[6]), pd=1)
    program.edge(PD=1)
    program.edge(PD=1)
    program.gaps[len(program.edges)] = SETTLED_SLEEP_NS
    return entry, len(program.edges)


def bits_lines(name, program, index, word):
    """Count the correct bits of RD just before the edge after a read, with measures that must succeed."""
    times = program.times()
    sample = times[index + 1] - SAMPLE_BEFORE_EDGE
    lines = [f"let {name}_bits_correct = 0"]
    for bit in range(16):
        lines += [f"let rd_level = {MISSING}",
                  f"meas tran rd_level find v(rd{bit}) at={sample:.3f}n",
                  f"if rd_level = {MISSING}",
                  f"  echo \"Error: {name} sample of rd{bit} missing\"",
                  "  quit 1",
                  "end",
                  f"let {name}_bits_correct = {name}_bits_correct + ((rd_level gt half) eq {word >> bit & 1})"]
    return lines


def rail_lines(sleep_start, sleep_end):
    """VSSA and VDDP at the end of the sleep and at a tenth of it, so that settling shows.

    The measures are named apart from the nodes, since a vector named like a node hides it.
    """
    tenth = sleep_start + (sleep_end - sleep_start) / 10
    lines = []
    for rail in ("vssa", "vddp"):
        for label, time in (("", sleep_end), ("_tenth", tenth)):
            lines += rail_level_lines(rail, label, time)
    return lines


def rail_level_lines(rail, label, time):
    """Print one rail's level in mV at one time, with a measure that must succeed."""
    level = f"{rail}{label}_level"
    return [f"let {level} = {MISSING}",
            f"meas tran {level} find v({rail}) at={time:.1f}n",
            f"if {level} = {MISSING}",
            f"  echo \"Error: {rail}{label} measure missing\"",
            "  quit 1",
            "end",
            f"let {rail}{label}_mv = {level} * 1e3",
            f"echo \"{rail}{label}_mv = $&{rail}{label}_mv\""]


def restart_and_read(program):
    """Restart CLK with PD high, lower PD, write while READY is low, then read three words.

    Returns the edge at whose time PD falls, and each read's name, edge and expected word.
    """
    restart = len(program.edges)

    # Restart CLK with PD high, then PD low
    program.edge(PD=1)
    program.edge(PD=1)
    program.edge(PD=0)

    # Write at m+1 while READY is still low, which must be ignored
    program.access(write=(5, 0x0F0F))

    # Read the word written before the sleep, then the ignored write's word, then another
    first = program.access(read=BEFORE_SLEEP)
    ignored = program.access(read=(5, CHECKERBOARD[5]))
    later = program.access(read=(6, CHECKERBOARD[6]))
    program.edge(PD=0)
    return restart + 1, [("first_read", first, BEFORE_SLEEP[1]), ("ignored_write", ignored, CHECKERBOARD[5]),
                         ("later_read", later, CHECKERBOARD[6])]


def wake_timing_lines(program, fall, first):
    """PD to READY, the rails' recovery and the VDD sag up to the first read, measures that must succeed."""
    times = program.times()
    after = times[fall] - 1
    return ["* Time each step as one interval, since a measured time 100 ms into the run keeps only",
            "* about 10 ns of resolution",
            f"let ready_delay = {MISSING}",
            f"let vssa_settle = {MISSING}",
            f"let vddp_settle = {MISSING}",
            f"let vdd_lowest = {MISSING}",
            "let vddp_target = 0.95 * vbench_level",
            f"meas tran ready_delay trig v(pd) val=$&half fall=1 td={after:.1f}n targ v(ready) val=$&half rise=1 td={after:.1f}n",
            f"meas tran vssa_settle trig v(biason) val=$&half fall=1 td={after:.1f}n targ v(vssa) val=0.02 fall=1 td={after:.1f}n",
            f"meas tran vddp_settle trig v(hoff) val=$&half fall=1 td={after:.1f}n targ v(vddp) val=$&vddp_target rise=1 td={after:.1f}n",
            f"meas tran vdd_lowest min v(vdd_pin) from={times[fall]:.1f}n to={times[first]:.1f}n",
            "if ready_delay = {0} or vssa_settle = {0} or vddp_settle = {0} or vdd_lowest = {0}".format(MISSING),
            "  echo \"Error: wake-up measure missing\"",
            "  quit 1",
            "end",
            "let ready_ns = ready_delay * 1e9",
            "let vssa_settle_ns = vssa_settle * 1e9",
            "let vddp_settle_ns = vddp_settle * 1e9",
            "let vdd_droop_pct = (1 - vdd_lowest / vbench_level) * 100"]


def wake_figure_lines(program, reads):
    """Count each read's correct bits and print them after the wake-up times."""
    lines = []
    for name, index, word in reads:
        lines += bits_lines(name, program, index, word)
    for name in ["ready_ns", "vssa_settle_ns", "vddp_settle_ns", "vdd_droop_pct"] + [f"{name}_bits_correct" for name, _, _ in reads]:
        lines.append(f"echo \"{name} = $&{name}\"")
    return lines


def wake():
    program = awake_program()
    entry, restart = enter_settled_sleep(program)
    fall, reads = restart_and_read(program)
    times = program.times()
    end = program.end()

    lines = harness("Wake-up from the settled sleep state", program, ramp=False, flat=True)
    lines += ["", "* awake start", *awake_conditions()]
    lines += [".save v(biason) v(hoff) v(vdd_pin)", "", ".control",
              "* Hold the tolerance at 1e-4, since at 1e-3 the step collapses where CLK restarts after 100 ms at ss",
              "option reltol=1e-4",
              "* Bound the step through the sleep, since ngspice's smallest step is 1e-11 of the largest",
              f"tran {STEP_NS}n {end:.1f}n 0 {SETTLED_MAX_STEP_NS / 1e3:g}u",
              *early_stop_lines(end),
              "meas tran vbench_level find v(vbench) at=5n",
              "let half = vbench_level / 2",
              *rail_lines(times[restart - 1] + PERIOD, times[fall]),
              *wake_timing_lines(program, fall, reads[0][1]),
              "* Keep the waveforms for the datasheet's plot",
              "wrdata wake_waves.txt v(clk) v(pd) v(ready) v(vssa) v(vddp) v(rd3)",
              *wake_figure_lines(program, [("entry_read", entry, CHECKERBOARD[6])] + reads),
              ".endc", ".end", ""]
    return lines


def wake_unpowered():
    # Start asleep with CLK stopped, then restart as the wake bench does
    program = Program()
    fall, reads = restart_and_read(program)
    times = program.times()
    end = program.end()

    lines = harness("Wake-up from the asleep state with the periphery at 0 V", program, ramp=False, flat=True)
    lines += ["", "* asleep start", *asleep_conditions()]
    cells = [f"v(xcol{bit}.x{word}.{node})" for word in range(16) for bit in range(16) for node in ("q", "qb")]
    lines += [".save v(biason) v(hoff) v(clamp) v(wle) v(vdd_pin)"]
    lines += [".save " + " ".join(cells[start:start + 16]) for start in range(0, len(cells), 16)]
    lines += ["", ".control",
              "* Hold the tolerance at 1e-4, since at 1e-3 the step collapses in the wake at ss",
              "option reltol=1e-4",
              f"tran {STEP_NS}n {end:.1f}n 0 {MAX_STEP_NS}n",
              *early_stop_lines(end),
              "meas tran vbench_level find v(vbench) at=5n",
              "let half = vbench_level / 2",
              *asleep_check_lines(times[0] - 1),
              *held_cells_lines(times[0] - 1),
              *rail_level_lines("vssa", "", times[fall]),
              *rail_level_lines("vddp", "", times[fall]),
              *wake_timing_lines(program, fall, reads[0][1]),
              *wake_figure_lines(program, reads),
              ".endc", ".end", ""]
    return lines


def sleep():
    program = awake_program()
    _, restart = enter_settled_sleep(program)
    times = program.times()
    sleep_start = times[restart - 1] + PERIOD
    end = sleep_start + SETTLED_SLEEP_NS + 1
    window = SETTLED_SLEEP_NS / 10

    lines = harness("Sleep current in the settled sleep state", program, ramp=False, flat=True)
    lines += ["", "* awake start", *awake_conditions()]
    lines += ["", ".control",
              "* Bound the step through the sleep, since ngspice's smallest step is 1e-11 of the largest",
              f"tran {STEP_NS}n {end:.1f}n 0 {SETTLED_MAX_STEP_NS / 1e3:g}u",
              *early_stop_lines(end),
              "let supply_current = 1",
              f"meas tran supply_current avg i(vsupply) from={end - 1 - window:.1f}n to={end - 1:.1f}n",
              "if supply_current > 0",
              "  echo \"Error: supply current measure missing\"",
              "  quit 1",
              "end",
              "let idd_ua = -supply_current * 1e6",
              "echo \"idd_ua = $&idd_ua\"",
              *rail_lines(sleep_start, end - 1),
              ".endc", ".end", ""]
    return lines


def power_program():
    """Power-up, every word filled with random data, then 20 cycles of a random read and write."""
    program = Program.powered_up()
    generator = random.Random(POWER_PATTERN_SEED)

    # Fill every word with random data
    stored = [generator.randrange(1 << 16) for _ in range(16)]
    for word in range(16):
        program.access(write=(word, stored[word]))

    # Run random reads and writes of different words
    first = len(program.edges)
    for _ in range(20):
        write_word = generator.randrange(16)
        read_word = (write_word + 1 + generator.randrange(15)) % 16
        data = generator.randrange(1 << 16)
        program.access(write=(write_word, data), read=(read_word, stored[read_word]))
        stored[write_word] = data
    program.edge(PD=0)
    return program, first


def power():
    program, first = power_program()
    times = program.times()
    start, stop = times[first], times[first + 20]

    lines = harness("Supply power with a read and a write every cycle", program, ramp=True)
    lines += [
        "",
        ".control",
        f"tran {STEP_NS}n {program.end():.1f}n 0 {MAX_STEP_NS}n",
        *early_stop_lines(program.end()),
        f"meas tran supply_current avg i(vsupply) from={start:.1f}n to={stop:.1f}n",
        "meas tran vbench_level find v(vbench) at=5n",
        "let supply_uw = -supply_current * vbench_level * 1e6",
        "echo \"supply_uw = $&supply_uw\"",
        "linearize",
        *check_lines(program),
        f"echo \"bits_checked = {16 * len(program.checks)}\"",
        "echo \"bits_correct = $&bits\"",
        ".endc",
        ".end",
        "",
    ]
    return lines


def setup():
    """A few cycles with every input changing exactly one setup time before its capturing edge."""
    program = awake_program()
    program.access(write=(5, 0x5A5A), read=(10, CHECKERBOARD[10]))
    program.access(write=(10, 0xA5A5), read=(5, 0x5A5A))
    program.edge(PD=0)
    program.access(write=(0, 0xFFFF), read=(10, 0xA5A5))
    program.access(write=(15, 0x0000), read=(0, 0xFFFF))

    # A one-cycle PD pulse, with a read on its entry edge
    entry = program.access(read=(15, 0x0000), pd=1)
    program.edge(PD=0)
    program.edge(PD=0)
    program.access(read=(5, 0x5A5A))
    program.edge(PD=0)
    times = program.times()
    end = program.end()

    lines = harness(f"Whole macro with inputs changing {SETUP_NS} ns and PD {PD_SETUP_NS} ns before the edge", program,
                    ramp=False, lead=SETUP_NS, flat=True, pd_lead=PD_SETUP_NS)
    lines += ["", "* awake start", *awake_conditions()]
    lines += ["", ".control",
              f"tran {STEP_NS}n {end:.1f}n 0 {MAX_STEP_NS}n",
              *early_stop_lines(end),
              "meas tran vbench_level find v(vbench) at=5n",
              "let half = vbench_level / 2",
              "let bits_correct = 0"]
    for index, word, expected in program.checks:
        lines += bits_lines("read", program, index, expected)
        lines.append("let bits_correct = bits_correct + read_bits_correct")

    # READY low after the entry edge, high again two edges later
    lines.append("let ready_correct = 0")
    for index, level in ((entry + 1, 0), (entry + 3, 1)):
        lines += [f"let ready_level = {MISSING}",
                  f"meas tran ready_level find v(ready) at={times[index] - SAMPLE_BEFORE_EDGE:.3f}n",
                  f"if ready_level = {MISSING}",
                  "  echo \"Error: READY sample missing\"",
                  "  quit 1",
                  "end",
                  f"let ready_correct = ready_correct + ((ready_level gt half) eq {level})"]
    lines += [f"echo \"bits_checked = {16 * len(program.checks)}\"",
              "echo \"bits_correct = $&bits_correct\"",
              "echo \"ready_correct = $&ready_correct\"",
              ".endc", ".end", ""]
    return lines


BENCHES = {"macro": macro, "address": address, "wake": wake, "wake_unpowered": wake_unpowered, "sleep": sleep, "power": power, "setup": setup}


def main():
    for name, build in BENCHES.items():
        path = ROOT / "benches" / f"{name}.sp"
        path.write_text("\n".join(build()))
        print(f"make_benches: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
