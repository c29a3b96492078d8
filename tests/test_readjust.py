import numpy as np
import pytest

from fanref import decks, readjust
from fanref.lock import LSB

VDD = 1.62
STEP = 0.1e-6
PERIOD = readjust.PERIOD


def plot_of(code_steps, stop, silent_fall, adjusting=(420e-6, 520e-6), vdd_steps=(), vref_offset=()):
    """Waveforms of a locked part whose code follows code_steps, a list of (time, code)."""
    time = np.arange(0.0, stop, STEP)
    code = np.zeros_like(time, dtype=int)
    for start, value in code_steps:
        code[time >= start] = value
    vdd = np.full_like(time, VDD)
    for start, value in vdd_steps:
        vdd[time >= start] = value
    vref = 0.76 * (1 + 3 / 8 * code / 256)
    for start, value in vref_offset:
        vref[time >= start] += value
    plot = {
        "time": time,
        "v(vdd)": vdd,
        "v(vref)": vref,
        "v(rst_n)": np.where(time >= 100e-6, VDD, 0.0),
        "v(done)": np.where(time >= 300e-6, VDD, 0.0),
        "v(adjusting)": np.where((time >= adjusting[0]) & (time < adjusting[1]), VDD, 0.0),
        "v(silent)": np.where((time >= 320e-6) & (time < silent_fall), VDD, 0.0),
    }
    for bit in range(8):
        plot[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return plot


def aborted(silent_fall=495e-6, restored=45, **options):
    drop = 420e-6 + 16 * PERIOD
    steps = [(0.0, 45), (drop, 37)] + [(drop + (index + 1) * PERIOD, 37 + index + 1) for index in range(4)]
    steps.append((silent_fall + 0.5 * PERIOD, restored))
    return plot_of(steps, 560e-6, silent_fall, **options)


def test_abort_returns_to_the_old_code():
    figures = readjust.abort_figures(aborted(), 0)
    assert (figures["code_before"], figures["lowest_code"], figures["unmute_code"], figures["code_after"]) == (45, 37, 41, 45)
    assert figures["abort_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["unmute_step_lsb"] == pytest.approx(-4.0, abs=0.05)


def test_abort_error_shows_vref_off_its_old_value():
    figures = readjust.abort_figures(aborted(vref_offset=[(500e-6, 0.1 * LSB[0])]), 0)
    assert figures["abort_error_lsb"] == pytest.approx(0.1, abs=1e-6)


def test_abort_fails_when_the_code_is_not_restored():
    with pytest.raises(readjust.ReadjustError, match="not restored"):
        readjust.abort_figures(aborted(restored=41), 0)


def test_abort_fails_when_silent_falls_before_the_climb():
    with pytest.raises(readjust.ReadjustError, match="outside the climb"):
        readjust.abort_figures(aborted(silent_fall=477.5e-6), 0)


def test_abort_fails_when_adjusting_never_falls():
    with pytest.raises(readjust.ReadjustError, match="still high"):
        readjust.abort_figures(aborted(adjusting=(420e-6, 1.0)), 0)


def test_abort_fails_without_a_re_adjustment():
    with pytest.raises(readjust.ReadjustError, match="no re-adjustment"):
        readjust.abort_figures(aborted(adjusting=(1.0, 2.0)), 0)


def test_readjust_against_the_new_supply():
    fall = readjust.supply_fall(0)
    drop = 420e-6 + 16 * PERIOD
    steps = [(0.0, 45), (drop, 37)] + [(drop + (index + 1) * PERIOD, 37 + index + 1) for index in range(6)]
    plot = plot_of(steps, 580e-6, 1.0, vdd_steps=[(330e-6, VDD - fall)])
    figures = readjust.readjust_figures(plot, 0)
    assert (figures["code_before"], figures["lowest_code"], figures["code_after"]) == (45, 37, 43)
    assert figures["supply_fall_mv"] == pytest.approx(fall * 1e3)
    assert figures["readjust_ms"] == pytest.approx(0.1, abs=1e-3)
    lsb = LSB[0]
    assert figures["readjust_error_mv"] - figures["held_error_mv"] == pytest.approx(-2e3 * lsb)


def test_supply_fall_is_two_codes_of_half_the_supply():
    assert readjust.supply_fall(1) == pytest.approx(4 * 0.6 * 5 / 6 / 256)


TOP = """.subckt fanref vdd vss
.model fanref_ctrl_cosim d_cosim simulation="$ROOT/build/ctrl/fanref_ctrl_cosim.so" delay=2n
.ends fanref
"""


def test_top_cell_takes_the_bench_library(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/fanref.spice").write_text(TOP)
    library = tmp_path / decks.BENCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_bytes(b"")
    text = decks.top_text(tmp_path, decks.BENCH_LIBRARY)
    assert f'simulation="{tmp_path}/build/ctrl_bench/fanref_ctrl_cosim.so"' in text
    assert "build/ctrl/" not in text
    assert "$ROOT" not in decks.top_text(tmp_path)


@pytest.mark.parametrize("top", [TOP.replace("build/ctrl/", "build/other/"), TOP + TOP])
def test_bench_library_needs_the_product_line_once(tmp_path, top):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/fanref.spice").write_text(top)
    library = tmp_path / decks.BENCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_bytes(b"")
    with pytest.raises(decks.DeckError, match="not once"):
        decks.top_text(tmp_path, decks.BENCH_LIBRARY)


def test_bench_library_must_be_built(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/fanref.spice").write_text(TOP)
    with pytest.raises(decks.DeckError, match="make ctrl"):
        decks.top_text(tmp_path, decks.BENCH_LIBRARY)
