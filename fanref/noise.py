"""Noise at the comparator's decision, estimated from .noise runs of the search path."""

from pathlib import Path

import numpy as np

from . import decks, measure, rawfile

DECK = Path("benches/decision_noise.sp")

# 20 Hz is about 1/(2 pi 7.3 ms), so drift within one long window counts.
START_HZ = 20.0

# The top decade of each sweep must hold under 1 % of the noise power, or the
# path's bandwidth is not inside the sweep and the figure would be cut short.
TAIL_SHARE = 0.01

# At balance the preamplifier's outputs are equal to within this.
SPREAD_LIMIT = 1e-3



class NoiseError(Exception):
    pass


def _segments(frequency, density):
    frequency = np.asarray(np.real(frequency), dtype=float)
    density = np.asarray(np.real(density), dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs at least two points and one density a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum's frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return frequency, density**2


def _power(f1, f2, s1, s2):
    """Integral of a power density that runs as a power of f between two points."""
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    ratio = f2 / f1
    exponent = np.log(s2 / s1) / np.log(ratio)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * np.log(ratio)
    return s1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)


def _at(frequency, power, at):
    """Power density at one frequency, interpolated in log-log between the two points around it."""
    index = int(np.clip(np.searchsorted(frequency, at) - 1, 0, len(frequency) - 2))
    f1, f2, s1, s2 = frequency[index], frequency[index + 1], power[index], power[index + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (at - f1) / (f2 - f1)
    return float(np.exp(np.log(s1) + np.log(s2 / s1) * np.log(at / f1) / np.log(f2 / f1)))


def integrate(frequency, density, start, stop):
    """rms of a noise density (units/sqrt(Hz)) over [start, stop] in Hz.

    Between points the power density is taken as a power of frequency, which is exact for white
    and 1/f noise and close on a roll-off even at five points a decade.
    """
    frequency, power = _segments(frequency, density)
    # a sweep's printed end points may differ from the limits in the last digits
    start = max(start, frequency[0]) if start > frequency[0] * (1 - 1e-9) else start
    stop = min(stop, frequency[-1]) if stop < frequency[-1] * (1 + 1e-9) else stop
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise NoiseError(f"{start:g} to {stop:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    values = np.concatenate(([_at(frequency, power, start)], power[inside], [_at(frequency, power, stop)]))
    total = sum(_power(points[i], points[i + 1], values[i], values[i + 1]) for i in range(len(points) - 1))
    return float(np.sqrt(total))


def band_rms(frequency, density, start=START_HZ):
    """rms from start to the sweep's end, after checking that the spectrum has rolled off by then."""
    frequency = np.real(np.asarray(frequency))
    stop = float(frequency[-1])
    total = integrate(frequency, density, start, stop)
    if not total > 0:
        raise NoiseError("the spectrum holds no noise")
    top = integrate(frequency, density, max(start, stop / 10), stop)
    if (top / total) ** 2 > TAIL_SHARE:
        raise NoiseError(f"{(top / total) ** 2:.1%} of the noise lies in the sweep's top decade, so the path has not rolled off by {stop:g} Hz")
    return total


def input_referred(frequency, output, gain_density, start=START_HZ):
    """Output rms over the sweep divided by the gain at the lowest frequency.

    The gain is onoise / inoise at the first point. Dividing the band-limited output keeps the
    amplifier's own roll-off as the bandwidth, which an integral of inoise would lose.
    """
    output = np.real(np.asarray(output))
    gain_density = np.real(np.asarray(gain_density))
    if len(gain_density) != len(output) or not gain_density[0] > 0:
        raise NoiseError("the input-referred spectrum is missing or zero")
    gain = output[0] / gain_density[0]
    if not gain > 1:
        raise NoiseError(f"the preamplifier's gain is {gain:.3g}, so it is not amplifying")
    return float(band_rms(frequency, output, start) / gain), float(gain)


def figures(output):
    return decks.echoed(output, ["supply", "range", "vp", "vp_tap", "spread", "strobe"], NoiseError)


def check_state(values, vdd, wide):
    if abs(values["supply"] - vdd) > 1e-6:
        raise NoiseError(f"the deck ran at {values['supply']} V, not {vdd} V")
    if round(values["range"]) != wide:
        raise NoiseError(f"the deck ran with wide={values['range']:g}, not {wide}")
    nominal = 0.600 if wide else 0.760
    if measure.false_operating_point(values["vp"], values["vp_tap"], nominal):
        raise NoiseError(f"the operating point has vp at {values['vp']:.4f} V and the tap at {values['vp_tap']:.4f} V, a false state")
    if values["strobe"] < vdd / 2:
        raise NoiseError("the latch is not in reset, so the preamplifier's load is not the one before a decision")
    if abs(values["spread"]) > SPREAD_LIMIT:
        raise NoiseError(f"the comparator's outputs differ by {values['spread'] * 1e3:.2f} mV at vdd/2, so it is not at balance")


def spectrum(path, *names):
    try:
        plot = rawfile.read_plot(path, "Noise Spectral")
        return [np.real(plot[name]) for name in ("frequency", *names)]
    except rawfile.RawFileError as error:
        raise NoiseError(str(error)) from None


def decision_noise(folder, header, netlist, root, vdd, wide, code):
    """rms noise at the comparator's decision, input-referred, from 20 Hz to each path's bandwidth.

    ngspice has no periodic noise analysis, so every figure is an estimate from .noise at one
    operating point of the searching circuit, with the clock high:
    - divider_v: noise on vdiv from the divider with its 5 pF and the comparator as load.
    - comparator_v: the preamplifier's output noise at the latch inputs over its own bandwidth,
      divided by its gain at 20 Hz. The latch is in reset there, as in the half period before a
      decision, and its own noise while it regenerates is not in the figure.
    - vref_v: Vref's output noise from the bandgap, buffer, ladder and I/V amplifier at the given
      code with search high, into 100 pF and the comparator.
    - sigma_v: the three added as powers.
    Each output spectrum is integrated by integrate() over the sweep (20 Hz to 1 GHz), whose top
    decade must be quiet, so each path's own roll-off sets its bandwidth.
    """
    folder = Path(folder)
    output = decks.run(DECK, folder, header, netlist, root, {"code": int(code)})
    check_state(figures(output), vdd, wide)

    frequency, comparator_out, comparator_in = spectrum(folder / "noise_comparator.raw", "onoise_spectrum", "inoise_spectrum")
    comparator, _ = input_referred(frequency, comparator_out, comparator_in)
    divider = band_rms(*spectrum(folder / "noise_divider.raw", "onoise_spectrum"))
    vref = band_rms(*spectrum(folder / "noise_vref.raw", "onoise_spectrum"))
    return {
        "divider_v": float(divider),
        "comparator_v": float(comparator),
        "vref_v": float(vref),
        "sigma_v": float(np.sqrt(divider**2 + comparator**2 + vref**2)),
    }
