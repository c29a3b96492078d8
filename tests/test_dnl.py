from pathlib import Path

import numpy as np
import pytest

from fanref import dnl, model_bench
from fanref.dnl import DnlError

CASES = Path(__file__).parent / "cases" / "dnl"
LSB = 0.760 * 3 / 8 / 256


def ladder(off_bit=None, off_lsb=0.0):
    codes = np.arange(256)
    levels = 0.760 + LSB * codes
    if off_bit is not None:
        levels += LSB * off_lsb * (codes >> off_bit & 1)
    return levels


def points(levels):
    return {code: levels[code] for code in dnl.superposition_codes()}


def test_superposition_codes():
    assert dnl.superposition_codes() == [0, 1, 2, 4, 8, 16, 32, 64, 128]


@pytest.mark.parametrize("off_bit", [0, 3, 7])
def test_superposition_rebuilds_a_linear_ladder(off_bit):
    levels = ladder(off_bit, 0.3)
    assert dnl.superpose(points(levels)) == pytest.approx(levels, abs=1e-12)


def test_carry_codes():
    assert dnl.carry_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255]


@pytest.mark.parametrize("off_bit", [0, 3, 7])
def test_carry_steps_rebuild_a_linear_ladder(off_bit):
    levels = ladder(off_bit, 0.3)
    carries = {code: levels[code] for code in dnl.carry_codes()}
    assert dnl.carry_levels(carries) == pytest.approx(levels, abs=1e-12)


def test_carry_levels_meet_both_measured_ends():
    # a bow of 2 LSB that the steps of the first carries cannot see
    codes = np.arange(256)
    levels = ladder() + 2 * LSB * (codes / 255) ** 2
    carries = {code: levels[code] for code in dnl.carry_codes()}
    built = dnl.carry_levels(carries)
    assert built[0] == levels[0] and built[255] == pytest.approx(levels[255], abs=1e-12)


def test_carry_levels_need_every_carry():
    levels = ladder()
    carries = {code: levels[code] for code in dnl.carry_codes() if code != 63}
    with pytest.raises(DnlError, match="code 63"):
        dnl.carry_levels(carries)


def test_superposition_needs_every_bit():
    levels = points(ladder())
    del levels[16]
    with pytest.raises(DnlError, match="code 16"):
        dnl.superpose(levels)


def test_heavy_msb_gives_its_step_at_the_carry():
    # bit 7 weighs 128.3 LSB, so the mean step is (255.3 / 255) LSB
    worst, code = dnl.worst_step(ladder(7, 0.3))
    assert code == 128
    assert worst == pytest.approx(1.3 / (255.3 / 255) - 1, abs=1e-9)


def test_light_bit_three_is_worst_where_it_turns_off():
    # 15 to 16 steps 1.3 LSB and 7 to 8 only 0.7 LSB, against a mean step of (254.7 / 255) LSB.
    # Every carry out of bit 3 ties, so rounding picks among them.
    worst, code = dnl.worst_step(ladder(3, -0.3))
    assert worst == pytest.approx(1.3 / (254.7 / 255) - 1, abs=1e-9)
    assert code % 16 == 0


def test_falling_dac_fails():
    with pytest.raises(DnlError):
        dnl.worst_step(ladder()[::-1])


def test_level_table():
    codes = dnl.carry_codes()
    levels, vp = dnl.read_levels((CASES / "levels_good.txt").read_text(), codes, 0.760)
    assert vp == 0.760
    worst, code = dnl.worst_step(dnl.carry_levels(dict(zip(codes, levels))))
    assert code == 128
    assert worst == pytest.approx(1.3 / (255.3 / 255) - 1, abs=1e-6)


@pytest.mark.parametrize("case, error", [
    ("levels_garbled.txt", "could not be read"),
    ("levels_short.txt", "15 operating points"),
    ("levels_false_state.txt", "code 8 settled"),
])
def test_bad_level_table_fails(case, error):
    with pytest.raises(DnlError, match=error):
        dnl.read_levels((CASES / case).read_text(), dnl.carry_codes(), 0.760)


def test_table_with_other_codes_fails():
    with pytest.raises(DnlError, match="codes"):
        dnl.read_levels((CASES / "levels_good.txt").read_text(), list(range(16)), 0.760)


def test_deck_sets_each_code_before_its_point():
    deck = dnl.dac_deck("header.spice", "cells.spice", 1.8, 0, [0, 1, 2, 128])
    control = deck.split(".control")[1].splitlines()
    ops = [index for index, line in enumerate(control) if line == "op"]
    assert len(ops) == 4
    assert control[ops[1] - 1] == "alter vcode0 dc = 1.8"
    assert control[ops[2] - 2:ops[2]] == ["alter vcode0 dc = 0", "alter vcode1 dc = 1.8"]
    assert deck.count("wrdata levels.txt") == 4


def test_parameters_need_every_level():
    with pytest.raises(model_bench.ModelError):
        model_bench.dnl_parameters(ladder()[:255], 0.760)
    values = model_bench.dnl_parameters(ladder(), 0.760)
    assert values["gain"] == pytest.approx(3 / 8)
    assert len(values["level_high"]) == 256


def test_model_reads_the_ladder_dnl(tmp_path):
    figures = model_bench.run_model(tmp_path, "model_dnl", [f"+params={CASES / 'ladder.params'}"])
    assert figures["dnl_code"] == 128
    assert figures["dnl_lsb"] == pytest.approx(1.3 / (255.3 / 255) - 1, abs=1e-5)
    assert figures["dnl_signed_lsb"] == pytest.approx(figures["dnl_lsb"])


def test_model_with_a_missing_level_fails(tmp_path):
    with pytest.raises(model_bench.ModelError, match="stopped"):
        model_bench.run_model(tmp_path, "model_dnl", [f"+params={CASES / 'ladder_missing.params'}"])
    assert "no level_high for code 77" in (tmp_path / "model_dnl.log").read_text()
