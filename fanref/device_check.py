"""Plain ngspice runs of every cell at the kit's process corners with the model check left on."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# process, temperature and supply
POINTS = [
    ("tt", 27, 1.8),
    ("ss", -20, 1.62),
    ("ss", 85, 1.98),
    ("ff", -20, 1.62),
    ("ff", 85, 1.98),
    ("sf", -20, 1.62),
    ("sf", 85, 1.98),
    ("fs", -20, 1.62),
    ("fs", 85, 1.98),
]

# The kit needs hsa so that its bins see the width of one finger. ng_nomodcheck is left out on
# purpose, because it is the line that hides a size outside the model.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"

DONE = "device check complete"

IBIAS_SINK = """Iref vdd bias_ref 2u
XMref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""

BIAS_LOAD = "XM{name} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def _code_sources(code):
    return "\n".join(f"Vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(8))


# Each fixture: the cell files it needs, the circuit around it, the analyses and what it prints.
FIXTURES = {
    "fanref_bandgap": (
        ["fanref_bandgap"],
        """Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Rwide vdd wide_q 1k
Xdut vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
"""
        + "\n".join(BIAS_LOAD.format(name=node, node=node) for node in ("ibias_buf", "ibias_iv", "ibias_cmp")),
        # op alone can settle in the core's zero-current state, so the supply ramps in a transient
        "op\ntran 50n 100u\nlet tap = v(vp_tap)[length(v(vp_tap))-1]\necho \"vp_tap = $&tap\"",
    ),
    "fanref_tap_filter": (
        ["fanref_tap_filter"],
        """Vdd vdd 0 {vdd}
Vtap vp_tap 0 0.76
Vsettling settling 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Xdut vdd 0 vp_tap settling vp_filtered fanref_tap_filter
""",
        "op\ntran 10n 10u\nlet value = v(vp_filtered)[length(v(vp_filtered))-1]\necho \"vp_filtered = $&value\"",
    ),
    "fanref_vp_buffer": (
        ["fanref_vp_buffer"],
        f"""Vdd vdd 0 {{vdd}}
Vtap vp_tap 0 0.6
Xdut vdd 0 vp_tap ibias vp fanref_vp_buffer
XRladder vp 0 0 sky130_fd_pr__res_high_po w=1.41 l=173
{IBIAS_SINK}""",
        "op\nlet value = v(vp)\necho \"vp = $&value\"",
    ),
    "fanref_iv_amp": (
        ["fanref_iv_amp"],
        f"""Vdd vdd 0 {{vdd}}
Vinp inp 0 0.6
Rfeedback out inn 1k
Cload out 0 100p
Xdut vdd 0 inp inn out ibias fanref_iv_amp
{IBIAS_SINK}""",
        "op\nlet value = v(out)\necho \"out = $&value\"",
    ),
    "fanref_dac_core": (
        ["fanref_iv_amp", "fanref_dac_core"],
        f"""Vdd vdd 0 {{vdd}}
Vvp vp 0 0.6
{_code_sources(108)}
Vsearch search 0 {{vdd}}
Vwide wide_q 0 {{vdd}}
Xdut vdd 0 vp ibias code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
Cvref vref 0 100p
{IBIAS_SINK}""",
        "op\nlet value = v(vref)\necho \"vref = $&value\"",
    ),
    "fanref_divider": (
        ["fanref_divider"],
        """Vdd vdd 0 {vdd}
Vsearch search 0 {vdd}
Xdut vdd 0 search vdiv fanref_divider""",
        "op\nlet value = v(vdiv)\necho \"vdiv = $&value\"",
    ),
    "fanref_comparator": (
        ["fanref_comparator"],
        f"""Vdd vdd 0 {{vdd}}
Vdiv vdiv 0 {{vdd/2}}
Vref vref 0 {{vdd/2 + 5m}}
Vclk clk 0 pulse({{vdd}} 0 1.7855u 2n 2n 1.7835u 3.571u)
Vsearch search 0 {{vdd}}
Vguard guard 0 0
Xdut vdd 0 vdiv vref clk search guard ibias below fanref_comparator
{IBIAS_SINK}""",
        # the latch only decides on a clock edge, so a few clocks follow the op
        "op\ntran 10n 12u\nlet value = v(below)[length(v(below))-1]\necho \"below = $&value\"",
    ),
}

REJECTED_BSIM = re.compile(
    r"^Fatal: (?P<message>.*?)\s*$.*?parameter checking for\s*model (?P<model>\S+) of device instance (?P<device>\S+)",
    re.M | re.S,
)
REJECTED_BIN = re.compile(
    r"^\s*(?P<device>m\.\S+) .*?\bl=\s*(?P<l>\S+)\s+w=\s*(?P<w>\S+).*?$\s*^(?P<message>could not find a valid modelname)",
    re.M,
)
MOSFET = re.compile(
    r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s+(w=\S+\s+l=\S+\s+nf=\S+)",
    re.M | re.I,
)
ERROR = re.compile(r"^.*\b(error|fatal|aborted|singular|too small)\b.*$", re.M | re.I)


def deck(cell, process, temp, vdd, pdk_root):
    files, circuit, analyses = FIXTURES[cell]
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    includes = "\n".join(f".include {CELLS / name}.spice" for name in files)
    return f"""device check of {cell} at {process}, {temp} C, {vdd} V
.lib {library} {process}
.temp {temp}
.param vdd={vdd}
{includes}

{circuit}

.control
{analyses}
echo "{DONE}"
.endc
.end
"""


def _short(name):
    """m.xdut.xm15.msky130_fd_pr__pfet_01v8 reads as xdut.xm15 (pfet_01v8)."""
    parts = name.split(".")
    if parts and parts[0] == "m":
        parts = parts[1:]
    model = ""
    if parts and parts[-1].startswith("msky130_fd_pr__"):
        model = parts.pop()[len("msky130_fd_pr__"):]
    path = ".".join(parts)
    return f"{path} ({model})" if model else path


def rejection(log):
    """(device, what the kit's model said) for the device that the model check rejected, or None."""
    found = REJECTED_BSIM.search(log)
    if found:
        return found["device"], f"{found['model'].split(':')[-1]}: {found['message']}"
    found = REJECTED_BIN.search(log)
    if found:
        return found["device"], f"w={float(found['w']):g} l={float(found['l']):g}: {found['message']}"
    return None


def judge(log, returncode):
    """(True, summary) when the run finished cleanly, else (False, the rejected device or the error)."""
    rejected = rejection(log)
    if rejected:
        return False, f"{_short(rejected[0])}, {rejected[1]}"
    found = ERROR.search(log)
    if found:
        return False, found.group(0).strip()
    if returncode != 0:
        return False, f"ngspice exited with {returncode}"
    if DONE not in log:
        return False, "the run stopped before its last analysis"
    printed = re.findall(r"^(\w+) = (\S+)$", log, re.M)
    return True, ", ".join(f"{name} = {float(value):.4g}" for name, value in printed)


def sizes(paths):
    """Every MOSFET size in the files, with the instances that use it."""
    users = {}
    for path in paths:
        for instance, model, size in MOSFET.findall(Path(path).read_text()):
            users.setdefault((model, " ".join(size.split())), []).append(f"{Path(path).stem} {instance}")
    return users


def size_deck(found, process, temp, vdd, pdk_root):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = []
    for index, (model, size) in enumerate(found):
        body = "vdd" if "pfet" in model else "0"
        lines.append(f"XS{index} half half {body} {body} {model} {size}")
    devices = "\n".join(lines)
    return f"""device sizes at {process}, {temp} C, {vdd} V
.lib {library} {process}
.temp {temp}
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd / 2}
{devices}

.control
op
echo "{DONE}"
.endc
.end
"""


def run_sizes(users, point, out, pdk_root):
    """Each size alone once, dropping every rejected one in turn, because ngspice stops at the first."""
    process, temp, vdd = point
    remaining, rejected = list(users), []
    while remaining:
        log, returncode = _ngspice(out / f"sizes_{process}_{temp}_{vdd}".replace("-", "m"),
                                   size_deck(remaining, process, temp, vdd, pdk_root))
        found = rejection(log)
        if not found:
            passed, summary = judge(log, returncode)
            if not passed:
                rejected.append(("all sizes", summary))
            break
        index = re.match(r"m\.xs(\d+)\.", found[0])
        if not index:
            rejected.append(("all sizes", f"{found[0]}: {found[1]}"))
            break
        model, size = remaining.pop(int(index.group(1)))
        instances = ", ".join(users[model, size])
        rejected.append((f"{model[len('sky130_fd_pr__'):]} {size} ({instances})", found[1]))
    return rejected


def _ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "check.sp").write_text(text)

    # a private HOME, so that no .spiceinit of the user's can switch the check off
    environment = dict(os.environ, HOME=str(folder))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "check.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", timeout=600,
        )
        log, returncode = result.stdout, result.returncode
    except subprocess.TimeoutExpired:
        log, returncode = "error: ngspice timed out\n", -1
    (folder / "check.log").write_text(log)
    return log, returncode


