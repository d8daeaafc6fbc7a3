#!/usr/bin/env python3
"""blerf8 model bench"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "blerf8.sv"
MEASURE = ROOT / "benches" / "model_read.sv"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Decks and the figures that each must print
WHOLE = ("benches/read.sp", ["access_ns", "hold_ns"])
STAGES = [
    ("benches/model/clock_path.sp", ["clk_rwl_ns", "clk_rle_ns"]),
    ("benches/model/column_path.sp", ["rwl_rdo_ns"]),
    ("benches/model/output_path.sp", ["rdo_rd_ns", "rdo_rd_depart_ns", "rle_rd_ns", "rle_rd_depart_ns"]),
]
BLOCKS = [
    ("benches/model/latch_setup.sp", ["setup_ns", "hold_ns"]),
    ("benches/model/pd_setup.sp", ["pd_setup_ns", "pd_hold_ns"]),
    ("benches/model/sequencer.sp", ["ready_ns", "clamp_ns"]),
    ("benches/model/sleep.sp", ["sleep_ua"]),
]

# Widen the composed read window at both ends by this fraction. The composed access came within
# 1.8% of the read bench at every corner and the shortest change within 13 ps, about 3% at ff.
COMPOSITION_GUARD = 0.05
MARGINS = ("model_hold_margin_ns", "model_access_margin_ns")
FIGURES_FILE = "model_figures.txt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Unable to open input file|^Undefined parameter|IC on non-existent node", re.M)


class BenchError(Exception):
    pass


def figures(text, names):
    """Values printed as 'name = number', exactly once each, for the names asked."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is not a number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def subcircuits(text):
    """Names and text of every .subckt block in a netlist."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def kit_cells(kit_text, netlist_text):
    """The kit's cells that the netlist does not define already."""
    have = subcircuits(netlist_text)
    return "\n".join(body for name, body in subcircuits(kit_text).items() if name not in have) + "\n"


def compose(stage):
    """Read timing of the model from the stage delays, in ns.

    A 1 read after a 0 waits for the bitline: clock and decoder to RWL, RWL to the
    sense output, sense output through the open read latch to RD. A 0 read after a 1
    shows as soon as the read latch opens onto the precharged sense output. The
    shortest change is the earlier of the two departures.
    """
    rise = stage["clk_rwl_ns"] + stage["rwl_rdo_ns"] + stage["rdo_rd_ns"]
    fall = stage["clk_rle_ns"] + stage["rle_rd_ns"]
    depart = min(stage["clk_rwl_ns"] + stage["rwl_rdo_ns"] + stage["rdo_rd_depart_ns"],
                 stage["clk_rle_ns"] + stage["rle_rd_depart_ns"])
    for name, value in (("rise", rise), ("fall", fall), ("depart", depart)):
        if not value > 0:
            raise BenchError(f"composed {name} delay {value} ns is not positive")
    return {"rd_min_ns": depart, "rd_max_ns": max(rise, fall), "rd_rise_ns": rise, "rd_fall_ns": fall}


def guarded(timing, guard=COMPOSITION_GUARD):
    """The composed read window with its shortest change earlier and its access later by the guard."""
    if not 0 <= guard < 1:
        raise BenchError(f"composition guard {guard} lies outside 0 to 1")
    return dict(timing, rd_min_ns=timing["rd_min_ns"] * (1 - guard), rd_max_ns=timing["rd_max_ns"] * (1 + guard))


def enclosure(model, whole):
    """Margins of the model's RD window around the read bench's, in ns, both at least 0 when it encloses."""
    for figures_of, names in ((model, ("model_shortest_ns", "model_access_ns")), (whole, ("hold_ns", "access_ns"))):
        missing = [name for name in names if name not in figures_of]
        if missing:
            raise BenchError("enclosure needs " + ", ".join(missing))
    return {"model_hold_margin_ns": whole["hold_ns"] - model["model_shortest_ns"],
            "model_access_margin_ns": model["model_access_ns"] - whole["access_ns"]}


def error_pct(model, transistor):
    """Magnitude of the model's error against the transistors, in percent."""
    if not transistor > 0 or not model > 0:
        raise BenchError(f"delays must be positive, model {model} ns, transistors {transistor} ns")
    return abs(model - transistor) / transistor * 100


def prepare(run, header, netlist):
    """Put the corner's header, the cells and the kit's other cells in the run folder."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk, KIT_CELLS)
    for path in (Path(header), Path(netlist), kit):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    for source, name in ((Path(header), "header.spice"), (Path(netlist), "netlist.spice")):
        if source.resolve() != (run / name).resolve():
            shutil.copy(source, run / name)
    (run / "stdcells.spice").write_text(kit_cells(kit.read_text(), Path(netlist).read_text()))


def localise(text):
    """A deck with its project includes replaced by the run folder's files."""
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(r"(?i)^\s*\.include\s+\$ROOT/", line)]
    if not any(re.match(r"(?i)^\s*\.include\s+header\.spice", line) for line in kept):
        kept = [".include header.spice", ".include netlist.spice", ".include stdcells.spice"] + kept
    return "\n".join([lines[0]] + kept) + "\n"


