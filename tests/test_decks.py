"""Deck templates"""

import pytest

from essotables.characterise import SHAPE
from essotables.engine.decks import DeckError, group_deck, project_netlist, render, signoff_sources
from essotables.engine.kit import read_corners


def test_missing_value_fails():
    with pytest.raises(DeckError, match="undefined"):
        render("iv.spice", cell="esso_driver_1v8")


def test_unknown_cell_fails():
    with pytest.raises(DeckError, match="no netlist for cell nokit_driver"):
        project_netlist(["nokit_driver"])


def test_group_deck_holds_each_fixture():
    corner = read_corners()[0]
    cells = ["esso_driver_1v8", "esso_driver_1v8_lvt"]
    text = group_deck("esso_io_1v8", corner, cells, "* header", "* netlist", SHAPE)
    print(text)
    assert text.startswith("* essotables esso_io_1v8 fixture at tt_025C_1v80")
    for source in ("vvdd", "vvss", "vfixdc", "vfixramp", "vsela0", "vsela1", "vselen", "vinshape", "vpadshape"):
        assert text.count(f"\n{source} ") == 1
    for cell in cells:
        for meter in ("vdd", "vss", "a", "en", "pad"):
            assert f"\nv{cell}_{meter} " in text
        assert f"\nr{cell}_fix " in text
    assert ".option method=gear" in text
    assert text.rstrip().endswith(".end")


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DeckError, match="SIGNOFF_HEADER is not set"):
        signoff_sources()
