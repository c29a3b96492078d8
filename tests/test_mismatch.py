import re
from pathlib import Path

import numpy as np
import pytest

from fanref import decks, mismatch
from fanref.mismatch import MismatchError


# nominal lock codes at 0.81 V and 0.99 V, wide and narrow
@pytest.mark.parametrize(
    "vdd, wide, code",
    [(1.62, 1, 108), (1.62, 0, 45), (1.98, 1, 200), (1.98, 0, 207)],
)
def test_nominal_code(vdd, wide, code):
    assert mismatch.nominal_code(vdd, wide) == code


def test_staircase_threshold_is_the_first_flip():
    offsets = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2])
    below = [True, True, True, False, False, False]
    assert mismatch.staircase_threshold(offsets, below) == pytest.approx(-0.05)

    # a flip back later is ignored, as the controller never steps down
    below = [True, False, True, False, False, False]
    assert mismatch.staircase_threshold(offsets, below) == pytest.approx(-0.25)


@pytest.mark.parametrize(
    "below",
    [[False] * 6, [True] * 6, [False, False, False, True, True, True]],
)
def test_staircase_without_a_bracket_fails(below):
    with pytest.raises(MismatchError):
        mismatch.staircase_threshold([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2], below)


def test_staircase_spans_the_latch_offset():
    offsets = mismatch.stair_offsets()
    assert offsets[0] < -0.7e-3 and offsets[-1] > 0.7e-3
    assert np.diff(offsets) == pytest.approx(0.05e-3)


def test_staircase_must_rise():
    with pytest.raises(MismatchError):
        mismatch.staircase_threshold([0.2, 0.1, 0.0], [True, False, False])


def test_lock_code_and_error():
    codes = np.arange(100, 105)
    lsb = 2e-3
    high = 0.890 + lsb * (codes - 100)

    # 0.8965 lies between codes 103 (0.896) and 104 (0.898)
    code, error = mismatch.lock_error(codes, high, 104, 0.897, 0.8965, 1.8)
    assert code == 104
    assert error == pytest.approx(0.897 - 0.9)

    # a target exactly on a level does not count as exceeded
    assert mismatch.lock_code(codes, high, 0.896) == 104


def test_lock_error_fails_when_the_deck_chose_another_code():
    codes = np.arange(100, 105)
    high = 0.890 + 2e-3 * (codes - 100)
    with pytest.raises(MismatchError):
        mismatch.lock_error(codes, high, 103, 0.895, 0.8965, 1.8)


def test_lock_code_outside_the_window_fails():
    codes = np.arange(100, 107)
    high = 0.890 + 2e-3 * (codes - 100)
    with pytest.raises(MismatchError):
        mismatch.lock_code(codes, high, 0.880)
    with pytest.raises(MismatchError):
        mismatch.lock_code(codes, high, 0.910)


def test_lock_code_from_a_walk_in_any_order():
    # the nominal code, the predicted code and the one below it, as the deck prints them
    codes = [150, 153, 152]
    high = [0.894 + 2e-3 * (code - 150) for code in codes]
    assert mismatch.lock_code(codes, high, 0.8985) == 153
    assert mismatch.lock_code([0, 1], [0.601, 0.603], 0.5) == 0


def test_lock_code_fails_on_falling_or_repeated_levels():
    with pytest.raises(MismatchError):
        mismatch.lock_code([150, 151, 152], [0.894, 0.893, 0.898], 0.895)
    with pytest.raises(MismatchError):
        mismatch.lock_code([150, 150, 151], [0.894, 0.894, 0.896], 0.895)


def test_lock_code_clips_at_255():
    codes = np.arange(249, 256)
    high = 0.990 + 2e-3 * (codes - 249)
    assert mismatch.lock_code(codes, high, 1.2) == 255


CENTRE = mismatch.STAIR_STEPS // 2


