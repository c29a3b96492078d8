"""Lock error of one mismatch sample, from short runs of the divider, comparator and DAC path."""

import re
import sys
from pathlib import Path

import numpy as np

from . import decks, environment, measure

PERIOD = 3.571e-6

# vp and k = Rf/R of each range, keyed by wide
RANGES = {1: (0.600, 5 / 6), 0: (0.760, 3 / 8)}

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR_DECK = ROOT / "benches" / "mismatch_comparator.sp"
DAC_DECK = ROOT / "benches" / "mismatch_dac.sp"

# Latch staircase around the DC balance, one step a clock (benches/search_path.inc). Kickback
# and the latch move the trip point up to about 0.6 mV from the DC balance at ff_hot, so the
# staircase spans 0.78 mV either side. A sample whose trip point lies outside it (one in 50 at
# ff_hot) runs again with the staircase moved by SHIFT toward it.
STAIR_STEPS = 32
STAIR_STEP = 0.05e-3
SHIFT = 1.5e-3

# DAC operating points a sample may take while it brackets the lock code (typically two or
# three), after the first; the DAC deck's loop runs 1 + MAX_WALK times
MAX_WALK = 12

# The kit's model check stays on, as in every sign-off run.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"

LEVEL = re.compile(r"^level (\S+) (\S+)$", re.M)
LOW = re.compile(r"^low (\S+) (\S+)$", re.M)
REFERENCE = re.compile(r"^reference (\S+) (\S+)$", re.M)


class MismatchError(Exception):
    pass


class StaircaseMissed(MismatchError):
    """The trip point lies outside the staircase, below it (direction -1) or above it (+1)."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


def nominal_code(vdd, wide):
    """Code whose high level is nominally the first above VDD/2."""
    vp, k = RANGES[wide]
    code = int(np.ceil((vdd / 2 / vp - 1) * 256 / k - 0.5))
    return min(max(code, 0), 255)


def stair_offsets():
    return (np.arange(STAIR_STEPS) - (STAIR_STEPS - 1) / 2) * STAIR_STEP


def staircase_threshold(offsets, below):
    """Midpoint of the first step at which the comparator stops reporting below.

    The controller stops stepping at its first "not below", so a later flip back is ignored.
    """
    offsets = np.asarray(offsets, dtype=float)
    below = np.asarray(below, dtype=bool)
    if offsets.shape != below.shape or len(offsets) < 2:
        raise MismatchError("the staircase needs one decision a step and at least two steps")
    if np.any(np.diff(offsets) <= 0):
        raise MismatchError("the staircase must rise")
    if not below[0]:
        raise StaircaseMissed("the comparator is not below at the bottom of the staircase", -1)
    first = int(np.argmin(below))
    if below[first]:
        raise StaircaseMissed("the comparator stays below over the whole staircase", +1)
    return (offsets[first - 1] + offsets[first]) / 2


def guard_rise(trip, guard_trip):
    """Rise of the vdiv level that sets below when guard goes high.

    Trip points are Vref - vdiv at the flip, so a higher vdiv threshold shows as a lower trip point.
    """
    return trip - guard_trip


def lock_code(codes, high, target):
    """First code whose level with search high lies above target.

    The levels may come in any order but must bracket the lock: the code found and the one below it
    (at or under the target) both measured, unless the lock is code 0 or the search clips at 255.
    """
    codes = np.asarray(codes)
    high = np.asarray(high, dtype=float)
    if codes.shape != high.shape or len(codes) < 1:
        raise MismatchError("the search needs a level for each code it printed")
    order = np.argsort(codes)
    codes, high = codes[order], high[order]
    if np.any(np.diff(codes) == 0):
        raise MismatchError("a code was printed twice")
    if np.any(np.diff(high) <= 0):
        raise MismatchError("the DAC levels printed do not rise with the code")
    level = dict(zip(codes.tolist(), high.tolist()))
    above = [code for code in codes.tolist() if level[code] > target]
    if not above:
        if 255 in level:
            return 255
        raise MismatchError(f"no code up to {codes[-1]} lies above the target, so the search stopped too low")
    code = above[0]
    if code == 0:
        return 0
    if code - 1 not in level:
        raise MismatchError(f"code {code} lies above the target but code {code - 1} was not measured")
    return int(code)


def lock_error(codes, high, low_code, low, target, vdd):
    """Vref with search low at the lock code, minus VDD/2, in volts.

    The deck takes Vref with search low at the code that it found itself, so that code must agree.
    """
    code = lock_code(codes, high, target)
    if code != low_code:
        raise MismatchError(f"Vref with search low was taken at code {low_code}, but the lock code is {code}")
    return code, float(low) - vdd / 2


def comparator_deck(directory, header, netlist, shift=0.0, guard_shift=0.0):
    """The comparator deck's text for this sample, its staircases moved by shift and guard_shift (V)."""
    return decks.prepare(COMPARATOR_DECK, directory, header, netlist, ROOT,
                         {"shift": f"{shift:.6e}", "guard_shift": f"{guard_shift:.6e}"})


