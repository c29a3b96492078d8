"""First-order time constants of Vref after a code step and of vdiv behind vdd."""

from pathlib import Path

import numpy as np

from . import decks, measure, rawfile

DAC_DECK = Path("benches/dac_step.sp")
DIVIDER_DECK = Path("benches/divider_lag.sp")
STEP_TIME = 5e-6

# The tail fit takes the residual between these shares of the step. Above the upper bound
# the switches' charge injection and the amplifier's slew still show, below the lower one
# the residual nears the slow drift of the switch-driver rail.
FIT_HIGH = 0.5
FIT_LOW = 0.05
FIT_POINTS = 5

# final level: mean over the last tenth of the run
FINAL_SHARE = 0.1

# The run must last this many time constants after the step.
SETTLED_TAUS = 8

# Phase up to this (rad) counts as the low-frequency lag, where a first-order phase is -w tau
# within 0.4 %.
LAG_PHASE = 0.1
LAG_POINTS = 3



class SettlingError(Exception):
    pass


def step_time_constant(time, signal, start):
    """tau of a step response from a log-linear fit of its tail.

    The residual (final - v) / (final - v at start) is fitted where it last falls from 50 % to 5 %,
    so a kick or a delay right after the step does not enter. The final level is the mean of the
    run's last tenth, which must come at least eight time constants after the step.
    """
    time = np.real(np.asarray(time, dtype=complex))
    signal = np.real(np.asarray(signal, dtype=complex))
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise SettlingError("a step response needs one value a time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SettlingError("the step response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("the time points must rise")
    if not time[0] <= start < time[-1]:
        raise SettlingError(f"the step at {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    initial = float(np.interp(start, time, signal))
    final = float(np.mean(signal[time >= time[-1] - FINAL_SHARE * (time[-1] - start)]))
    if final == initial:
        raise SettlingError("the signal does not move after the step")
    residual = (final - signal) / (final - initial)

    after = time > start
    above = np.flatnonzero(after & (residual > FIT_HIGH))
    first = above[-1] + 1 if len(above) else np.flatnonzero(after)[0]
    below = np.flatnonzero((np.arange(len(time)) >= first) & (residual < FIT_LOW))
    if not len(below):
        raise SettlingError(f"the residual never falls under {FIT_LOW:.0%} of the step")
    window = slice(first, below[0])
    if below[0] - first < FIT_POINTS or np.any(residual[window] <= 0):
        raise SettlingError("too few points in the tail to fit a time constant")
    slope, _ = np.polyfit(time[window], np.log(residual[window]), 1)
    if not slope < 0:
        raise SettlingError("the tail does not decay")
    tau = -1 / slope
    if time[-1] - start < SETTLED_TAUS * tau:
        raise SettlingError(f"the run ends {(time[-1] - start) / tau:.1f} time constants after the step, too early for its final level")
    return float(tau)


def step_delay(time, signal, start, tau, at):
    """Dead time d that makes a first-order response, exp(-(t - start - d) / tau), hold the
    measured residual at start + at. Zero where the response is already past its final level there.
    """
    time = np.real(np.asarray(time, dtype=complex))
    signal = np.real(np.asarray(signal, dtype=complex))
    if not (tau > 0 and at > 0) or not time[0] <= start < start + at <= time[-1]:
        raise SettlingError("the delay needs a positive tau and a point inside the run after the step")
    initial = float(np.interp(start, time, signal))
    final = float(np.mean(signal[time >= time[-1] - FINAL_SHARE * (time[-1] - start)]))
    if final == initial:
        raise SettlingError("the signal does not move after the step")
    residual = (final - float(np.interp(start + at, time, signal))) / (final - initial)
    if residual <= 0:
        return 0.0
    return float(min(max(at + tau * np.log(residual), 0.0), at))


def lag_time_constant(frequency, response):
    """Low-frequency lag of a response, -phase / (2 pi f), fitted where the phase is small.

    For a first-order low-pass this is its tau, and for any path it is the delay that a slow
    supply change sees.
    """
    frequency = np.real(np.asarray(frequency, dtype=complex))
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise SettlingError("a response needs one value a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise SettlingError("the response holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SettlingError("the frequencies must be positive and rise")
    if np.any(np.abs(response) == 0):
        raise SettlingError("the response is zero at some frequency")
    phase = np.unwrap(np.angle(response / response[0])) + np.angle(response[0])
    omega = 2 * np.pi * frequency
    small = np.flatnonzero(np.abs(phase) > LAG_PHASE)
    end = small[0] if len(small) else len(phase)
    if end < LAG_POINTS:
        raise SettlingError(f"fewer than {LAG_POINTS} points lie below {LAG_PHASE} rad of phase")
    tau = -np.sum(phase[:end] * omega[:end]) / np.sum(omega[:end] ** 2)
    if not tau > 0:
        raise SettlingError("the response leads instead of lagging")
    return float(tau)


def _figures(output, wanted):
    return decks.echoed(output, wanted, SettlingError)


def _check_supply(values, vdd):
    if abs(values["supply"] - vdd) > 1e-6:
        raise SettlingError(f"the deck ran at {values['supply']} V, not {vdd} V")


def _plot(path, kind):
    try:
        return rawfile.read_plot(path, kind)
    except rawfile.RawFileError as error:
        raise SettlingError(str(error)) from None


def dac_time_constant(folder, header, netlist, root, vdd, wide, code):
    """Vref's settling tau after the step from code - 1 to code with search high, in seconds.

    Transient of the bandgap, buffer and DAC core into 100 pF and the comparator, the code bits
    through 1 kOhm with 2 ns edges at 5 us, and tau from step_time_constant (a log-linear fit of
    the tail from 50 % to 5 % of the step).
    """
    code = int(code)
    if not 1 <= code <= 255:
        raise SettlingError(f"code {code} has no code below it to step from")
    folder = Path(folder)
    output = decks.run(DAC_DECK, folder, header, netlist, root, {"code": code})
    values = _figures(output, ["supply", "range", "vp", "vp_tap"])
    _check_supply(values, vdd)
    if round(values["range"]) != wide:
        raise SettlingError(f"the deck ran with wide={values['range']:g}, not {wide}")
    if measure.false_operating_point(values["vp"], values["vp_tap"], 0.600 if wide else 0.760):
        raise SettlingError(f"the operating point has vp at {values['vp']:.4f} V and the tap at {values['vp_tap']:.4f} V, a false state")
    plot = _plot(folder / "dac_step.raw", "Transient")
    return step_time_constant(plot["time"], plot["v(vref)"], STEP_TIME)


def dac_delay(folder, tau, at):
    """Dead time of the step that dac_time_constant ran in folder, matched at `at` after the step."""
    plot = _plot(Path(folder) / "dac_step.raw", "Transient")
    return step_delay(plot["time"], plot["v(vref)"], STEP_TIME, tau, at)


def divider_time_constant(folder, header, netlist, root, vdd, wide, code):
    """vdiv's lag behind vdd while searching, in seconds, from an AC run of the divider.

    The comparator is its load, biased from the bandgap, and tau is lag_time_constant of
    vdiv / vdd. The code does not reach the divider and is taken for a common signature.
    """
    folder = Path(folder)
    output = decks.run(DIVIDER_DECK, folder, header, netlist, root)
    _check_supply(_figures(output, ["supply", "vdiv"]), vdd)
    plot = _plot(folder / "divider_lag.raw", "AC")
    return lag_time_constant(plot["frequency"], plot["v(vdiv)"] / plot["v(vdd)"])
