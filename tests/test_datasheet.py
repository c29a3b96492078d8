import shutil
from pathlib import Path

import numpy as np
import pytest

from fanref import measure, rawfile
from fanref.datasheet import plots, reading, writing
from fanref.datasheet.__main__ import main as datasheet_main

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def row(name, minimum=None, maximum=None, **extra):
    return reading.Row(name=name, config="models", minimum=minimum, maximum=maximum, unit="mV", about="", **extra)


def value(name, corner, number, point=""):
    return reading.Value(name, corner, point, number, "mV", "schematic")


def write_raw(path, plotname, names, columns, complex_values=False):
    """A small ASCII rawfile as ngspice writes it."""
    points = len(columns[0])
    lines = [
        "Title: datasheet test",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(columns):
            number = column[point]
            text = f"{float(number.real)!r},{float(number.imag)!r}" if complex_values else repr(float(number))
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# values.csv

def test_values_known_answer():
    values = reading.read_values(CASES / "values.csv")
    assert len(values) == 13
    first = values[0]
    assert (first.row, first.corner, first.point, first.value, first.unit) == ("lock_error", "tt", "vdd=1.62 wide=0", 0.5, "mV")
    sigma = [entry for entry in values if entry.row == "lock_sigma"]
    assert {entry.corner for entry in sigma} == {"tt"}
    assert sigma[0].point == "wide=0, 3sigma of 50 samples"


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "values_corner.csv", "values_nan.csv", "absent.csv"])
def test_values_garbled_or_missing_fail(name):
    with pytest.raises(reading.DatasheetError):
        reading.read_values(CASES / name)


# worst picks and status

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    lock_error = row("lock_error", -4, 4)
    values = [value("lock_error", "tt", 0.5, "vdd=1.62 wide=0"), value("lock_error", "tt", -1.5, "vdd=1.98 wide=1")][::order]
    assert writing.corner_cell(lock_error, values) == "−1.50 mV (1.98 V, wide)"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_in_both_orders(order):
    psrr = row("psrr", 50)
    values = [value("psrr", "ff_hot", 58.0, "wide=0"), value("psrr", "ff_hot", 55.7, "wide=1")][::order]
    assert writing.corner_cell(psrr, values).startswith("55.7 mV (wide)")


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_shows_both_ends(order):
    sigma = row("lock_sigma", -8, 8, statistic="3sigma", samples=50)
    values = [value("lock_sigma", "tt", number) for number in (-3.5, 4.0, -4.0, 4.5)][::order]
    assert writing.corner_cell(sigma, values) == "−4 to 4.50 mV"


def test_table_of_known_values():
    values = reading.read_values(CASES / "values.csv")
    lock_error = writing.judge(row("lock_error", -4, 4), values)
    assert lock_error.cells == {
        "tt": "−1.50 mV (1.98 V, wide)",
        "ss_cold": "−3 mV (1.98 V, narrow)",
        "ff_hot": "4.50 mV (1.62 V, narrow)",
    }
    assert lock_error.status == "missed at ff_hot"
    sigma = writing.judge(row("lock_sigma", -8, 8, statistic="3sigma", samples=50, corners=("tt",)), values)
    assert sigma.cells == {"tt": "−4 to 4.50 mV", "ss_cold": "–", "ff_hot": "–"}
    assert sigma.status == "met"
    stretch = writing.judge(row("psrr_stretch", 60, stretch=True), values)
    assert stretch.status == "missed at ss_cold and ff_hot (stretch)"


def test_row_without_values_is_not_measured():
    judged = writing.judge(row("dips_time", maximum=10), [])
    assert judged.status == "not measured"
    assert not judged.measured


def test_row_missing_a_corner_is_not_met():
    judged = writing.judge(row("lock_error", -4, 4), [value("lock_error", "tt", 1.0)])
    assert judged.status == "not run at ss_cold and ff_hot"
    assert judged.cells["ss_cold"] == "not run"


def test_row_without_netlist_entry_fails():
    with pytest.raises(reading.DatasheetError):
        writing.judge(row("unknown_row", -1, 1), [])


def test_every_configured_row_has_a_netlist():
    for config, label in ((reading.MODELS_CONFIG, "models"), (reading.ANALOG_CONFIG, "analog")):
        for entry in reading.read_rows(config, label):
            writing.judge(entry, [])


