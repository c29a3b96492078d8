import re
from pathlib import Path

import numpy as np
import pytest

from fanref import logic, model_bench, noise, rawfile

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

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
    noise.check_state(values, 1.98, 0)
    assert values["vp"] == pytest.approx(0.760223)
    assert values["code"] == 206


@pytest.mark.parametrize(
    "old, new",
    [
        ("fig vp = 0.760223", "fig vp = 0.76O223"),
        ("fig spread = -0.0043613\n", ""),
        ("fig spread = -0.0043613", "fig spread = 0.2"),
        ("fig vp = 0.760223", "fig vp = 1.21"),
        ("fig strobe = 1.98", "fig strobe = 0"),
        ("fig supply = 1.98", "fig supply = 1.8"),
        ("fig range = 0", "fig range = 1"),
        ("fig settled = 1", "fig settled = 0"),
        ("fig vref = 0.990065", "fig vref = 0.989300"),
        ("fig vref = 0.990065", "fig vref = 0.990700"),
    ],
)
def test_bad_operating_point_fails(old, new):
    text = (CASES / "decision_noise.log").read_text() + "\n"
    assert old in text
    with pytest.raises(noise.NoiseError):
        noise.check_state(noise.figures(text.replace(old, new)), 1.98, 0)


# parts of the budget

def parts_plot():
    return rawfile.read_plot(CASES / "noise_parts.raw", "Noise Spectral")


def test_parts_split_by_owner():
    parts = noise.sources(parts_plot())
    frequency = np.real(parts_plot()["frequency"])
    power = {part: noise.band_rms(frequency, density, 1.0) ** 2 for part, density in parts.items()}
    total = sum(power.values())
    assert set(parts) == {"vref", "divider", "comparator"}
    assert total == pytest.approx(kt_over_c() ** 2, rel=0.02)
    assert [power[part] / total for part in ("vref", "divider", "comparator")] == pytest.approx([4 / 7, 2 / 7, 1 / 7], rel=1e-3)


def test_parts_that_do_not_add_up_fail():
    plot = parts_plot()
    plot.vectors["onoise_r.xdivider.rpart_thermal"] = np.real(plot.vectors["onoise_r.xdivider.rpart_thermal"]) * 0.5
    with pytest.raises(noise.NoiseError):
        noise.sources(plot)


def test_a_missing_part_fails():
    plot = parts_plot()
    for name in [name for name in plot.vectors if "xcomparator" in name]:
        del plot.vectors[name]
    with pytest.raises(noise.NoiseError):
        noise.sources(plot)


def test_printed_parts_add_up():
    frequency = np.logspace(0, 9, 181)
    flicker = np.sqrt(1e-12 / frequency) / (1 + (frequency / 1e6) ** 2)
    white = np.full(181, 1e-7) / (1 + (frequency / 1e6) ** 2)
    gain = 60 / np.sqrt(1 + (frequency / 3e6) ** 2)
    output = np.sqrt(flicker**2 + white**2) * gain
    by_source = {"vref": flicker * gain, "divider": white * gain * 0.6, "comparator": white * gain * 0.8}
    figures = noise.parts(frequency, output, output / gain, by_source)
    assert figures["preamp_gain"] == pytest.approx(60, rel=1e-4)
    assert figures["preamp_bandwidth_mhz"] == pytest.approx(3.0, rel=0.02)
    assert figures["flicker_estimate_uv"] ** 2 + figures["white_estimate_uv"] ** 2 == pytest.approx(figures["noise_estimate_uv"] ** 2, rel=1e-6)
    assert figures["vref_flicker_estimate_uv"] == pytest.approx(np.sqrt(1e-12 * np.log(100)) * 1e6, rel=1e-3)
    assert figures["divider_estimate_uv"] ** 2 + figures["comparator_estimate_uv"] ** 2 == pytest.approx(
        noise.integrate(frequency, white * gain, 20, 1e9) ** 2 / 3600 * 1e12, rel=1e-6)


# the model's processes

PERIOD = 1 / 280e3
SWEEP = np.logspace(0, 9, 181)


def single_pole(pole, rms=100e-6):
    return rms * np.sqrt(noise.lorentzian(SWEEP, pole))


def flicker_spectrum():
    return np.sqrt(1e-12 / SWEEP) / (1 + (SWEEP / 1e6) ** 2)


def test_flicker_gives_equal_power_a_decade():
    sigma, pole = noise.processes(SWEEP, flicker_spectrum())
    assert pole.tolist() == pytest.approx([10.0**k for k in range(9)])
    decade = 1e-12 * np.log(10)
    middle = sigma[1:5] ** 2
    assert middle == pytest.approx(np.full(4, decade), rel=0.05)
    assert np.sum(sigma**2) == pytest.approx(noise.band_rms(SWEEP, flicker_spectrum(), 1.0) ** 2, rel=1e-9)


