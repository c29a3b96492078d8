"""Supply rejection of the locked reference (the psrr command bench).

The bench locks the whole circuit with the lock bench's own deck, then sets the code it found on a
frozen copy of the reference path in a second, short run (operating point and AC sweep). Two runs
keep the frozen copy out of the lock transient, where it would only slow every time step.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import lock, measure, rawfile

RIPPLE_HZ = 217.0
FROZEN_TOLERANCE_MV = 5.0


def figures(folder):
    folder = Path(folder)
    locked = lock.figures(folder / "lock.raw")
    if not locked["locked"]:
        return locked
    plot = rawfile.read_plot(folder / "psrr.raw", "AC")
    frequency = np.real(plot["frequency"])
    supply = plot["v(vdd_ripple)"]
    operating = rawfile.read_plot(folder / "frozen.raw", "Operating")
    frozen = sum(int(np.real(operating[f"v(frozen{bit})"][0]) > 0.5) << bit for bit in range(8))
    if frozen != locked["code"]:
        raise measure.MeasureError(f"the frozen copy holds code {frozen}, the lock ended at {locked['code']}")
    # The frozen copy must sit where the lock left Vref, or its rejection says nothing of the locked part.
    offset_mv = (np.real(operating["v(vref_frozen)"][0]) - locked["vref_v"]) * 1e3
    if abs(offset_mv) > FROZEN_TOLERANCE_MV:
        raise measure.MeasureError(f"the frozen copy's Vref lies {offset_mv:.2f} mV from the locked one")
    return {
        "psrr_db": measure.psrr_db(frequency, plot["v(vref_frozen)"], supply, RIPPLE_HZ),
        "tap_psrr_db": measure.psrr_db(frequency, plot["v(vp_tap_frozen)"], supply, RIPPLE_HZ),
        "vp_psrr_db": measure.psrr_db(frequency, plot["v(vp_frozen)"], supply, RIPPLE_HZ),
        "plain_divider_psrr_db": measure.psrr_db(frequency, plot["v(plain)"], supply, RIPPLE_HZ),
        "code": locked["code"],
        "frozen_offset_mv": offset_mv,
    }


TOP = Path("cells/fanref.spice")
LOCK_DECK = Path("benches/lock.sp")
FROZEN_DECK = Path("benches/psrr_frozen.sp")
PARAMS = re.compile(r"^\.param vdd=.*$", re.M)


def run_deck(source, folder, header, netlist, root, code=None):
    """Run a bench deck at the run's corner: the corner's header and cells in place of the deck's own
    include, vdd and wide from the header, and the frozen code where the deck takes one."""
    top = folder / "fanref_top.spice"
    top.write_text(TOP.read_text().replace("$ROOT", str(root)))
    text = Path(source).read_text()
    include = f".include ../cells/{TOP.name}"
    if include not in text or len(PARAMS.findall(text)) != 1:
        raise measure.MeasureError(f"{source} must include {TOP} and set its parameters on one .param line")
    text = text.replace(include, f".include {header}\n.include {netlist}\n.include {top}")
    text = PARAMS.sub("" if code is None else f".param code={code}", text)
    name = Path(source).stem
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")


def bench(folder, header, netlist, root):
    run_deck(LOCK_DECK, folder, header, netlist, root)
    locked = lock.figures(folder / "lock.raw")
    if not locked["locked"]:
        return locked
    run_deck(FROZEN_DECK, folder, header, netlist, root, locked["code"])
    return figures(folder)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd())
    except measure.MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
