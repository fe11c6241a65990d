"""Deck templates"""

import pytest

from essotables.decks import DeckError, group_deck, project_netlist, render, signoff_sources
from essotables.kit import read_corners


def test_missing_value_fails():
    with pytest.raises(DeckError, match="undefined"):
        render("iv.spice", cell="esso_driver_1v8")


def test_unknown_cell_fails():
    with pytest.raises(DeckError, match="no netlist for cell nokit_driver"):
        project_netlist(["nokit_driver"])


def test_group_deck_holds_each_fixture():
    corner = read_corners()[0]
    text = group_deck("esso_io_1v8", corner, ["esso_driver_1v8"], "* header", "* netlist")
    print(text)
    assert text.startswith("* essotables esso_io_1v8 fixture at tt_025C_1v80")
    for source in ("vdd", "vss", "pad", "sela", "selen"):
        assert f"vesso_driver_1v8_{source} " in text
    assert text.rstrip().endswith(".end")


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DeckError, match="SIGNOFF_HEADER is not set"):
        signoff_sources()
