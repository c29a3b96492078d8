import numpy as np
import pytest

from fanref import dips_explore, noise

SWEEP = np.logspace(0, 9, 181)


def spectrum():
    return np.sqrt(1e-12 / SWEEP + 1e-14) / (1 + (SWEEP / 1e6) ** 2)


def test_budget_scales_each_band_to_its_figure():
    scaled = dips_explore.budget_density(SWEEP, spectrum(), 70, 179)
    assert noise.integrate(SWEEP, scaled, 20, 2e3) == pytest.approx(70e-6, rel=5e-3)
    assert noise.integrate(SWEEP, scaled, 2e3, 1e9) == pytest.approx(179e-6, rel=5e-3)


def test_budget_keeps_the_shape_inside_each_band():
    scaled = dips_explore.budget_density(SWEEP, spectrum(), 70, 179)
    ratio = scaled / spectrum()
    assert np.ptp(ratio[SWEEP < 2e3]) == pytest.approx(0, abs=1e-12)
    assert np.ptp(ratio[SWEEP >= 2e3]) == pytest.approx(0, abs=1e-12)


def test_parameter_file_keeps_its_noise_without_a_budget(tmp_path):
    (tmp_path / "model.params").write_text("# runs\nvp 0 0.76\nnoise_sigma 0 1e-05\nnoise_pole 0 1.0\n")
    dips_explore.parameter_file(tmp_path, tmp_path / "out.params", None)
    assert (tmp_path / "out.params").read_text() == (tmp_path / "model.params").read_text()


def test_parameter_file_takes_the_budget_noise(tmp_path):
    (tmp_path / "model.params").write_text("# runs\nvp 0 0.76\nnoise_sigma 0 1e-05\nnoise_pole 0 1.0\n")
    noise.write_spectrum(tmp_path / "decision_noise.txt", SWEEP, spectrum())
    dips_explore.parameter_file(tmp_path, tmp_path / "out.params", (70, 179))
    lines = (tmp_path / "out.params").read_text().splitlines()
    sigma = [float(line.split()[2]) for line in lines if line.startswith("noise_sigma")]
    assert "vp 0 0.76" in lines
    assert len(sigma) == 9
    assert np.sqrt(np.sum(np.square(sigma))) > 192e-6


def test_parameter_file_without_a_spectrum_fails(tmp_path):
    (tmp_path / "model.params").write_text("vp 0 0.76\n")
    with pytest.raises(noise.NoiseError):
        dips_explore.parameter_file(tmp_path, tmp_path / "out.params", (70, 179))