def test_rows_of_both_configurations():
    rows = reading.read_rows(reading.MODELS_CONFIG, "models")
    names = [entry.name for entry in rows]
    assert names[0] == "lock_tt"
    assert {"dips_code", "dnl_narrow", "dip_edges"} <= set(names)
    assert not next(entry for entry in rows if entry.name == "lock_tt").own
    assert next(entry for entry in rows if entry.name == "lock_early").own
    assert [entry.name for entry in reading.read_rows(reading.ANALOG_CONFIG, "analog")] == ["iv_pm"]


def test_number_and_point_words():
    assert writing.number(0.0381769) == "0.0382"
    assert writing.number(-0.720827) == "−0.721"
    assert writing.number(2674.9) == "2675"
    assert writing.number(65.0005) == "65.0"
    assert writing.point_text("code=255 wide=0") == "code 255, narrow"
    assert writing.point_text("forced=1 ramp_us=10") == "tap held, 10 µs ramp"
    assert writing.folder_text("ss_cold_vdd_1.98_wide_1") == "ss_cold, 1.98 V, wide"


# printed figures

def swapped_run(tmp_path):
    """The case run with the figures of its two tt lock runs exchanged."""
    copy = tmp_path / "run"
    shutil.copytree(CASES / "run", copy)
    first, second = copy / "spec/lock/tt_wide_0/post.log", copy / "spec/lock/tt_wide_1/post.log"
    texts = first.read_text(), second.read_text()
    first.write_text(texts[1])
    second.write_text(texts[0])
    return copy


def test_settling_worst_in_both_orders(tmp_path):
    found = reading.settling(CASES / "run/spec")
    assert (found["settle_us"], found["settle_run"]) == (1.5, "tt_wide_1")
    assert (found["done_dip_mv"], found["dip_run"]) == (-0.02, "ss_cold_vdd_1.98_wide_0")
    assert found["runs"] == 3
    swapped = reading.settling(swapped_run(tmp_path) / "spec")
    assert (swapped["settle_us"], swapped["settle_run"]) == (1.5, "tt_wide_0")


def test_settling_missing_or_garbled_fails(tmp_path):
    with pytest.raises(reading.DatasheetError):
        reading.settling(tmp_path)
    copy = swapped_run(tmp_path)
    (copy / "spec/lock/tt_wide_0/post.log").write_text("settle_us = 1.5x\ndone_dip_mv = -0.001\n")
    with pytest.raises(reading.DatasheetError):
        reading.settling(copy / "spec")


def test_noise_range():
    found = reading.noise(CASES / "run/spec")
    assert (found["least_uv"], found["greatest_uv"], found["runs"]) == (580.0, 612.5, 2)
    assert found["worst_run"] == ("model_dips", "tt_vdd_1.98_wide_0")


def test_noise_missing_fails(tmp_path):
    with pytest.raises(reading.DatasheetError):
        reading.noise(tmp_path)


def psrr_logs(spec, figures):
    for (corner, wide), text in figures.items():
        folder = spec / "psrr" / f"{corner}_wide_{wide}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_vref_noise_table(tmp_path):
    spec = tmp_path / "spec"
    figures = {(corner, wide): f"vref_density_1k_uv = {1 + wide}\nvref_noise_audio_uv = {100 * (index + 1)}\n"
               for index, corner in enumerate(reading.CORNERS) for wide in (0, 1)}
    psrr_logs(spec, figures)
    found = reading.vref_noise(spec)
    assert found[("ss_cold", 1)] == (2.0, 200.0)
    table = writing.noise_table(found).splitlines()
    assert len(table) == 8
    assert table[2].startswith("| tt | narrow |") and table[-1].startswith("| ff_hot | wide |")


def test_vref_noise_missing_fails(tmp_path):
    spec = tmp_path / "spec"
    figures = {(corner, wide): "vref_density_1k_uv = 1\nvref_noise_audio_uv = 100\n"
               for corner in reading.CORNERS for wide in (0, 1)}
    figures[("tt", 1)] = "vref_density_1k_uv = 1\n"
    psrr_logs(spec, figures)
    with pytest.raises(reading.DatasheetError):
        reading.vref_noise(spec)
    with pytest.raises(reading.DatasheetError):
        reading.vref_noise(tmp_path / "absent")


