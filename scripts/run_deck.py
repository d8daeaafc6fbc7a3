#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the specification, outside signoff.

Usage: run_deck.py DECK CORNER [--dir FOLDER] [--seed N] [--temp T] [--vdd V]
                   [--process P] [--res R] [--cap C]

The deck holds no model lines; this script puts the kit's corner sections,
the temperature and vdd ahead of it, as the sign-off run does, and fails on
any simulator error or failed measure. --process, --res and --cap replace the
corner's transistor, resistor and wire capacitor sections, to cross them.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "blerf8.limits.toml"
CONFIG = ROOT / "signoff" / "blerf8.toml"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(\S+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^Error: measure\s+(\S+)", re.M | re.I)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def kit_sections(library):
    """Names of the sections in one of the kit's corner libraries."""
    if not library.is_file():
        sys.exit(f"run_deck: no kit library {library}")
    return set(re.findall(r"(?im)^\.lib\s+(\S+)", library.read_text()))


def header(corner, seed, temp, vdd):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    end = "_mismatch" if seed else ""
    sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"),
                ("RES", f"res_{corner.get('res', 'typ')}{end}"), ("CAP", f"cap_{corner.get('cap', 'typ')}{end}"),
                ("HBT", f"hbt_{corner.get('hbt', 'typ')}{end}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]

    # Refuse a section that the kit does not define
    for name, section in sections:
        library = Path(folder, f"corner{name}.lib")
        if section not in kit_sections(library):
            sys.exit(f"run_deck: {library} has no section {section}")
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines += [f".option seed={seed or 1} {options}",
              f".temp {temp if temp is not None else corner['temp']}",
              f".param vdd={vdd if vdd is not None else corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} {ROOT}/cells {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--process", default=None)
    parser.add_argument("--res", default=None)
    parser.add_argument("--cap", default=None)
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"run_deck: no corner {args.corner!r}; the corners are {', '.join(table)}")

    # Cross the corner's sections with those asked for
    crossed = {key: value for key, value in (("process", args.process), ("res", args.res), ("cap", args.cap)) if value}
    corner = table[args.corner] | crossed
    label = args.corner + "".join(f" {key} {value}" for key, value in crossed.items())
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"run_deck: no deck {deck}")
    suffix = "".join(f"-{key}-{value}" for key, value in crossed.items())
    folder = Path(args.dir or ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}{suffix}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # Put the corner ahead of the deck body, and keep the deck's title line first
    body = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    stdcells = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # Repeat the corner's vdd after the deck's own default, since the last .param wins
    corner_vdd = args.vdd if args.vdd is not None else table[args.corner]["vdd"]
    control = re.search(r"(?im)^\.control\b", rest) or re.search(r"(?im)^\.end\b", rest)
    cut = control.start() if control else len(rest)
    rest = f"{rest[:cut]}.param vdd={corner_vdd}\n{rest[cut:]}"
    text = f"{title}\n{header(corner, args.seed, args.temp, args.vdd)}.include {stdcells}\n{rest}"
    run = folder / f"{deck.stem}.sp"
    run.write_text(text)

    print(f"run_deck: {deck.name} at {label} in {folder}", flush=True)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=args.minutes * 60)
    except subprocess.TimeoutExpired:
        sys.exit(f"run_deck: {deck.name} timed out after {args.minutes} minutes")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # Fail on any error or failed measure
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    failed = [next(filter(None, match.groups())) for match in FAILED.finditer(log)]
    for line in log.split("\n"):
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", line) and not line.strip().startswith("."):
            print(line.strip())
    if errors or failed or done.returncode:
        print("\n".join(errors[:5]))
        sys.exit(f"run_deck: {deck.name} failed at {label} (exit {done.returncode}, "
                 f"failed measures: {', '.join(failed) or 'none'}); see {folder}/run.log")


if __name__ == "__main__":
    main()
