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


def test_given_points_parse_and_fail_when_garbled():
    print("reading SLEW:LOAD points in ns and fF, and refusing garbled ones")
    assert sample_arcs.parse_at("1.127:8.7") == pytest.approx((1.127e-9, 8.7e-15))
    for text in ("1.127", "1.127:8.7:3", "a:8.7", "", "1.127;8.7"):
        with pytest.raises(ArcError, match="SLEW:LOAD"):
            sample_arcs.parse_at(text)


def test_given_points_time_every_arc_at_the_load_plus_the_own_capacitance():
    print("each given point of ebufn_1 times A and both enable levels, looked up at the load plus Z")
    points = sample_arcs.given(ebufn(), 2.0e-15, [(1.0e-9, 8.7e-15)])
    assert [(stimulus.kind, stimulus.side.get("A")) for stimulus, _, _ in points] == [
        ("data", None), ("enable", 0), ("enable", 1)]
    assert all(slew == 1.0e-9 and index == pytest.approx(10.7e-15) for _, slew, index in points)
    for bad in ([], [(0.0, 8.7e-15)], [(1e-9, -1e-15)], [(float("nan"), 8.7e-15)]):
        with pytest.raises(ArcError):
            sample_arcs.given(ebufn(), 2.0e-15, bad)


def test_every_middle_between_grid_points_and_in_the_last_intervals():
    print("the survey's points of a 3 by 3 table: middles of every interval on the other axis's lines, and centres")
    cell = sample.Cell("sky130_fd_sc_hd__inv_1", sample.KINDS["inv"], ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    slews, loads = (1e-11, 1e-10, 1e-9), (1e-15, 4e-15, 16e-15)
    values = numpy.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 13.0]]) * 1e-11
    tables = {("A", "combinational", name): sample_arcs.DelayTable(slews, loads, values)
              for name in sample_arcs.TABLE_NAMES}
    points = sample_arcs.between(cell, tables)
    drawn = sorted((slew, index) for _, slew, index in points)
    assert len(drawn) == 3 * 2 + 2 * 3 + 2 * 2 == len(set(drawn))
    assert (0.5 * (slews[1] + slews[2]), 0.5 * (loads[1] + loads[2])) in drawn
    assert (slews[2], 0.5 * (loads[1] + loads[2])) in drawn and (0.5 * (slews[1] + slews[2]), loads[2]) in drawn
    assert not any(slew in slews and index in loads for slew, index in drawn)


def test_the_survey_report_names_each_tables_worst_and_every_miss():
    print("a survey report of two lookups, one beyond the bound")
    records = [sample_arcs.Record("inv_1", "tt", "A combinational", "cell_fall", 1e-9, 5e-15, 5e-15, 100e-12,
                                  108e-12),
               sample_arcs.Record("inv_1", "tt", "A combinational", "cell_fall", 1e-9, 6e-15, 6e-15, 100e-12,
                                  101e-12)]
    text = sample_arcs.survey_report(records, Path("x.lib"))
    assert "2 lookups, 1 beyond the bound" in text and "| inv_1 | A combinational | cell_fall | 2 | 7.41 |" in text
    assert "FAIL" in text
    assert "1 beyond the bound, worst 7.41 %" in sample_arcs.summary_line(list(reversed(records)))
    with pytest.raises(ArcError):
        sample_arcs.survey_report([], Path("x.lib"))


def test_survey_and_given_points_refuse_what_they_cannot_run(tmp_path, monkeypatch, capsys):
    print("the survey without a measured library, at a corner that is not the sample's, and --at on a driver")
    from essotables import cli
    from essotables.liberty import sample as liberty_sample
    monkeypatch.setattr(liberty_sample, "MEASURED", tmp_path)
    assert cli.main(["survey", "--corner", "tt_025C_1v80", "-j", "1"]) == 1
    assert "is missing" in capsys.readouterr().err
    assert cli.main(["survey", "--corner", "nokit_025C_1v80", "-j", "1"]) == 1
    assert "nokit_025C_1v80" in capsys.readouterr().err
    for bench, cell in (("ibis", "esso_driver_1v8"), ("arcs", "esso_driver_1v8"),
                        ("power", "sky130_fd_sc_hd__nand2_1")):
        assert cli.main(["bench", bench, "--cell", cell, "--at", "1.0:8.7"]) == 1
        assert "kit sample cell only" in capsys.readouterr().err
    with pytest.raises(ArcError, match="two checks"):
        sample_arcs.check("sky130_fd_sc_hd__ebufn_1", None, LIBRARY, "", tmp_path / "none.spice", "", None,
                          at=[(1e-9, 1e-15)], every_middle=True)
