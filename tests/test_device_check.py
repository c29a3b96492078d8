from pathlib import Path

import pytest

from fanref import device_check

CASES = Path(__file__).resolve().parent / "cases" / "device_check"


def judged(name, returncode=0):
    return device_check.judge((CASES / name).read_text(), returncode)


def test_clean_run_passes():
    passed, summary = judged("clean.log")
    assert passed
    assert summary == "vdiv = 0.9"


def test_model_check_names_the_device():
    passed, summary = judged("model_check.log", 1)
    assert not passed
    assert summary.startswith("xdut.xcore.xm38 (pfet_01v8), pshort_model.41:")
    assert "Pclm = -0.00102272 is not positive" in summary


def test_size_outside_every_bin():
    passed, summary = judged("outside_bins.log", 1)
    assert not passed
    assert summary == "xm1 (nfet_01v8), w=0.3 l=0.15: could not find a valid modelname"


@pytest.mark.parametrize("returncode", [0, 1])
def test_run_cut_short_fails(returncode):
    passed, _ = judged("cut_short.log", returncode)
    assert not passed


def test_clean_log_with_bad_exit_fails():
    passed, summary = judged("clean.log", 1)
    assert not passed
    assert "exited with 1" in summary


def test_deck_leaves_the_model_check_on():
    assert "nomodcheck" not in device_check.SPICEINIT
    text = device_check.deck("fanref_divider", "ss", -20, 1.62, "/pdk")
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp -20" in text


def test_sizes_group_the_instances():
    users = device_check.sizes([CASES / "cell.spice"])
    assert users == {
        ("sky130_fd_pr__pfet_01v8", "w=0.42 l=20 nf=1"): ["cell XM1", "cell XM3"],
        ("sky130_fd_pr__nfet_01v8_lvt", "w=20 l=0.15 nf=2"): ["cell XM2"],
    }


def test_size_deck_biases_each_size_once():
    found = [("sky130_fd_pr__pfet_01v8", "w=0.42 l=20 nf=1"), ("sky130_fd_pr__nfet_01v8_lvt", "w=20 l=0.15 nf=2")]
    text = device_check.size_deck(found, "ss", -20, 1.62, "/pdk")
    assert "XS0 half half vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1" in text
    assert "XS1 half half 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2" in text
