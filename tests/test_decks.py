from pathlib import Path

import pytest

from fanref import decks

CASES = Path(__file__).parent / "cases" / "decks"
ROOT = Path(__file__).parent.parent


def test_block_deck_takes_the_header_and_netlist(tmp_path):
    text = decks.prepare(CASES / "block.sp", tmp_path, "/run/header.spice", "/run/cells.spice", ROOT, {"code": 154})
    lines = text.splitlines()
    assert lines[0] == "Block deck with two cells"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "../cells/" not in text
    assert ".param code=154 step=2u" in lines
    assert ".param nominal={wide ? 0.600 : 0.760}" in lines
    assert "vdd=" not in text.replace("{vdd}", "")
    assert not (tmp_path / "fanref_top.spice").exists()


def test_whole_circuit_deck_gets_its_top_level(tmp_path):
    text = decks.prepare(CASES / "whole.sp", tmp_path, "h.spice", "c.spice", ROOT)
    top = tmp_path / "fanref_top.spice"
    assert f".include {top}" in text
    assert "$ROOT" not in top.read_text()
    assert str(ROOT / "build/ctrl") in top.read_text()
    assert ".param period=3.5714u" in text.splitlines()
    assert "wide=" not in text


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.prepare(CASES / "block.sp", tmp_path, "h", "c", ROOT, {"cod": 1})


def test_deck_without_cells_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("Bare\n.param vdd=1.8\n.end\n")
    with pytest.raises(decks.DeckError):
        decks.prepare(deck, tmp_path, "h", "c", ROOT)
