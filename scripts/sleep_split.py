#!/usr/bin/env python3
"""Sleep current split by device group."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import make_benches

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "blerf8_sequencer.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Groups whose devices take their current straight from VDD, so that with the sequencer's they add up to idd
SUPPLY_GROUPS = ("pull_ups", "array_supply_on", "header_switch", "header_driver", "footer_driver")
SEQUENCER_GROUPS = ("flops", "clamp_gates", "clamp_buffers", "clock_tree", "hold_buffers", "port_buffers",
                    "ties", "logic")


def sequencer_group(instance, master):
    """The group of one cell of the routed sequencer, by its master and the name that the flow gave it."""
    name = instance.lower()
    if master.startswith("sg13g2_df"):
        return "flops"
    if master.startswith("sg13g2_tie"):
        return "ties"
    if "clamp_gate" in name:
        return "clamp_gates"
    if "clamp_buffer" in name:
        return "clamp_buffers"
    if name.startswith("xclkbuf") or name.startswith("xclkload"):
        return "clock_tree"
    if name.startswith("xhold"):
        return "hold_buffers"
    if name.startswith("xinput") or name.startswith("xoutput"):
        return "port_buffers"
    return "logic"


def kit_supply_devices(text):
    """{cell: [(device, model)]} of the kit cells' transistors whose drain or source is VDD."""
    found, cell = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
            found[cell] = []
        elif words[:1] == [".ends"]:
            cell = None
        elif cell and words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            if "VDD" in (words[1], words[3]):
                found[cell].append((words[0].lower(), words[5]))
    return found


def sequencer_devices(text, kit):
    """(device path, group) of every sequencer transistor that draws from VDD, by the group of its cell."""
    devices, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "blerf8_sequencer"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx":
            master = words[-1]
            if master not in kit:
                raise SystemExit(f"sleep_split: sequencer cell {words[0]} is a {master}, which the kit netlist lacks")
            if not kit[master] and not master.startswith("sg13g2_fill"):
                raise SystemExit(f"sleep_split: kit cell {master} has no transistor on VDD")
            group = sequencer_group(words[0], master)
            devices += [(f"xsequencer.{words[0].lower()}.{device}.n{model}", group) for device, model in kit[master]]
    if not devices:
        raise SystemExit("sleep_split: no blerf8_sequencer subcircuit in the sequencer netlist")
    return devices


def cell_devices(words):
    """(device path, group) of every transistor of the array, by the state that each cell holds.

    A cell's off pull-up sits on its low node and its off pull-down on its high node, so their drain
    currents are its leakage. Both access devices and the read stack's RWL device leak into the bitlines.
    """
    devices = []
    for bit in range(make_benches.make_top.BITS):
        for word in range(make_benches.make_top.WORDS):
            high = "xl" if words[word] >> bit & 1 else "xr"
            low = "xr" if high == "xl" else "xl"
            cell = f"xcol{bit}.x{word}"
            devices += [(f"{cell}.{low}.xmu.nsg13_lv_pmos", "pull_ups"),
                        (f"{cell}.{high}.xmu.nsg13_lv_pmos", "array_supply_on"),
                        (f"{cell}.{high}.xmd.nsg13_lv_nmos", "pull_downs"),
                        (f"{cell}.xl.xma.nsg13_lv_nmos", "access"),
                        (f"{cell}.xr.xma.nsg13_lv_nmos", "access"),
                        (f"{cell}.xmra.nsg13_lv_nmos", "read_stacks")]
        column = f"xcol{bit}"
        for device, kind in (("xmp", "pmos"), ("xmk", "pmos"), ("xmsp", "pmos"), ("xmsn", "nmos"),
                             ("xmwbp", "pmos"), ("xmwbn", "nmos"), ("xmwp", "pmos"), ("xmwn", "nmos")):
            devices.append((f"{column}.{device}.nsg13_lv_{kind}", "column_periphery"))
    devices += [("xfooter.xmd.nsg13_lv_nmos", "footer_diode"), ("xfooter.xmb.nsg13_lv_nmos", "footer_bypass"),
                ("xfooter.xmgp.nsg13_lv_pmos", "footer_driver"), ("xheader.xmh.nsg13_lv_pmos", "header_switch"),
                ("xheader.xmb1p.nsg13_lv_pmos", "header_driver"), ("xheader.xmb2p.nsg13_lv_pmos", "header_driver")]
    return devices


def split_lines(devices):
    """Control lines that print the summed drain current of each device group at the end of the sleep."""
    lines = ["", "* drain currents of the device groups at the end of the sleep"]
    names = list(dict.fromkeys(group for _, group in devices))
    lines += [f"let device_{name}_ua = 0" for name in names]
    for path, group in devices:
        lines.append(f"let device_{group}_ua = device_{group}_ua + abs(@n.{path}[ids]) * 1e6")
    lines += [f"echo \"device_{name}_ua = $&device_{name}_ua\"" for name in names]
    return lines


def all_devices(sequencer_text, stdcells_text):
    return cell_devices(make_benches.stored_words()) + sequencer_devices(sequencer_text, kit_supply_devices(stdcells_text))


def build(sequencer_text, stdcells_text):
    deck = make_benches.sleep()
    end = deck.index(".endc")
    lines = deck[:end] + split_lines(all_devices(sequencer_text, stdcells_text)) + deck[end:]
    lines[0] = "* Sleep current split by device group"
    lines[1] = "* Generated by scripts/sleep_split.py from the sleep bench; edit the scripts, not this file."
    return lines


FIGURE = re.compile(r"^(idd_ua|device_\w+_ua)\s*=\s*(\S+)$")


def figures(output, groups):
    """The split's figures from run_deck's output, refusing a missing or unreadable one."""
    found = {}
    for line in output.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"sleep_split: unreadable figure in '{line.strip()}'")
    wanted = ["idd_ua"] + [f"device_{group}_ua" for group in groups]
    if missing := [name for name in wanted if name not in found]:
        raise SystemExit(f"sleep_split: no figure {', '.join(missing)} in the run's output")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    if not SEQUENCER.is_file():
        raise SystemExit(f"sleep_split: {SEQUENCER} is missing; build the sequencer first")
    if not STDCELLS.is_file():
        raise SystemExit(f"sleep_split: no kit cell netlist {STDCELLS}")

    # Write the deck
    sequencer_text, stdcells_text = SEQUENCER.read_text(), STDCELLS.read_text()
    lines = build(sequencer_text, stdcells_text)
    suffix = "" if args.temp is None else f"-{args.temp:g}C"
    folder = Path(args.dir or ROOT / "build" / "runs" / f"sleep-split-{args.corner}{suffix}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sleep_split.sp"
    deck.write_text("\n".join(lines))
    print(f"sleep_split: wrote {deck}", flush=True)

    # Run it and print the table
    command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(deck), args.corner, "--dir", str(folder / "run")]
    if args.temp is not None:
        command += ["--temp", str(args.temp)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        raise SystemExit(f"sleep_split: the run failed\n{done.stderr}")
    groups = list(dict.fromkeys(group for _, group in all_devices(sequencer_text, stdcells_text)))
    found = figures(done.stdout, groups)
    supply = sum(value for name, value in found.items() if name[7:-3] in SUPPLY_GROUPS + SEQUENCER_GROUPS)
    print(f"sleep_split: devices drawing from VDD add up to {supply:.3f} uA against idd_ua = {found['idd_ua']:.3f} uA")
    print("| Group | Current (uA) |\n|---|---|")
    for name, value in found.items():
        print(f"| {name} | {value:.3f} |")


if __name__ == "__main__":
    main()