def run(cell, point, out, pdk_root):
    process, temp, vdd = point
    folder = out / f"{cell}_{process}_{temp}_{vdd}".replace("-", "m")
    return judge(*_ngspice(folder, deck(cell, process, temp, vdd, pdk_root)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/devices")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--cell", action="append", choices=sorted(FIXTURES))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        print(f"PDK_ROOT={pdk_root} has no {library.relative_to(pdk_root)}", file=sys.stderr)
        return 2

    cells = args.cell or list(FIXTURES)
    jobs = [(cell, point) for cell in cells for point in POINTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.out, pdk_root), jobs))

        users = sizes(sorted({CELLS / f"{name}.spice" for cell in cells for name in FIXTURES[cell][0]}))
        size_results = list(pool.map(lambda point: run_sizes(users, point, args.out, pdk_root), POINTS))

    failures = 0
    for (cell, (process, temp, vdd)), (passed, summary) in zip(jobs, results):
        failures += not passed
        verdict = "pass" if passed else "FAIL"
        print(f"{cell:18} {process} {temp:>4} C {vdd:.2f} V  {verdict}  {summary}")
    print(f"{len(jobs) - failures} of {len(jobs)} runs passed")

    # every size alone, so that a rejection hidden behind the first one in a cell shows too
    for (process, temp, vdd), rejected in zip(POINTS, size_results):
        failures += len(rejected)
        if not rejected:
            print(f"{'sizes':18} {process} {temp:>4} C {vdd:.2f} V  pass  all {len(users)} MOSFET sizes")
        for what, message in rejected:
            print(f"{'sizes':18} {process} {temp:>4} C {vdd:.2f} V  FAIL  {what}: {message}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