def dac_deck(directory, header, netlist, vdd, wide, target):
    """The DAC deck's text, walking from the nominal code toward target (V) until the lock code is bracketed."""
    vp, k = RANGES[wide]
    params = {"first_code": nominal_code(vdd, wide), "target": f"{target:.9f}", "lsb": f"{vp * k / 256:.9e}"}
    return decks.prepare(DAC_DECK, directory, header, netlist, ROOT, params)


def run(directory, name, text):
    (directory / ".spiceinit").write_text(SPICEINIT)
    return decks.ngspice(directory, name, text, MismatchError)


def _values(output, wanted):
    return decks.echoed(output, wanted, MismatchError)


def _comparator_values(output, vdd):
    values = _values(output, ["supply", "vdiv", "check_first", "balance", "guard_balance", "below0", "guard_below0"])
    if abs(values["supply"] - vdd) > 1e-6:
        raise MismatchError(f"the deck ran at {values['supply']} V, not {vdd} V")
    return values


def _decisions(values, prefix):
    """The staircase's decisions, "not below" after the step where the deck stopped.

    The deck stops at the first "not below", so its decisions must run unbroken from the
    first step and end either there or at the top of the staircase.
    """
    decisions = []
    while f"{prefix}below{len(decisions)}" in values:
        decisions.append(values[f"{prefix}below{len(decisions)}"] > values["supply"] / 2)
    if len(decisions) > STAIR_STEPS:
        raise MismatchError(f"the {prefix}staircase printed {len(decisions)} decisions, more than its {STAIR_STEPS} steps")
    if len(decisions) < STAIR_STEPS and decisions[-1]:
        raise MismatchError(f"the {prefix}staircase stopped after {len(decisions)} steps while still below")
    if False in decisions[:-1]:
        raise MismatchError(f"the {prefix}staircase went on after a decision that read not below")
    return decisions + [False] * (STAIR_STEPS - len(decisions))


def comparator_figures(output, vdd, shift=0.0, guard_shift=0.0):
    """Trip points (Vref - vdiv at the flip) with guard low and high, and the divider's own level."""
    values = _comparator_values(output, vdd)

    def trip_point(prefix, moved):
        threshold = staircase_threshold(stair_offsets(), _decisions(values, prefix))
        return values[f"{prefix}balance"] + moved + threshold - values["vdiv"]

    return {
        "vdiv": values["vdiv"],
        "check_first": values["check_first"],
        "trip": trip_point("", shift),
        "guard_trip": trip_point("guard_", guard_shift),
    }


def missed_directions(output, vdd):
    """The side on which the staircases with guard low and high missed their trip points, 0 where they did not."""
    values = _comparator_values(output, vdd)
    directions = []
    for prefix in ("", "guard_"):
        try:
            staircase_threshold(stair_offsets(), _decisions(values, prefix))
            directions.append(0)
        except StaircaseMissed as missed:
            directions.append(missed.direction)
    return directions


