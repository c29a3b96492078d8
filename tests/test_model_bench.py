from pathlib import Path

import numpy as np
import pytest

from fanref import model_bench


def test_parameter_text_has_one_line_per_value():
    values = {
        "vp": 0.76,
        "level_high": {127: 0.9004, 126: 0.8993},
        "vref_rise": np.array([0.0, 1e-3]),
    }
    lines = model_bench.parameter_text(values).splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["vp 0 0.76", "level_high 126 0.8993", "level_high 127 0.9004", "vref_rise 0 0.0", "vref_rise 1 0.001"]


def test_missing_model_figure_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench._needed({"code_error_lsb": 0.0}, ["code_error_lsb", "lock_time_ms"])
    assert model_bench._needed({"a": 1.0}, ["a"]) == {"a": 1.0}


CASES = Path(__file__).parent / "cases" / "model_bench"


@pytest.mark.parametrize("case, error", [
    ("figures", None),
    ("garbled", "printed as"),
    ("fatal", "stopped"),
    ("broken", "iverilog failed"),
])
def test_model_run_figures_and_failures(tmp_path, monkeypatch, case, error):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / f"{case}.sv").write_text((CASES / f"{case}.sv").read_text())
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "MODEL", [])
    if error is None:
        assert model_bench.run_model(tmp_path, case, []) == {"code_error_lsb": 1.0, "lock_time_ms": 8.5}
    else:
        with pytest.raises(model_bench.ModelError, match=error):
            model_bench.run_model(tmp_path, case, [])
