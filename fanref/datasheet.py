"""Fanref's datasheet, doc/datasheet.md and its plots, generated from a CI run's signoff folders."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import dac, lock, measure, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS_CONFIG = ROOT / "signoff/fanref.toml"
ANALOG_CONFIG = ROOT / "signoff/fanref_dac_core.toml"
PENDING = ROOT / "signoff/pending"
DOC = ROOT / "doc"
LAYOUT_PICTURE = "fanref_dac_core.png"

CORNERS = ("tt", "ss_cold", "ff_hot")
RANGE_NAMES = {0: "narrow", 1: "wide"}

# the model runs that draw the dipped lock and the edge responses
DIP_POINT = "tt_vdd_1.98_wide_0"
RIPPLE_HZ = 217.0

# an edge starts where the supply difference has moved 2 mV from its level before it
EDGE_THRESHOLD_MV = 2.0

FIGURE_SIZE = (6.0, 3.5)
FIGURE_DPI = 100
PNG_LIMIT = 100_000

UNITS = {"uA": "µA", "us": "µs", "deg": "°", "uV": "µV"}

# What each row simulates. signoff labels every row of the models configuration "on the schematic",
# because not every block is drawn, yet every bench that holds the DAC core reads its extracted layout.
CORE = "schematic, DAC core extracted"
NETLIST = {
    "lock_tt": CORE,
    "lock_error": CORE,
    "lock_time": CORE,
    "idd_locked": CORE,
    "lock_sigma": CORE,
    "psrr": CORE,
    "psrr_stretch": CORE,
    "iv_pm": CORE,
    "buf_pm": CORE,
    "bg_pm": "schematic",
    "bg_startup": "schematic",
    "bg_tap": "schematic",
    "dips_code": "model",
    "dips_time": "model",
    "model_agreement": "model against " + CORE,
    "dnl_narrow": "model",
    "ctrl_failures": "model with the RTL controller",
    "ctrl_checks": "model with the RTL controller",
    "reset_unknown": "RTL in Icarus",
    "flow_violations": "routed controller",
    "flow_antenna": "routed controller",
    "setup_slow": "routed controller, extracted wires",
    "hold_slow": "routed controller, extracted wires",
    "setup_fast": "routed controller, extracted wires",
    "hold_fast": "routed controller, extracted wires",
    "lock_early": CORE,
    "vp_sigma": CORE,
    "guard_mv": "schematic",
    "refpath_start": CORE,
    "silent_below": CORE,
    "dip_edges": CORE,
    "lock_noisy": "model",
    "readjust_error": "model",
    "abort_error": CORE,
}
ANALOG_NETLIST = "extracted layout"

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool = False
    statistic: str | None = None
    samples: int | None = None
    corners: tuple = CORNERS
    own: bool = False


@dataclass
class Value:
    row: str
    corner: str
    point: str
    value: float
    unit: str
    netlist: str


@dataclass
class Judged:
    row: Row
    netlist: str
    cells: dict = field(default_factory=dict)
    status: str = "not measured"
    measured: bool = False


# Rows and values

def read_rows(config, label):
    """Every row of a signoff configuration and its included limits, in the files' order."""
    config = Path(config)
    try:
        with open(config, "rb") as file:
            own = tomllib.load(file)
        included = own.get("include", [])
        included = [included] if isinstance(included, str) else included
        limits = []
        for path in included:
            with open(ROOT / path, "rb") as file:
                limits.append(tomllib.load(file))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {config}: {error}") from None
    rows = []
    for source, is_own in [(limit, False) for limit in limits] + [(own, True)]:
        for spec in source.get("spec", []):
            rows.append(Row(
                name=spec["name"],
                config=label,
                minimum=spec.get("min"),
                maximum=spec.get("max"),
                unit=spec.get("unit", ""),
                about=spec.get("about", ""),
                stretch=bool(spec.get("stretch", False)),
                statistic=spec.get("statistic"),
                samples=spec.get("samples"),
                corners=tuple(spec.get("corners", CORNERS)),
                own=is_own,
            ))
    if not rows:
        raise DatasheetError(f"{config} holds no rows")
    return rows