# model trace

def test_trace_and_dipped_lock_plot(tmp_path):
    spec = tmp_path / "spec"
    folder = spec / "model_dips" / reading.DIP_POINT
    folder.mkdir(parents=True)
    shutil.copy(CASES / "trace.txt", folder / "trace.txt")
    trace = reading.read_trace(folder / "trace.txt")
    assert trace["code"].tolist() == [0, 0, 2, 4, 4, 4]
    found = plots.plot_dips(spec, tmp_path / "dips.png")
    assert found["done_ms"] == pytest.approx(0.4)
    assert found["code"] == 4
    assert 0 < (tmp_path / "dips.png").stat().st_size < plots.PNG_LIMIT


@pytest.mark.parametrize("name", ["trace_garbled.txt", "absent.txt"])
def test_trace_garbled_or_missing_fails(name):
    with pytest.raises(reading.DatasheetError):
        reading.read_trace(CASES / name)


def test_trace_that_never_finishes_fails(tmp_path):
    folder = tmp_path / "spec" / "model_dips" / reading.DIP_POINT
    folder.mkdir(parents=True)
    shutil.copy(CASES / "trace_never_done.txt", folder / "trace.txt")
    with pytest.raises(reading.DatasheetError):
        plots.plot_dips(tmp_path / "spec", tmp_path / "dips.png")


# psrr folders: temperature sweep and AC

TEMPERATURES = np.arange(-20.0, 86.0, 15.0)


def psrr_run(tmp_path, slope=None, printed_span=None):
    """Six psrr folders: Vref rises linearly over temperature (slope in V/K per corner) and rejects 60 dB at every frequency."""
    spec = tmp_path / "spec"
    slope = slope or {"tt": 10e-6, "ss_cold": 20e-6, "ff_hot": 30e-6}
    frequency = np.logspace(1, 5, 41)
    for corner in reading.CORNERS:
        for wide in (0, 1):
            folder = spec / "psrr" / f"{corner}_wide_{wide}"
            vref = 0.9 + slope[corner] * (TEMPERATURES - 25)
            write_raw(folder / "temperature.raw", "DC transfer characteristic", ["temp-sweep", "v(vref_frozen)"],
                      [TEMPERATURES, vref])
            supply = np.ones_like(frequency, dtype=complex)
            write_raw(folder / "psrr.raw", "AC Analysis", ["frequency", "v(vdd_ripple)", "v(vref_frozen)", "v(plain)"],
                      [frequency.astype(complex), supply, supply * 1e-3, supply * 0.5], complex_values=True)
            if printed_span is not None:
                (folder / "command.log").write_text(f"psrr_db = 60\ntemperature_span_mv = {printed_span}\n")
    return spec


def test_temperature_span_known_answer(tmp_path):
    spans = reading.temperature_spans(psrr_run(tmp_path))
    assert spans[("tt", 0)] == pytest.approx(1.05, abs=1e-6)
    assert spans[("ff_hot", 1)] == pytest.approx(3.15, abs=1e-6)
    assert max(spans, key=spans.get)[0] == "ff_hot"


def test_temperature_span_worst_in_both_orders(tmp_path):
    spans = reading.temperature_spans(psrr_run(tmp_path, {"tt": 30e-6, "ss_cold": 20e-6, "ff_hot": 10e-6}))
    assert max(spans, key=spans.get)[0] == "tt"


def test_temperature_span_disagreeing_with_print_fails(tmp_path):
    with pytest.raises(reading.DatasheetError):
        reading.temperature_spans(psrr_run(tmp_path, {"tt": 10e-6, "ss_cold": 10e-6, "ff_hot": 10e-6}, printed_span=2.1))


def test_temperature_span_matching_print_passes(tmp_path):
    spec = psrr_run(tmp_path, {"tt": 10e-6, "ss_cold": 10e-6, "ff_hot": 10e-6}, printed_span=1.05)
    assert list(reading.temperature_spans(spec).values()) == pytest.approx([1.05] * 6, abs=1e-6)


