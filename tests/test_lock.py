import numpy as np
import pytest

from fanref import lock, measure

LSB = lock.LSB[0]
FINAL = 0.8995
DONE = 50e-6
TAU = 0.5e-6


def waveform(step=0.5, step_at=DONE):
    time = np.linspace(0, 100e-6, 100001)
    vref = FINAL + step * LSB * np.where(time < step_at, 1.0, np.exp(-(time - step_at) / TAU))
    return time, vref


def test_settling_from_the_half_step():
    time, vref = waveform()
    settle, step = lock.settling(time, vref, DONE, FINAL, LSB)
    # 0.5 LSB decays to 0.05 LSB in tau ln 10
    assert settle == pytest.approx(TAU * np.log(10), rel=1e-3)
    assert step == pytest.approx(0.5)


@pytest.mark.parametrize("step", [0.0, 0.2, 1.0, -0.5])
def test_settling_fails_without_the_half_step(step):
    time, vref = waveform(step)
    with pytest.raises(lock.SettlingError) as caught:
        lock.settling(time, vref, DONE, FINAL, LSB)
    assert caught.value.step == pytest.approx(step, abs=1e-3)


def test_settling_fails_when_the_step_came_before_done():
    time, vref = waveform(step_at=DONE - 10e-6)
    with pytest.raises(measure.MeasureError):
        lock.settling(time, vref, DONE, FINAL, LSB)


def test_settling_fails_when_vref_never_settles():
    time, vref = waveform()
    vref = vref + np.where(time > 90e-6, 0.1 * LSB, 0.0)
    with pytest.raises(measure.MeasureError):
        lock.settling(time, vref, DONE, FINAL, LSB)
