"""Lock error of one mismatch sample, from short runs of the divider, comparator and DAC path."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, measure

PERIOD = 3.571e-6

# vp and k = Rf/R of each range, keyed by wide
RANGES = {1: (0.600, 5 / 6), 0: (0.760, 3 / 8)}

# comparator DC sweep around vdiv
SWEEP = 8e-3
SWEEP_STEP = 0.5e-3

# latch staircase around the DC balance, one step a clock
# Kickback and the latch move the trip point up to about 0.6 mV from the DC balance at ff_hot,
# so the staircase spans 0.78 mV either side. A sample whose trip point lies outside it (one in
# 50 at ff_hot) runs again with the staircase moved by SHIFT toward it.
STAIR_STEPS = 32
STAIR_STEP = 0.05e-3
SETTLE_CLOCKS = 3
SHIFT = 1.5e-3

# The staircase's decisions came out the same at 10 ns and 100 ns steps (tt, one sample),
# and the longer step roughly halves the transient.
MAX_STEP = 100e-9

# DAC operating points a sample may take while it brackets the lock code (typically two or three)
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


def _set_code():
    """Control lines that put the code held in the variable code on the code sources.

    Vectors live in the plot of the analysis that made them, so values that must outlive the next op
    are kept in variables (set) rather than vectors (let).
    """
    lines = ["let rest = $code"]
    for bit in range(8):
        lines += [
            "let bit = (rest - 2*floor(rest/2))*$supply",
            f"alter vcode{bit} dc = $&bit",
            "let rest = floor(rest/2)",
        ]
    return "\n".join(lines)


def _stair_source():
    offsets = stair_offsets()
    points, previous = [], 0.0
    for index, offset in enumerate(offsets):
        time = (SETTLE_CLOCKS + index) * PERIOD
        points.append(f"{time:.6e} {previous:.6e} {time + 2e-9:.6e} {offset:.6e}")
        previous = offset
    return " ".join(points)


def _staircase(prefix):
    stop = (SETTLE_CLOCKS + STAIR_STEPS + 0.5) * PERIOD
    lines = [f"tran 10n {stop:.6e} 0 {MAX_STEP:.0e}"]
    for index in range(STAIR_STEPS):
        time = (SETTLE_CLOCKS + index + 1) * PERIOD - 20e-9
        lines.append(f"meas tran {prefix}below{index} find v(below) at={time:.6e}")
        lines.append(f'echo "fig {prefix}below{index} = $&{prefix}below{index}"')
    return "\n".join(lines)


def _balance(name):
    """DC sweep of the comparator's Vref input for the level at which the preamplifier balances."""
    return f"""let low = $vdiv_dc - {SWEEP}
let high = $vdiv_dc + {SWEEP}
dc vbalance $&low $&high {SWEEP_STEP}
let spread = v(xcmp.second_div) - v(xcmp.second_ref)
meas dc {name} when spread=0
echo "fig {name} = $&{name}"
set {name} = $&{name}"""


# Printed by both runs. Equal values show that the comparator and divider drew the same mismatch in each.
CHECK = """let value = v(xcmp.first_div) - v(xcmp.first_ref)
echo "fig check_first = $&value"
let value = v(vdiv)
set vdiv_dc = $&value
echo "fig vdiv = $vdiv_dc"
let value = v(vdd)
set supply = $&value
echo "fig supply = $supply"
"""


# Bandgap, buffer and DAC core into the driver's load, with the comparator's bias as its load.
REFERENCE_PATH = """* reference path
Xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
Xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
Xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
Vsettling settling 0 0
Xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search_dac wide_q vref fanref_dac_core
Cvref vref 0 100p

* the comparator's bias input, as the bandgap sees it
XMbias_load bias_load bias_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vbias_load bias_load ibias_cmp 0
"""


def _search_path(header, netlist):
    """Divider and comparator, the comparator reading a staircase copy of Vref.

    Both runs of a sample start with exactly these instances in this order, because ngspice draws
    mismatch in instance order and the DAC path added behind them must not move their draws.
    """
    bits = "\n".join(
        f"Vcode{bit} code{bit}_src 0 0\nRcode{bit} code{bit}_src code{bit} 1k" for bit in range(8)
    )
    return f"""* mismatch sample
.include {header}
.include {netlist}
.options reltol=1e-4

Vdd vdd 0 {{vdd}}

* 2 uA sink standing for the bandgap output
Iref vdd bias_ref 2u
XMref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controller outputs through their drivers' resistance
{bits}
Vsearch search_src 0 {{vdd}}
Rsearch search_src search 1k
Vguard guard_src 0 0
Rguard guard_src guard 1k
Vsearch_dac search_dac_src 0 {{vdd}}
Rsearch_dac search_dac_src search_dac 1k
Vwide wide_src 0 {{wide*vdd}}
Rwide wide_src wide_q 1k

* clock, high (latch in reset) at the operating point
Vclk clk_src 0 PULSE({{vdd}} 0 {PERIOD / 2:.6e} 2n 2n {PERIOD / 2 - 2e-9:.6e} {PERIOD:.6e})
Rclk clk_src clk 1k
Cclk clk 0 10f

* search path
Xdiv vdd 0 search vdiv fanref_divider
Cvdiv vdiv 0 20f
Vbalance balance 0 {{vdd/2}}
Vstair stair balance PWL(0 0 {_stair_source()})
Cstair stair 0 100p
Rsense stair cmp_ref 1k
Xcmp vdd 0 vdiv cmp_ref clk search guard ibias below fanref_comparator
Cbelow below 0 10f
"""


