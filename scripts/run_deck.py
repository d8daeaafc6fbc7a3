#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the specification, outside signoff.

Usage: run_deck.py DECK CORNER [--dir FOLDER] [--seed N] [--temp T] [--vdd V]
                   [--process P] [--res R] [--cap C]

The deck holds no model lines; this script puts the kit's corner sections,
the temperature and vdd ahead of it, as the sign-off run does, and fails on
any simulator error, failed measure or missing bits_correct figure. --process, --res and --cap replace the
corner's transistor, resistor and wire capacitor sections, to cross them.
While ngspice runs, it prints the simulated time every 5% of the deck's
transient run, and it ends with a PASS or FAIL line that names the run folder.
"""
import argparse
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "blerf8.limits.toml"
CONFIG = ROOT / "signoff" / "blerf8.toml"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(\S+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^Error: measure\s+(\S+)", re.M | re.I)
REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S+)")
ANALYSES = {"ac", "dc", "disto", "noise", "op", "pss", "pz", "sens", "sp", "tf", "tran"}
BLOCKS = {"if", "while", "repeat", "dowhile", "foreach"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
UNITS = [(1e-12, "ps"), (1e-9, "ns"), (1e-6, "us"), (1e-3, "ms"), (1.0, "s")]
STEP = 5
HEARTBEAT = 60
REQUIRED = ("bits_correct",)


class ProgressUnknown(Exception):
    """The deck's transient run can not be followed."""