@pytest.mark.parametrize("corner", [10.0, 1e3, 1e5])
def test_pole_on_a_decade_is_one_process(corner):
    sigma, pole = noise.processes(SWEEP, single_pole(corner))
    power = sigma**2 / np.sum(sigma**2)
    assert power[pole == corner][0] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize(
    "density",
    [
        lambda: np.where(SWEEP > 1e4, np.nan, 1e-8),
        lambda: np.where(SWEEP > 1e4, -1e-8, 1e-8),
        lambda: np.full(181, 1e-8),
        lambda: np.zeros(181),
    ],
)
def test_garbled_spectrum_gives_no_processes(density):
    with pytest.raises(noise.NoiseError):
        noise.processes(SWEEP, density())


def test_spectrum_above_one_hertz_gives_no_processes():
    frequency = np.logspace(np.log10(20), 9, 161)
    with pytest.raises(noise.NoiseError):
        noise.processes(frequency, np.sqrt(noise.lorentzian(frequency, 1e3)))


def test_spectrum_file_round_trip(tmp_path):
    noise.write_spectrum(tmp_path / "spectrum.txt", SWEEP, flicker_spectrum())
    frequency, density = noise.read_spectrum(tmp_path / "spectrum.txt")
    assert density == pytest.approx(flicker_spectrum(), rel=1e-12)


@pytest.mark.parametrize("text", ["# nothing\n", "1 2 3\n4 5 6\n", "1 1e-8\n10 x\n", "10 1e-8\n1 1e-8\n"])
def test_garbled_spectrum_file_fails(tmp_path, text):
    (tmp_path / "spectrum.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "spectrum.txt")


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "nowhere.txt")


# the model's own draws

DRAWS = 20000
DRAW = re.compile(r"-?\d\.\d+e[+-]\d+")


def draws(tmp_path, density, extra=""):
    values = {"vp": 0.76, "gain": 0.375, **logic.NOMINAL}
    values.update(noise.model_values(SWEEP, density))
    params = tmp_path / "noise.params"
    params.write_text(model_bench.parameter_text(values) + extra)
    sources = [CASES / "model_noise" / "noise_draws.sv", ROOT / "model" / "fanref_model.sv", ROOT / "rtl" / "fanref_ctrl.sv"]
    stdout = logic.icarus(tmp_path, "noise_draws", sources, [f"+params={params}", f"+draws={DRAWS}", f"+period={PERIOD}"])
    return np.array([float(line) for line in stdout.splitlines() if DRAW.fullmatch(line)])


def lag_correlation(values):
    values = values - np.mean(values)
    return float(np.sum(values[1:] * values[:-1]) / np.sum(values**2))


def test_white_spectrum_draws_independently(tmp_path):
    # two poles at 3 MHz are white at the strobe rate
    density = 1e-7 / (1 + (SWEEP / 3e6) ** 2)
    expected = noise.band_rms(SWEEP, density, 1.0)
    values = draws(tmp_path, density)
    assert len(values) == DRAWS
    assert np.std(values) == pytest.approx(expected, rel=0.03)
    assert abs(lag_correlation(values)) < 0.03


def test_single_pole_draws_correlate_from_strobe_to_strobe(tmp_path):
    values = draws(tmp_path, single_pole(1e3))
    assert lag_correlation(values) == pytest.approx(np.exp(-2 * np.pi * 1e3 * PERIOD), abs=0.005)
    assert np.std(values) == pytest.approx(100e-6, rel=0.15)


def test_pole_between_decades_correlates_within_a_few_percent(tmp_path):
    values = draws(tmp_path, single_pole(3e3))
    assert lag_correlation(values) == pytest.approx(np.exp(-2 * np.pi * 3e3 * PERIOD), rel=0.05)


def test_model_without_noise_processes_stops(tmp_path):
    values = {"vp": 0.76, "gain": 0.375, **{k: v for k, v in logic.NOMINAL.items() if not k.startswith("noise")}}
    params = tmp_path / "noise.params"
    params.write_text(model_bench.parameter_text(values))
    sources = [CASES / "model_noise" / "noise_draws.sv", ROOT / "model" / "fanref_model.sv", ROOT / "rtl" / "fanref_ctrl.sv"]
    with pytest.raises(logic.LogicError):
        logic.icarus(tmp_path, "noise_draws", sources, [f"+params={params}", "+draws=10", f"+period={PERIOD}"])


@pytest.mark.parametrize("extra", ["noise_pole 9 1000.0\n", "noise_sigma 0 x\n", "noise_sigma 40 1e-6\n"])
def test_model_with_garbled_noise_stops(tmp_path, extra):
    with pytest.raises(logic.LogicError):
        draws(tmp_path, single_pole(1e3), extra)