def test_temperature_sweep_short_of_the_range_fails(tmp_path):
    path = tmp_path / "temperature.raw"
    write_raw(path, "DC transfer characteristic", ["temp-sweep", "v(vref_frozen)"], [np.array([0.0, 27.0, 85.0]), np.array([0.9, 0.9, 0.9])])
    with pytest.raises(reading.DatasheetError):
        reading.temperature_sweep(path)


def test_psrr_and_temperature_plots(tmp_path):
    spec = psrr_run(tmp_path)
    rejection = plots.plot_psrr(spec, tmp_path / "psrr.png")
    assert rejection[("ss_cold", 1)] == pytest.approx(60.0, abs=1e-6)
    assert rejection["plain"] == pytest.approx(6.02, abs=0.01)
    plots.plot_temperature(spec, tmp_path / "temperature.png")
    for name in ("psrr.png", "temperature.png"):
        assert (tmp_path / name).stat().st_size < plots.PNG_LIMIT


def test_missing_psrr_folder_fails(tmp_path):
    spec = psrr_run(tmp_path)
    shutil.rmtree(spec / "psrr" / "ff_hot_wide_1")
    with pytest.raises(reading.DatasheetError):
        plots.plot_psrr(spec, tmp_path / "psrr.png")


def test_missing_temperature_sweep_fails(tmp_path):
    spec = psrr_run(tmp_path)
    (spec / "psrr" / "tt_wide_1" / "temperature.raw").unlink()
    with pytest.raises(rawfile.RawFileError):
        plots.plot_temperature(spec, tmp_path / "temperature.png")


# dip edges

def edge_run(path, rise_us=10.0, fall_us=45.0):
    """Edges of a 200 mV dip with 5 us ramps, vdiv half the supply and Vref a 1 mV bump after each edge."""
    time = np.linspace(0, 80e-6, 801)
    up = np.clip((time - rise_us * 1e-6) / 5e-6, 0, 1)
    down = np.clip((time - fall_us * 1e-6) / 5e-6, 0, 1)
    supply = 1.78 + 0.2 * up - 0.2 * down
    bump = 1e-3 * (np.exp(-((time - (rise_us + 6) * 1e-6) / 2e-6) ** 2) - np.exp(-((time - (fall_us + 6) * 1e-6) / 2e-6) ** 2))
    twin = np.full_like(time, 1.98)
    names = ["time", "v(supply_edge)", "v(supply_twin)", "v(vdiv_edge)", "v(vdiv_twin)", "v(vref_edge)", "v(vref_twin)"]
    write_raw(path, "Transient Analysis", names, [time, supply, twin, supply / 2, twin / 2, 0.99 + bump, np.full_like(time, 0.99)])


