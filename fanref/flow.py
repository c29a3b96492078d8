"""The controller through the stock OpenROAD flow (the flow command bench)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .environment import SettingError, folder as run_folder

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
VARIANT = "fanref"
CORES = 2
SLACK_TOLERANCE_NS = 2e-3

CONFIG = Path("flow/config.mk")
REPORT_SCRIPT = Path("flow/report.tcl")

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ROW = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)$"
)
TABLE_LINES = re.compile(r"^(\s*Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# Reports

def worst_slack(path, check):
    """Worst slack in an end-format report_checks table, over every path group."""
    text = read(path)
    groups = 0
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or TABLE_LINES.match(line):
            continue
        group = GROUP.match(line)
        if group:
            if group.group(1) != CHECKS[check]:
                raise FlowError(f"{path}:{number}: a {group.group(1)} group in the {check} report")
            groups += 1
            continue
        row = ROW.match(line)
        if not row or not groups:
            raise FlowError(f"{path}:{number}: unread line {line!r}")
        required, actual, slack = (float(row.group(key)) for key in ("required", "actual", "slack"))
        # Setup slack is required less actual, hold slack the reverse.
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{path}:{number}: slack {slack} does not follow from its delays")
        if (row.group("verdict") == "VIOLATED") != (slack < 0):
            raise FlowError(f"{path}:{number}: slack {slack} is marked {row.group('verdict')}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"{path} times no path")
    return min(slacks)


def route_violations(path):
    text = read(path)
    if ROUTE_DONE not in text:
        raise FlowError(f"{path} does not finish detailed routing")
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{path} gives no violation count")
    return int(counts[-1])


def antenna_violations(path):
    text = read(path)
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if not nets or not pins:
        raise FlowError(f"{path} gives no antenna check")
    return int(nets[-1])


def figures(work, reports, report_log):
    logs = Path(work) / "logs" / "sky130hd" / "fanref_ctrl" / VARIANT
    results = {
        "route_violations": route_violations(logs / "5_2_route.log"),
        "antenna_violations": antenna_violations(report_log),
    }
    for corner in CORNERS:
        for check in CHECKS:
            results[f"{check}_slack_{corner}_ns"] = worst_slack(Path(reports) / f"{check}_{corner}.rpt", check)
    return results


# Flow

def make(arguments, step, log, environment):
    with open(log, "w") as output:
        status = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"make {step} stopped with status {status} (see {log}):\n{tail}")


def bench(folder, root):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    folder = Path(folder).resolve()
    root = Path(root).resolve()
    work = folder / "orfs"
    reports = folder / "reports"
    # A work folder left from an earlier run would let make skip its steps.
    shutil.rmtree(work, ignore_errors=True)
    shutil.rmtree(reports, ignore_errors=True)
    # A calling make's flags would reach the flow's make as overrides.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["FANREF_REPORTS"] = str(reports)
    common = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={root / CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
    ]
    # The flow's own make lvs fails as installed, so the run ends at finish.
    make(common + ["finish"], "finish", folder / "flow.log", environment)
    make(common + ["run", f"RUN_SCRIPT={root / REPORT_SCRIPT}"], "run", folder / "report.log", environment)
    return figures(work, reports, folder / "report.log")


def main():
    try:
        results = bench(run_folder(), Path.cwd())
    except (SettingError, FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
