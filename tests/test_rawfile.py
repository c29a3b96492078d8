from pathlib import Path

import numpy as np
import pytest

from fanref import rawfile

CASES = Path(__file__).resolve().parent / "cases"


def test_binary_and_ascii_agree():
    binary = rawfile.read_plot(CASES / "rc_divider.raw", "AC")
    text = rawfile.read_plot(CASES / "rc_divider_ascii.raw", "AC")
    assert binary.complex and text.complex
    assert len(binary["frequency"]) == 101
    assert np.allclose(binary["v(mid)"], text["v(mid)"], rtol=1e-5)
    assert abs(binary["v(mid)"][0]) == pytest.approx(0.5, rel=1e-4)


def test_vector_names_ignore_case():
    plot = rawfile.read_plot(CASES / "rc_divider.raw", "AC")
    assert "V(MID)" in plot
    with pytest.raises(rawfile.RawFileError):
        plot["v(nowhere)"]


@pytest.mark.parametrize("name", ["cut_off.raw", "no_points.raw", "not_a_rawfile.raw", "empty.raw", "bad_value.raw", "missing.raw"])
def test_broken_rawfiles_fail(name):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / name)


def test_missing_plot_kind_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(CASES / "rc_divider.raw", "Transient")
