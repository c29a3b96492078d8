import importlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from fanref import environment, lock_plot

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "entry_points"
GARBLED_RAW = Path(__file__).resolve().parent / "cases" / "not_a_rawfile.raw"
NO_ARGUMENTS = {"psrr", "flow", "mismatch"}


def run(module, *arguments, settings=None):
    """The module's main() in this process, as its command line would call it, with only the given settings."""
    for name in [name for name in os.environ if name.startswith("SIGNOFF_") or name == "PDK_ROOT"]:
        os.environ.pop(name)
    os.environ.update(settings or {})
    main = importlib.import_module(f"fanref.{module}").main
    try:
        code = main() if module in NO_ARGUMENTS else main([str(argument) for argument in arguments])
    except SystemExit as stop:
        code = stop.code
        if isinstance(code, str):
            print(code, file=sys.stderr)
            code = 1
    return code


def assert_one_line(code, capsys, words):
    assert code not in (0, None)
    lines = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    assert len(lines) == 1, lines
    assert words in lines[0]


@pytest.fixture(autouse=True)
def keep_environment():
    saved = dict(os.environ)
    yield
    os.environ.clear()
    os.environ.update(saved)


# missing settings

@pytest.mark.parametrize("module", ["lock", "dac", "lock_dips", "psrr", "noise", "flow", "mismatch"])
def test_no_run_folder(module, capsys):
    assert_one_line(run(module), capsys, "SIGNOFF_DIR is not set")


def test_run_folder_that_is_a_file(capsys):
    assert_one_line(run("lock", settings={"SIGNOFF_DIR": str(GARBLED_RAW)}), capsys, "not a folder")


def test_logic_without_a_run_folder(capsys):
    assert_one_line(run("logic", "controller_bench"), capsys, "no run folder")