def read_values(path):
    """The rows' figures from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields")
        row, where, text, unit, netlist = line
        corner, _, point = where.partition(" ")
        corner = corner.rstrip(",")
        if corner not in CORNERS:
            raise DatasheetError(f"{path}, line {number}: unknown corner in {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {text!r} is not a finite number")
        values.append(Value(row, corner, point.strip(), value, unit, netlist))
    return values


def limit_text(row):
    unit = unit_text(row.unit)
    if row.minimum is not None and row.maximum is not None:
        text = f"{limit(row.minimum)} to {limit(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {limit(row.minimum)}{unit}"
    else:
        text = f"at most {limit(row.maximum)}{unit}"
    if row.statistic == "3sigma":
        text += f", mean ± 3σ of {row.samples} samples"
    elif row.samples:
        text += f", each of {row.samples} samples"
    return text


def unit_text(unit):
    if not unit:
        return ""
    unit = UNITS.get(unit, unit)
    return unit if unit == "°" else f" {unit}"


def limit(value):
    return f"{value:g}".replace("-", "−")


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def folder_text(name):
    """A run folder's name in words, for example "tt, 1.98 V, narrow" for tt_vdd_1.98_wide_0."""
    corner = next((corner for corner in CORNERS if name.startswith(corner)), None)
    if corner is None:
        return name
    point = " ".join(f"{key}={value}" for key, value in re.findall(r"(vdd|wide|code)_([\d.]+)", name))
    return ", ".join(filter(None, [corner, point_text(point)]))


def duration(microseconds):
    return f"{number(microseconds * 1e3)} ns" if microseconds < 1 else f"{number(microseconds)} µs"


def number(value):
    """A figure to about three significant digits, with a true minus sign."""
    if value == 0:
        return "0"
    if value == round(value) and abs(value) < 1e4:
        text = str(int(round(value)))
    else:
        digits = min(4, max(0, 2 - math.floor(math.log10(abs(value)))))
        text = f"{value:.{digits}f}"
    return text.replace("-", "−")


def point_text(point):
    """A run's point in words, for example "1.62 V, wide" for "vdd=1.62 wide=1"."""
    words = []
    for part in re.split(r"[ ,]+", point.strip()):
        name, _, value = part.partition("=")
        if not value:
            continue
        if name == "vdd":
            words.append(f"{value} V")
        elif name == "wide":
            words.append(RANGE_NAMES.get(int(float(value)), part))
        elif name == "code":
            words.append(f"code {value}")
        elif name == "ramp_us":
            words.append(f"{value} µs ramp")
        elif name == "forced":
            if float(value):
                words.append("tap held")
        else:
            words.append(part)
    sample = re.search(r"\bsample (\d+)", point)
    if sample:
        words.append(f"sample {sample[1]}")
    return ", ".join(words)


def margin(value, row):
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def corner_cell(row, values):
    """The figure of one corner: the worst point, or both ends of the mean ± 3σ span."""
    if not values:
        raise DatasheetError(f"{row.name}: no values to judge")
    unit = unit_text(row.unit)
    if row.statistic == "3sigma":
        low = min(value.value for value in values)
        high = max(value.value for value in values)
        return f"{number(low)} to {number(high)}{unit}"
    worst = measure.worst([value.value for value in values], row.minimum, row.maximum)
    chosen = next(value for value in values if value.value == worst)
    where = point_text(chosen.point) if len(values) > 1 else ""
    return f"{number(worst)}{unit}" + (f" ({where})" if where else "")


def judge(row, values):
    """A row's figure at each corner and its status over every value it has."""
    mine = [value for value in values if value.row == row.name]
    netlist = ANALOG_NETLIST if row.config == "analog" else NETLIST.get(row.name)
    if netlist is None:
        raise DatasheetError(f"row {row.name} has no netlist entry in the datasheet script")
    judged = Judged(row, netlist)
    for corner in CORNERS:
        here = [value for value in mine if value.corner == corner]
        if here:
            judged.cells[corner] = corner_cell(row, here)
        elif corner in row.corners:
            judged.cells[corner] = "not run" if mine else ""
        else:
            judged.cells[corner] = "–"
    if mine:
        judged.measured = True
        missed = [value for value in mine if margin(value.value, row) < 0]
        absent = [corner for corner in row.corners if not any(value.corner == corner for value in mine)]
        if missed:
            corners = sorted({value.corner for value in missed}, key=CORNERS.index)
            judged.status = "missed at " + and_list(corners)
        elif absent:
            judged.status = "not run at " + and_list(absent)
        else:
            judged.status = "met"
    if row.stretch:
        judged.status += " (stretch)"
    return judged


