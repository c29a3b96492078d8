import numpy as np
import pytest

from fanref import settling

STEP = 5e-6


def step_response(tau, delay=0.2e-6, kick=0.3e-3, stop=20e-6, points=2000):
    """0.9 V to 0.902 V after STEP, behind a delay and a short kick the wrong way, as after a code step."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - STEP - delay, 0, None)
    rise = 2e-3 * (1 - np.exp(-after / tau)) * (time > STEP + delay)
    dip = -kick * np.exp(-np.clip(time - STEP, 0, None) / 50e-9) * (time > STEP)
    return time, 0.9 + rise + dip


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6, 1.3e-6])
def test_step_tau_of_an_exponential(tau):
    time, signal = step_response(tau)
    assert settling.step_time_constant(time, signal, STEP) == pytest.approx(tau, rel=0.02)


def test_falling_step():
    time, signal = step_response(0.6e-6)
    assert settling.step_time_constant(time, 1.8 - signal, STEP) == pytest.approx(0.6e-6, rel=0.02)


def test_run_too_short_for_the_final_level_fails():
    time, signal = step_response(1.3e-6, stop=12e-6)
    with pytest.raises(settling.SettlingError):
        settling.step_time_constant(time, signal, STEP)


def test_flat_signal_fails():
    time = np.linspace(0, 20e-6, 200)
    with pytest.raises(settling.SettlingError):
        settling.step_time_constant(time, np.full(200, 0.9), STEP)


@pytest.mark.parametrize("start", [-1e-6, 30e-6])
def test_step_outside_the_run_fails(start):
    time, signal = step_response(0.6e-6)
    with pytest.raises(settling.SettlingError):
        settling.step_time_constant(time, signal, start)


def test_garbled_waveform_fails():
    time, signal = step_response(0.6e-6)
    signal[1500] = np.nan
    with pytest.raises(settling.SettlingError):
        settling.step_time_constant(time, signal, STEP)
    with pytest.raises(settling.SettlingError):
        settling.step_time_constant(time[:-1], signal, STEP)


@pytest.mark.parametrize("tau", [0.5e-6, 1.3e-6, 5e-6])
def test_lag_of_a_first_order_response(tau):
    frequency = np.logspace(2, 7, 51)
    response = 0.5 / (1 + 2j * np.pi * frequency * tau)
    assert settling.lag_time_constant(frequency, response) == pytest.approx(tau, rel=0.01)


def test_lag_of_a_delay():
    frequency = np.logspace(2, 7, 51)
    response = np.exp(-2j * np.pi * frequency * 1e-6)
    assert settling.lag_time_constant(frequency, response) == pytest.approx(1e-6, rel=1e-6)


def test_lead_fails():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(settling.SettlingError):
        settling.lag_time_constant(frequency, 1 + 2j * np.pi * frequency * 1e-6)


def test_lag_too_large_for_the_sweep_fails():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(settling.SettlingError):
        settling.lag_time_constant(frequency, 1 / (1 + 2j * np.pi * frequency * 1e-3))


def test_zero_response_fails():
    frequency = np.logspace(2, 7, 51)
    response = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    response[3] = 0
    with pytest.raises(settling.SettlingError):
        settling.lag_time_constant(frequency, response)


def test_step_delay_of_a_delayed_exponential():
    time = np.linspace(0, 20e-6, 20001)
    start, tau, delay = 5e-6, 0.6e-6, 0.4e-6
    after = np.clip(time - start - delay, 0, None)
    signal = 0.9 + 2e-3 * (1 - np.exp(-after / tau)) * (time > start)
    assert settling.step_delay(time, signal, start, tau, 1.786e-6) == pytest.approx(delay, abs=5e-9)
    # a plain exponential has no delay
    plain = 0.9 + 2e-3 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert settling.step_delay(time, plain, start, tau, 1.786e-6) == pytest.approx(0, abs=5e-9)


def test_step_delay_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(settling.SettlingError):
        settling.step_delay(time, time, 5e-6, 1e-6, 6e-6)
    with pytest.raises(settling.SettlingError):
        settling.step_delay(time, time, 5e-6, 0.0, 1e-6)
