#!/usr/bin/env python3
"""Write the routed sequencer as an ngspice subcircuit of kit cells.

Usage: sequencer_spice.py [--verilog FILE] [--cells FILE] [--out FILE]
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODULE = "blerf8_sequencer"
PORTS = (["CLK", "PD"] + [f"RDL{i}" for i in range(16)] + [f"RD{i}" for i in range(16)]
         + ["READY", "CLAMP", "WLE", "WLOFF", "HOFF", "BIASON", "VDD", "VSS"])
SUPPLIES = ("VDD", "VSS")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


def kit_ports(path):
    """Read the port order of every .subckt in the kit's cell netlist."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        sys.exit(f"sequencer_spice: no .subckt found in {path}")
    return ports


def plain(net):
    """Turn a Verilog net or bit select into a plain SPICE name."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    if re.fullmatch(r"\d+'[bh][01xzXZ]+", net):
        sys.exit(f"sequencer_spice: constant {net} left in the netlist; tie cells must drive it")
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", net)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$]*", net):
        sys.exit(f"sequencer_spice: cannot name net {net!r}")
    return f"n{net.strip('_')}" if net.startswith("_") else net


def instance_name(name):
    name = name[1:] if name.startswith("\\") else name
    return "X" + re.sub(r"[^\w]+", "_", name).strip("_")


def convert(verilog, ports):
    """Return the subcircuit text for the gate-level module in verilog."""
    match = re.search(rf"\bmodule\s+{MODULE}\b.*?;(.*?)\bendmodule", verilog, re.S)
    if not match:
        sys.exit(f"sequencer_spice: module {MODULE} not found")
    body = re.sub(r"/\*.*?\*/|//[^\n]*", "", match.group(1), flags=re.S)

    # Merge nets joined by assign statements
    alias = {}
    for left, right in ASSIGN.findall(body):
        left, right = plain(left), plain(right)
        if left in PORTS and right in PORTS:
            sys.exit(f"sequencer_spice: ports {left} and {right} are shorted by an assign")
        keep, drop = (left, right) if left in PORTS else (right, left)
        alias[drop] = keep
    body = ASSIGN.sub("", body)

    lines = []
    seen = set()
    for cell, name, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        if cell not in ports:
            sys.exit(f"sequencer_spice: cell {cell} is not in the kit's cell netlist")
        pins = {pin: plain(net) for pin, net in PIN.findall(connections)}
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                net = pins[pin]
                nodes.append(alias.get(net, net))
            else:
                sys.exit(f"sequencer_spice: pin {pin} of {name} ({cell}) is not connected")
        extra = set(pins) - set(ports[cell])
        if extra:
            sys.exit(f"sequencer_spice: {name} ({cell}) has pins the kit cell lacks: {', '.join(sorted(extra))}")
        label = instance_name(name)
        if label in seen:
            sys.exit(f"sequencer_spice: two instances are named {label}")
        seen.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")
        seen.update(nodes)

    if not lines:
        sys.exit("sequencer_spice: no cell instances found")
    missing = [port for port in PORTS if port not in seen]
    if missing:
        sys.exit(f"sequencer_spice: ports without a connection: {', '.join(missing)}")

    text = [f".subckt {MODULE} {' '.join(PORTS)}"] + lines + [f".ends {MODULE}"]
    return "\n".join(text) + "\n", len(lines)


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser()
    parser.add_argument("--verilog", default=ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / MODULE / "base" / "6_final.v")
    parser.add_argument("--cells", default=f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser.add_argument("--out", default=ROOT / "build" / f"{MODULE}.spice")
    args = parser.parse_args()

    source = Path(args.verilog)
    if not source.is_file():
        sys.exit(f"sequencer_spice: no netlist {source}")
    print(f"sequencer_spice: reading {source}", flush=True)
    subcircuit, count = convert(source.read_text(), kit_ports(args.cells))

    header = (f"* {MODULE} gate-level netlist\n"
              f"* Generated by scripts/sequencer_spice.py from the Yosys netlist {source.name}, do not edit.\n"
              "* Kit cells come from sg13g2_stdcell.spice, which the deck includes.\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + subcircuit)
    print(f"sequencer_spice: wrote {count} cells to {out}", flush=True)


if __name__ == "__main__":
    main()
