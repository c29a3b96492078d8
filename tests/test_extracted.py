from pathlib import Path

import pytest

from fanref import extracted

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def sizes(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_units_merge():
    text, before, after = extracted.merge((CASES / "extracted_units.spice").read_text())
    assert (before, after) == (5, 3)
    merged = devices(text)
    # X0 and X1 share their nets with drain and source swapped, so they are one device
    assert set(merged) == {"X0", "X2", "X4"}
    unit = sizes(merged["X0"])
    assert float(unit["w"]) == pytest.approx(2.5)
    assert "nf" not in unit
    assert float(unit["ad"]) == pytest.approx(0.6)
    assert float(unit["ps"]) == pytest.approx(3.6)
    # other nets or another length stay apart
    assert float(sizes(merged["X2"])["w"]) == pytest.approx(1.25)
    assert float(sizes(merged["X4"])["l"]) == pytest.approx(0.5)
    assert "C0 a vss 1.5f" in text


def test_the_same_units_in_either_order():
    lines = (CASES / "extracted_units.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    first = sizes(devices(extracted.merge("\n".join(lines))[0])["X0"])
    second = devices(extracted.merge("\n".join(swapped))[0])
    assert set(second) == {"X1", "X2", "X4"}
    assert sizes(second["X1"])["w"] == first["w"]


def test_same_nets_in_two_subcircuits_stay_apart():
    text = (CASES / "extracted_units.spice").read_text()
    twice = text + text.replace(".subckt units", ".subckt other")
    assert extracted.merge(twice)[1:] == (10, 6)


def test_garbled_and_empty_netlists_fail():
    text = (CASES / "extracted_units.spice").read_text()
    with pytest.raises(extracted.NetlistError):
        extracted.merge(text.replace("w=1.25 l=0.15", "w=1.2x5 l=0.15", 1))
    with pytest.raises(extracted.NetlistError):
        extracted.merge(text.replace("ad=0.2 pd=1.6 as=0.3 ps=1.7 w=1.25", "ad=0.2 pd=1.6 as=0.3 ps=1.7 q=1.25", 1))
    with pytest.raises(extracted.NetlistError):
        extracted.merge("* nothing here\n")


def test_command_fails_on_a_missing_file(tmp_path):
    assert extracted.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert extracted.main([str(CASES / "extracted_units.spice"), str(tmp_path / "out.spice")]) == 0
    assert "merged by fanref/extracted.py" in (tmp_path / "out.spice").read_text()