# Printed figures of the benches

def printed(path):
    """Every "name = number" line of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = {}
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            found[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is printed as {text!r}") from None
    return found


def settling(spec):
    """Worst settling to 0.05 LSB after done, and the deepest dip below the final Vref."""
    logs = sorted((Path(spec) / "lock").glob("*/post.log"))
    figures = {log.parent.name: printed(log) for log in logs}
    if not figures:
        raise DatasheetError(f"no lock run under {spec}/lock")
    for name, found in figures.items():
        if "settle_us" not in found or "done_dip_mv" not in found:
            raise DatasheetError(f"the lock run {name} printed no settle_us or done_dip_mv")
    slowest = max(figures, key=lambda name: figures[name]["settle_us"])
    deepest = min(figures, key=lambda name: figures[name]["done_dip_mv"])
    return {
        "runs": len(figures),
        "settle_us": figures[slowest]["settle_us"],
        "settle_run": slowest,
        "done_dip_mv": figures[deepest]["done_dip_mv"],
        "dip_run": deepest,
    }


def noise(spec):
    """Noise per decision that the model benches printed (noise_estimate_uv), over their runs."""
    figures = {}
    for bench in ("model_dips", "model_agreement"):
        for log in sorted((Path(spec) / bench).glob("*/command.log")):
            found = printed(log)
            if "noise_estimate_uv" in found:
                figures[f"`{bench}` at {folder_text(log.parent.name)}"] = found["noise_estimate_uv"]
    if not figures:
        raise DatasheetError(f"no model bench under {spec} printed noise_estimate_uv")
    largest = max(figures, key=figures.get)
    return {"runs": len(figures), "least_uv": min(figures.values()), "greatest_uv": figures[largest], "worst_run": largest}


def vref_noise(spec):
    """Frozen Vref's noise density at 1 kHz and rms over 20 Hz to 20 kHz, per corner and range."""
    figures = {}
    for key, folder in run_folders(spec, "psrr").items():
        found = printed(folder / "command.log")
        if "vref_density_1k_uv" not in found or "vref_noise_audio_uv" not in found:
            raise DatasheetError(f"{folder}: the psrr run printed no Vref noise")
        figures[key] = (found["vref_density_1k_uv"], found["vref_noise_audio_uv"])
    return figures


def noise_table(figures):
    lines = ["| Corner | Range | Density at 1 kHz | rms, 20 Hz to 20 kHz |", "|---|---|---|---|"]
    for (corner, wide), (density, audio) in sorted(figures.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        lines.append(f"| {corner} | {RANGE_NAMES[wide]} | {number(density)} µV/√Hz | {number(audio)} µV |")
    return "\n".join(lines)


def run_folders(spec, bench, corners=CORNERS, ranges=(0, 1)):
    folders = {}
    for corner in corners:
        for wide in ranges:
            folder = Path(spec) / bench / f"{corner}_wide_{wide}"
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no such run folder")
            folders[(corner, wide)] = folder
    return folders


def temperature_spans(spec):
    """Span of the frozen Vref over −20 to 85 °C at each corner and range, from temperature.raw."""
    spans = {}
    for key, folder in run_folders(spec, "psrr").items():
        temperature, vref = temperature_sweep(folder / "temperature.raw")
        spans[key] = float(np.ptp(vref)) * 1e3
        log = folder / "command.log"
        if log.is_file():
            found = printed(log)
            if "temperature_span_mv" in found and abs(found["temperature_span_mv"] - spans[key]) > 0.01:
                raise DatasheetError(f"{folder}: the printed temperature span {found['temperature_span_mv']:g} mV "
                                     f"differs from its sweep's {spans[key]:g} mV")
    return spans


def temperature_sweep(path):
    plot = rawfile.read_plot(path, "DC")
    temperature = np.real(plot["temp-sweep"])
    vref = np.real(plot["v(vref_frozen)"])
    if len(temperature) < 2 or temperature.min() > -20 + 1e-6 or temperature.max() < 85 - 1e-6:
        raise DatasheetError(f"{path}: the sweep does not reach −20 and 85 °C")
    return temperature, vref


def read_trace(path):
    """One dipped search of the model: time (s), vdd, vdiv, vref (V), code, done, one line a strobe."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such trace")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 6:
        raise DatasheetError(f"{path}: expected six columns and at least two lines, found shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: times must rise and every value must be a number")
    names = ("time", "vdd", "vdiv", "vref", "code", "done")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_dnl(folder):
    """DNL of every step (code the step ends on, DNL in LSB) from the levels in each sample's model.params."""
    files = sorted(Path(folder).glob("*/model.params"))
    if not files:
        raise DatasheetError(f"{folder} exists but holds no */model.params")
    runs = {}
    for path in files:
        levels = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0] != "level_high":
                continue
            try:
                levels[int(words[1])] = float(words[2])
            except (IndexError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {line!r}") from None
        if sorted(levels) != list(range(256)):
            raise DatasheetError(f"{path}: a level with search high for every code is needed")
        try:
            _, steps, _ = dac.linearity([levels[code] for code in range(256)])
        except measure.MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        runs[path.parent.name] = np.column_stack([np.arange(1, 256), steps])
    return runs


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} takes {size} bytes, over {PNG_LIMIT}")


