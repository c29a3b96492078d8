from pathlib import Path

import numpy as np
import pytest

from fanref import noise

CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def rc_density(frequency, resistance=500e3, capacitance=5e-12):
    """Thermal noise of R filtered by C, in V/sqrt(Hz)."""
    pole = 1 / (2 * np.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (frequency / pole) ** 2))


def kt_over_c(capacitance=5e-12):
    return np.sqrt(BOLTZMANN * KELVIN / capacitance)


def test_rc_from_ngspice_gives_kt_over_c():
    frequency, density = noise.spectrum(CASES / "rc_noise.raw", "onoise_spectrum")
    assert noise.band_rms(frequency, density) == pytest.approx(kt_over_c(), rel=0.02)


@pytest.mark.parametrize("points_per_decade", [5, 20, 100])
def test_rc_on_any_grid_gives_kt_over_c(points_per_decade):
    frequency = np.logspace(np.log10(20), 9, 8 * points_per_decade)
    assert noise.band_rms(frequency, rc_density(frequency)) == pytest.approx(kt_over_c(), rel=0.02)


def test_white_and_flicker_are_exact():
    frequency = np.logspace(1, 6, 11)
    assert noise.integrate(frequency, np.full(11, 1e-8), 20, 2e5) == pytest.approx(1e-8 * np.sqrt(2e5 - 20), rel=1e-9)
    flicker = np.sqrt(1e-12 / frequency)
    assert noise.integrate(frequency, flicker, 20, 2e5) == pytest.approx(np.sqrt(1e-12 * np.log(1e4)), rel=1e-9)


def test_start_frequency_counts():
    frequency = np.logspace(1, 6, 51)
    flicker = np.sqrt(1e-12 / frequency)
    low = noise.integrate(frequency, flicker, 20, 2e5)
    high = noise.integrate(frequency, flicker, 200, 2e5)
    assert (low / high) ** 2 == pytest.approx(4 / 3, rel=1e-6)


def test_spectrum_still_high_at_the_sweep_end_fails():
    frequency = np.logspace(np.log10(20), 9, 161)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, np.full(161, 1e-8))


def test_input_referred_divides_by_the_low_frequency_gain():
    frequency = np.logspace(np.log10(20), 9, 161)
    output = 50 * rc_density(frequency)
    gain = 50 / (1 + 1j * frequency / 1e5)
    referred, found = noise.input_referred(frequency, output, output / np.abs(gain))
    assert found == pytest.approx(50, rel=1e-6)
    assert referred == pytest.approx(kt_over_c(), rel=0.02)


def test_no_gain_fails():
    frequency = np.logspace(np.log10(20), 9, 161)
    density = rc_density(frequency)
    with pytest.raises(noise.NoiseError):
        noise.input_referred(frequency, density, density)


@pytest.mark.parametrize(
    "density",
    [np.array([1e-8, np.nan, 1e-8]), np.array([1e-8, -1e-8, 1e-8]), np.array([1e-8, 1e-8])],
)
def test_garbled_spectrum_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([10.0, 100.0, 1000.0]), density, 20, 500)


def test_limits_outside_the_sweep_fail():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, rc_density(frequency), 20, 1e5)


@pytest.mark.parametrize("name", ["rc_noise_cut_off.raw", "rc_divider.raw", "nowhere.raw"])
def test_missing_or_broken_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.spectrum(CASES / name, "onoise_spectrum")


def test_missing_vector_fails():
    with pytest.raises(noise.NoiseError):
        noise.spectrum(CASES / "rc_noise.raw", "onoise_spectrum", "inoise_spectrum")


def test_operating_point_figures_pass():
    values = noise.figures((CASES / "decision_noise.log").read_text())
    noise.check_state(values, 1.8, 1)
    assert values["vp"] == pytest.approx(0.600135)


@pytest.mark.parametrize(
    "old, new",
    [
        ("fig vp = 0.600135", "fig vp = 0.60O135"),
        ("fig spread = -8.61452E-11\n", ""),
        ("fig spread = -8.61452E-11", "fig spread = 0.02"),
        ("fig vp = 0.600135", "fig vp = 1.21"),
        ("fig strobe = 1.8", "fig strobe = 0"),
        ("fig supply = 1.8", "fig supply = 1.98"),
        ("fig range = 1", "fig range = 0"),
    ],
)
def test_bad_operating_point_fails(old, new):
    text = (CASES / "decision_noise.log").read_text() + "\n"
    assert old in text
    with pytest.raises(noise.NoiseError):
        noise.check_state(noise.figures(text.replace(old, new)), 1.8, 1)
