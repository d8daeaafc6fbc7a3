#!/usr/bin/env python3
# Solver time of a sign-off run, by bench
import argparse
import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) =\s*(\S+)\s*$", re.M)
ANY_LINE = re.compile(r"^Total analysis time", re.M)
COMMAND_CPU = re.compile(r"took ([0-9.]+) s of (?:wall time and ([0-9.]+) s of )?CPU time")


class TimesError(Exception):
    pass


def solver_seconds(text, where="log"):
    """Seconds of solver time in one log, adding the segments between simulator resets."""
    values = []
    for line in text.splitlines():
        if not ANY_LINE.match(line):
            continue
        parsed = LINE.match(line)
        try:
            value = float(parsed.group(1)) if parsed else -1.0
        except ValueError:
            value = -1.0
        if value < 0:
            raise TimesError(f"{where}: cannot read '{line.strip()}'")
        values.append(value)
    if not values:
        raise TimesError(f"{where}: no solver time printed")

    # Keep the last value of each segment, since ngspice's count grows until a reset
    total = 0.0
    for index, value in enumerate(values):
        if index + 1 == len(values) or values[index + 1] < value:
            total += value
    return total


def command_seconds(text):
    """CPU seconds that a command bench printed of itself, or None where it printed none."""
    found = [match for match in COMMAND_CPU.finditer(text)]
    if not found:
        return None
    return sum(float(match.group(2) or match.group(1)) for match in found)


def command_benches(config):
    """Names of the configuration's benches that run a command instead of a deck."""
    table = tomllib.loads(Path(config).read_text())
    return {bench["name"] for bench in table.get("bench", []) if "command" in bench}


def collect(folder, commands=()):
    """Seconds of every run, keyed by (fault or '', bench, run label); None for an untimed command.

    A deck's run log without the solver's line stops the count, since a run left out would make
    the table look cheaper than it was. A command bench (its log is command.log) counts the CPU
    time that it printed, if any.
    """
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise TimesError(f"{folder}: no spec folder, so not a sign-off run folder")
    runs = {}
    logs = sorted(folder.rglob("spec/*/*/run.log")) + sorted(folder.rglob("spec/*/*/command.log"))
    for log in logs:
        relative = log.relative_to(folder).parts
        fault = relative[1] if relative[0] == "faults" else ""
        bench, label = relative[-3], relative[-2]
        text = log.read_text(errors="replace")
        if bench in commands:
            runs[(fault, bench, label)] = command_seconds(text)
        elif log.name == "run.log":
            runs[(fault, bench, label)] = solver_seconds(text, str(log))
        else:
            raise TimesError(f"{log}: a command's log for {bench}, which the configuration lists as a deck")
    if not runs:
        raise TimesError(f"{folder}: no deck run logs under spec/")
    return runs


def table(runs):
    """Rows of bench, runs, summed minutes and the slowest run, largest first, then the faults.

    ngspice times its analysis on the wall clock, so a deck's figure is its CPU time only while
    it has a core to itself, as under signoff run -j with one run a core. A command bench that
    printed no CPU time gets None in place of its minutes.
    """
    rows = []
    for fault in sorted({key[0] for key in runs}):
        benches = sorted({key[1] for key in runs if key[0] == fault})
        group = []
        for bench in benches:
            times = {key[2]: seconds for key, seconds in runs.items() if key[:2] == (fault, bench)}
            if any(seconds is None for seconds in times.values()):
                group.append((fault, bench, len(times), None, "", None))
                continue
            slowest = max(times, key=times.get)
            group.append((fault, bench, len(times), sum(times.values()) / 60, slowest, times[slowest] / 60))
        rows += sorted(group, key=lambda row: -(row[3] or 0))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--config", help="the run's configuration (default signoff/NAME.toml)")
    parser.add_argument("--markdown", action="store_true")
    args = parser.parse_args()
    config = args.config or f"signoff/{Path(args.folder).name}.toml"
    try:
        rows = table(collect(args.folder, command_benches(config)))
    except (TimesError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"run_times: {error}")

    # Print each bench, then the totals
    if args.markdown:
        print("| Fault | Bench | Runs | Time (min) | Slowest run | Its time (min) |")
        print("|---|---|---|---|---|---|")
    for fault, bench, count, minutes, slowest, slowest_minutes in rows:
        where = fault or "(clean rows)"
        if minutes is None:
            text = "a command that printed no CPU time, not counted"
            print(f"| {where} | {bench} | {count} | not timed | | |" if args.markdown else
                  f"run_times: {fault or 'rows'} {bench}: {count} runs, {text}")
        elif args.markdown:
            print(f"| {where} | {bench} | {count} | {minutes:.1f} | {slowest} | {slowest_minutes:.1f} |")
        else:
            print(f"run_times: {fault or 'rows'} {bench}: {count} runs, {minutes:.1f} min, "
                  f"slowest {slowest} {slowest_minutes:.1f} min")
    rows_total = sum(row[3] for row in rows if not row[0] and row[3] is not None)
    faults_total = sum(row[3] for row in rows if row[0] and row[3] is not None)
    print(f"run_times: rows {rows_total:.1f} min, faults {faults_total:.1f} min, "
          f"total {rows_total + faults_total:.1f} min of timed runs")


if __name__ == "__main__":
    main()
