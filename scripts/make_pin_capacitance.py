#!/usr/bin/env python3
"""Write the pin capacitance bench."""
import sys
from pathlib import Path

import make_benches
from make_benches import EDGE, FIRST_EDGE, MAX_STEP_NS, MISSING, PERIOD, STEP_NS, pwl

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pin_capacitance.sp"
INPUTS = ([f"WA{index}" for index in range(4)] + [f"WD{index}" for index in range(16)] + ["WE"]
          + [f"RA{index}" for index in range(4)] + ["RE", "PD"])
OUTPUTS = [f"RD{index}" for index in range(16)] + ["READY"]

# Each input rises and falls once in each half of its own cycle, from these delays after CLK rises (ns)
CLOCK_STATES = (("clk_high", 1.0), ("clk_low", 6.0))
RISE_TO_FALL_NS = 2.0
WINDOW_NS = 1.9
TAIL_NS = 0.4
TAIL_SHARE = 0.01
SWING_SHARE = 0.9
METER_FARAD = 1e-12
AC_HZ = 1e8
RAIL_SHARE = 0.1


def windows(measured=INPUTS):
    """(figure, pin, start, rising) of every charge window, CLK first, then one cycle for each input."""
    found = [("clk_rise", "CLK", FIRST_EDGE, True), ("clk_fall", "CLK", FIRST_EDGE + PERIOD / 2, False)]
    for cycle, pin in enumerate(measured, start=1):
        edge = FIRST_EDGE + cycle * PERIOD
        for state, delay in CLOCK_STATES:
            found.append((f"{pin.lower()}_rise_{state}", pin, edge + delay, True))
            found.append((f"{pin.lower()}_fall_{state}", pin, edge + delay + RISE_TO_FALL_NS, False))
    return found


def end_time(measured=INPUTS):
    return FIRST_EDGE + (len(measured) + 1) * PERIOD


def source_lines(measured=INPUTS):
    """Every pin's source, kit driver, current sense and charge meter."""
    high = "{vdd}"

    # Clock the macro through the whole run
    clock = [(0, 0)]
    edge = FIRST_EDGE
    while edge < end_time(measured):
        clock += [(edge, 0), (edge + EDGE, high), (edge + PERIOD / 2, high), (edge + PERIOD / 2 + EDGE, 0)]
        edge += PERIOD

    # Pulse each input in its own windows and hold it low at every rising edge
    levels = {"clk": clock} | {pin.lower(): [(0, 0)] for pin in INPUTS}
    for _, pin, start, rising in windows(measured):
        if pin != "CLK":
            old, new = (0, high) if rising else (high, 0)
            levels[pin.lower()] += [(start, old), (start + EDGE, new)]

    lines = ["* clock and inputs through kit drivers, each pin's current sensed and integrated",
             "* Integrate each pin's current on the solver's own steps, since a sum over the saved points",
             "* misses a few percent of an edge's charge when the steps are long."]
    for name, points in levels.items():
        driver = "sg13g2_buf_4" if name == "clk" else "sg13g2_buf_1"
        lines += [f"V{name} {name}_source 0 {pwl(points)}",
                  f"X{name}_driver {name}_drive {name}_source vbench 0 {driver}",
                  f"Vsense_{name} {name}_drive {name} 0",
                  f"Fmeter_{name} 0 meter_{name} vsense_{name} 1",
                  f"Cmeter_{name} meter_{name} 0 {METER_FARAD:g}",
                  f"Rmeter_{name} meter_{name} 0 1e12"]
    return lines


def check(condition, message):
    return [f"if {condition}", f"  echo \"Error: {message}\"", "  quit 1", "end"]