def _comparator_output(
    balance=0.9002, vdiv=0.9001, flip=CENTRE + 1, guard_balance=0.8997, guard_flip=CENTRE + 1, supply=1.8
):
    lines = [f"fig supply = {supply}", f"fig vdiv = {vdiv}", "fig check_first = 0.00112"]
    lines += [f"fig balance = {balance}", f"fig guard_balance = {guard_balance}"]
    lines += _stair_lines("", flip) + _stair_lines("guard_", guard_flip)
    return "\n".join(lines) + "\n"


def _stair_lines(prefix, flip):
    """Decisions as the deck prints them: up to the first "not below", or all steps."""
    steps = min(flip + 1, mismatch.STAIR_STEPS)
    return [f"fig {prefix}below{index} = {1.8 if index < flip else 0.0}" for index in range(steps)]


def _dac_output(vdiv=0.9001, check=0.00112, levels=None, low=None):
    lines = [f"fig vdiv = {vdiv}", f"fig check_first = {check}", "fig supply = 1.8"]
    if levels is None:
        levels = [(code, 0.894 + 2e-3 * (code - 150)) for code in range(151, 156)]
    lines += [f"level {code} {high}" for code, high in levels]
    # the deck's own pick for a target of 0.90025 V, with search half an LSB lower
    lines += [f"low {code} {level}" for code, level in ([(154, 0.901)] if low is None else low)]
    return "\n".join(lines) + "\n"


def _figures(**comparator_options):
    comparator = mismatch.comparator_figures(_comparator_output(**comparator_options), 1.8)
    target = 0.9001 + comparator["trip"]
    high = {code: 0.894 + 2e-3 * (code - 150) for code in range(151, 156)}
    code = min(code for code, level in high.items() if level > target)
    low = [(code, high[code] - 1e-3)]
    return mismatch.figures(comparator, mismatch.dac_levels(_dac_output(low=low), comparator), 1.8)


def test_figures_from_a_known_run():
    results = _figures()

    # the staircase flips between the two steps just above its middle, 0.05 mV above the balance
    assert results["trip_mv"] == pytest.approx(0.15)
    assert results["divider_error_mv"] == pytest.approx(0.1)

    # target 0.90025 V: code 153 (0.900) lies under it and 154 (0.902) above, so Vref low is 0.901
    assert results["lock_code"] == 154
    assert results["lock_error_mv"] == pytest.approx(1.0)

    # the split adds up to the lock error
    assert results["dac_error_mv"] == pytest.approx(1.0 - 0.1 - 0.15)


def test_guard_is_the_rise_of_the_vdiv_threshold():
    # below needs vdiv 0.5 mV higher, so the trip point (Vref - vdiv) falls by 0.5 mV
    assert mismatch.guard_rise(0.15e-3, -0.35e-3) == pytest.approx(0.5e-3)
    assert mismatch.guard_rise(-0.35e-3, 0.15e-3) == pytest.approx(-0.5e-3)


def test_guard_from_a_known_run():
    # guard balance 0.5 mV under the plain one, and its staircase flips three steps earlier
    results = _figures(guard_flip=CENTRE - 2)
    assert results["guard_mv"] == pytest.approx(0.65)

    # a guard balance above the plain one is a negative guard
    assert _figures(guard_balance=0.9007)["guard_mv"] == pytest.approx(-0.5)

    # the guard leaves the lock error alone, which is decided with guard low
    assert results["lock_error_mv"] == pytest.approx(_figures()["lock_error_mv"])


def test_figures_follow_the_sign_of_the_offset():
    low_trip = _figures(balance=0.8990)
    high_trip = _figures(balance=0.9030)
    assert low_trip["trip_mv"] < 0 < high_trip["trip_mv"]
    assert low_trip["lock_code"] < high_trip["lock_code"]


@pytest.mark.parametrize(
    "line",
    ["fig balance = 0.9002\n", "fig guard_balance = 0.8997\n", "fig guard_below3 = 1.8\n", "fig check_first = 0.00112\n"],
)
def test_figures_fail_on_a_missing_figure(line):
    text = _comparator_output()
    assert line in text
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(text.replace(line, ""), 1.8)


