"""Noise at the comparator's decision, estimated from one .noise run of the connected search path."""

import argparse
import bisect
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import decks, environment, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
DECK = Path("benches/decision_noise.sp")

# 20 Hz is about 1/(2 pi 7.3 ms), so drift within one long window counts.
START_HZ = 20.0
FLICKER_TOP_HZ = 2e3

# The model's processes start a decade below the printed band, so that drift
# slower than one window still moves the lock from search to search.
MODEL_START_HZ = 1.0
FIT_POINTS = 2000

# The top decade of the sweep must hold under 1 % of the noise power, or the
# path's bandwidth is not inside the sweep and the figure would be cut short.
TAIL_SHARE = 0.01

# A preamplifier driven far from balance has lost its gain.
SPREAD_LIMIT = 0.1

# The device densities must add up to the total this closely at every point.
SPLIT_TOLERANCE = 0.01

# top-level instances of the deck by the part of the budget they belong to
PARTS = {
    "xbandgap": "vref",
    "xbuffer": "vref",
    "xdac": "vref",
    "xdivider": "divider",
    "xcomparator": "comparator",
}


class NoiseError(Exception):
    pass


# integration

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


def density_at(frequency, density, at):
    frequency, power = _segments(frequency, density)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.sqrt(_at(frequency, power, at)))


def gain(frequency, output, referred, at=START_HZ):
    """The preamplifier's gain at one frequency, onoise over inoise there."""
    output = np.real(np.asarray(output))
    referred = np.real(np.asarray(referred))
    if len(referred) != len(output) or not np.all(referred > 0):
        raise NoiseError("the input-referred spectrum is missing or zero")
    found = density_at(frequency, output, at) / density_at(frequency, referred, at)
    if not found > 1:
        raise NoiseError(f"the preamplifier's gain is {found:.3g}, so it is not amplifying")
    return found


def bandwidth(frequency, output, referred):
    """First frequency where the gain has fallen 3 dB below its value at 20 Hz."""
    frequency = np.real(np.asarray(frequency))
    low = gain(frequency, output, referred)
    response = np.real(np.asarray(output)) / np.real(np.asarray(referred))
    below = np.flatnonzero((response < low / np.sqrt(2)) & (frequency > START_HZ))
    if not len(below):
        raise NoiseError("the preamplifier's gain does not fall 3 dB inside the sweep")
    index = below[0]
    f1, f2, g1, g2 = frequency[index - 1], frequency[index], response[index - 1], response[index]
    level = low / np.sqrt(2)
    return float(np.exp(np.log(f1) + np.log(f2 / f1) * (level - g1) / (g2 - g1)))


def input_referred(frequency, output, referred, start=START_HZ):
    """Output rms over the sweep divided by the gain at 20 Hz, and that gain.

    Dividing the band-limited output keeps the preamplifier's own roll-off as the bandwidth,
    which an integral of inoise would lose.
    """
    found = gain(frequency, output, referred)
    return float(band_rms(frequency, output, start) / found), float(found)


# the deck's operating point

def figures(output):
    names = ["settled", "code", "supply", "range", "lsb", "vp", "vp_tap", "vref", "vdiv", "strobe", "spread"]
    return decks.echoed(output, names, NoiseError)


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
    if values["settled"] != 1:
        raise NoiseError(f"the deck found no lock code, it stopped at code {values['code']:g}")
    above = values["vref"] - values["vdiv"]
    if abs(above) > values["lsb"] * 0.55:
        raise NoiseError(f"Vref lies {above * 1e3:.3f} mV above vdiv at code {values['code']:g}, not within half an LSB "
                         f"({values['lsb'] * 1e3:.3f} mV) as at the decisions of the quiet window")
    if abs(values["spread"]) > SPREAD_LIMIT:
        raise NoiseError(f"the preamplifier's outputs differ by {values['spread'] * 1e3:.1f} mV, so it is not near balance")


# the run's spectra

