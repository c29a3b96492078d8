import numpy as np
import pytest

from fanref import dac
from fanref.measure import MeasureError


def table(vref, vp=0.76, tap=0.76, nominal=0.76):
    codes = np.arange(256)
    vp = np.broadcast_to(vp, (256,))
    lines = [f"{c} {v:.9e} {c} {p:.9e} {c} {tap:.9e} {c} {nominal:.9e}" for c, v, p in zip(codes, vref, vp)]
    return "\n".join(lines) + "\n"


def ideal(lsb=1.113e-3, start=0.76):
    return start + lsb * np.arange(256)


def test_ideal_dac_is_linear():
    lsb, dnl, inl = dac.linearity(dac.parse_levels(table(ideal())))
    assert lsb == pytest.approx(1.113e-3, rel=1e-6)
    assert np.max(np.abs(dnl)) < 1e-6
    assert np.max(np.abs(inl)) < 1e-6


def test_one_wide_step():
    # code 128 sits half an LSB high: DNL +0.5 into it and -0.5 out of it
    levels = ideal()
    levels[128:] += 0.5 * 1.113e-3
    lsb, dnl, inl = dac.linearity(dac.parse_levels(table(levels)))
    assert dnl[127] == pytest.approx(0.5 - 0.5 / 255, abs=1e-3)
    assert abs(dac.worst(inl)) == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [0.1, -0.5, 0.3]])
def test_worst_keeps_sign_in_either_order(values):
    assert dac.worst(values) == -0.5
    assert dac.worst([-v for v in values]) == 0.5


def test_falling_dac_fails():
    with pytest.raises(MeasureError):
        dac.linearity(ideal()[::-1])


def test_false_operating_point_fails():
    vp = np.full(256, 0.76)
    vp[44] = 1.21
    with pytest.raises(MeasureError, match="code 44"):
        dac.parse_levels(table(ideal(), vp=vp))


def test_missing_and_garbled_tables_fail():
    text = table(ideal())
    with pytest.raises(MeasureError):
        dac.parse_levels("")
    with pytest.raises(MeasureError):
        dac.parse_levels("\n".join(text.splitlines()[:200]))
    with pytest.raises(MeasureError):
        dac.parse_levels(text.replace("e-01", "x-01", 1))
    with pytest.raises(MeasureError):
        dac.parse_levels("\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()))


def test_figures_of_both_tables():
    high = ideal() + 0.5 * 1.113e-3
    results, _ = dac.figures(table(high), table(ideal()))
    assert results["half_leg_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert results["lsb_mv"] == pytest.approx(1.113, rel=1e-6)
