"""Result cache and its keys"""

import multiprocessing
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from essotables.engine.cache import Cache, CacheError, key
from essotables.engine.decks import DeckError, expand_includes, key_text, project_header
from essotables.engine.kit import ROOT, corner_by_name, find_kit
from essotables.playback.tables import write_table2d

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"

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
    text = key_text(deck)
    print(text.splitlines()[0])
    assert str(ROOT) not in text and ".subckt esso_driver_1v8 " in text


def test_title_comments_and_spacing_do_not_enter_the_key():
    first = key_text("* one title\n* a comment\nr1  a b   1k\n\n.end\n")
    second = key_text("another title\nr1 a b 1k\n* run folder /build/signoff/x\n.end")
    print(repr(first))
    assert first == second == "r1 a b 1k\n.end"
    assert key_text("* title\nr1 a b 2k\n.end\n") != first


def test_library_section_keys_as_its_includes(tmp_path, monkeypatch):
    # a kit of its own, whose model files stay include lines
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / "models.lib"
    (tmp_path / "corner").mkdir()
    library.write_text("* models\n.lib tt\n.param corner=1\n* the fets\n.include corner/fets.spice\n.endl tt\n"
                       ".lib ss\n.include corner/slow.spice\n.endl ss\n")
    by_section = key_text(f"* deck\n.lib {library} tt\n.temp 25\n")
    by_includes = key_text(f"* other deck\n.param corner=1\n.include \"{tmp_path}/corner/fets.spice\"\n.temp 25\n")
    print(by_section)
    assert by_section == by_includes
    assert key_text(f"* deck\n.lib {library} ss\n.temp 25\n") != by_section


def test_missing_library_section_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(DeckError, match="no section ff"):
        key_text(f"* deck\n.lib {library} ff\n")
    with pytest.raises(DeckError, match="cannot be read"):
        key_text(f"* deck\n.lib {tmp_path / 'nokit.lib'} tt\n")
    library.write_text(".lib tt\n.param x=1\n")
    with pytest.raises(DeckError, match="no .endl"):
        key_text(f"* deck\n.lib {library} tt\n")


def test_project_header_keys_as_the_kit_sections_lines():
    kit = find_kit()
    corner = corner_by_name("ss_100C_1v60")
    header = project_header(kit, corner)
    text = key_text("* deck\n" + header)
    print(text)
    assert f".include {Path(kit.model_library).parent}/corners/ss.spice" in text
    assert ".lib " not in text and ".temp 100\n" in text and text.endswith(".param vdd=1.6")


def signoff_files(root: Path, title: str) -> tuple[Path, Path]:
    """A corner header and a netlist as signoff writes them for a checkout at root

    signoff keeps the run folders of a planted fault in the project's own build folder, outside the copy whose
    code runs the bench, and only the netlist's include names the copy.
    """
    kit = find_kit()
    corner = corner_by_name("tt_025C_3v30", "esso_io_3v3")
    folder = ROOT / "build" / "test-cache" / "signoff" / title / "spec" / "ibis_3v3" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    section = key_text("* section\n" + project_header(kit, corner)).replace(".option seed=1", "")
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n{section}\n.option seed=1 \n")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench ibis_3v3 in {title}\n.include \"{root / 'cells' / 'esso_driver_3v3.spice'}\"")
    return header, netlist


def transistor_key(root: Path, title: str) -> str:
    header, netlist = signoff_files(root, title)
    command = [sys.executable, str(CASES / "playback" / "transistor_key.py"), "esso_driver_3v3", "tt_025C_3v30",
               "esso_io_3v3", str(header), str(netlist)]
    result = subprocess.run(command, cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def fault_copy(folder: Path, patch: str | None) -> Path:
    """A copy of the project's sources, as signoff plants a fault in, with the fault's patch applied"""
    for name in ("essotables", "cells", "decks", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    if patch:
        result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / patch)], capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("patch, same", [(None, True), ("composite_swap.patch", True),
                                         ("pullup_length_3v3.patch", False)])
def test_bench_and_fault_copy_hit_the_same_entry(tmp_path, patch, same):
    print(f"transistor deck of esso_driver_3v3 in this checkout and in a copy with {patch or 'no patch'}")
    mine = transistor_key(ROOT, "bench")
    theirs = transistor_key(fault_copy(tmp_path / "copy", patch), f"faults/{patch}")
    print(f"  keys: {mine[:16]} here, {theirs[:16]} in the copy")
    assert (mine == theirs) is same


def table_deck(folder: Path, values: numpy.ndarray, quote: str = '"') -> str:
    """A deck that includes a subcircuit whose table2d model reads a table file in the folder"""
    folder.mkdir(parents=True, exist_ok=True)
    write_table2d(folder / "pullup.tbl", numpy.array([0.0, 1.8]), numpy.array([0.0, 0.9, 1.8]), values,
                  ["pullup table"])
    subcircuit = folder / "driver.spice"
    subcircuit.write_text(f"* behavioural driver in {folder}\n.subckt driver pad vdd\n"
                          "a1 %v(vdd) %v(pad) %i(vdd pad) pullup\n"
                          ".model pullup table2d (offset=0 gain=1 order=2\n"
                          f"+ file={quote}{folder / 'pullup.tbl'}{quote})\n.ends\n")
    return f"* table deck\n.include {subcircuit}\nx1 pad vdd driver\n.end\n"


def test_table_files_key_by_content(tmp_path, monkeypatch):
    values = numpy.array([[0.0, 1e-3, 2e-3], [0.0, -1e-3, 5e-4]])
    first = key_text(table_deck(tmp_path / "first", values))
    second = key_text(table_deck(tmp_path / "second", values, quote="'"))
    print(next(line for line in first.splitlines() if line.startswith(".model")))
    assert first == second and str(tmp_path) not in first

    # a relative name is taken from the working folder
    monkeypatch.chdir(tmp_path / "first")
    relative = key_text("* relative\n.model pullup table2d (offset=0 gain=1 order=2 file=pullup.tbl)\n")
    assert relative.split("file=")[1] == first.split("file=")[1].split("\n")[0]

    # one changed value
    values[1, 2] = 5.0001e-4
    third = key_text(table_deck(tmp_path / "second", values))
    print("keys:", first.split("sha256:")[1][:12], third.split("sha256:")[1][:12])
    assert third != first


def test_missing_table_file_fails(tmp_path):
    deck = table_deck(tmp_path, numpy.zeros((2, 3)))
    (tmp_path / "pullup.tbl").unlink()
    with pytest.raises(DeckError, match=re.escape(f"table file {tmp_path / 'pullup.tbl'} cannot be read")) as caught:
        key_text(deck)
    print(caught.value)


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