def check_reference(output, nominal, runs):
    """Every operating point of the DAC run holds vp at its tap and the tap near its nominal value."""
    points = REFERENCE.findall(output)
    if len(points) != runs:
        raise MismatchError(f"{len(points)} operating points printed vp, not {runs}")
    for vp, tap in points:
        try:
            vp, tap = float(vp), float(tap)
        except ValueError:
            raise MismatchError("vp was not measured at an operating point") from None
        if measure.false_operating_point(vp, tap, nominal):
            raise MismatchError(f"an operating point settled with vp at {vp:.4f} V and the tap at {tap:.4f} V, a false state")


def dac_levels(output, comparator, nominal=None):
    """Codes and Vref with search high, and Vref with search low at the lock code, after checking that the search path drew as before.

    comparator is None for a DAC run at another supply or temperature, which has no comparator run to match.
    """
    levels = LEVEL.findall(output)
    if nominal is not None:
        check_reference(output, nominal, len(levels) + 1)
    if comparator is not None:
        values = _values(output, ["vdiv", "check_first"])
        for name in ("vdiv", "check_first"):
            if abs(values[name] - comparator[name]) > 1e-5:
                raise MismatchError(f"{name} differs between the two runs, so the draws of the search path differ")
    lows = LOW.findall(output)
    if not 1 <= len(levels) <= MAX_WALK + 1:
        raise MismatchError(f"{len(levels)} DAC levels were printed, not 1 to {MAX_WALK + 1}")
    if len(lows) != 1:
        raise MismatchError(f"{len(lows)} levels with search low were printed, not one")
    try:
        codes = np.array([int(round(float(code))) for code, _ in levels])
        high = np.array([float(level) for _, level in levels])
        low_code, low = int(round(float(lows[0][0]))), float(lows[0][1])
    except ValueError:
        raise MismatchError("a DAC level was not measured") from None
    if len(set(codes.tolist())) != len(codes):
        raise MismatchError("the search measured a code twice")
    return codes, high, low_code, low


def figures(comparator, levels, vdd):
    target = comparator["vdiv"] + comparator["trip"]
    code, error = lock_error(*levels, target, vdd)
    divider = comparator["vdiv"] - vdd / 2
    return {
        "lock_error_mv": error * 1e3,
        "guard_mv": guard_rise(comparator["trip"], comparator["guard_trip"]) * 1e3,
        "trip_mv": comparator["trip"] * 1e3,
        "divider_error_mv": divider * 1e3,
        "dac_error_mv": (error - divider - comparator["trip"]) * 1e3,
        "lock_code": code,
    }


def comparator_trips(directory, header, netlist, vdd):
    """Trip points from the comparator run, run again once with a staircase moved where it missed them."""
    output = run(directory, "comparator", comparator_deck(directory, header, netlist))
    try:
        return comparator_figures(output, vdd)
    except StaircaseMissed:
        shifts = [direction * SHIFT for direction in missed_directions(output, vdd)]
        deck = comparator_deck(directory, header, netlist, *shifts)
        return comparator_figures(run(directory, "comparator_shifted", deck), vdd, *shifts)


def main():
    try:
        directory = environment.folder()
        vdd = environment.number("SIGNOFF_VDD")
        wide = environment.range_pin()
        header, netlist = environment.text("SIGNOFF_HEADER"), environment.text("SIGNOFF_NETLIST")
        comparator = comparator_trips(directory, header, netlist, vdd)
        target = comparator["vdiv"] + comparator["trip"]
        output = run(directory, "dac", dac_deck(directory, header, netlist, vdd, wide, target))
        levels = dac_levels(output, comparator, RANGES[wide][0])
        results = figures(comparator, levels, vdd)
    except (MismatchError, decks.DeckError, environment.SettingError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
