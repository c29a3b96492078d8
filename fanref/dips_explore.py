"""Exploratory model runs for the guard delay and the noise budget, from a model_dips run folder (make dips-explore)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import logic, model_bench, noise

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NOISE_LINE = re.compile(r"^noise_(sigma|pole) .*\n", re.M)


class ExploreError(Exception):
    pass


def budget_density(frequency, density, flicker_uv, white_uv):
    """The spectrum scaled so that it holds flicker_uv from 20 Hz to 2 kHz and white_uv above 2 kHz.

    Everything below 2 kHz takes the flicker band's factor. This is an override for exploration
    only: it stands for a reference path built to the budget, which no block run has shown.
    """
    top = frequency[-1]
    flicker = noise.integrate(frequency, density, noise.START_HZ, noise.FLICKER_TOP_HZ)
    white = noise.integrate(frequency, density, noise.FLICKER_TOP_HZ, top)
    scale = np.where(frequency < noise.FLICKER_TOP_HZ, flicker_uv * 1e-6 / flicker, white_uv * 1e-6 / white)
    return density * scale


def parameter_file(folder, out, budget):
    """The run's parameter file, with its noise processes refitted to the budget when one is given."""
    text = (Path(folder) / "model.params").read_text()
    if budget is None:
        out.write_text(text)
        return
    frequency, density = noise.read_spectrum(Path(folder) / "decision_noise.txt")
    scaled = budget_density(frequency, density, *budget)
    values = noise.model_values(frequency, scaled)
    comment = f"# noise scaled to {budget[0]:g} uV flicker and {budget[1]:g} uV white (fanref.dips_explore, exploration only)"
    out.write_text(comment + "\n" + NOISE_LINE.sub("", text) + model_bench.parameter_text(values, ()).lstrip("\n"))


def run(bench, folder, params, delay, plusargs):
    """One model bench with GUARD_DELAY_LONG set to delay."""
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "guard_delay.sv"
    top.write_text(f"module guard_delay;\n  defparam {bench}.model.ctrl.GUARD_DELAY_LONG = {delay};\nendmodule\n")
    sources = [ROOT / "benches" / f"{bench}.sv", *[ROOT / source for source in model_bench.MODEL], top]
    stdout = logic.icarus(folder, bench, sources, [f"+params={params}", *plusargs], ExploreError)
    return {name: float(value) for name, value in FIGURE.findall(stdout)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a model_dips run folder, with model.params and decision_noise.txt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", default="model_share", choices=["model_share", "model_dips"])
    parser.add_argument("--delays", default="0,16,32,64", help="GUARD_DELAY_LONG values")
    parser.add_argument("--vdd", type=float, default=1.98)
    parser.add_argument("--wide", type=int, default=0)
    parser.add_argument("--searches", type=int, default=200)
    parser.add_argument("--late", type=int, default=0)
    parser.add_argument("--guard-mv", type=float)
    parser.add_argument("--budget", help="FLICKER,WHITE in uV: the exploration-only noise override")
    args = parser.parse_args(argv)

    try:
        budget = tuple(float(value) for value in args.budget.split(",")) if args.budget else None
        delays = [int(value) for value in args.delays.split(",")]
    except ValueError:
        print("dips_explore: --budget takes two numbers and --delays whole numbers, separated by commas", file=sys.stderr)
        return 2
    out = Path(args.out).resolve()
    params = out / "model.params"
    try:
        out.mkdir(parents=True, exist_ok=True)
        parameter_file(args.folder, params, budget)
        plusargs = [f"+vdd={args.vdd}", f"+wide={args.wide}"]
        if args.bench == "model_share":
            plusargs += [f"+searches={args.searches}", f"+late={args.late}"]
        if args.guard_mv is not None:
            plusargs.append(f"+guard_mv={args.guard_mv}")
        for delay in delays:
            figures = run(args.bench, out / f"delay_{delay}", params.resolve(), delay, plusargs)
            shown = ", ".join(f"{name} {value:g}" for name, value in figures.items())
            print(f"GUARD_DELAY_LONG {delay}: {shown}")
    except (ExploreError, noise.NoiseError, OSError) as error:
        print(f"dips_explore: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