def test_figures_fail_on_a_garbled_figure():
    text = _comparator_output().replace("fig vdiv = 0.9001", "fig vdiv = 0.90O1")
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(text, 1.8)


def test_figures_fail_on_a_failed_measure():
    # ngspice echoes an empty value when a meas fails
    text = _comparator_output().replace("fig guard_balance = 0.8997", "fig guard_balance = ")
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(text, 1.8)


def test_figures_fail_on_missing_levels():
    comparator = mismatch.comparator_figures(_comparator_output(), 1.8)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(levels=[]), comparator)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(levels=[(150, 0.894)] * 6), comparator)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(low=[]), comparator)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(low=[(154, "0.90x")]), comparator)


def test_figures_fail_when_the_runs_drew_differently():
    comparator = mismatch.comparator_figures(_comparator_output(), 1.8)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(check=0.00142), comparator)
    with pytest.raises(MismatchError):
        mismatch.dac_levels(_dac_output(vdiv=0.9004), comparator)


def test_figures_fail_on_the_wrong_supply():
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(_comparator_output(supply=1.62), 1.8)


def test_decks_share_the_search_path(tmp_path):
    comparator = mismatch.comparator_deck(tmp_path, "header.spice", "cells.spice")
    dac = mismatch.dac_deck(tmp_path, "header.spice", "cells.spice", 1.8, 1, 0.9)
    search_path = str(mismatch.ROOT / "benches" / "search_path.inc")
    for deck in (comparator, dac):
        # the search path comes before any instance of the deck's own
        body = deck[deck.index(search_path):]
        before = deck[: deck.index(search_path)]
        assert not [line for line in before.splitlines() if line[:1] in ("X", "V", "R", "C", "I")]
        assert body
    assert "reference_path.inc" in dac and "reference_path.inc" not in comparator


def test_staircase_that_stops_while_below_fails():
    output = _comparator_output().replace(f"fig below{CENTRE + 1} = 0.0\n", "")
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(output, 1.8)


def test_staircase_that_goes_on_after_not_below_fails():
    output = _comparator_output() + f"fig below{CENTRE + 2} = 1.8\n"
    with pytest.raises(MismatchError):
        mismatch.comparator_figures(output, 1.8)


def reference_lines(points):
    return "\n".join(f"reference {vp} {tap}" for vp, tap in points) + "\n"


def test_reference_check_passes_a_good_run():
    mismatch.check_reference(reference_lines([(0.6001, 0.6003)] * 8), 0.600, 8)


@pytest.mark.parametrize("bad", [(1.21, 0.600), (1.21, 1.21), (0.600, 0.690)])
def test_reference_check_fails_a_false_state(bad):
    points = [(0.6001, 0.6003)] * 8
    points[3] = bad
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_reference(reference_lines(points), 0.600, 8)


def test_reference_check_fails_missing_or_garbled_points():
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_reference(reference_lines([(0.6, 0.6)] * 7), 0.600, 8)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_reference(reference_lines([(0.6, 0.6)] * 7 + [("nan0", 0.6)]), 0.600, 8)


@pytest.mark.parametrize("flip, direction", [(0, -1), (mismatch.STAIR_STEPS, +1), (CENTRE + 1, 0)])
def test_missed_staircase_side(flip, direction):
    # flip 0: never below, so the trip lies under the staircase; flip at the end: always below
    output = _comparator_output(flip=flip)
    assert mismatch.missed_directions(output, 1.8) == [direction, 0]
    output = _comparator_output(guard_flip=flip)
    assert mismatch.missed_directions(output, 1.8) == [0, direction]
    if direction:
        with pytest.raises(mismatch.StaircaseMissed):
            mismatch.comparator_figures(_comparator_output(flip=flip), 1.8)


