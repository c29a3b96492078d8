"""Figures of the crossing runs, judged against their rows and written as a Markdown table."""

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BLOCKS = {
    "bg_startup": "bandgap",
    "bg_loop": "bandgap",
    "buf_loop": "vp buffer",
    "iv_loop": "DAC core and I/V amplifier",
    "comparator_trip": "comparator and divider",
}

# figures printed beside a row's own, from the same run
BESIDE = {"guard_mv": ("trip_mv", "guard_trip_mv")}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
TROUBLE = re.compile(r"^(fatal|error)\b.*$", re.M | re.I)


class CrossingsError(Exception):
    pass


@dataclass
class Line:
    crossing: str
    block: str
    row: str
    figure: str
    where: str
    limit: str
    status: str
    command: str


def command(config, bench, corner):
    return f"signoff sim {config} {bench} --corner {corner} -j 2"


def read_config(path):
    with open(path, "rb") as file:
        config = tomllib.load(file)
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise CrossingsError(f"{path} names no corner or no row")
    return corners, rows


def points(row):
    """Every combination of the row's at values, as lists of (name, value) in name order."""
    at = row.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [list(zip(names, combination)) for combination in itertools.product(*values)]


def folder_name(corner, point):
    return "_".join([corner] + [f"{name}_{value}" for name, value in point])


def figures(text):
    """Every "name = number" line of a run log, the last one winning."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise CrossingsError(f"{name} is printed as {value!r}, not as a number") from None
        if not math.isfinite(number):
            raise CrossingsError(f"{name} is printed as {value!r}")
        found[name] = number
    return found


def margin(value, minimum, maximum):
    """Distance inside the nearer limit, negative outside."""
    sides = []
    if minimum is not None:
        sides.append(value - minimum)
    if maximum is not None:
        sides.append(maximum - value)
    return min(sides)


def worst(values, minimum, maximum):
    """Index of the value nearest to, or furthest beyond, a limit."""
    if not values:
        raise CrossingsError("no value to judge")
    return min(range(len(values)), key=lambda index: margin(values[index], minimum, maximum))


def limit_text(minimum, maximum, unit):
    unit = f" {unit}" if unit else ""
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}{unit}"
    if minimum is not None:
        return f"at least {minimum:g}{unit}"
    return f"at most {maximum:g}{unit}"


def run_status(root, corner, bench):
    """CPU seconds and exit status that GNU time left beside the run, or None where it left none."""
    path = Path(root) / corner / f"{bench}.cpu"
    if not path.exists():
        return None
    try:
        user, system, status = path.read_text().split()[-3:]
        return float(user) + float(system), int(status)
    except ValueError:
        raise CrossingsError(f"{path} does not hold CPU time and exit status") from None


def judge_row(root, corner, row):
    """The row's worst figure at one crossing: (figure text, where, met)."""
    bench, name = row["figure"].split(".", 1)
    minimum, maximum = row.get("min"), row.get("max")
    found = []
    for point in points(row):
        run = folder_name(corner, point)
        log = Path(root) / corner / bench / "spec" / bench / run / "run.log"
        if not log.exists():
            raise CrossingsError(f"no run log of {bench} {run}")
        text = log.read_text(errors="replace")
        printed = figures(text)
        if name not in printed:
            trouble = TROUBLE.search(text)
            said = f", ngspice says {trouble.group(0).strip()!r}" if trouble else ""
            raise CrossingsError(f"{bench} {run} printed no {name}{said}")
        beside = [printed.get(other) for other in BESIDE.get(name, ())]
        found.append((printed[name], point, beside))

    index = worst([value for value, _, _ in found], minimum, maximum)
    value, point, beside = found[index]
    text = f"{value:.4g}"
    others = [f"{other} {number:.4g}" for other, number in zip(BESIDE.get(name, ()), beside) if number is not None]
    if others:
        text += " (" + ", ".join(others) + ")"
    where = " ".join(f"{key}={setting}" for key, setting in point) or "-"
    return text, where, margin(value, minimum, maximum) >= 0


