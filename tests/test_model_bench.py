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


HEADER = """* tt vdd=1.86 wide=0.0
.include /kit/corners/tt.spice
.temp 27
.param vdd=1.86
.param wide=0.0
"""


def test_header_copy_moves_the_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    moved = model_bench.header_copy(header, tmp_path, "moved", vdd=1.74, temp=-20.0)
    lines = moved.read_text().splitlines()
    assert ".param vdd=1.74" in lines and ".temp -20" in lines
    assert ".param vdd=1.86" not in lines and ".temp 27" not in lines
    assert ".param wide=0.0" in lines
    assert model_bench.header_temperature(moved) == -20.0


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 85\n"])
def test_header_copy_needs_each_line_once(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(model_bench.ModelError, match="not one"):
        model_bench.header_copy(header, tmp_path, "moved", temp=85.0)


def dac_log(monkeypatch, text):
    monkeypatch.setattr(model_bench.mismatch, "run", lambda folder, name, deck: text)


def test_levels_at_reads_the_bracket(tmp_path, monkeypatch):
    dac_log(monkeypatch, (CASES / "dac_t85.log").read_text())
    table = model_bench.levels_at(tmp_path, "dac_t85", "h", "n", 1.86, 0, 0.9300, 85.0)
    assert table["codes"].tolist() == [153, 154]
    assert table["high"].tolist() == [0.929398, 0.930507]
    assert table["lows"] == {154: 0.92998}
    assert table["lock_code"] == 154
    assert table["vp"] == pytest.approx(0.759262)


@pytest.mark.parametrize("vdd, temp, target, failure, error", [
    (1.82, 85.0, 0.9300, model_bench.ModelError, "ran at 1.86 V"),
    (1.86, -20.0, 0.9300, model_bench.ModelError, "ran at \\[85.0\\] C"),
    (1.86, 85.0, 0.9290, model_bench.mismatch.MismatchError, "code 152 was not measured"),
])
def test_levels_at_checks_its_run(tmp_path, monkeypatch, vdd, temp, target, failure, error):
    dac_log(monkeypatch, (CASES / "dac_t85.log").read_text())
    with pytest.raises(failure, match=error):
        model_bench.levels_at(tmp_path, "dac_t85", "h", "n", vdd, 0, target, temp)


def test_merged_levels_keep_the_first_run_of_a_code():
    first = {"codes": np.array([153, 154]), "high": np.array([0.9294, 0.9305]), "lows": {154: 0.9300}}
    second = {"codes": np.array([98, 99, 154]), "high": np.array([0.8680, 0.8691, 0.9999]), "lows": {99: 0.8686}}
    codes, high, lows = model_bench.merged_levels([first, second])
    assert codes.tolist() == [98, 99, 153, 154]
    assert high.tolist() == [0.8680, 0.8691, 0.9294, 0.9305]
    assert lows == {154: 0.9300, 99: 0.8686}
    assert model_bench.span_gain(codes, high, 0.76) == pytest.approx((0.9305 - 0.8680) / 56 * 256 / 0.76)
    with pytest.raises(model_bench.ModelError):
        model_bench.span_gain(codes[:1], high[:1], 0.76)


def test_model_swaps_its_figures_in_mid_run(tmp_path, monkeypatch):
    root = Path(__file__).parent.parent
    nominal = (root / "model/controller_nominal_narrow.txt").read_text()
    (tmp_path / "first.params").write_text(nominal)
    (tmp_path / "second.params").write_text(nominal.replace("vp 0 0.76\n", "vp 0 0.77\n"))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "swap.sv").write_text((CASES / "swap.sv").read_text())
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "MODEL", [root / source for source in model_bench.MODEL])
    figures = model_bench.run_model(tmp_path, "swap", ["+first=first.params", "+second=second.params"])
    # code 0 with the half leg summed: vp (1 + k / 512)
    assert figures["before"] == pytest.approx(0.76 * (1 + 0.375 / 512), abs=1e-6)
    assert figures["at_swap"] == pytest.approx(figures["before"], abs=1e-6)
    assert figures["after"] == pytest.approx(0.77 * (1 + 0.375 / 512), abs=1e-6)


def test_corner_temperature_reuses_its_own_levels(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 27", ".temp -20"))
    calls = []

    def levels(folder, name, moved, netlist, vdd, wide, target, temp):
        calls.append((name, temp, model_bench.header_temperature(moved)))
        return {"codes": np.array([150, 151]), "high": np.array([0.9290, 0.9301]), "lows": {151: 0.9296},
                "vp": 0.7601, "lock_code": 151}

    monkeypatch.setattr(model_bench, "levels_at", levels)
    values = {"vp": 0.76, "gain": 0.375, "level_high": {153: 0.93}, "level_low": {153: 0.9305}, "trip": 1e-4}
    path = {"comparator": {"vdiv": 0.93, "trip": 1e-4}, "low_code": 153}
    (cold, hot), codes = model_bench.temperature_values(tmp_path, header, "n", 1.86, 0, values, path, -20.0)
    assert calls == [("dac_t85", 85.0, 85.0)]
    assert cold is values and codes == [153, 151]
    assert hot["vp"] == 0.7601 and hot["gain"] == 0.375 and hot["trip"] == 1e-4
    assert hot["level_high"] == {150: 0.9290, 151: 0.9301} and hot["level_low"] == {151: 0.9296}