def test_noise_with_a_supply_that_is_no_number(tmp_path, capsys):
    code = run("noise", settings={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8 V"})
    assert_one_line(code, capsys, "SIGNOFF_VDD")


def test_tables_without_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(importlib.import_module("fanref.tables"), "KIT_LIBRARY",
                        tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice")
    assert_one_line(run("tables", "--out", tmp_path / "out"), capsys, "PDK_ROOT does not hold sky130A")


def test_device_check_without_the_kit(tmp_path, capsys):
    code = run("device_check", "--out", tmp_path / "out", settings={"PDK_ROOT": str(tmp_path)})
    assert_one_line(code, capsys, "has no sky130A")


def test_device_check_without_pdk_root(tmp_path, capsys):
    assert_one_line(run("device_check", "--out", tmp_path), capsys, "PDK_ROOT is not set")


# parameters outside their domain, caught before any simulation

@pytest.mark.parametrize("wide", ["2", "0.5", "-1"])
def test_lock_with_a_range_outside_its_domain(wide, tmp_path, capsys):
    code = run("lock", settings={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_WIDE": wide})
    assert_one_line(code, capsys, f"wide = {wide} is outside its domain")


@pytest.mark.parametrize("module, arguments", [("model_bench", ["model_lock"]), ("readjust", ["abort"])])
def test_bench_scripts_without_a_run_folder(module, arguments, capsys):
    assert_one_line(run(module, *arguments), capsys, "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("module, arguments", [("model_bench", ["model_lock"]), ("readjust", ["abort"])])
def test_bench_scripts_stop_on_a_range_outside_its_domain(module, arguments, tmp_path, capsys):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_WIDE": "2",
                "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    assert_one_line(run(module, *arguments, settings=settings), capsys, "outside its domain")
    assert not list(tmp_path.iterdir())


def test_mismatch_stops_before_its_runs(tmp_path, capsys):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_WIDE": "2",
                "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    assert_one_line(run("mismatch", settings=settings), capsys, "outside its domain")
    assert not list(tmp_path.iterdir())


def test_psrr_stops_before_the_lock_transient(tmp_path, capsys):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_WIDE": "2"}
    assert_one_line(run("psrr", settings=settings), capsys, "wide = 2 is outside its domain")
    assert not (tmp_path / "lock.sp").exists()


def test_noise_stops_before_its_run(tmp_path, capsys):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_WIDE": "2"}
    assert_one_line(run("noise", settings=settings), capsys, "wide = 2 is outside its domain")
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("arguments", [["--budget", "70;179"], ["--delays", "0,16.5"]])
def test_explore_with_unreadable_lists(arguments, tmp_path, capsys):
    code = run("dips_explore", tmp_path, "--out", tmp_path / "out", *arguments)
    assert_one_line(code, capsys, "separated by commas")


# missing and garbled files

def test_lock_without_its_rawfile(tmp_path, capsys):
    assert_one_line(run("lock", settings={"SIGNOFF_DIR": str(tmp_path)}), capsys, "no such rawfile")


@pytest.mark.parametrize("module", ["lock", "lock_dips"])
def test_garbled_rawfile(module, capsys):
    assert_one_line(run(module, GARBLED_RAW), capsys, f"{module}: ")


def test_dac_without_its_tables(tmp_path, capsys):
    assert_one_line(run("dac", tmp_path), capsys, "levels_search_high.txt")


def test_dac_with_garbled_tables(capsys):
    assert_one_line(run("dac", CASES / "garbled_levels"), capsys, "could not be read")


def test_dips_summary_without_runs(tmp_path, capsys):
    assert_one_line(run("lock_dips", "--summary", tmp_path), capsys, "needs one undipped run")


def test_plot_without_runs(tmp_path, capsys):
    assert_one_line(run("lock_plot", tmp_path, tmp_path / "lock.png"), capsys, "no lock.raw")


def test_plot_with_a_garbled_run(tmp_path, capsys):
    assert_one_line(run("lock_plot", CASES / "garbled_run", tmp_path / "lock.png"), capsys, "lock_plot: ")
    assert not (tmp_path / "lock.png").exists()


def test_explore_without_its_run_folder(tmp_path, capsys):
    assert_one_line(run("dips_explore", tmp_path, "--out", tmp_path / "out"), capsys, "model.params")


def test_dnl_without_its_sample(tmp_path, capsys):
    assert_one_line(run("dnl", tmp_path, tmp_path / "out"), capsys, "header.spice")


def test_extracted_without_its_netlist(tmp_path, capsys):
    code = run("extracted", tmp_path / "none.spice", tmp_path / "merged.spice")
    assert_one_line(code, capsys, "none.spice")


def test_crossings_cannot_write_its_table(tmp_path, capsys):
    config = ROOT / "signoff/crossings/fanref_crossings.toml"
    code = run("crossings", config, tmp_path, tmp_path / "no_folder" / "crossings.md")
    assert_one_line(code, capsys, "crossings: ")


# the settings themselves

@pytest.mark.parametrize("value, pin", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_range_pin_in_its_domain(value, pin, monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIDE", value)
    assert environment.range_pin() == pin


@pytest.mark.parametrize("value", ["2", "0.5", "-1", "wide", ""])
def test_range_pin_outside_its_domain(value, monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIDE", value)
    with pytest.raises(environment.SettingError):
        environment.range_pin()


# progress lines of make typical

def test_summary_of_a_locked_run():
    line = lock_plot.summary(CASES / "post_logs" / "tt_wide_0" / "post.log")
    assert line == "tt_wide_0: code 126, Vref 0.8997 V, lock time 0.619 ms, error -0.26 mV"


def test_summary_of_a_run_without_lock():
    line = lock_plot.summary(CASES / "post_logs" / "tt_vdd_1.62_wide_1" / "post.log")
    assert line == "tt_vdd_1.62_wide_1: no lock, code 255"


def test_summary_of_a_failed_post_script():
    line = lock_plot.summary(CASES / "post_logs" / "ss_cold_wide_0" / "post.log")
    assert line == "ss_cold_wide_0: lock: build/signoff/x/lock.raw: empty rawfile"


def ended_process():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


def test_follow_skips_a_log_from_an_earlier_run(tmp_path, capsys):
    run_folder = tmp_path / "tt_wide_0"
    run_folder.mkdir()
    (run_folder / "post.log").write_text((CASES / "post_logs" / "tt_wide_0" / "post.log").read_text())
    os.utime(run_folder / "post.log", (1, 1))
    assert lock_plot.follow(tmp_path, ended_process(), poll=0.01) == 0
    assert capsys.readouterr().out == ""


def test_follow_prints_a_run_that_finished(tmp_path, capsys):
    run_folder = tmp_path / "tt_wide_0"
    run_folder.mkdir()
    (run_folder / "post.log").write_text((CASES / "post_logs" / "tt_wide_0" / "post.log").read_text())
    later = time.time() + 60
    os.utime(run_folder / "post.log", (later, later))
    assert lock_plot.follow(tmp_path, ended_process(), poll=0.01) == 1
    assert capsys.readouterr().out.split("min  ")[1] == "tt_wide_0: code 126, Vref 0.8997 V, lock time 0.619 ms, error -0.26 mV\n"


# the decks' own domain checks

DECK_CHECKS = sorted(path for path in (ROOT / "benches").glob("*.sp") if "* parameter domains" in path.read_text())


def check_block(deck, overrides):
    """The deck's .param lines and its domain check, with overrides appended as signoff appends them."""
    lines = deck.read_text().splitlines()
    start = lines.index("* parameter domains")
    end = lines.index(".endc", start)
    params = [line for line in lines[:start] if line.startswith(".param ")]
    title = lines[0]
    stub = ["v1 stub 0 1", "r1 stub 0 1", ".control", "op", ".endc"]
    extra = [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join([title, *params, *lines[start:end + 1], *stub, *extra, ".end", ""])


def run_check(deck, overrides, tmp_path):
    (tmp_path / "check.sp").write_text(check_block(deck, overrides))
    return subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_every_deck_with_a_range_pin_checks_it():
    ranged = [path.stem for path in (ROOT / "benches").glob("*.sp") if re.search(r"^\.param .*\bwide=", path.read_text(), re.M)]
    assert ranged
    assert sorted(ranged) == sorted(path.stem for path in DECK_CHECKS if "wide_given" in path.read_text())


@pytest.mark.parametrize("deck", DECK_CHECKS, ids=lambda path: path.stem)
def test_deck_check_passes_its_defaults(deck, tmp_path):
    result = run_check(deck, {}, tmp_path)
    assert "outside its domain" not in result.stdout + result.stderr
    assert result.returncode == 0


@pytest.mark.parametrize("deck", DECK_CHECKS, ids=lambda path: path.stem)
def test_deck_check_stops_outside_the_domain(deck, tmp_path):
    text = deck.read_text()
    name = next(name for name in ("wide", "code", "forced") if f"{name}_given" in text)
    result = run_check(deck, {name: 2.5}, tmp_path)
    assert result.returncode == 1
    messages = [line for line in result.stdout.splitlines() if "outside its domain" in line]
    assert len(messages) == 1
    assert messages[0].startswith(f"{name} = 2.5 is outside its domain")


@pytest.mark.parametrize("code, stops", [(0, False), (255, False), (45, False), (256, True), (-1, True), (45.5, True)])
def test_code_domain_at_its_ends(code, stops, tmp_path):
    result = run_check(ROOT / "benches/iv_loop.sp", {"wide": 0, "code": code}, tmp_path)
    assert (result.returncode == 1) == stops
    assert ("outside its domain" in result.stdout) == stops


# the kit check of make

@pytest.mark.parametrize("kit", ["", "empty"])
def test_make_stops_without_the_kit(kit, tmp_path):
    settings = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if kit:
        settings["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run(["make", "-s", "kit"], cwd=ROOT, env=settings, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stdout.splitlines()[0]