@pytest.mark.parametrize("rise_us, fall_us", [(10.0, 45.0), (20.0, 60.0)])
def test_edges_known_answer(tmp_path, rise_us, fall_us):
    spec = tmp_path / "spec"
    edge_run(spec / "model_dips" / reading.DIP_POINT / "edges.raw", rise_us, fall_us)
    found = plots.plot_edges(spec, tmp_path / "edges.png")
    # the 2 mV threshold lies 1 % into each 5 us ramp
    assert found["rise_us"] == pytest.approx(rise_us + 0.05, abs=1e-3)
    assert found["fall_us"] == pytest.approx(fall_us + 0.05, abs=1e-3)
    assert found["vref_high_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["vref_low_mv"] == pytest.approx(-1.0, abs=0.01)


def test_edges_without_an_edge_fail(tmp_path):
    spec = tmp_path / "spec"
    edge_run(spec / "model_dips" / reading.DIP_POINT / "edges.raw", rise_us=200.0, fall_us=300.0)
    with pytest.raises(measure.MeasureError):
        plots.plot_edges(spec, tmp_path / "edges.png")


def test_edges_missing_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        plots.plot_edges(tmp_path / "spec", tmp_path / "edges.png")


# DNL and the whole document

def test_dnl_folder_without_tables_fails(tmp_path):
    (tmp_path / "model_dnl" / "tt_wide_0_sample_1").mkdir(parents=True)
    with pytest.raises(reading.DatasheetError):
        reading.read_dnl(tmp_path / "model_dnl")


def test_dnl_tables_plot(tmp_path):
    folder = tmp_path / "model_dnl" / "tt_wide_0_sample_1"
    folder.mkdir(parents=True)
    (folder / "model.params").write_text((CASES.parent / "dnl" / "ladder.params").read_text())
    runs = reading.read_dnl(tmp_path / "model_dnl")
    assert plots.plot_dnl(runs, tmp_path / "dnl.png") == pytest.approx(0.3, abs=0.01)


def test_dnl_levels_missing_a_code_fail(tmp_path):
    folder = tmp_path / "model_dnl" / "tt_wide_0_sample_1"
    folder.mkdir(parents=True)
    text = (CASES.parent / "dnl" / "ladder.params").read_text().replace("level_high 77 ", "level_low 77 ")
    (folder / "model.params").write_text(text)
    with pytest.raises(reading.DatasheetError):
        reading.read_dnl(tmp_path / "model_dnl")


def test_build_fails_on_an_incomplete_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(writing.DOC / writing.LAYOUT_PICTURE, doc)
    with pytest.raises(rawfile.RawFileError):
        writing.build(run, None, "0000000", doc=doc)
    assert not (doc / "datasheet.md").exists()


def test_main_reports_a_missing_folder(tmp_path, capsys):
    assert datasheet_main([str(tmp_path / "absent"), "--commit", "0000000", "--doc", str(tmp_path)]) == 1
    assert "datasheet:" in capsys.readouterr().err


# re-adjustment

def readjust_spec(tmp_path, trace):
    folder = tmp_path / "spec" / "model_readjust" / "tt_vdd_1.86_wide_0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / trace, folder / "trace.txt")
    return tmp_path / "spec"


def test_readjust_plot(tmp_path):
    found = plots.plot_readjust(readjust_spec(tmp_path, "readjust_trace.txt"), tmp_path / "readjust.png")
    # adjusting rises on the second strobe and the trace ends on the last strobe before it falls
    assert found["duration_ms"] == pytest.approx(8.7035714 - 1.0035714)
    assert (found["code_before"], found["code_after"]) == (156, 154)
    assert found["error_mv"] == pytest.approx(0.0)
    assert (tmp_path / "readjust.png").stat().st_size < plots.PNG_LIMIT


def test_readjust_plot_needs_adjusting(tmp_path):
    with pytest.raises(reading.DatasheetError):
        plots.plot_readjust(readjust_spec(tmp_path, "readjust_trace_no_rise.txt"), tmp_path / "readjust.png")


@pytest.mark.parametrize("lock_code, final_code, expected", [(153, 171, 1), (153, 146, 1), (153, 145, 2), (153, 135, 3),
                                                              (153, 99, 7), (5, 0, 1)])
def test_windows_of_a_readjustment(lock_code, final_code, expected):
    assert writing.windows(lock_code, final_code) == expected


def test_readjust_text_quotes_the_plan():
    run = {"lock_code": 153, "cold_code": 155, "hot_code": 154, "up40_code": 171, "down40_code": 135,
           "down120_code": 99, "up40_error_mv": 0.8, "up40_ms": 7.8, "down40_error_mv": -0.2, "down40_ms": 22.1,
           "down120_error_mv": 0.75, "down120_ms": 51.7, "temperature_error_mv": 0.3, "temperature_ms": 7.7}
    runs = {(corner, wide): dict(run) for corner in reading.CORNERS for wide in (0, 1)}
    runs[("ff_hot", 1)]["down120_error_mv"] = 1.08
    abort = {"code_before": 45, "lowest_code": 37, "unmute_code": 41, "unmute_step_lsb": -4.19,
             "unmute_to_end_us": 30.4, "abort_error_lsb": -0.001}
    text = "\n".join(writing.readjust_text({"runs": runs, "currents": {0: (87.5, 97.2), 1: (78.1, 88.2)},
                                            "abort": abort}))
    assert "| supply peak down 40 mV | −0.200 mV (tt, narrow) | 3 | 22.1 ms | 22.1 ms |" in text
    assert "| supply peak down 120 mV | 1.08 mV (ff_hot, wide) | 7 | 51.7 ms | 51.3 ms |" in text
    # 7.7 ms of every 944 ms: 87.5 + 0.0082 * 9.7 uA
    assert "averages 87.6 µA" in text