def lock_codes(plot):
    half = np.real(plot["v(vdd)"])[-1] / 2
    return sum((np.real(plot[f"v(code{bit})"]) > half).astype(int) << bit for bit in range(8))


def plot_lock(spec, path):
    figure, (upper, lower) = new_figure(2)
    summary = {}
    for wide in (0, 1):
        raw = Path(spec) / "lock" / f"tt_wide_{wide}" / "lock.raw"
        plot = rawfile.read_plot(raw, "Transient")
        time = np.real(plot["time"]) * 1e3
        name = RANGE_NAMES[wide]
        upper.plot(time, np.real(plot["v(vref)"]), label=f"Vref, {name}")
        upper.plot(time, np.real(plot["v(vdd)"]) / 2, "--", linewidth=0.8, label=f"VDD/2, {name}")
        lower.step(time, lock_codes(plot), where="post", label=name)
        summary[wide] = lock.figures(raw)
        if "error_mv" not in summary[wide]:
            raise DatasheetError(f"{raw}: the run did not lock and settle")
    upper.set_ylabel("V")
    upper.set_ylim(0.55, 1.15)
    upper.legend(fontsize=6, ncol=2)
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    lower.legend(fontsize=6)
    save(figure, path)
    return summary


def plot_psrr(spec, path):
    figure, axis = new_figure()
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    at_ripple = {}
    for (corner, wide), folder in run_folders(spec, "psrr").items():
        plot = rawfile.read_plot(folder / "psrr.raw", "AC")
        frequency = np.real(plot["frequency"])
        supply = plot["v(vdd_ripple)"]
        rejection = 20 * np.log10(np.abs(supply)) - 20 * np.log10(np.abs(plot["v(vref_frozen)"]))
        style = "-" if wide else "--"
        axis.semilogx(frequency, rejection, style, color=colours[corner], label=f"{corner}, {RANGE_NAMES[wide]}")
        at_ripple[(corner, wide)] = measure.psrr_db(frequency, plot["v(vref_frozen)"], supply, RIPPLE_HZ)
        if (corner, wide) == ("tt", 0):
            plain = 20 * np.log10(np.abs(supply)) - 20 * np.log10(np.abs(plot["v(plain)"]))
            axis.semilogx(frequency, plain, ":", color="grey", label="plain divider, tt")
            at_ripple["plain"] = measure.psrr_db(frequency, plot["v(plain)"], supply, RIPPLE_HZ)
    axis.axvline(RIPPLE_HZ, color="black", linewidth=0.5)
    axis.axhline(50, color="red", linewidth=0.5, linestyle="-.")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=6, ncol=2)
    save(figure, path)
    return at_ripple


