"""Figures of a lock transient (post script of the lock and psrr benches)."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile
from .mismatch import RANGES

# Vref and the supply current are averaged over the last WINDOW of the run,
# which must start at least SETTLE_AFTER_DONE after done, once the half leg has
# left the summing node and the I/V amplifier has settled.
SETTLE_AFTER_DONE = 40e-6
WINDOW = 50e-6

LSB = {wide: vp * k / 256 for wide, (vp, k) in RANGES.items()}


def code_at(plot, time):
    level = np.interp(time, np.real(plot["time"]), np.real(plot["v(vdd)"])) / 2
    bits = [np.interp(time, np.real(plot["time"]), np.real(plot[f"v(code{bit})"])) > level for bit in range(8)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def figures(path, supply_source="vsupply", wide=None):
    plot = rawfile.read_plot(path, "Transient")
    time = np.real(plot["time"])
    vdd = np.real(plot["v(vdd)"])
    half = vdd[-1] / 2
    release = measure.crossing(time, np.real(plot["v(rst_n)"]), half)
    try:
        lock = measure.lock_time(time, np.real(plot["v(rst_n)"]), np.real(plot["v(done)"]), half)
    except measure.MeasureError:
        # The circuit did not lock: no figure is printed, so every row on it fails.
        return {"locked": 0, "code": code_at(plot, time[-1])}
    stop = time[-1]
    start = stop - WINDOW
    if release + lock + SETTLE_AFTER_DONE > start:
        # Done came too late to settle inside the run: the lock time stands, the rest is not measured.
        return {"locked": 1, "time_ms": lock * 1e3, "code": code_at(plot, time[-1])}
    vref = measure.average(time, np.real(plot["v(vref)"]), start, stop)
    half_supply = measure.average(time, vdd, start, stop) / 2
    current = -measure.average(time, np.real(plot[f"i({supply_source})"]), start, stop)
    results = {
        "locked": 1,
        "time_ms": lock * 1e3,
        "error_mv": (vref - half_supply) * 1e3,
        "idd_ua": current * 1e6,
        "code": code_at(plot, stop),
        "vref_v": vref,
        "clip": int(np.interp(stop, time, np.real(plot["v(clip)"])) > half),
    }
    if wide is not None:
        # Vref after done, against half an LSB of its final value
        done = release + lock
        settle = measure.settling_time(time, np.real(plot["v(vref)"]), done, vref, LSB[wide] / 2)
        results["settle_us"] = settle * 1e6
        after = time >= done
        results["done_dip_mv"] = (float(np.min(np.real(plot["v(vref)"])[after])) - vref) * 1e3
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"]) / "lock.raw"
    wide = int(round(float(os.environ["SIGNOFF_WIDE"]))) if "SIGNOFF_WIDE" in os.environ else None
    for name, value in figures(path, wide=wide).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