def spectrum(path, *names):
    try:
        plot = rawfile.read_plot(path, "Noise Spectral")
        return [np.real(plot[name]) for name in ("frequency", *names)]
    except rawfile.RawFileError as error:
        raise NoiseError(str(error)) from None


def _owner(name):
    """Top-level instance of one device density, or "" for the deck's own parts."""
    head, _, rest = name.partition(".")
    if head == "onoise":
        rest = rest.partition(".")[2]
    return rest.split(".")[0] if rest else ""


def sources(plot):
    """Output density of each part of the budget (vref, divider, comparator, bench), from the device densities.

    ngspice writes every device's total and its noise sources beside it, so only the names
    that no other name extends are added up, and they must add up to onoise_spectrum.
    """
    names = sorted(name for name in plot.vectors if name.startswith("onoise") and name != "onoise_spectrum")
    if not names:
        raise NoiseError("the noise plot has no device densities")
    leaves = []
    for name in names:
        index = bisect.bisect_right(names, name)
        extended = False
        while index < len(names) and names[index].startswith(name) and not extended:
            extended = names[index][len(name)] in "._"
            index += 1
        if not extended:
            leaves.append(name)
    total = np.real(plot["onoise_spectrum"])
    parts = {}
    for name in leaves:
        part = PARTS.get(_owner(name), "bench")
        parts[part] = parts.get(part, 0.0) + np.real(plot.vectors[name]) ** 2
    summed = np.sqrt(sum(parts.values()))
    if not np.all(total > 0) or np.max(np.abs(summed / total - 1)) > SPLIT_TOLERANCE:
        raise NoiseError("the device densities do not add up to the total output noise")
    missing = [part for part in ("vref", "divider", "comparator") if part not in parts]
    if missing:
        raise NoiseError("no device density of " + ", ".join(missing))
    return {part: np.sqrt(power) for part, power in parts.items()}


def parts(frequency, output, referred, by_source):
    """Printed figures in µV at the input, from the densities at the preamplifier's output."""
    found = gain(frequency, output, referred)
    top = float(frequency[-1])
    total = band_rms(frequency, output)
    vref = by_source["vref"]
    return {
        "noise_estimate_uv": total / found * 1e6,
        "flicker_estimate_uv": integrate(frequency, output, START_HZ, FLICKER_TOP_HZ) / found * 1e6,
        "white_estimate_uv": integrate(frequency, output, FLICKER_TOP_HZ, top) / found * 1e6,
        "vref_flicker_estimate_uv": integrate(frequency, vref, START_HZ, FLICKER_TOP_HZ) / found * 1e6,
        "vref_white_estimate_uv": integrate(frequency, vref, FLICKER_TOP_HZ, top) / found * 1e6,
        "divider_estimate_uv": integrate(frequency, by_source["divider"], START_HZ, top) / found * 1e6,
        "comparator_estimate_uv": integrate(frequency, by_source["comparator"], START_HZ, top) / found * 1e6,
        "preamp_gain": found,
        "preamp_bandwidth_mhz": bandwidth(frequency, output, referred) / 1e6,
    }


# the model's processes

def lorentzian(frequency, pole):
    """One-sided density of a first-order process of unit power with its pole at pole Hz."""
    return 2 / (np.pi * pole) / (1 + (frequency / pole) ** 2)


def processes(frequency, density, start=MODEL_START_HZ):
    """First-order processes whose sum has the spectrum's shape: rms (V) and pole (Hz) of each.

    There is one a decade, with its pole at the decade's foot (1 Hz, 10 Hz, ...). Their powers
    are fitted by non-negative least squares to the power per log-frequency interval from start
    to the sweep's end, and then scaled together so that they hold exactly the spectrum's power
    from start. A 1/f spectrum then gives each decade its own power, and a single pole on a
    decade's foot comes back as that one process.
    """
    frequency, power = _segments(frequency, density)
    if frequency[0] > start * (1 + 1e-9):
        raise NoiseError(f"the spectrum starts at {frequency[0]:g} Hz, above the model's {start:g} Hz")
    total = band_rms(frequency, density, start) ** 2
    count = int(np.floor(np.log10(frequency[-1] / start) + 1e-9))
    if count < 1:
        raise NoiseError("the spectrum spans less than a decade")
    poles = start * 10.0 ** np.arange(count)

    grid = np.geomspace(start, frequency[-1], FIT_POINTS)
    target = np.array([_at(frequency, power, at) for at in grid]) * grid
    scale = np.max(target)
    basis = np.array([lorentzian(grid, pole) * grid for pole in poles]).T / scale
    norm = np.linalg.norm(basis, axis=0)
    weights, _ = nnls(basis / norm, target / scale)
    weights = weights / norm
    if not np.sum(weights) > 0:
        raise NoiseError("no process fits the spectrum")
    weights *= total / np.sum(weights)
    return np.sqrt(weights), poles


