"""Written gate-driven model files"""

import shutil

import pytest

from essotables import bench, parts
from essotables.engine.kit import ROOT, corner_by_name
from essotables.playback import gate

CELL = "esso_driver_1v8"
CORNER = "tt_025C_1v80"


@pytest.fixture
def pair(tmp_path):
    """The build's written and measured model of one driver, copied into two folders with their tables"""
    copies = []
    for source in (gate.written_path(CELL, CORNER), gate.measured_path(CELL, CORNER)):
        if not source.is_file():
            pytest.fail(f"{source} is missing; run 'essotables build' first")
        folder = tmp_path / source.parent.name
        folder.mkdir()
        shutil.copytree(gate.tables_folder(source), folder / gate.tables_folder(source).name)
        text = source.read_text().replace(str(gate.tables_folder(source).resolve()),
                                          str((folder / gate.tables_folder(source).name).resolve()))
        copy = folder / source.name
        copy.write_text(text)
        copies.append(copy)
    return copies


def test_same_model_in_two_folders(pair):
    print("model: the written and the measured file differ only in the folders of their tables")
    gate.same_model(*pair)


def test_a_changed_table_differs(pair):
    print("model: one value of one table changed")
    table = gate.tables_of(pair[0])["pullup_current"]
    lines = table.read_text().splitlines()
    lines[-1] = lines[-1].replace(lines[-1].split()[0], "1e-3", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(gate.GateError, match="pullup_current differs"):
        gate.same_model(*pair)


def test_a_changed_line_differs(pair):
    print("model: one line of the subcircuit changed")
    text = pair[0].read_text()
    pair[0].write_text(text.replace("1p", "2p", 1))
    with pytest.raises(gate.GateError, match="subcircuits differ"):
        gate.same_model(*pair)


def test_a_missing_table_fails(pair):
    print("model: a table file is gone")
    gate.tables_of(pair[1])["pulldown_drain_charge"].unlink()
    with pytest.raises(gate.GateError, match="cannot read a table"):
        gate.same_model(*pair)


def test_garbled_model_names_no_table(tmp_path):
    print("model: a file with no table2d model card")
    path = tmp_path / "empty.gate.sp"
    path.write_text("* nothing\n.subckt x A EN PAD VDD VSS\n.ends x\n")
    with pytest.raises(gate.GateError, match="names no device table"):
        gate.tables_of(path)


def test_bench_refuses_a_written_model_of_a_part_left_out(tmp_path, monkeypatch):
    print("bench: a written model whose part the list leaves out")
    corner = corner_by_name(CORNER, "esso_io_1v8")
    measured = tmp_path / "measured.gate.sp"
    written = tmp_path / "written.gate.sp"
    measured.write_text("* measured\n")
    written.write_text("* written\n")
    monkeypatch.setattr(gate, "measured_path", lambda cell, name: measured)
    monkeypatch.setattr(gate, "written_path", lambda cell, name: written)
    row = parts.LeftOut(CELL, parts.GATE_MODEL, "gate_alone_edge_pct", "5.5", CORNER, "VDD peak per edge")
    with pytest.raises(bench.BenchError, match="leaves the gate-driven model"):
        bench.gate_file(CELL, corner, {(CELL, parts.GATE_MODEL): row})

    # left out and not written: the measured model plays
    written.unlink()
    assert bench.gate_file(CELL, corner, {(CELL, parts.GATE_MODEL): row}) == measured

    # written but not the measured one
    written.write_text("* written\n")
    with pytest.raises(bench.BenchError, match="is not"):
        bench.gate_file(CELL, corner, {})

    # no measured model at all
    measured.unlink()
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.gate_file(CELL, corner, {})


def test_bench_reads_the_netlist_through_nested_includes(tmp_path):
    print("bench: the six devices found through a wrapper that includes the netlist, as signoff writes it")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* The cells of a bench\n.include "{ROOT / "cells" / f"{CELL}.spice"}"\n')
    corner = corner_by_name(CORNER, "esso_io_1v8")
    job, roles, grid = bench.device_job(CELL, corner, "* no header", f".include {wrapper}")
    assert roles.devices["pullup"].name == "xmp" and roles.pullup_input == "pu1"
    assert "xpullup" in job.deck
