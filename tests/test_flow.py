from pathlib import Path

import pytest

from fanref import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def reversed_rows(source, target):
    """The same report with its groups and its rows in the opposite order."""
    blocks = source.read_text().strip().split("\n\n")
    groups = [(blocks[index], blocks[index + 1]) for index in range(0, len(blocks), 2)]
    text = []
    for header, table in reversed(groups):
        lines = table.splitlines()
        text += [header, "", *lines[:3], *reversed(lines[3:]), ""]
    target.write_text("\n".join(text))
    return target


# Slack reports

def test_worst_setup_slack():
    assert flow.worst_slack(CASES / "setup_slow.rpt", "setup") == pytest.approx(2674.9016)


def test_violated_hold_slack_stays_negative():
    assert flow.worst_slack(CASES / "hold_fast.rpt", "hold") == pytest.approx(-0.0193)


@pytest.mark.parametrize("name, check", [("setup_slow.rpt", "setup"), ("hold_fast.rpt", "hold")])
def test_worst_slack_in_any_order(tmp_path, name, check):
    swapped = reversed_rows(CASES / name, tmp_path / name)
    assert swapped.read_text() != (CASES / name).read_text()
    assert flow.worst_slack(swapped, check) == flow.worst_slack(CASES / name, check)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.worst_slack(tmp_path / "setup_slow.rpt", "setup")


def test_report_without_paths_fails(tmp_path):
    empty = tmp_path / "setup_slow.rpt"
    empty.write_text("")
    with pytest.raises(flow.FlowError, match="times no path"):
        flow.worst_slack(empty, "setup")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="group in the setup report"):
        flow.worst_slack(CASES / "hold_fast.rpt", "setup")


@pytest.mark.parametrize(
    "old, new",
    [
        ("2674.9016 (MET)", "INF (MET)"),
        ("2674.9016 (MET)", "2674.9016"),
        ("896.8789 2674.9016", "896.8789 2670.9016"),
        ("2674.9016 (MET)", "2674.9016 (VIOLATED)"),
        ("max_delay/setup group asynchronous\n", ""),
    ],
)
def test_garbled_slack_report_fails(tmp_path, old, new):
    text = (CASES / "setup_slow.rpt").read_text()
    assert old in text
    garbled = tmp_path / "setup_slow.rpt"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(garbled, "setup")


# Route and antenna logs

@pytest.mark.parametrize("name, count", [("route.log", 0), ("route_violations.log", 3)])
def test_route_violations_after_the_last_iteration(name, count):
    assert flow.route_violations(CASES / name) == count


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="does not finish"):
        flow.route_violations(CASES / "route_unfinished.log")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.log")


def test_antenna_violations():
    assert flow.antenna_violations(CASES / "antenna.log") == 2


def test_cut_off_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(CASES / "antenna_cut_off.log")


# Failed flow

def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_flow_without_its_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err
