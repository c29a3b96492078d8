import shutil
from pathlib import Path

import pytest

from fanref import logic
from fanref.logic import Bench, LogicError

CASES = Path(__file__).parent / "cases" / "logic"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def case(name):
    return Bench(sources=[str(CASES / f"{name}.sv")], figures=("failures", "checks"))


def test_figures_known_answer():
    text = "pass a\nmiss b: got 1, expected 2\nfailures = 1\nchecks = 2\n"
    assert logic.figures(text, ("failures", "checks")) == {"failures": 1, "checks": 2}


@pytest.mark.parametrize(
    "text",
    [
        "failures = 0\n",
        "",
        "failures = 0\nchecks = many\n",
        "failures = 0\nchecks = 1.5\n",
        "failures = 0\nchecks =\n",
        "failures = 0\nchecks = 3\nchecks = 3\n",
    ],
)
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(LogicError):
        logic.figures(text, ("failures", "checks"))


@pytest.mark.parametrize("wide", [0, 1])
def test_nominal_files_follow_the_transfer(wide):
    assert logic.nominal_file(wide).read_text() == logic.nominal_params(wide)


@needs_icarus
def test_run_known_answer(tmp_path):
    found, output = logic.run("figures", case("figures"), tmp_path)
    assert found == {"failures": 1, "checks": 2}
    assert "miss second" in output


@needs_icarus
@pytest.mark.parametrize("name", ["no_figures", "fatal", "broken"])
def test_run_that_cannot_finish_fails(tmp_path, name):
    with pytest.raises(LogicError):
        logic.run(name, case(name), tmp_path)


@needs_icarus
def test_main_exits_non_zero_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(logic.BENCHES, "reset_test", Bench(sources=[str(CASES / "fatal.sv")], figures=("unknown_outputs",)))
    assert logic.main(["reset_test", "--out", str(tmp_path)]) == 1
    assert "unknown_outputs =" not in capsys.readouterr().out


@needs_icarus
def test_reset_test_runs(tmp_path, capsys):
    assert logic.main(["reset_test", "--out", str(tmp_path)]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out.splitlines()