def map_cell_nodes(text, netlist):
    """Cell node names of the column's schematic, as the extracted column names them.

    The extracted slice flattens its cells, so xcola.x3.q of the schematic is
    xcola.x3_q there. Only column instances (named xcol...) are mapped.
    """
    column = subcircuits(netlist).get("blerf8_column", "")
    if not re.search(r"(?m)\bx\d+_q\b", column):
        return text
    return re.sub(r"(?i)\b(xcol\w*)\.(x\d+)\.(qb?)\b", r"\1.\2_\3", text)


def simulate(run, deck, names):
    """Run one deck in the run folder and return its figures."""
    source = ROOT / deck
    if not source.is_file():
        raise BenchError(f"no deck {deck}")
    target = run / source.name
    text = localise(source.read_text()).replace("$ROOT", str(ROOT))
    target.write_text(map_cell_nodes(text, (run / "netlist.spice").read_text()))
    print(f"model: simulating {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", target.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{source.stem}.log").write_text(log)
    if result.returncode != 0 or SPICE_ERROR.search(log):
        raise BenchError(f"{deck} failed (exit {result.returncode}), see {run / source.stem}.log")
    return figures(log, names)


def defines(params):
    """Icarus command-line defines for the model's parameters."""
    names = {"rd_min_ns": "RD_MIN_NS", "rd_max_ns": "RD_MAX_NS", "ready_ns": "READY_NS",
             "clamp_ns": "CLAMP_NS", "setup_ns": "SETUP_NS", "hold_ns": "HOLD_NS",
             "pd_setup_ns": "PD_SETUP_NS", "pd_hold_ns": "PD_HOLD_NS", "sleep_ua": "SLEEP_UA"}
    lines = [f"BLERF8_{macro}={params[key]:.4g}" for key, macro in names.items()]
    return lines + [f'BLERF8_CORNER="{params["corner"]}"']


def run_model(run, params):
    """Compile the model with these parameters, run its read bench and return its figures."""
    for path in (MODEL, MEASURE):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    command = ["iverilog", "-g2012", "-o", "model_read.vvp"]
    command += [f"-D{define}" for define in defines(params)] + [str(MODEL), str(MEASURE)]
    print("model: compiling the timed model", flush=True)
    compiled = subprocess.run(command, cwd=run, capture_output=True, text=True)
    (run / "model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed, see {run / 'model_compile.log'}")
    result = subprocess.run(["vvp", "-n", "model_read.vvp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "model_read.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise BenchError(f"model read bench failed, see {run / 'model_read.log'}")
    return figures(log, ["model_access_ns", "model_shortest_ns"])


def write_parameters(path, params):
    lines = [f"// blerf8 model parameters at {params['corner']}, written by scripts/model_bench.py"]
    lines += [f"`define {define.replace('=', ' ', 1)}" for define in defines(params)]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (args.run and header and netlist and corner):
        sys.exit("model: needs a run folder, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER")
    run = Path(args.run).resolve()
    run.mkdir(parents=True, exist_ok=True)

    try:
        prepare(run, header, netlist)

        # Simulate the stages and blocks
        stage = {}
        for deck, names in STAGES:
            stage.update(simulate(run, deck, names))
        block = {}
        for deck, names in BLOCKS:
            block.update(simulate(run, deck, names))
        params = guarded(compose(stage))
        params.update(block)
        params["corner"] = corner
        write_parameters(run / "blerf8_params.svh", params)

        # Compare the model's read with the whole path on transistors
        whole = simulate(run, *WHOLE)
        model = run_model(run, params)
        error = error_pct(model["model_access_ns"], whole["access_ns"])
        margins = enclosure(model, whole)
    except BenchError as problem:
        print(f"Error: {problem}")
        sys.exit(1)

    # Print the figures and keep them in the run folder for the corner file
    lines = [f"{name} = {params[name]:.4g}" for name in (
        "rd_min_ns", "rd_max_ns", "rd_rise_ns", "rd_fall_ns", "ready_ns", "clamp_ns",
        "setup_ns", "hold_ns", "pd_setup_ns", "pd_hold_ns", "sleep_ua")]
    lines += [f"composition_guard_pct = {COMPOSITION_GUARD * 100:.3g}",
              f"model_access_ns = {model['model_access_ns']:.4g}",
              f"model_shortest_ns = {model['model_shortest_ns']:.4g}",
              f"transistor_access_ns = {whole['access_ns']:.4g}",
              f"transistor_shortest_ns = {whole['hold_ns']:.4g}"]
    lines += [f"{name} = {margins[name]:.4g}" for name in MARGINS]
    lines.append(f"read_error_pct = {error:.3g}")
    print("\n".join(lines))
    (run / FIGURES_FILE).write_text("\n".join(lines) + "\n")

    # Report the simulations' CPU time for the run-time table
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: the simulations took {used.ru_utime + used.ru_stime:.1f} s of CPU time")

    # Fail when the model's RD window is narrower than the transistors' at either end
    short = [name for name in MARGINS if margins[name] < 0]
    if short:
        print(f"Error: the model's RD window does not enclose the read bench's at {corner}: "
              + ", ".join(f"{name} = {margins[name]:.4g}" for name in short))
        sys.exit(1)


if __name__ == "__main__":
    main()
