"""Re-adjustment on transistors: the abort bench and the full re-adjustment (make readjust)."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import decks, environment, lock, measure, rawfile

PERIOD = 3.5714e-6
DECKS = {"abort": Path("benches/abort.sp"), "readjust": Path("benches/readjust.sp")}
LSB = lock.LSB

# Vref before the re-adjustment over the 8 clocks that end just before adjusting rises, and
# Vref at the fall of adjusting over the clock that ends there, which takes out the clock's ripple
BEFORE_CLOCKS = 8
EDGE_GAP = 0.1e-6

# Vref after a full re-adjustment, against the new peak VDD/2, over 20 us from the fall of adjusting
AFTER_WINDOW = 20e-6

# supply fall of the full re-adjustment, in LSB of VDD/2
FALL_CODES = 2


class ReadjustError(measure.MeasureError):
    pass


def events(plot):
    """Release, done, the rise and fall of adjusting, and the run's end, in seconds."""
    time = np.real(plot["time"])
    level = np.real(plot["v(vdd)"])[-1] / 2
    release = measure.crossing(time, np.real(plot["v(rst_n)"]), level)
    try:
        done = measure.crossing(time, np.real(plot["v(done)"]), level, after=release)
    except measure.MeasureError:
        raise ReadjustError(f"no lock by {time[-1] * 1e3:.3f} ms") from None
    adjusting = np.real(plot["v(adjusting)"])
    try:
        start = measure.crossing(time, adjusting, level, after=done)
    except measure.MeasureError:
        raise ReadjustError(f"no re-adjustment started by {time[-1] * 1e3:.3f} ms") from None
    try:
        end = measure.crossing(time, adjusting, level, rising=False, after=start)
    except measure.MeasureError:
        raise ReadjustError(f"adjusting still high at {time[-1] * 1e3:.3f} ms") from None
    return {"release": release, "done": done, "start": start, "end": end, "stop": time[-1]}


def code_path(plot, start, end):
    """Code before the re-adjustment, lowest code while adjusting is high, and the code kept."""
    time = np.real(plot["time"])
    inside = time[(time > start) & (time < end)]
    before, after = lock.codes_at(plot, np.array([start - EDGE_GAP, time[-1]]))
    return int(before), int(np.min(lock.codes_at(plot, inside))) if len(inside) else int(before), int(after)


def abort_figures(plot, wide):
    time = np.real(plot["time"])
    vref = np.real(plot["v(vref)"])
    moments = events(plot)
    start, end = moments["start"], moments["end"]
    before, lowest, after = code_path(plot, start, end)

    # the driver must have left its mute inside the climb
    unmute = measure.crossing(time, np.real(plot["v(silent)"]), np.real(plot["v(vdd)"])[-1] / 2, rising=False, after=start)
    unmute_code = lock.code_at(plot, unmute)
    if lowest != max(before - 8, 0):
        raise ReadjustError(f"the code fell from {before} to {lowest}, not by 8")
    if not lowest < unmute_code < before:
        raise ReadjustError(f"silent fell at code {unmute_code}, outside the climb from {lowest} to {before}")
    if after != before:
        raise ReadjustError(f"the code {before} was not restored ({after} after the re-adjustment)")

    held = measure.average(time, vref, start - EDGE_GAP - BEFORE_CLOCKS * PERIOD, start - EDGE_GAP)
    at_unmute = measure.average(time, vref, unmute - PERIOD, unmute)
    at_end = measure.average(time, vref, end - PERIOD, end)
    return {
        "abort_error_lsb": (at_end - held) / LSB[wide],
        "abort_error_uv": (at_end - held) * 1e6,
        "unmute_step_lsb": (at_unmute - held) / LSB[wide],
        "code_before": before,
        "lowest_code": lowest,
        "unmute_code": unmute_code,
        "code_after": after,
        "unmute_to_end_us": (end - unmute) * 1e6,
        "vref_before_v": held,
    }


def readjust_figures(plot, wide):
    time = np.real(plot["time"])
    vref = np.real(plot["v(vref)"])
    vdd = np.real(plot["v(vdd)"])
    moments = events(plot)
    start, end = moments["start"], moments["end"]
    before, lowest, after = code_path(plot, start, end)
    held = measure.average(time, vref, start - EDGE_GAP - BEFORE_CLOCKS * PERIOD, start - EDGE_GAP)
    old_half = measure.average(time, vdd, moments["done"] + EDGE_GAP, moments["done"] + 10e-6) / 2
    new_half = measure.average(time, vdd, end, end + AFTER_WINDOW) / 2
    settled = measure.average(time, vref, end, end + AFTER_WINDOW)
    return {
        "readjust_error_mv": (settled - new_half) * 1e3,
        "held_error_mv": (held - new_half) * 1e3,
        "lock_error_mv": (held - old_half) * 1e3,
        "supply_fall_mv": (old_half - new_half) * 2e3,
        "readjust_ms": (end - start) * 1e3,
        "lock_ms": (moments["done"] - moments["release"]) * 1e3,
        "code_before": before,
        "lowest_code": lowest,
        "code_after": after,
    }


FIGURES = {"abort": abort_figures, "readjust": readjust_figures}


def supply_fall(wide):
    """The supply fall that lowers VDD/2 by FALL_CODES of the range's LSB."""
    return 2 * FALL_CODES * LSB[wide]


def bench(name, folder, header, netlist, root, wide):
    folder = Path(folder)
    params = {"fall": f"{supply_fall(wide):.6e}"} if name == "readjust" else {}
    decks.run(DECKS[name], folder, header, netlist, root, params, library=decks.BENCH_LIBRARY)
    return FIGURES[name](rawfile.read_plot(folder / f"{name}.raw", "Transient"), wide)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("--raw", type=Path, help="measure this run's file again instead of simulating")
    parser.add_argument("--wide", type=int, choices=(0, 1))
    args = parser.parse_args(argv)
    try:
        if args.raw:
            if args.wide is None:
                parser.error("--raw needs --wide")
            results = FIGURES[args.bench](rawfile.read_plot(args.raw, "Transient"), args.wide)
        else:
            folder = environment.folder()
            wide = environment.range_pin()
            results = bench(args.bench, folder, environment.text("SIGNOFF_HEADER"),
                            environment.text("SIGNOFF_NETLIST"), Path.cwd(), wide)
    except (environment.SettingError, measure.MeasureError, decks.DeckError, rawfile.RawFileError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
