from pathlib import Path

import numpy as np
import pytest

from fanref import measure, rawfile

CASES = Path(__file__).resolve().parent / "cases"


def rc_divider_psrr(frequency):
    """2 x 200 kOhm with 100 pF on the middle node: H = 0.5 / (1 + j 2 pi f 100k 100p)."""
    response = 0.5 / (1 + 1j * 2 * np.pi * frequency * 100e3 * 100e-12)
    return -20 * np.log10(abs(response))


@pytest.mark.parametrize("name", ["rc_divider.raw", "rc_divider_ascii.raw"])
@pytest.mark.parametrize("at", [217.0, 15.9e3, 100e3])
def test_psrr_of_rc_divider(name, at):
    plot = rawfile.read_plot(CASES / name, "AC")
    found = measure.psrr_db(plot["frequency"], plot["v(mid)"], plot["v(supply)"], at)
    assert found == pytest.approx(rc_divider_psrr(at), abs=0.02)


def test_psrr_sign_and_factor():
    plot = rawfile.read_plot(CASES / "rc_divider.raw", "AC")
    rejection = measure.psrr_db(plot["frequency"], plot["v(mid)"], plot["v(supply)"])
    assert rejection == pytest.approx(6.02, abs=0.02)
    # output and supply swapped: the sign turns
    assert measure.psrr_db(plot["frequency"], plot["v(supply)"], plot["v(mid)"]) == pytest.approx(-rejection, abs=1e-9)
    # twice the ripple at the output costs 6 dB
    assert measure.psrr_db(plot["frequency"], 2 * plot["v(mid)"], plot["v(supply)"]) == pytest.approx(rejection - 6.02, abs=0.01)


def test_psrr_outside_sweep_fails():
    plot = rawfile.read_plot(CASES / "rc_divider.raw", "AC")
    with pytest.raises(measure.MeasureError):
        measure.psrr_db(plot["frequency"], plot["v(mid)"], plot["v(supply)"], 5.0)


def ramp(release=1e-3, done_at=2e-3, done_rises=True):
    time = np.linspace(0, 3e-3, 3001)
    reset = np.clip((time - release) / 10e-9, 0, 1) * 1.8
    step = np.clip((time - done_at) / 10e-9, 0, 1) * 1.8
    done = step if done_rises else 1.8 - step
    return time, reset, done


def test_lock_time_on_ramp():
    time, reset, done = ramp()
    assert measure.lock_time(time, reset, done, 0.9) == pytest.approx(1e-3, rel=1e-4)


def test_lock_time_with_edge_swapped():
    time, reset, done = ramp(done_rises=False)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, reset, done, 0.9)
    # reset and done swapped: done before release is no lock
    time, reset, done = ramp()
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, done, reset, 0.9)


def test_lock_time_ignores_done_before_release():
    time, reset, done = ramp()
    glitch = (time > 0.2e-3) & (time < 0.3e-3)
    done = np.where(glitch, 1.8, done)
    assert measure.lock_time(time, reset, done, 0.9) == pytest.approx(1e-3, rel=1e-4)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(time, np.array([0.0, 0.0, 2.0]), 0.5) == pytest.approx(1.25)
    assert measure.crossing(time, np.array([2.0, 2.0, 0.0]), 0.5, rising=False) == pytest.approx(1.75)


def test_average_on_uneven_steps():
    time = np.array([0.0, 0.1, 1.0, 3.0, 4.0])
    signal = 2 * time
    assert measure.average(time, signal, 1.0, 3.0) == pytest.approx(4.0)
    assert measure.average(time, np.full(5, 7.0), 0.05, 3.5) == pytest.approx(7.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, signal, 3.0, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_both_orders(order):
    values = [3.9, -1.0, 2.5, -3.2][::order]
    assert measure.worst(values, minimum=-4, maximum=4) == 3.9
    assert measure.worst(values, maximum=4) == 3.9
    assert measure.worst(values, minimum=-4) == -3.2
    assert measure.worst([50.5, 61.0, 49.0][::order], minimum=50) == 49.0
    assert measure.worst([1.05, 0.7, 1.2][::order], maximum=1.1) == 1.2


def test_worst_needs_values_and_limit():
    with pytest.raises(measure.MeasureError):
        measure.worst([], maximum=1)
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], maximum=2)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 8, 4001)
    s = 2j * np.pi * frequency
    # DC gain 1000, poles at 100 Hz and at the unity crossing: 45 degrees there, less a little from the first pole
    first, second = 2 * np.pi * 100, 2 * np.pi * 1e5
    loop = 1000 / ((1 + s / first) * (1 + s / second))
    assert measure.phase_margin(frequency, loop) == pytest.approx(51.8, abs=1.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop)


def decay(start, step, tau, stop=100e-6, points=20001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, step, step * np.exp(-(time - start) / tau))
    return time, signal


@pytest.mark.parametrize("step", [5e-3, -5e-3])
def test_settling_of_an_exponential(step):
    # |step| e^(-t/tau) falls inside the band at tau ln(|step|/band)
    time, signal = decay(10e-6, step, 2e-6)
    settle = measure.settling_time(time, 0.9 + signal, 10e-6, 0.9, 0.5e-3)
    assert settle == pytest.approx(2e-6 * np.log(10), rel=1e-3)


def test_settling_twice_the_band_is_faster():
    time, signal = decay(10e-6, 5e-3, 2e-6)
    narrow = measure.settling_time(time, signal, 10e-6, 0.0, 0.5e-3)
    wide = measure.settling_time(time, signal, 10e-6, 0.0, 1e-3)
    assert narrow - wide == pytest.approx(2e-6 * np.log(2), rel=1e-3)


def test_settling_inside_the_band_from_the_start():
    time, signal = decay(10e-6, 0.1e-3, 2e-6)
    assert measure.settling_time(time, signal, 10e-6, 0.0, 0.5e-3) == 0.0


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, 1e-3 * np.sin(time * 1e6), 10e-6, 0.0, 0.5e-3)


def test_settling_outside_the_run_fails():
    time, signal = decay(10e-6, 5e-3, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 200e-6, 0.0, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[:1], signal[:1], 0.0, 0.0, 0.5e-3)