def spice_number(word):
    """A SPICE number with its scale suffix, in base units."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    value, suffix = float(match.group(1)), match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALES.get(suffix[:1], 1.0)


def stop_time(line):
    """The stop time in seconds of one line 'tran TSTEP TSTOP [TSTART [TMAX]] [uic]'."""
    words = line.split()
    if not words or words[0].lower() not in ("tran", ".tran"):
        raise ValueError(f"not a tran line: {line.strip()!r}")
    numbers = [word for word in words[1:] if word.lower() != "uic"]
    if not 2 <= len(numbers) <= 4:
        raise ValueError(f"tran line without a step and a stop time: {line.strip()!r}")
    step, stop, *rest = [spice_number(word) for word in numbers]
    start = rest[0] if rest else 0.0
    if not (step > 0 and stop > start >= 0):
        raise ValueError(f"tran line with no positive run: {line.strip()!r}")
    return stop


def plan(text):
    """The stop time of the deck's one transient run, and how many analyses ngspice runs ahead of it."""
    control, cards, has_control, inside = [], [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if not word or word.startswith("*"):
            continue
        if word == ".control":
            has_control = inside = True
        elif word == ".endc":
            inside = False
        else:
            (control if inside else cards).append((word, line))
    dotted = [(word[1:], line) for word, line in cards if word.startswith(".") and word[1:] in ANALYSES]

    # List the analyses in the order that ngspice runs them
    if not has_control:
        if len(dotted) > 1:
            raise ProgressUnknown(f"the deck has {len(dotted)} analysis cards and no .control section")
        sequence = dotted
    else:
        sequence, depth = [], 0
        for word, line in control:
            if word in BLOCKS:
                depth += 1
            elif word == "end":
                depth -= 1
            elif word == "goto":
                raise ProgressUnknown("the .control section jumps with goto")
            elif word in ANALYSES or word == "run":
                if depth:
                    raise ProgressUnknown(f"the deck runs {word} inside a loop or an if")
                if word == "run" and len(dotted) != 1:
                    raise ProgressUnknown(f"run starts {len(dotted)} analysis cards")
                sequence += dotted if word == "run" else [(word, line)]
    transients = [index for index, (word, _) in enumerate(sequence) if word == "tran"]
    if len(transients) != 1:
        raise ProgressUnknown(f"the deck runs {len(transients)} transient analyses, not one")
    line = sequence[transients[0]][1]
    try:
        return stop_time(line), transients[0]
    except ValueError as error:
        raise ProgressUnknown(str(error)) from None


class Progress:
    """Follows ngspice's reference values through the deck's transient run.

    ngspice -b writes 'Reference value : T' about every quarter second of CPU time for every analysis, with the
    sweep value of a dc or ac run in T, so only the values between the start and the end of the transient count.
    """

    def __init__(self, text, step=STEP):
        self.step, self.analysis, self.running, self.reached, self.bucket = step, -1, False, 0.0, 0
        try:
            self.stop, self.ahead = plan(text)
            self.unknown = None
        except ProgressUnknown as reason:
            self.stop, self.ahead, self.unknown = None, None, str(reason)
            return
        self.scale, self.unit = next(((scale, unit) for scale, unit in UNITS if self.stop / scale < 1e4), UNITS[-1])
        span = self.stop / self.scale
        self.digits = 0 if span >= 100 else 1 if span >= 10 else 2

    def opening(self):
        """The message to print before the run, if any."""
        return f"progress unknown, {self.unknown}; printing the wall time every minute" if self.unknown else None

    def lose(self, reason):
        self.unknown = reason
        return f"progress unknown from here, {reason}"

    def feed(self, line, minutes):
        """The message to print for one line of ngspice's output, if any."""
        if self.unknown:
            return None
        if line.lstrip().startswith("Doing analysis at"):
            self.analysis += 1
            self.running = self.analysis == self.ahead
            return None
        if line.lstrip().startswith("No. of Data Rows"):
            self.running = False
            return None
        match = REFERENCE.match(line)
        if not match or not self.running:
            return None
        try:
            reached = float(match.group(1))
        except ValueError:
            return self.lose(f"unreadable line {line.strip()!r}")

        # Refuse a time beyond the stop or going back, rather than print a wrong percentage
        if not self.reached <= reached <= self.stop * 1.001:
            return self.lose(f"ngspice reported {reached:g} s after {self.reached:g} s, "
                             f"against a stop of {self.stop:g} s")
        self.reached = reached
        percent = 100 * reached / self.stop
        if percent < (self.bucket + 1) * self.step:
            return None
        self.bucket = int(percent // self.step)
        return (f"{math.floor(percent)}% ({reached / self.scale:.{self.digits}f} of {self.stop / self.scale:g} "
                f"{self.unit} simulated, {minutes:.1f} min)")


def missing_figures(deck_text, log):
    """The figures in REQUIRED that the deck echoes and the log lacks as a finite number."""
    missing = []
    for name in REQUIRED:
        if not re.search(rf"(?im)^\s*echo\b.*\b{name}\s*=", deck_text):
            continue
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        try:
            readable = bool(values) and all(math.isfinite(float(value)) for value in values)
        except ValueError:
            readable = False
        if not readable:
            missing.append(name)
    return missing


def simulate(command, folder, environment, seconds, report):
    """Run ngspice, hand each line of its output and each idle second to report; the exit code, stdout and stderr.

    The exit code is None after a time-out.
    """
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, errors="replace")
    lines, stderr = queue.Queue(), []

    def read_stdout():
        for line in process.stdout:
            lines.put(line)
        lines.put(None)

    readers = [threading.Thread(target=read_stdout, daemon=True),
               threading.Thread(target=lambda: stderr.append(process.stderr.read()), daemon=True)]
    for reader in readers:
        reader.start()

    # Read the output as it comes, up to the time-out
    start, stdout, timed_out = time.monotonic(), [], False
    while True:
        left = start + seconds - time.monotonic()
        if left <= 0:
            process.kill()
            timed_out = True
            break
        try:
            line = lines.get(timeout=min(left, 1.0))
        except queue.Empty:
            report(None, time.monotonic() - start)
            continue
        if line is None:
            break
        stdout.append(line)
        report(line, time.monotonic() - start)

    # Collect what is left after the kill
    process.wait()
    for reader in readers:
        reader.join()
    while timed_out and (line := lines.get()) is not None:
        stdout.append(line)
    return None if timed_out else process.returncode, "".join(stdout), "".join(stderr)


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
    progress = Progress(text)
    prefix = f"run_deck: {deck.name} at {label}:"
    if progress.opening():
        print(f"{prefix} {progress.opening()}", flush=True)
    beat = [HEARTBEAT]

    def report(line, seconds):
        message = progress.feed(line, seconds / 60) if line is not None else None
        if message:
            print(f"{prefix} {message}", flush=True)
        elif progress.unknown and seconds >= beat[0]:
            print(f"{prefix} running, {seconds / 60:.1f} min", flush=True)
        while seconds >= beat[0]:
            beat[0] += HEARTBEAT

    start = time.monotonic()
    code, stdout, stderr = simulate(["ngspice", "-b", run.name], folder, environment, args.minutes * 60, report)
    minutes = (time.monotonic() - start) / 60
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    shown = os.path.relpath(folder) if folder.is_relative_to(Path.cwd()) else str(folder)
    ending = f"{deck.name} at {label}, {minutes:.1f} min, run folder {shown}"
    if code is None:
        sys.stdout.flush()
        sys.exit(f"run_deck: FAIL {ending}: timed out after {args.minutes:g} minutes; see {folder}/run.log")

    # Fail on any error, failed measure or missing figure
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    failed = [next(filter(None, match.groups())) for match in FAILED.finditer(log)]
    missing = missing_figures(text, log)
    for line in log.split("\n"):
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", line) and not line.strip().startswith("."):
            print(line.strip())
    if errors or failed or missing or code:
        print("\n".join(errors[:5]))
        sys.stdout.flush()
        absent = "".join(f", no figure {name}" for name in missing)
        sys.exit(f"run_deck: FAIL {ending}: exit {code}, failed measures: {', '.join(failed) or 'none'}{absent}; "
                 f"see {folder}/run.log")
    print(f"run_deck: PASS {ending}", flush=True)


if __name__ == "__main__":
    main()
