"""Result cache and its keys"""

import multiprocessing

import numpy
import pytest

from essotables.engine.cache import Cache, CacheError, key
from essotables.engine.decks import DeckError, expand_includes
from essotables.engine.kit import ROOT

POINT = {"alters": [["vin", "1.0"]], "analysis": "op", "vectors": ["v(out)"], "max_points": 1}


def test_changed_netlist_changes_the_key(tmp_path_factory):
    folder = ROOT / "build" / "test-cache" / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    deck = f"* key test\n.include {netlist}\n.end\n"

    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    first = key(expand_includes(deck), POINT, "ngspice-45", "kit")
    netlist.write_text(".subckt cell a b\nr1 a b 2k\n.ends\n")
    second = key(expand_includes(deck), POINT, "ngspice-45", "kit")
    print("keys:", first[:12], second[:12])
    assert first != second

    # every other part of the key counts too
    assert key(expand_includes(deck), POINT, "ngspice-44", "kit") != second
    assert key(expand_includes(deck), POINT, "ngspice-45", "other") != second
    assert key(expand_includes(deck), {**POINT, "analysis": "dc vin 0 1 0.1"}, "ngspice-45", "kit") != second
    assert key(expand_includes(deck), {**POINT, "alters": [["vin", "1.1"]]}, "ngspice-45", "kit") != second


def test_key_does_not_name_the_checkout():
    # a copy of the project, as signoff makes for each planted fault, must find the same entries
    deck = f"* checkout test\n.include {ROOT / 'cells' / 'esso_driver_1v8.spice'}\n.end\n"
    expanded = expand_includes(deck)
    print(expanded.splitlines()[1])
    assert str(ROOT) not in expanded
    assert "* begin cells/esso_driver_1v8.spice" in expanded


def test_missing_project_include_fails():
    deck = f"* missing\n.include {ROOT / 'cells' / 'nokit_cell.spice'}\n.end\n"
    with pytest.raises(DeckError, match="cannot be read"):
        expand_includes(deck)


def test_round_trip(tmp_path):
    cache = Cache(tmp_path)
    vectors = {"v(out)": numpy.array([0.5, 0.25]), "time": numpy.arange(3.0)}
    cache.store("ab" * 32, vectors)
    loaded = cache.load("ab" * 32)
    print("loaded:", sorted(loaded))
    assert loaded.keys() == vectors.keys()
    assert numpy.array_equal(loaded["v(out)"], vectors["v(out)"])
    assert cache.load("cd" * 32) is None


def test_damaged_entry_fails(tmp_path):
    cache = Cache(tmp_path)
    path = cache.path("ef" * 32)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"PK\x03\x04 not a whole entry")
    with pytest.raises(CacheError, match="damaged"):
        cache.load("ef" * 32)


def _writer(folder: str, seed: int, count: int) -> None:
    cache = Cache(folder)
    values = numpy.full(200_000, float(seed))
    for _ in range(count):
        cache.store("12" * 32, {"v": values})


def test_two_writers_leave_a_whole_entry(tmp_path):
    context = multiprocessing.get_context("spawn")
    writers = [context.Process(target=_writer, args=(str(tmp_path), seed, 20)) for seed in (1, 2)]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
        assert writer.exitcode == 0
    entry = Cache(tmp_path).load("12" * 32)["v"]
    print("entry holds", entry.size, "values of", set(entry[:1]))
    assert entry.size == 200_000
    assert numpy.all(entry == entry[0]) and entry[0] in (1.0, 2.0)
    assert not list(tmp_path.rglob("*.tmp"))
