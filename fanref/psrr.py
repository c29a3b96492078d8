"""Supply rejection of the locked reference (the psrr command bench).

The bench locks the whole circuit with the lock bench's own deck, then sets the code it found on a
frozen copy of the reference path in a second, short run (operating point and AC sweep). Two runs
keep the frozen copy out of the lock transient, where it would only slow every time step.
"""

import sys
from pathlib import Path

import numpy as np

from . import decks, environment, lock, measure, noise, rawfile

RIPPLE_HZ = 217.0
FROZEN_TOLERANCE_MV = 5.0

# the driver's audio band
AUDIO_HZ = (20.0, 20e3)
DENSITY_HZ = 1e3

LOCK_DECK = Path("benches/lock.sp")
FROZEN_DECK = Path("benches/psrr_frozen.sp")


def figures(folder, locked=None):
    folder = Path(folder)
    if locked is None:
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
    # Vref after lock over -20 to 85 C, code held
    sweep = np.real(rawfile.read_plot(folder / "temperature.raw", "DC")["v(vref_frozen)"])
    density, audio = vref_noise(folder)
    return {
        "temperature_span_mv": float(np.ptp(sweep)) * 1e3,
        "psrr_db": measure.psrr_db(frequency, plot["v(vref_frozen)"], supply, RIPPLE_HZ),
        "tap_psrr_db": measure.psrr_db(frequency, plot["v(vp_tap_frozen)"], supply, RIPPLE_HZ),
        "vp_psrr_db": measure.psrr_db(frequency, plot["v(vp_frozen)"], supply, RIPPLE_HZ),
        "plain_divider_psrr_db": measure.psrr_db(frequency, plot["v(plain)"], supply, RIPPLE_HZ),
        "code": locked["code"],
        "frozen_offset_mv": offset_mv,
        "vref_density_1k_uv": density * 1e6,
        "vref_noise_audio_uv": audio * 1e6,
    }


def vref_noise(folder):
    """Frozen Vref's noise density at 1 kHz and its rms over the audio band, estimates from .noise."""
    frequency, spectrum = noise.spectrum(Path(folder) / "vref_noise.raw", "onoise_spectrum")
    rms = noise.integrate(frequency, spectrum, *AUDIO_HZ)
    if not frequency[0] < DENSITY_HZ < frequency[-1] or not np.all(spectrum > 0):
        raise noise.NoiseError("the frozen Vref's noise spectrum does not cover 1 kHz")
    density = np.sqrt(noise._at(frequency, spectrum**2, DENSITY_HZ))
    return float(density), float(rms)


def bench(folder, header, netlist, root):
    decks.run(LOCK_DECK, folder, header, netlist, root)
    locked = lock.figures(folder / "lock.raw")
    if not locked["locked"]:
        return locked
    decks.run(FROZEN_DECK, folder, header, netlist, root, {"code": locked["code"]})
    return figures(folder, locked)


def main():
    try:
        folder = environment.folder()
        header, netlist = environment.text("SIGNOFF_HEADER"), environment.text("SIGNOFF_NETLIST")
        # checked before the lock transient, which would run its minutes for nothing
        environment.range_pin()
        results = bench(folder, header, netlist, Path.cwd())
    except (environment.SettingError, measure.MeasureError, decks.DeckError, noise.NoiseError,
            rawfile.RawFileError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