def test_shifted_staircase_moves_each_trip_point_by_its_own_shift():
    plain = mismatch.comparator_figures(_comparator_output(), 1.8)
    moved = mismatch.comparator_figures(_comparator_output(), 1.8, -1.5e-3, 1.5e-3)
    assert moved["trip"] - plain["trip"] == pytest.approx(-1.5e-3)
    assert moved["guard_trip"] - plain["guard_trip"] == pytest.approx(1.5e-3)


def test_shifted_deck_moves_both_centres(tmp_path):
    deck = mismatch.comparator_deck(tmp_path, "header.spice", "netlist.spice", -1.5e-3, 0.0)
    assert ".param shift=-1.500000e-03 guard_shift=0.000000e+00" in deck


WALK_CASES = Path(__file__).resolve().parent / "cases" / "mismatch_walk"


def walk_level(code, gain, vdd=1.8, wide=0):
    vp, k = mismatch.RANGES[wide]
    return vp * (1 + gain * k * (code + 0.5) / 256)


def run_walk(folder, gain, target, vdd=1.8, wide=0):
    header = folder / "header.spice"
    header.write_text(f".param vdd={vdd} wide={wide} dac_gain={gain}\n.include {WALK_CASES / 'kit.spice'}\n")
    output = mismatch.run(folder, "dac", mismatch.dac_deck(folder, header, WALK_CASES / "cells.spice", vdd, wide, target))
    values = decks.echoed(output, ["vdiv", "check_first"])
    comparator = {"vdiv": values["vdiv"], "check_first": values["check_first"]}
    return mismatch.dac_levels(output, comparator, mismatch.RANGES[wide][0])


# DAC steps 10 % off the nominal LSB, so the prediction from the nominal code misses by a code or two
@pytest.mark.parametrize(
    "gain, target, lock, side",
    [(1.1, 0.8985, 113, "low"), (1.1, 0.9315, 140, "high"), (0.9, 0.8732, 113, "high"), (0.9, 0.9003, 140, "low")],
)
def test_walk_brackets_the_lock_from_the_prediction(tmp_path, gain, target, lock, side):
    nominal = mismatch.nominal_code(1.8, 0)
    lsb = 0.760 * 3 / 8 / 256
    predicted = nominal + int(np.ceil((target - walk_level(nominal, gain)) / lsb))
    assert walk_level(lock - 1, gain) <= target < walk_level(lock, gain)
    assert (predicted < lock) if side == "low" else (predicted > lock)

    # from the prediction one code at a time to the bracket, never back from the nominal code
    if side == "low":
        walk = list(range(predicted + 1, lock + 1))
    else:
        walk = list(range(predicted - 1, lock - 2, -1))
    codes, high, low_code, low = run_walk(tmp_path, gain, target)
    assert codes.tolist() == [nominal, predicted] + walk
    assert high == pytest.approx([walk_level(code, gain) for code in codes], abs=1e-6)
    code, error = mismatch.lock_error(codes, high, low_code, low, target, 1.8)
    assert code == lock
    assert error == pytest.approx(walk_level(lock, gain) - 0.760 * gain * 3 / 8 / 512 - 0.9, abs=1e-6)


def test_decks_hold_the_counts_that_the_parser_expects():
    root = mismatch.ROOT / "benches"
    fragment = (root / "search_path.inc").read_text()
    steps = re.search(r"\bstair_steps=(\d+)", fragment)
    step = re.search(r"\bstair_step=(\S+)", fragment)
    assert steps and int(steps[1]) == mismatch.STAIR_STEPS
    assert step and step[1] == "0.05m" and mismatch.STAIR_STEP == pytest.approx(0.05e-3)
    assert fragment.count("{stair(") == 2 * mismatch.STAIR_STEPS - 1
    comparator = (root / "mismatch_comparator.sp").read_text()
    assert re.findall(r"^repeat (\d+)$", comparator, re.M) == [str(mismatch.STAIR_STEPS)] * 2
    dac = (root / "mismatch_dac.sp").read_text()
    assert re.findall(r"^repeat (\d+)$", dac, re.M) == [str(mismatch.MAX_WALK + 1)]
