import os
from pathlib import Path

import pytest

from fanref import decks, extracted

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
    assert float(unit["w"]) == pytest.approx(1.25)
    assert (unit["m"], unit["mult"]) == ("2", "2")
    assert "nf" not in unit
    # X1's source area lies on a, X0's drain
    assert float(unit["ad"]) == pytest.approx(0.35)
    assert float(unit["ps"]) == pytest.approx(1.75)
    # other nets or another length stay apart, as Magic wrote them
    assert float(sizes(merged["X2"])["w"]) == pytest.approx(1.25)
    assert "m" not in sizes(merged["X2"])
    assert float(sizes(merged["X4"])["l"]) == pytest.approx(0.5)
    assert "C0 a vss 1.5f" in text


def test_fingers_keep_their_width_and_junctions():
    text, before, after = extracted.merge((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (8, 3)
    merged = devices(text)
    assert set(merged) == {"X0", "X4", "X6", "X8"}

    # output device: 1.2 um2 of drain on out and 1.76 um2 of source on vss over four fingers
    output = merged["X0"]
    assert output[1:6] == ["out", "bias", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    found = {name: float(value) for name, value in sizes(output).items()}
    assert found == pytest.approx({"ad": 0.3, "pd": 2.3, "as": 0.44, "ps": 3.44, "w": 2, "l": 0.5, "m": 4, "mult": 4})

    # switch pair: 0.65 um2 on a and 0.70 um2 on b
    switch = {name: float(value) for name, value in sizes(merged["X4"]).items()}
    assert switch == pytest.approx({"ad": 0.325, "pd": 2.25, "as": 0.35, "ps": 2.4, "w": 1.25, "l": 0.15, "m": 2, "mult": 2})

    # the narrower finger on the same nets, the resistor and the capacitor stay as drawn
    assert merged["X6"][6:] == ["ad=0.15", "pd=1.5", "as=0.15", "ps=1.5", "w=0.84", "l=0.15"]
    assert "X8 bias vdd vss sky130_fd_pr__res_high_po_0p35 l=3.5" in text
    assert "C0 out vss 2f" in text
    assert "X7" not in text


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


AGREEMENT_DECK = """Extracted fingers as drawn and merged, at tt
.lib {library} tt
.include {raw}
.include {merged}

vsupply vdd 0 1.8
vbias bias 0 0.8
vgate gate 0 1.8
{copies}

.control
op
{currents}
ac lin 1 1meg 1meg
{charges}
.endc
.end
"""

COPY = """X{copy} vdd 0 out_{copy} bias a_{copy} b_{copy} gate {cell}
vout_{copy} out_{copy} 0 dc 0.9 ac 1
va_{copy} a_{copy} 0 dc 0.5 ac 1
vb_{copy} b_{copy} 0 dc 0.4 ac 2"""


def test_merged_fingers_simulate_as_drawn(tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"no SKY130 library at {library}"
    drawn = (CASES / "extracted_fingers.spice").read_text()
    merged = extracted.merge(drawn)[0].replace(".subckt fingers ", ".subckt fingers_merged ")
    (tmp_path / "raw.spice").write_text(drawn)
    (tmp_path / "merged.spice").write_text(merged)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    # DC currents, and at 1 MHz the charge each net takes with a and b driven unequally,
    # so that a junction on the wrong net shows
    copies = {"raw": "fingers", "merged": "fingers_merged"}
    sources = ["vout", "va", "vb"]
    currents = "\n".join(f'echo "fig {s}_{c}_dc = $&i({s}_{c})"' for c in copies for s in sources)
    charges = "\n".join(
        f'let value = imag(i({s}_{c}))\necho "fig {s}_{c}_ac = $&value"' for c in copies for s in sources
    )
    deck = AGREEMENT_DECK.format(
        library=library,
        raw=tmp_path / "raw.spice",
        merged=tmp_path / "merged.spice",
        copies="\n".join(COPY.format(copy=copy, cell=cell) for copy, cell in copies.items()),
        currents=currents,
        charges=charges,
    )
    names = [f"{source}_{copy}_{kind}" for source in sources for copy in copies for kind in ("dc", "ac")]
    found = decks.echoed(decks.ngspice(tmp_path, "agreement", deck), names)
    for source in sources:
        for kind in ("dc", "ac"):
            raw, merged = found[f"{source}_raw_{kind}"], found[f"{source}_merged_{kind}"]
            assert raw != 0
            assert merged == pytest.approx(raw, rel=1e-6), f"{source} {kind}"
