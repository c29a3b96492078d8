"""Figures taken from simulated waveforms and frequency responses."""

import numpy as np


class MeasureError(Exception):
    pass


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasureError("waveforms must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise MeasureError("a waveform needs at least two points")
    return arrays


def crossing(time, signal, level, rising=True, after=None):
    """First time the signal crosses level in the given direction, linearly interpolated."""
    time, signal = _checked(np.real(time), np.real(signal))
    above = signal >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if not len(edges):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g}" + (f" after {after:g}" if after is not None else ""))
    index = edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def lock_time(time, reset, done, level):
    """Delay from the release of reset (its rising edge) to the rise of done."""
    release = crossing(time, reset, level)
    return crossing(time, done, level, after=release) - release


# A DC solve of the reference path once settled with vp near 1.21 V. Such a point shows as vp
# away from its tap or the tap away from its nominal value.
BUFFER_LIMIT = 10e-3
TAP_LIMIT = 0.1


def false_operating_point(vp, tap, nominal):
    """True where vp lies more than 10 mV from its tap or the tap more than 10 % from its nominal value."""
    vp, tap = np.asarray(vp, dtype=float), np.asarray(tap, dtype=float)
    return (np.abs(vp - tap) > BUFFER_LIMIT) | (np.abs(tap / nominal - 1) > TAP_LIMIT)


def settling_time(time, signal, start, final, band):
    """Time after start until the signal last leaves final +- band; 0 when it never leaves."""
    time, signal = _checked(np.real(time), np.real(signal))
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"settling starts at {start:g}, outside the run ({time[0]:g} to {time[-1]:g})")
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(signal - final) > band))
    if not len(outside):
        return 0.0
    index = outside[-1]
    if index == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the run")
    # the crossing back into the band, linearly interpolated
    level = final + band if signal[index] > final else final - band
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)


def average(time, signal, start, stop):
    """Time-weighted mean over [start, stop], on the simulator's uneven steps."""
    time, signal = _checked(np.real(time), np.real(signal))
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def gain_at(frequency, response, at):
    """|response| at one frequency, interpolated in log frequency and dB."""
    frequency, response = _checked(np.real(frequency), response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("a response of exactly zero has no level in dB")
    decibels = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
    return float(decibels)


def psrr_db(frequency, output, supply, at=217.0):
    """Supply rejection at one frequency: the supply's level over the output's, in dB (positive is good)."""
    frequency, output, supply = _checked(np.real(frequency), output, supply)
    return gain_at(frequency, supply, at) - gain_at(frequency, output, at)


def phase_margin(frequency, loop_gain):
    """Phase margin of a loop gain T (negative feedback, T positive at DC) at its unity-gain crossing."""
    frequency, loop_gain = _checked(np.real(frequency), loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    below = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not len(below):
        raise MeasureError("the loop gain never falls through 0 dB")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the feedback is not negative there")
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + np.degrees(crossing_phase))


def worst(values, minimum=None, maximum=None):
    """The value with the least margin to its limits (the most negative margin when it fails)."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst of")
    if minimum is None and maximum is None:
        raise MeasureError("a worst case needs a limit")
    if any(np.isnan(values)):
        raise MeasureError("a figure is not a number")

    def margin(value):
        return min(value - minimum if minimum is not None else np.inf, maximum - value if maximum is not None else np.inf)

    return min(values, key=margin)


def print_figures(results, digits=6):
    """Figures on stdout as "name = value", as signoff reads them."""
    for name, value in results.items():
        print(f"{name} = {float(value):.{digits}g}" if isinstance(value, float) else f"{name} = {value}")
