"""Icarus runs of the controller benches (command benches of signoff)."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .mismatch import RANGES

ROOT = Path(__file__).resolve().parent.parent

# nominal model parameters of the controller bench, apart from vp and gain
NOMINAL = {
    "tau_dac": 1e-6,
    "delay_dac": 0.4e-6,
    "ratio": 0.5,
    "tau_div": 1.3e-6,
    "trip": 0.2e-3,
    "guard_trip": -0.3e-3,
    # one process with its pole at 1 MHz, so every decision draws afresh
    "noise_sigma": {0: 49e-6},
    "noise_pole": {0: 1e6},
}

FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)
INTEGER = re.compile(r"-?\d+")
FAILURE = re.compile(r"^(FATAL|ERROR)\b", re.M)


class LogicError(Exception):
    pass


@dataclass
class Bench:
    sources: list
    figures: tuple
    plusargs: list = field(default_factory=list)


def nominal_file(wide):
    return ROOT / "model" / f"controller_nominal_{'wide' if wide else 'narrow'}.txt"


BENCHES = {
    "controller_bench": Bench(
        sources=["tests/controller/controller_bench.sv", "rtl/fanref_ctrl.sv", "model/fanref_model.sv"],
        figures=("failures", "checks", "listed_misses"),
        plusargs=[f"+narrow={nominal_file(0)}", f"+wide={nominal_file(1)}"],
    ),
    "reset_test": Bench(
        sources=["tests/controller/reset_test.sv", "rtl/fanref_ctrl.sv"],
        figures=("unknown_outputs",),
    ),
}


def nominal_params(wide):
    """Text of a parameter file from the DAC transfer, Vref = vp (1 + k (code + search/2) / 256)."""
    vp, gain = RANGES[wide]
    values = {"vp": vp, "gain": gain, **NOMINAL}
    lines = ["# nominal design values for the controller bench, not block runs (fanref.logic.nominal_params)\n"]
    for name, value in values.items():
        entries = value.items() if isinstance(value, dict) else [(0, value)]
        lines += [f"{name} {index} {entry!r}\n" for index, entry in entries]
    return "".join(lines)


def figures(text, names):
    """Integer figures printed as "name = value", each exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not INTEGER.fullmatch(value.strip()):
            raise LogicError(f"{name} is not a count: {value.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no figure {', '.join(missing)} in the output")
    return found


def icarus(folder, name, sources, plusargs, error=LogicError):
    """Compile sources with iverilog into folder, simulate them there with vvp, and return the standard output.

    A compile error, a non-zero exit of vvp or a FATAL or ERROR line raises error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise error(f"iverilog failed on {name}:\n{build.stderr}")

    simulation = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    output = simulation.stdout + simulation.stderr
    (folder / f"{name}.log").write_text(output)
    if simulation.returncode != 0:
        raise error(f"the simulation of {name} stopped, vvp exited with {simulation.returncode}:\n{output[-2000:]}")
    if FAILURE.search(output):
        raise error(f"the simulation of {name} stopped on an error:\n{output[-2000:]}")
    return simulation.stdout


def run(name, bench, folder):
    """Compile and simulate one bench in folder, and return its figures and output."""
    stdout = icarus(folder, name, [ROOT / source for source in bench.sources], bench.plusargs)
    return figures(stdout, bench.figures), stdout


def write_nominal():
    for wide in (0, 1):
        nominal_file(wide).write_text(nominal_params(wide))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["nominal"], help="a bench, or nominal to write the nominal parameter files")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.bench == "nominal":
        write_nominal()
        return 0
    if not args.out:
        print(f"{args.bench}: no run folder, so set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 2

    try:
        found, output = run(args.bench, BENCHES[args.bench], args.out)
    except (LogicError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    # misses by name, then the figures
    for line in output.splitlines():
        if line.startswith(("miss ", "listed miss ")):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