def input_lines(measured=INPUTS):
    """Each window's charge divided by the pin's own swing, with every measure checked."""
    lines = ["meas tran vbench_level find v(vbench) at=5n",
             f"let least_swing = {SWING_SHARE} * vbench_level"]
    for figure, pin, start, rising in windows(measured):
        name = pin.lower()
        stop = start + WINDOW_NS
        points = {"meter_before": (f"meter_{name}", start), "meter_tail": (f"meter_{name}", stop - TAIL_NS),
                  "meter_after": (f"meter_{name}", stop), "pin_before": (name, start), "pin_after": (name, stop)}
        for label, (node, time) in points.items():
            lines += [f"let {label} = {MISSING}", f"meas tran {label} find v({node}) at={time:.2f}n"]
        lines += check(" or ".join(f"{label} = {MISSING}" for label in points), f"{figure} measure missing")

        # Refuse a pin that did not swing, took no charge or was still charging at the window's end
        sign = "" if rising else "-"
        lines += [f"let swing = {sign}(pin_after - pin_before)",
                  *check("swing < least_swing", f"{name} swung only $&swing V in {figure}"),
                  f"let charge = {sign}(meter_after - meter_before) * {METER_FARAD:g}",
                  *check(f"abs(meter_after - meter_tail) > {TAIL_SHARE} * abs(meter_after - meter_before)",
                         f"{name} still took charge at the end of {figure}"),
                  f"let {figure}_ff = charge / swing * 1e15",
                  *check(f"{figure}_ff <= 0", f"{figure} took no charge"),
                  f"echo \"{figure}_ff = $&{figure}_ff\""]
    return lines


def output_lines():
    """Each output's level in the bias solution and its own capacitance from a small signal there."""
    lines = ["op"]
    for pin in OUTPUTS:
        name = pin.lower()
        lines += [f"let level = {MISSING}",
                  f"let level = v({name}) / v(vbench)",
                  *check(f"level = {MISSING}", f"{name} level missing"),
                  *check(f"level > {RAIL_SHARE} and level < {1 - RAIL_SHARE}",
                         f"{name} sits at $&level of the supply in the bias solution"),
                  f"let {name}_level = level gt 0.5",
                  f"echo \"{name}_level = $&{name}_level\""]

    # Take each output's capacitance from its admittance, since its own driver holds it. Use 100 MHz,
    # because at 10 GHz the output gate's inner node no longer follows and RD reads a quarter less.
    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for pin in OUTPUTS:
        name = pin.lower()
        lines += [f"let {name}_out_ff = {MISSING}",
                  f"let {name}_out_ff = imag(1 / v({name})) / (2 * pi * {AC_HZ:g}) * 1e15",
                  *check(f"{name}_out_ff <= 0", f"{name} shows no capacitance"),
                  f"echo \"{name}_out_ff = $&{name}_out_ff\""]
    return lines


def deck(macro=None, start=None, measured=INPUTS):
    """The bench, on the awake macro unless MACRO gives other lines on the pin nets."""
    end = end_time(measured)
    pins = ["clk"] + [pin.lower() for pin in INPUTS]
    return [
        "* Pin capacitance of the awake macro",
        "* Generated by scripts/make_pin_capacitance.py; edit the script, not this file.",
        "",
        ".include $ROOT/cells/blerf8.spice",
        ".include $ROOT/build/blerf8_sequencer.spice",
        ".param vdd=1.2",
        "",
        "* KLU serves the large matrix of the whole macro several times faster",
        ".option klu",
        "",
        "* macro supply through 2 ohm with 20 pF at the pins",
        "Vsupply vdd_source 0 DC {vdd}",
        "Rsupply vdd_source vdd_pin 2",
        "Cdecouple vdd_pin 0 20p",
        "",
        "* bench supply for the driver cells",
        "Vbench vbench 0 DC {vdd}",
        "",
        *source_lines(measured),
        "",
        "* macro, with its outputs unloaded",
        *(make_benches.flat_macro() if macro is None else macro),
        "",
        "* small-signal current into each output, zero in the transient",
        *(f"Iac_{pin.lower()} 0 {pin.lower()} DC 0 AC 1" for pin in OUTPUTS),
        "",
        "* awake start",
        *(make_benches.awake_conditions() if start is None else start),
        "",
        ".save v(vbench) " + " ".join(f"v({pin}) v(meter_{pin})" for pin in pins),
        ".save " + " ".join(f"v({pin.lower()})" for pin in OUTPUTS),
        "",
        ".control",
        f"tran {STEP_NS}n {end:.1f}n 0 {MAX_STEP_NS}n",
        *make_benches.early_stop_lines(end),
        *input_lines(measured),
        *output_lines(),
        ".endc",
        ".end",
        "",
    ]


def main():
    DECK.write_text("\n".join(deck()))
    print(f"make_pin_capacitance: wrote {DECK}")


if __name__ == "__main__":
    sys.exit(main())