def comparator_deck(header, netlist, shift=0.0, guard_shift=0.0):
    return f"""{_search_path(header, netlist)}
.control
op
{CHECK}
* guard low
{_balance("balance")}
let centre = $balance + {shift:.6e}
alter vbalance dc = $&centre
{_staircase("")}

* guard high
alter vguard dc = $supply
{_balance("guard_balance")}
let centre = $guard_balance + {guard_shift:.6e}
alter vbalance dc = $&centre
{_staircase("guard_")}
.endc
.end
"""


def dac_deck(header, netlist, vdd, wide, target):
    """Levels of the DAC path with search high until the lock code is bracketed, then with search low.

    The nominal code comes first, and the first code above the target is predicted from it and the
    nominal LSB. The walk then steps one code at a time from the last code measured toward the
    target, so a prediction that lands on either side of the lock code is bracketed from there.
    """
    code = nominal_code(vdd, wide)
    vp, k = RANGES[wide]
    lsb = vp * k / 256
    return f"""{_search_path(header, netlist)}
{REFERENCE_PATH}
.control
* the nominal code first, whose operating point also serves the check
set supply = {vdd}
set code = {code}
{_set_code()}
op
echo "reference $&v(vp) $&v(vp_tap)"
{CHECK}
let value = v(vref)
echo "level $code $&value"
* below: highest code measured at or under the target; above: lowest code measured over it
set below = -1
set above = 256
if value > {target:.9f}
  set above = $code
else
  set below = $code
end
let predicted = {code} + ceil(({target:.9f} - value)/{lsb:.9e})
if predicted < 0
  let predicted = 0
end
if predicted > 255
  let predicted = 255
end
set predicted = $&predicted

* rising: the last code measured lay at or under the target, so the walk goes up
set rising = 0
if value <= {target:.9f}
  set rising = 1
end
set searching = 1
repeat {MAX_WALK}
  if ($above - $below eq 1) | ($above eq 0) | ($below eq 255)
    set searching = 0
  end
  if $searching eq 1
    let next = $above - 1
    if $rising eq 1
      let next = $below + 1
    end
    if ($predicted > $below) & ($predicted < $above)
      let next = $predicted
    end
    set code = $&next
{_set_code()}
    op
    echo "reference $&v(vp) $&v(vp_tap)"
    let value = v(vref)
    echo "level $code $&value"
    if value > {target:.9f}
      set above = $code
      set rising = 0
    else
      set below = $code
      set rising = 1
    end
  end
end

* search low at the lock code, where the search stops
set code = $above
if $above eq 256
  set code = 255
end
{_set_code()}
alter vsearch_dac dc = 0
op
echo "reference $&v(vp) $&v(vp_tap)"
let value = v(vref)
echo "low $code $&value"
.endc
.end
"""


def run(directory, name, text):
    (directory / ".spiceinit").write_text(SPICEINIT)
    return decks.ngspice(directory, name, text, MismatchError)


def _values(output, wanted):
    return decks.echoed(output, wanted, MismatchError)


def _comparator_values(output, vdd):
    wanted = ["supply", "vdiv", "check_first", "balance", "guard_balance"]
    wanted += [f"{prefix}below{index}" for prefix in ("", "guard_") for index in range(STAIR_STEPS)]
    values = _values(output, wanted)
    if abs(values["supply"] - vdd) > 1e-6:
        raise MismatchError(f"the deck ran at {values['supply']} V, not {vdd} V")
    return values


def _decisions(values, prefix):
    return [values[f"{prefix}below{index}"] > values["supply"] / 2 for index in range(STAIR_STEPS)]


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
    """Codes and Vref with search high, and Vref with search low at the lock code, after checking that the search path drew as before."""
    levels = LEVEL.findall(output)
    if nominal is not None:
        check_reference(output, nominal, len(levels) + 1)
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
    output = run(directory, "comparator", comparator_deck(header, netlist))
    try:
        return comparator_figures(output, vdd)
    except StaircaseMissed:
        shifts = [direction * SHIFT for direction in missed_directions(output, vdd)]
        deck = comparator_deck(header, netlist, *shifts)
        return comparator_figures(run(directory, "comparator_shifted", deck), vdd, *shifts)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wide = int(round(float(os.environ["SIGNOFF_WIDE"])))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        comparator = comparator_trips(directory, header, netlist, vdd)
        target = comparator["vdiv"] + comparator["trip"]
        output = run(directory, "dac", dac_deck(header, netlist, vdd, wide, target))
        levels = dac_levels(output, comparator, RANGES[wide][0])
        results = figures(comparator, levels, vdd)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