def plot_temperature(spec, path):
    figure, axis = new_figure()
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for (corner, wide), folder in run_folders(spec, "psrr").items():
        temperature, vref = temperature_sweep(folder / "temperature.raw")
        centre = np.interp(25.0, temperature, vref)
        style = "-" if wide else "--"
        axis.plot(temperature, (vref - centre) * 1e3, style, marker=".", color=colours[corner],
                  label=f"{corner}, {RANGE_NAMES[wide]} ({centre:.3f} V at 25 °C)")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("Vref − Vref(25 °C) (mV)")
    axis.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_dips(spec, path):
    trace = read_trace(Path(spec) / "model_dips" / DIP_POINT / "trace.txt")
    figure, (upper, lower) = new_figure(2)
    time = trace["time"] * 1e3
    upper.plot(time, trace["vdd"], linewidth=0.8)
    upper.set_ylabel("vdd (V)")
    lower.step(time, trace["code"], where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    finished = np.flatnonzero(trace["done"] > 0.5)
    if not len(finished):
        raise DatasheetError("the traced search never raised done")
    done = time[finished[0]]
    for axis in (upper, lower):
        axis.axvline(done, color="black", linewidth=0.5, linestyle="--")
    save(figure, path)
    return {"done_ms": float(done), "code": int(trace["code"][-1]), "first_ms": float(time[0])}


def edge_starts(time, supply):
    """Start of the rising edge and of the falling edge after it, from the supply difference (mV)."""
    rise = measure.crossing(time, supply, supply[0] + EDGE_THRESHOLD_MV, rising=True)
    fall = measure.crossing(time, supply, np.max(supply) - EDGE_THRESHOLD_MV, rising=False, after=rise)
    return rise, fall


def plot_edges(spec, path):
    raw = Path(spec) / "model_dips" / DIP_POINT / "edges.raw"
    plot = rawfile.read_plot(raw, "Transient")
    time = np.real(plot["time"]) * 1e6
    supply = np.real(plot["v(supply_edge)"] - plot["v(supply_twin)"]) * 1e3
    vdiv = np.real(plot["v(vdiv_edge)"] - plot["v(vdiv_twin)"]) * 1e3
    vref = np.real(plot["v(vref_edge)"] - plot["v(vref_twin)"]) * 1e3
    edges = edge_starts(time, supply)

    figure, (upper, lower) = new_figure(2)
    upper.plot(time, supply, label="supply")
    upper.plot(time, vdiv, label="vdiv")
    upper.set_ylabel("mV")
    upper.legend(fontsize=6)
    lower.plot(time, vref, color="tab:green")
    lower.set_ylabel("Vref (mV)")
    lower.set_xlabel("time (µs)")
    for axis in (upper, lower):
        for edge in edges:
            axis.axvline(edge, color="black", linewidth=0.5, linestyle="--")
    save(figure, path)
    return {"rise_us": edges[0], "fall_us": edges[1], "vref_low_mv": float(vref.min()), "vref_high_mv": float(vref.max())}


def plot_dnl(runs, path):
    figure, axis = new_figure()
    for table in runs.values():
        axis.plot(table[:, 0], table[:, 1], linewidth=0.5)
    axis.axhline(0.5, color="red", linewidth=0.5, linestyle="-.")
    axis.axhline(-0.5, color="red", linewidth=0.5, linestyle="-.")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    save(figure, path)
    return max(float(np.max(np.abs(table[:, 1]))) for table in runs.values())


# Document

def read_pending(path=PENDING):
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        items.append((name.split(":")[-1], reason.strip()))
    return items


def verdict(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: no verdict ({error})") from None


def row_table(judged, commit):
    lines = [
        "| Row | Condition | Limit | tt | ss_cold | ff_hot | Netlist | Run | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in judged:
        row = item.row
        name = f"`{row.name}`" + (" (own)" if row.own else "") + (" (DAC core)" if row.config == "analog" else "")
        cells = [item.cells[corner] for corner in CORNERS]
        run = commit if item.measured else ""
        lines.append(f"| {name} | {row.about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {item.netlist} | {run} | {item.status} |")
    return "\n".join(lines)


def git_commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit given and git cannot name HEAD: {error}") from None


def build(folder, analog, commit, draft=None, doc=DOC, dips=None):
    folder, doc = Path(folder), Path(doc)
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    rows = read_rows(MODELS_CONFIG, "models")
    if analog is not None:
        analog_values = read_values(Path(analog) / "spec" / "values.csv")
        analog_rows = read_rows(ANALOG_CONFIG, "analog")
    else:
        analog_values, analog_rows = [], read_rows(ANALOG_CONFIG, "analog")
    judged = [judge(row, values) for row in rows] + [judge(row, analog_values) for row in analog_rows]
    if not (doc / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{doc / LAYOUT_PICTURE} is missing (make layout-plot)")

    doc.mkdir(parents=True, exist_ok=True)
    locked = plot_lock(spec, doc / "datasheet_lock.png")
    rejection = plot_psrr(spec, doc / "datasheet_psrr.png")
    plot_temperature(spec, doc / "datasheet_temperature.png")
    spans = temperature_spans(spec)
    dipped = plot_dips(Path(dips) / "spec" if dips else spec, doc / "datasheet_dips.png")
    edges = plot_edges(spec, doc / "datasheet_edges.png")
    dnl_folder = spec / "model_dnl"
    dnl = plot_dnl(read_dnl(dnl_folder), doc / "datasheet_dnl.png") if dnl_folder.is_dir() else None
    settled = settling(spec)
    noisy = noise(spec)
    hum = vref_noise(spec)
    verdicts = {"models": verdict(folder), "analog": verdict(analog) if analog is not None else None}

    text = document(judged, commit, draft, locked, rejection, spans, dipped, edges, dnl, settled, noisy, hum, verdicts)
    (doc / "datasheet.md").write_text(text)
    return text


def document(judged, commit, draft, locked, rejection, spans, dipped, edges, dnl, settled, noisy, hum, verdicts):
    source = f"the CI run of commit {commit}"
    header = (f"This datasheet is generated by `python3 -m fanref.datasheet` (`make datasheet`) from {source}, "
              "and every figure in it comes from that run unless it says otherwise. Edit the script, not this file.")
    if draft:
        header = (f"Draft, generated by `python3 -m fanref.datasheet` from {draft}. These are not one CI run, so "
                  "no figure here may be quoted until the datasheet is regenerated from a whole CI run with "
                  "`make datasheet`.")
    worst_span = max(spans, key=spans.get)
    tt_spans = [spans[("tt", wide)] for wide in (0, 1)]
    worst_rejection = min((key for key in rejection if key != "plain"), key=rejection.get)
    verdict_text = f"That run ended in SIGNOFF {verdicts['models']} for the whole reference"
    verdict_text += (f" and SIGNOFF {verdicts['analog']} for the drawn DAC core." if verdicts["analog"]
                     else ". The DAC core's own configuration was not given to the script.")
    pending = read_pending()
    # the datasheet's own pending entry is this file
    pending = [(name, reason) for name, reason in pending if name != "datasheet"]

    parts = [
        "# Fanref datasheet",
        "",
        header,
        "",
        "Fanref is a mid-rail bias reference for the Class-D earbud and hearing-aid driver of a wearable "
        "audio chip, on SKY130. It finds half the supply's peak once, at start-up, and then holds that level "
        "from a bandgap, so the ripple that a radio's bursts put on the supply at 217 Hz hardly reaches the "
        "driver's bias.",
        "",
        "After reset the controller steps an 8-bit current-mode R-2R DAC up by one code on each rising edge "
        "of the 280 kHz clock for as long as the comparator finds the DAC output below VDD/2 from a switched "
        "resistor divider. The code never steps down, so a supply dip in the middle of the search can only "
        "delay it. After a quiet window of 32 clocks (2048 with `long_win` high) without a step, the "
        "controller raises `done`, freezes the code and powers the comparator and the divider down.",
        "",
        "From then on Vref depends on the bandgap tap (0.600 V in the wide range, 0.760 V in the narrow one), "
        "the ladder's resistor ratios and the I/V amplifier's feedback resistors. A half-LSB search leg sits "
        "on the summing node during the climb and leaves with `done`, so the frozen Vref lands within about "
        "half an LSB of the peak VDD/2. While the quiet window runs, the comparator's guard offset (about "
        "0.65 mV) is switched in from the 17th quiet clock after a step (the 65th with the long window), so "
        "noise or a supply edge after the climb cannot add a late step, while a climb that noise stopped one "
        "strobe short still steps early in the window.",
        "",
        "The analog blocks are SPICE subcircuits on the kit's devices. The controller is SystemVerilog and runs "
        "inside ngspice through d_cosim in the transistor benches. The DAC core (ladder, switches, their "
        "drivers and the I/V amplifier) is drawn, and every bench that holds it simulates its extracted "
        "layout, while the other blocks are simulated from their schematics. The dip and noise figures come "
        "from a real-number model whose parameters are block simulations at the same corner.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        "| `vdd`, `vss` | supply | 1.62 to 1.98 V |",
        "| `clk` | in | 280 kHz search clock |",
        "| `rst_n` | in | low resets the search; release it on a settled supply (1.62 to 1.98 V), or on one that "
        "keeps rising at least 37 mV/ms (narrow) or 52 mV/ms (wide) until it settles |",
        "| `wide` | in | 1 selects 0.60 to 1.10 V (vp 0.600 V), 0 selects 0.76 to 1.04 V (vp 0.760 V) |",
        "| `long_win` | in | 1 selects the 2048-clock quiet window, 0 the 32-clock one |",
        "| `vref` | out | the reference, into the driver's 100 pF |",
        "| `done`, `clip`, `code[7:0]` | out | search finished, search ended at code 255, the frozen code (for test) |",
        "",
        "`wide` and `long_win` are sampled when `rst_n` is released and held until the next reset.",
        "",
        "### Reset contract",
        "",
        "The slopes in the `rst_n` row follow from the short window. Once the first step has come, 32 quiet "
        "clocks (114 µs) end the search. The guard stays low for the first 16 of them and is up for the rest, "
        "so each further step needs VDD/2 to rise one LSB plus the guard within the window. The slopes hold "
        "for the guard's 1.0 mV bound. A release while VDD/2 is still below the code-0 level is safe, because "
        "the short window only starts after the first step.",
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| Supply | 1.62 to 1.98 V |",
        "| Temperature | −20 to 85 °C |",
        "| Clock | 280 kHz (3.571 µs) |",
        "| Load on `vref` | 100 pF |",
        "| Wide range (`wide` = 1) | Vref 0.60 to 1.10 V |",
        "| Narrow range (`wide` = 0) | Vref 0.76 to 1.04 V |",
        "",
        "The corners are tt (27 °C, 1.8 V), ss_cold (ss, −20 °C, 1.62 V, resistors and capacitors high) and "
        "ff_hot (ff, 85 °C, 1.98 V, resistors and capacitors low). Rows that sweep the supply (`vdd`) run "
        "at the corner's process and temperature with that supply.",
        "",
        "## Results",
        "",
        f"{verdict_text} Each corner's column gives the worst figure over the row's points at that corner, "
        "with the point in parentheses. A mean ± 3σ row gives the lowest and highest end of its span. "
        "Rows marked (own) are the project's additions to the specification. A stretch row gates nothing.",
        "",
        row_table(judged, commit),
        "",
        "### Further figures",
        "",
        f"Vref settles within 0.05 LSB of its frozen value {duration(settled['settle_us'])} after `done` "
        f"at worst ({folder_text(settled['settle_run'])}), and dips at most {number(-settled['done_dip_mv'])} mV "
        f"below it ({folder_text(settled['dip_run'])}), over {settled['runs']} lock runs of the `lock` bench "
        f"({CORE}).",
        "",
        f"The noise at the comparator's decision is {number(noisy['least_uv'] / 1e3)} to "
        f"{number(noisy['greatest_uv'] / 1e3)} mV rms over {noisy['runs']} model runs "
        f"(largest in {noisy['worst_run']}). It is an estimate from one .noise run of the connected search "
        "path at the comparator preamplifier's output, integrated from 20 Hz and referred to the input, "
        "because ngspice has no periodic noise analysis and its devices are silent in a transient. The model "
        "draws it at every strobe as a sum of first-order processes, one a decade, fitted to its spectrum. The "
        "bandgap's share of the flicker noise rests on the kit's pnp card alone: its 0.68 µm emitters make "
        "about a tenth of the flicker voltage of the 3.4 µm ones at the same base current only because the "
        "card gives them af = 1.61 against 1.30, with the same kf.",
        "",
        "After lock the driver hears the frozen Vref's own noise, with the comparator and divider powered "
        "down. The table gives it at the lock code of each `psrr` run, as an estimate from .noise of the "
        f"frozen path ({CORE}).",
        "",
        noise_table(hum),
        "",
        f"Over −20 to 85 °C with the code held, the frozen Vref spans {number(tt_spans[0])} mV (narrow) and "
        f"{number(tt_spans[1])} mV (wide) at tt, and {number(spans[worst_span])} mV at worst "
        f"({worst_span[0]}, {RANGE_NAMES[worst_span[1]]}), from the `psrr` bench's temperature sweep "
        f"({CORE}).",
        "",
        f"At 217 Hz the frozen Vref rejects the supply by {number(rejection[worst_rejection])} dB at worst "
        f"({worst_rejection[0]}, {RANGE_NAMES[worst_rejection[1]]}), where a plain 2 × 200 kΩ divider with "
        f"100 pF rejects {number(rejection['plain'])} dB. That divider's pole lies at 15.9 kHz, so at 217 Hz "
        "it rejects only its own division by two, where the specification quotes about 11 dB.",
        "",
        "## Plots",
        "",
        "![Lock transient at tt](datasheet_lock.png)",
        "",
        f"Lock at tt on a settled 1.8 V supply, both ranges ({CORE}, `lock` bench): code "
        f"{locked[0]['code']} after {number(locked[0]['time_ms'])} ms (narrow) and code {locked[1]['code']} "
        f"after {number(locked[1]['time_ms'])} ms (wide).",
        "",
        "![PSRR of the frozen Vref](datasheet_psrr.png)",
        "",
        f"Supply rejection of the frozen Vref at each corner and range, and of the plain divider at tt ({CORE}, "
        "`psrr` bench). The vertical line marks 217 Hz and the dash-dotted one the specification's 50 dB.",
        "",
        "![Vref against temperature](datasheet_temperature.png)",
        "",
        f"Change of the frozen Vref from its value at 25 °C over −20 to 85 °C, code held at the lock code of "
        f"each corner ({CORE}, `psrr` bench).",
        "",
        "![Dipped lock on the model](datasheet_dips.png)",
        "",
        f"One search of the model under 200 mV dips at 217 Hz and 12.5 % duty, with the first dip at reset "
        f"release (model, `model_dips` bench, tt, 1.98 V, narrow, 2048-clock window). `done` rises at "
        f"{number(dipped['done_ms'])} ms (dashed line) with code {dipped['code']}.",
        "",
        "![Vref after the dip edges](datasheet_edges.png)",
        "",
        f"Supply, `vdiv` and Vref of the frozen path after the 5 µs edges of a 200 mV dip, less an undisturbed "
        f"twin ({CORE}, the `model_dips` bench's edge run at tt, 1.98 V, narrow). The rising edge starts at "
        f"{edges['rise_us']:.0f} µs and the falling edge at {edges['fall_us']:.0f} µs (dashed lines). Vref moves between {number(edges['vref_low_mv'])} and "
        f"{number(edges['vref_high_mv'])} mV.",
        "",
    ]
    if dnl is None:
        parts += [
            "The narrow-range DNL plot waits for the `model_dnl` bench, which this run does not hold.",
            "",
        ]
    else:
        parts += [
            "![Narrow-range DNL on the model](datasheet_dnl.png)",
            "",
            f"DNL of every code in the narrow range under mismatch, one line a sample (model, `model_dnl` bench, "
            f"tt). The largest magnitude is {number(dnl)} LSB against the 0.5 LSB stretch limit.",
            "",
        ]
    parts += [
        "### DAC core layout",
        "",
        f"![DAC core layout]({LAYOUT_PICTURE})",
        "",
        "The drawn DAC core, pictured by `make layout-plot` from the GDS that `make layout` writes at the same "
        "commit, not from the CI run.",
        "",
        "## Open items",
        "",
    ]
    if pending:
        parts += [
            "These items stand open in the sign-off, each with its reason as the project records it.",
            "",
            "| Item | Reason |",
            "|---|---|",
            *[f"| `{name}` | {reason} |" for name, reason in pending],
            "",
        ]
    else:
        parts += ["No item stands open.", ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff folder of the models configuration (build/signoff/fanref)")
    parser.add_argument("--analog", help="signoff folder of the DAC core's configuration")
    parser.add_argument("--commit", help="commit of the CI run (default: HEAD)")
    parser.add_argument("--draft", help="describe the mixed runs of a draft, which the header then names")
    parser.add_argument("--doc", default=str(DOC), help="output folder (default: doc/)")
    parser.add_argument("--dips", help="signoff folder of the model_dips run whose traced search is plotted "
                        "(default: the models folder); name it in --draft")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or git_commit()
        build(args.folder, args.analog, commit, args.draft, args.doc, args.dips)
    except (DatasheetError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