def model_values(frequency, referred_density):
    """Parameter file entries of the model's noise, index k for the decade from 10^k Hz."""
    sigma, pole = processes(frequency, referred_density)
    return {"noise_sigma": dict(enumerate(sigma.tolist())), "noise_pole": dict(enumerate(pole.tolist()))}


# the bench

@dataclass
class Estimate:
    figures: dict
    frequency: np.ndarray
    referred: np.ndarray
    code: int


def decision_noise(folder, header, netlist, root, vdd, wide):
    """Noise at the decision from one .noise run, input-referred, with its spectrum for the model.

    ngspice has no periodic noise analysis, so this is an estimate from .noise at one operating
    point of the searching circuit: the lock code, search high, guard low and the clock high, so
    the latch is in reset as in the half period before a decision and its own noise while it
    regenerates is not in the figure. The output is the preamplifier's differential output, so
    its bandwidth filters Vref's and the divider's noise as the latch sees it. Every density is
    referred to the input by the gain at 20 Hz.
    """
    folder = Path(folder)
    output = decks.run(DECK, folder, header, netlist, root)
    values = figures(output)
    check_state(values, vdd, wide)
    try:
        plot = rawfile.read_plot(folder / "decision_noise.raw", "Noise Spectral")
        frequency = np.real(plot["frequency"])
        total = np.real(plot["onoise_spectrum"])
        referred = np.real(plot["inoise_spectrum"])
    except rawfile.RawFileError as error:
        raise NoiseError(str(error)) from None
    results = parts(frequency, total, referred, sources(plot))
    found = results["preamp_gain"]
    return Estimate(results, frequency, total / found, int(values["code"]))


def write_spectrum(path, frequency, density):
    lines = ["# frequency (Hz) and decision noise referred to the comparator's input (V/sqrt(Hz)), estimate from .noise"]
    lines += [f"{float(f)!r} {float(d)!r}" for f, d in zip(np.asarray(frequency, float), np.asarray(density, float))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no spectrum")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise NoiseError(f"{path}: a line needs a frequency and a density")
    _segments(table[:, 0], table[:, 1])
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = environment.folder()
        vdd = environment.number("SIGNOFF_VDD")
        header = environment.text("SIGNOFF_HEADER")
        netlist = environment.text("SIGNOFF_NETLIST")

        # No row names a range for this bench, so without --at wide it takes the narrow range,
        # where the budget is set, and gives the header the parameter the deck needs.
        if "SIGNOFF_WIDE" in os.environ:
            wide = environment.range_pin()
        else:
            wide = 0
            header = folder / "header_narrow.spice"
            header.write_text(f".include {os.environ['SIGNOFF_HEADER']}\n.param wide=0\n")

        estimate = decision_noise(folder, header, netlist, ROOT, vdd, wide)
        write_spectrum(folder / "decision_noise.txt", estimate.frequency, estimate.referred)
    except (environment.SettingError, NoiseError, decks.DeckError) as error:
        print(f"decision_noise: {error}", file=sys.stderr)
        return 1
    print(f"estimates from .noise at {vdd:g} V, {'wide' if wide else 'narrow'} range, code {estimate.code}, referred "
          f"to the comparator's input; flicker 20 Hz to 2 kHz, white above 2 kHz")
    measure.print_figures(estimate.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
