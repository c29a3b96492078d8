"""Figures of a lock transient (post script of the lock and psrr benches)."""

import os
import sys
from pathlib import Path

import numpy as np

from . import environment, measure, rawfile
from .mismatch import RANGES

# Vref and the supply current are averaged over the last WINDOW of the run,
# which must start at least SETTLE_AFTER_DONE after done, once the half leg has
# left the summing node and the I/V amplifier has settled.
SETTLE_AFTER_DONE = 40e-6
WINDOW = 50e-6

LSB = {wide: vp * k / 256 for wide, (vp, k) in RANGES.items()}

# Vref is settled within 0.05 LSB of its frozen value. The half leg leaves the summing node at done
# and moves Vref by exactly half an LSB, so a half-LSB band would be met at once.
SETTLE_BAND = 0.05

# Vref over the microsecond that ends 50 ns before done, less the frozen value, must be that
# half-LSB step within a quarter LSB, or the settling is timed from the wrong event.
STEP_WINDOW = 1e-6
STEP_GAP = 50e-9
STEP_LIMITS = (0.25, 0.75)

# Supply current with search high at the lock code: whole clocks inside the last window before
# done (32 quiet clocks at least), clear of done's own edge
PERIOD = 3.571e-6
SEARCH_CLOCKS = 14
SEARCH_GAP = 10e-6


def settling(time, vref, done, final, lsb):
    """Settling time after done to SETTLE_BAND of final, and the step before done in LSB."""
    time, vref = np.real(time), np.real(vref)
    before = measure.average(time, vref, done - STEP_GAP - STEP_WINDOW, done - STEP_GAP)
    step = (before - final) / lsb
    low, high = STEP_LIMITS
    if not low <= step <= high:
        raise SettlingError(f"Vref lies {step:.3f} LSB above its frozen value before done, not half an LSB",
                            step)
    return measure.settling_time(time, vref, done, final, SETTLE_BAND * lsb), step


class SettlingError(measure.MeasureError):
    """The settling after done cannot be timed; the lock's own figures still stand."""

    def __init__(self, message, step):
        super().__init__(message)
        self.step = step


def codes_at(plot, times):
    """The code pins at each of times, each bit read against half the supply there."""
    time = np.real(plot["time"])
    level = np.interp(times, time, np.real(plot["v(vdd)"])) / 2
    value = np.zeros(np.shape(times), dtype=int)
    for bit in range(8):
        value |= (np.interp(times, time, np.real(plot[f"v(code{bit})"])) > level).astype(int) << bit
    return value


def code_at(plot, time):
    return int(codes_at(plot, np.array([time]))[0])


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
        done = release + lock
        # A search that ended out of range (a planted fault, say) has no half-LSB step to time
        # from. Its lock figures still go to the rows, and settle_us is left out.
        try:
            settle, step = settling(time, plot["v(vref)"], done, vref, LSB[wide])
        except SettlingError as error:
            print(f"lock: settle_us not measured: {error}", file=sys.stderr)
            results["done_step_lsb"] = error.step
            return results
        results["settle_us"] = settle * 1e6
        results["done_step_lsb"] = step
        searching = -measure.average(time, np.real(plot[f"i({supply_source})"]),
                                     done - SEARCH_GAP - SEARCH_CLOCKS * PERIOD, done - SEARCH_GAP)
        results["idd_search_ua"] = searching * 1e6
        after = time >= done
        results["done_dip_mv"] = (float(np.min(np.real(plot["v(vref)"])[after])) - vref) * 1e3
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = Path(argv[0]) if argv else environment.folder() / "lock.raw"
        wide = environment.range_pin() if "SIGNOFF_WIDE" in os.environ else None
        results = figures(path, wide=wide)
    except (environment.SettingError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
