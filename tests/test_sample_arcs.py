"""Kit sample arcs at unseen points: the points and the tables read back"""

from pathlib import Path

import numpy
import pytest

from essotables.engine.kit import ROOT
from essotables.measure import sample
from essotables.proof import sample_arcs
from essotables.proof.arcs import ArcError

LIBRARY = ROOT / "models" / "esso_hd_sample__tt_025C_1v80.lib"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def ebufn() -> sample.Cell:
    return sample.Cell("sky130_fd_sc_hd__ebufn_1", sample.KINDS["ebufn"], PORTS)


def test_tables_of_the_timed_arcs_and_the_own_capacitance():
    print("reading the ebufn_1 tables and Z's capacitance back from the committed sample")
    own, tables = sample_arcs.read_tables(LIBRARY, ebufn())
    assert 1e-15 < own < 10e-15
    assert set(tables) == {(pin, timing, name) for pin, timing in (("A", "combinational"),
                                                                  ("TE_B", "three_state_enable"))
                           for name in sample_arcs.TABLE_NAMES}
    index = tables[("A", "combinational", "cell_rise")].loads
    assert index[0] == pytest.approx(0.5e-15 + own, rel=1e-4)


def test_missing_cell_or_library_fails(tmp_path):
    print("refusing a cell that the library lacks, and a garbled library")
    nor2 = sample.Cell("sky130_fd_sc_hd__nor2_1", sample.KINDS["nor2"], ())
    other = sample.Cell("sky130_fd_sc_hd__nor2_2", sample.KINDS["nor2"], ())
    sample_arcs.read_tables(LIBRARY, nor2)
    with pytest.raises(Exception, match="holds 0 cells"):
        sample_arcs.read_tables(LIBRARY, other)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:5000])
    with pytest.raises(Exception):
        sample_arcs.read_tables(garbled, nor2)


def test_unseen_points_lie_off_the_grid_and_in_the_last_intervals():
    print("drawing the unseen points of ebufn_1")
    cell = ebufn()
    _, tables = sample_arcs.read_tables(LIBRARY, cell)
    points = sample_arcs.unseen(cell, tables)
    assert points == sample_arcs.unseen(cell, tables)
    table = tables[("A", "combinational", "cell_rise")]
    slews, loads = numpy.array(table.slews), numpy.array(table.loads)
    for stimulus, slew, index in points:
        assert stimulus.kind in ("data", "enable")
        assert slews[0] < slew < slews[-1] and loads[0] < index < loads[-1]
        assert not numpy.any(numpy.isclose(slews, slew, rtol=1e-3, atol=0.0))
        assert not numpy.any(numpy.isclose(loads, index, rtol=1e-3, atol=0.0))
    data = [(slew, index) for stimulus, slew, index in points if stimulus.kind == "data"]
    assert any(slew > slews[-2] for slew, _ in data) and any(index > loads[-2] for _, index in data)

    # each enable point is run for both levels of A
    enables = [(stimulus.side["A"], slew, index) for stimulus, slew, index in points if stimulus.kind == "enable"]
    assert sorted(item[1:] for item in enables if item[0] == 0) == sorted(item[1:] for item in enables if item[0] == 1)
