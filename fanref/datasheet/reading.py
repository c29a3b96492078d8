"""The datasheet's inputs: the rows, the run's values and what its benches printed."""

import csv
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import dac, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent.parent

MODELS_CONFIG = ROOT / "signoff/fanref.toml"

ANALOG_CONFIG = ROOT / "signoff/fanref_dac_core.toml"

PENDING = ROOT / "signoff/pending"

CORNERS = ("tt", "ss_cold", "ff_hot")

RANGE_NAMES = {0: "narrow", 1: "wide"}

# the model runs that draw the dipped lock and the edge responses
DIP_POINT = "tt_vdd_1.98_wide_0"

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
                figures[(bench, log.parent.name)] = found["noise_estimate_uv"]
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


def read_readjust_trace(path):
    """One re-adjustment of the model: time (s), vdd (V), code, search, adjusting, vref (V), one line a strobe."""
    table = _table(path, 6)
    names = ("time", "vdd", "code", "search", "adjusting", "vref")
    return {name: table[:, column] for column, name in enumerate(names)}


def _table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such trace")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise DatasheetError(f"{path}: expected {columns} columns and at least two lines, found shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: times must rise and every value must be a number")
    return table


READJUST_CASES = ("up40", "down40", "down120", "temperature")
READJUST_POINT = "vdd_1.86"


def readjustments(spec):
    """Each model_readjust run's printed figures, keyed by (corner, wide)."""
    runs = {}
    for corner in CORNERS:
        for wide in (0, 1):
            folder = Path(spec) / "model_readjust" / f"{corner}_{READJUST_POINT}_wide_{wide}"
            found = printed(folder / "command.log")
            wanted = ["lock_code"] + [f"{case}_{name}" for case in READJUST_CASES for name in ("error_mv", "ms")]
            wanted += [f"{case}_code" for case in READJUST_CASES if case != "temperature"] + ["cold_code", "hot_code"]
            missing = [name for name in wanted if name not in found]
            if missing:
                raise DatasheetError(f"{folder}: the model_readjust run printed no " + ", ".join(missing))
            runs[(corner, wide)] = found
    return runs


def supply_currents(spec):
    """Supply current after lock and with search high at the lock code, from the lock runs at tt."""
    currents = {}
    for wide in (0, 1):
        log = Path(spec) / "lock" / f"tt_wide_{wide}" / "post.log"
        found = printed(log)
        if "idd_ua" not in found or "idd_search_ua" not in found:
            raise DatasheetError(f"{log}: the lock run printed no idd_ua or idd_search_ua")
        currents[wide] = (found["idd_ua"], found["idd_search_ua"])
    return currents


def abort_run(spec):
    """The abort bench's figures at tt."""
    folders = sorted((Path(spec) / "abort").glob("tt*/command.log"))
    if len(folders) != 1:
        raise DatasheetError(f"expected one abort run at tt under {spec}, found {len(folders)}")
    return printed(folders[0])


def read_trace(path):
    """One dipped search of the model: time (s), vdd, vdiv, vref (V), code, done, one line a strobe."""
    table = _table(path, 6)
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


def git_commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit given and git cannot name HEAD: {error}") from None