def collect(config, root):
    """One line per crossing and row, and the total CPU seconds of the runs found."""
    corners, rows = read_config(config)
    lines, seconds, failed = [], 0.0, False
    for corner in corners:
        name = corner["name"]
        benches = sorted({row["figure"].split(".", 1)[0] for row in rows})
        statuses = {}
        for bench in benches:
            status = run_status(root, name, bench)
            statuses[bench] = status
            if status is not None:
                seconds += status[0]
        for row in rows:
            bench = row["figure"].split(".", 1)[0]
            limit = limit_text(row.get("min"), row.get("max"), row.get("unit", ""))
            try:
                figure, where, met = judge_row(root, name, row)
                status = "met" if met else "missed"
                exit_status = statuses[bench][1] if statuses[bench] else None
                if met and exit_status:
                    status = f"run failed (exit {exit_status})"
            except CrossingsError as error:
                figure, where, status = "none", "-", f"no figure: {error}"
            failed |= status != "met"
            lines.append(Line(name, BLOCKS.get(bench, bench), row["name"], figure, where, limit, status,
                              command(config, bench, name)))
    return corners, lines, seconds, failed


def reason(corner):
    """Why a crossing sits where it does, from its process, temperature, supply and passives."""
    process, low = corner["process"], corner["vdd"] < 1.8
    passives = corner.get("res")
    if passives and (process, passives) in (("ss", "low"), ("ff", "high")):
        return "passives against the transistors, at the process's own supply and temperature"
    if process in ("sf", "fs") and low:
        return "skewed devices at the low supply, where start-up is slowest and the buffer's and the guard's margins smallest"
    if process in ("sf", "fs"):
        return "skewed devices at the high supply"
    if process == "ss" and not low:
        return "slow and cold at the high supply"
    if process == "ff" and low:
        return "fast and hot at the low supply"
    return ""


def _corner_text(corner):
    passives = corner.get("res")
    rc = f"res and cap {passives}" if passives else "res and cap typical"
    return f"| {corner['name']} | {corner['process']} | {corner['temp']} | {corner['vdd']} | {rc} | {reason(corner)} |"


def render(config, corners, lines, seconds):
    text = [
        f"<!-- Generated by fanref/crossings.py from the runs of `make crossings` ({config}). Do not edit. -->",
        "",
        "# Fanref at the crossings of its ranges",
        "",
        "The three corners of the specification pair slow devices with the low supply and cold, and fast devices "
        "with the high supply and hot. The specification allows every supply from 1.62 to 1.98 V at every "
        "temperature from -20 to 85 C, so each block's shortest testbench is also run where those pairings cross. "
        "The limits are those of the specification's rows.",
        "",
        "| Crossing | Process | Temperature (C) | Supply (V) | Passives | Why |",
        "|---|---|---|---|---|---|",
    ]
    text += [_corner_text(corner) for corner in corners]
    text += [
        "",
        "Each figure is the worst over the row's points (codes, ranges or ramps), and the point is named beside it.",
        "",
        "| Crossing | Block | Row | Worst | At | Limit | Status | Command |",
        "|---|---|---|---|---|---|---|---|",
    ]
    text += [
        f"| {line.crossing} | {line.block} | {line.row} | {line.figure} | {line.where} | {line.limit} | {line.status} | `{line.command}` |"
        for line in lines
    ]
    text += ["", f"The runs took {seconds / 60:.1f} CPU-minutes in all.", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    try:
        corners, lines, seconds, failed = collect(args.config, args.runs)
        args.out.write_text(render(args.config, corners, lines, seconds))
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    for line in lines:
        if line.status != "met":
            print(f"{line.crossing} {line.row}: {line.figure} at {line.where}, {line.status}", file=sys.stderr)
    print(f"{sum(line.status == 'met' for line in lines)} of {len(lines)} rows met; {seconds / 60:.1f} CPU-minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
