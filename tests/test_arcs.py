"""Arcs check tests"""

import math
from pathlib import Path

import numpy
import pytest

from essotables.characterise import SHAPES
from essotables.engine.decks import project_header, project_netlist
from essotables.engine.kit import ROOT, corner_by_name, find_kit
from essotables.liberty import tables as liberty_tables
from essotables.liberty import writer as liberty_writer
from essotables.proof import arcs
from essotables.proof.arcs import ArcError, DelayTable, Record

CASES = Path(__file__).parent / "cases" / "arcs"
BUILT = ROOT / "build" / "lib"
CELL = "esso_driver_1v8"

# a table whose four corners differ in every cell (ps), on slews of 0.01, 0.1 and 1 ns and loads of 0.1, 0.2
# and 1.1 pF
SLEWS = (1e-11, 1e-10, 1e-9)
LOADS = (1e-13, 2e-13, 1.1e-12)
VALUES = ((1.0, 2.0, 4.0),
          (3.0, 5.0, 8.0),
          (6.0, 9.0, 15.0))

# grid and PAD capacitance of the case library
CASE_SLEWS = (0.01e-9, 0.1e-9, 1e-9)
CASE_LOADS = (0.005e-12, 0.1e-12, 1e-12)
CASE_PAD = 0.1e-12


@pytest.fixture(scope="module")
def header():
    return liberty_writer.kit_header()


@pytest.fixture(scope="module")
def grid(header):
    return liberty_tables.plan(header)


@pytest.fixture(scope="module")
def case_grid(header):
    return liberty_tables.Plan(CASE_SLEWS, CASE_LOADS, header)


@pytest.fixture
def table():
    return DelayTable(SLEWS, LOADS, numpy.array(VALUES))


def record(written: float, ngspice: float, table: str = "cell_rise") -> Record:
    return Record(CELL, "tt_025C_1v80", "A combinational", table, 1e-10, 1e-13, 2e-13, written, ngspice)


# lookup

@pytest.mark.parametrize("slew, load, expected", [
    (3.25e-11, 1.75e-13, 2.4375),
    (5.5e-10, 1.5e-13, 5.75),
    (5.5e-11, 6.5e-13, 4.75),
    (5.5e-10, 6.5e-13, 9.25),
    (1e-10, 1.5e-13, 4.0),
    (5.5e-11, 2e-13, 3.5),
])
def test_lookup_off_the_grid(table, slew, load, expected):
    print(f"lookup: {slew:.4g} s, {load:.4g} F between the grid lines gives {expected}")
    assert table.value(slew, load) == pytest.approx(expected, rel=1e-12)


def test_lookup_on_grid_points(table):
    print("lookup: every grid point, the ends included, gives its own entry")
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.value(slew, load) == pytest.approx(VALUES[i][j], rel=1e-12)


def test_lookup_axes_are_not_swapped():
    print("lookup: a table that is not symmetric gives different values for a point and its mirror")
    square = DelayTable((1.0, 2.0), (1.0, 2.0), numpy.array([[1.0, 2.0], [4.0, 8.0]]))
    assert square.value(1.25, 1.75) == pytest.approx(0.75 * 0.25 * 1 + 0.25 * 0.25 * 4 + 0.25 * 0.75 * 8
                                                     + 0.75 * 0.75 * 2)
    assert square.value(1.25, 1.75) != pytest.approx(square.value(1.75, 1.25))


@pytest.mark.parametrize("slew, load", [
    (numpy.nextafter(SLEWS[0], 0), LOADS[1]),
    (numpy.nextafter(SLEWS[-1], 1), LOADS[1]),
    (SLEWS[1], numpy.nextafter(LOADS[0], 0)),
    (SLEWS[1], numpy.nextafter(LOADS[-1], 1)),
    (math.nan, LOADS[1]),
])
def test_lookup_refuses_outside(table, slew, load):
    print(f"lookup: {slew!r} s, {load!r} F is outside the index and is refused")
    with pytest.raises(ArcError, match="outside"):
        table.value(slew, load)


@pytest.mark.parametrize("slews, loads, values", [
    (SLEWS, LOADS, numpy.ones((3, 2))),
    (SLEWS, LOADS[:2], numpy.ones((3, 3))),
    ((1e-11, 1e-9, 1e-10), LOADS, numpy.ones((3, 3))),
    (SLEWS, (1e-13, 1e-13, 1.1e-12), numpy.ones((3, 3))),
    ((1e-11,), (1e-13,), numpy.ones((1, 1))),
    (SLEWS, LOADS, [[1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0]]),
    (SLEWS, LOADS, numpy.array([[1.0, 2.0, math.nan]] * 3)),
    ((1e-11, math.inf, 1e-9), LOADS, numpy.ones((3, 3))),
])
def test_garbled_table(slews, loads, values):
    print(f"lookup: a table of {numpy.shape(values) if not isinstance(values, list) else 'ragged'} values on "
          f"{len(slews)} slews and {len(loads)} loads is refused")
    with pytest.raises(ArcError):
        DelayTable(slews, loads, values)


# unseen points

def test_points_of_every_run(grid):
    points = arcs.unseen(CELL, 0.163e-12, grid)
    print(f"unseen points: {len(points)} for {CELL}")
    for point in points:
        print(f"  {point.run} {point.slew * 1e9:.4g} ns, {point.load * 1e12:.4g} pF")
    for run in arcs.RUNS:
        mine = [point for point in points if point.run == run]
        assert len(mine) == arcs.POINTS_PER_ARC + 2
        assert sum(point.slew == 0.5 * (grid.slews[-2] + grid.slews[-1]) for point in mine) == 1
        assert sum(point.load == 0.5 * (grid.loads[-2] + grid.loads[-1]) for point in mine) == 1


def test_points_are_between_grid_lines(grid):
    print("unseen points: every slew and load is inside its axis and off every grid line")
    for cell in ("esso_driver_1v8", "esso_driver_1v8_lvt", "esso_driver_3v3"):
        for point in arcs.unseen(cell, 0.163e-12, grid):
            for value, axis in ((point.slew, grid.slews), (point.load, grid.loads)):
                assert axis[0] < value < axis[-1]
                lower = int(numpy.searchsorted(axis, value)) - 1
                share = math.log(value / axis[lower]) / math.log(axis[lower + 1] / axis[lower])
                assert arcs.MARGIN <= share <= 1 - arcs.MARGIN, (cell, point)


def test_points_differ_between_corners_only_by_pad(grid):
    print("unseen points: two corners draw the same slews and loads, and each index adds its own PAD capacitance")
    first = arcs.unseen(CELL, 0.148e-12, grid)
    second = arcs.unseen(CELL, 0.171e-12, grid)
    assert [(point.run, point.slew, point.load) for point in first] == \
        [(point.run, point.slew, point.load) for point in second]
    for point in first:
        assert point.index == pytest.approx(point.load + 0.148e-12, rel=1e-12)
    for point in second:
        assert point.index == pytest.approx(point.load + 0.171e-12, rel=1e-12)


def test_points_are_repeatable_and_differ_between_cells(grid):
    print("unseen points: the seed is fixed, and each cell draws its own points")
    assert arcs.unseen(CELL, 0.16e-12, grid) == arcs.unseen(CELL, 0.16e-12, grid)
    assert arcs.unseen(CELL, 0.16e-12, grid) != arcs.unseen("esso_driver_3v3", 0.16e-12, grid)


def test_points_need_a_rising_grid(header):
    print("unseen points: a plan whose loads fall is refused")
    with pytest.raises(ArcError, match="rising"):
        arcs.unseen(CELL, 0.16e-12, liberty_tables.Plan(CASE_SLEWS, tuple(reversed(CASE_LOADS)), header))


# figure

@pytest.mark.parametrize("written, ngspice, passed", [
    (1.0499e-9, 1e-9, True),
    (1.0501e-9, 1e-9, False),
    (0.9501e-9, 1e-9, True),
    (0.9499e-9, 1e-9, False),
    (20e-12 + 1.99e-12, 20e-12, True),
    (20e-12 + 2.01e-12, 20e-12, False),
    (20e-12 - 1.99e-12, 20e-12, True),
    (20e-12 - 2.01e-12, 20e-12, False),
])
def test_figure_at_each_limit(written, ngspice, passed):
    found = record(written, ngspice)
    print(f"figure: table {written * 1e12:.3f} ps against ngspice {ngspice * 1e12:.3f} ps is {found.percent:.4f}")
    assert found.passed is passed
    assert (found.percent <= arcs.BOUND_PCT) is passed


def test_figure_is_five_exactly_at_both_limits():
    print("figure: 5 % of 1 ns and 2 ps below 40 ps both give 5")
    assert arcs.figure(1.05e-9, 1e-9) == pytest.approx(5.0)
    assert arcs.figure(12e-12, 10e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_in_either_order(order):
    records = [record(1.01e-9, 1e-9, "cell_rise"), record(1.04e-9, 1e-9, "cell_fall"),
               record(1.02e-9, 1e-9, "rise_transition")]
    found = arcs.worst([records[position] for position in order])
    print(f"worst: {found.table} at {found.percent:.3g} from the order {order}")
    assert found.table == "cell_fall"


def test_worst_of_nothing():
    print("worst: no record is refused")
    with pytest.raises(ArcError):
        arcs.worst([])


# written library

def test_case_library_reads_back(case_grid):
    print("written library: PAD capacitance and every table of the case library")
    written = arcs.read_written(CASES / "driver.lib", CELL, case_grid, "esso_io_1v8__tt_025C_1v80")
    assert written.pad == pytest.approx(CASE_PAD)
    assert set(written.tables) == set(arcs.ARC_TABLES)
    table = written.tables[("EN", "three_state_enable", "cell_fall")]
    assert table.value(table.slews[-1], table.loads[-1]) == pytest.approx(0.55e-9 + 0.08e-9 + 0.4e-9 + 0.04e-9)
    assert table.value(table.slews[0], table.loads[0]) == pytest.approx(0.55e-9)


@pytest.mark.parametrize("name, cell, message", [
    ("no_enable_fall_transition.lib", CELL, "0 such tables"),
    ("driver.lib", "esso_driver_3v3", "0 cells"),
    ("garbled.lib", CELL, "cannot read"),
    ("missing.lib", CELL, "cannot read"),
])
def test_broken_library(case_grid, name, cell, message):
    print(f"written library: {name} asked for {cell} is refused")
    with pytest.raises(ArcError, match=message):
        arcs.read_written(CASES / name, cell, case_grid)


def test_library_of_another_corner(case_grid):
    print("written library: a library named for another corner is refused")
    with pytest.raises(ArcError, match="not 'esso_io_1v8__ss_100C_1v60'"):
        arcs.read_written(CASES / "driver.lib", CELL, case_grid, "esso_io_1v8__ss_100C_1v60")


def test_library_on_another_grid(grid):
    print("written library: a library whose index is not the plan's grid is refused")
    with pytest.raises(ArcError, match="another grid"):
        arcs.read_written(CASES / "driver.lib", CELL, grid)


def test_tables_are_looked_up_at_load_plus_pad(case_grid, monkeypatch):
    print("compare: each table is looked up at the external load plus PAD's capacitance")
    written = arcs.read_written(CASES / "driver.lib", CELL, case_grid)
    points = [arcs.Unseen("data", 0.3e-9, 0.05e-12, 0.05e-12 + CASE_PAD),
              arcs.Unseen("enable1", 0.02e-9, 0.5e-12, 0.5e-12 + CASE_PAD)]
    names = {"data": ("A", "combinational", ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
             "enable1": ("EN", "three_state_enable", ("cell_rise", "rise_transition"))}

    # let ngspice agree with the table at the total capacitance
    def measured(cell, corner, grid, point, vectors):
        related_pin, timing_type, tables = names[point.run]
        return {(related_pin, timing_type, name): written.tables[(related_pin, timing_type, name)].value(
            point.slew, point.load + CASE_PAD) for name in tables}

    monkeypatch.setattr(arcs, "measure", measured)
    corner = corner_by_name("tt", "esso_io_1v8")
    records = arcs.compare(written, CELL, corner, case_grid, points, {"data.0": {}, "enable1.1": {}})
    assert len(records) == 6
    for found in records:
        print(f"  {found.where()}: {found.percent:.3g}")
        assert found.percent == pytest.approx(0.0, abs=1e-9)
        assert found.index == pytest.approx(found.load + CASE_PAD)

    # the same slew looked up at the external load alone would be past the bound
    slew = written.tables[("EN", "three_state_enable", "rise_transition")]
    assert arcs.figure(slew.value(0.02e-9, 0.5e-12 + CASE_PAD), slew.value(0.02e-9, 0.5e-12)) > arcs.BOUND_PCT


def test_compare_needs_every_run(case_grid):
    print("compare: a point with no run is refused")
    written = arcs.read_written(CASES / "driver.lib", CELL, case_grid)
    points = [arcs.Unseen("data", 0.3e-9, 0.05e-12, 0.05e-12 + CASE_PAD)]
    with pytest.raises(ArcError, match="no data.0 run"):
        arcs.compare(written, CELL, corner_by_name("tt", "esso_io_1v8"), case_grid, points, {})


def test_bench_prints_worst_and_writes_every_record(tmp_path, monkeypatch, capsys):
    print("bench: the worst record is printed as arcs_pct, and every record goes to arcs.md")
    records = [record(1.01e-9, 1e-9, "cell_rise"), record(1.07e-9, 1e-9, "cell_fall"),
               record(1.02e-9, 1e-9, "rise_transition")]
    monkeypatch.setattr(arcs, "check", lambda *args, **kwargs: records)
    arcs.bench(CELL, "esso_io_1v8", corner_by_name("tt", "esso_io_1v8"), CASES / "driver.lib", None, "", "", None,
               "", tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1] == "arcs_pct = 7"
    assert lines[-2].startswith("# worst arc point: ") and "cell_fall" in lines[-2]
    table = [line for line in (tmp_path / "arcs.md").read_text().splitlines() if line.startswith(f"| {CELL}")]
    assert len(table) == 3
    assert sum(line.endswith("| FAIL |") for line in table) == 1


# direct runs

def simulate(grid, corner_name: str, chosen) -> list[Record]:
    kit = find_kit()
    corner = corner_by_name(corner_name, "esso_io_1v8")
    path = BUILT / f"esso_io_1v8__{corner.name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'essotables build' first")
    written = arcs.read_written(path, CELL, grid, f"esso_io_1v8__{corner.name}")
    points = chosen(arcs.unseen(CELL, written.pad, grid))
    records = arcs.check(CELL, "esso_io_1v8", corner, path, grid, project_header(kit, corner),
                         project_netlist([CELL]), SHAPES["esso_io_1v8"], kit.version, points=points, workers=2)
    for found in records:
        print(f"  {found.where()}: table {found.written * 1e12:.2f} ps, ngspice {found.ngspice * 1e12:.2f} ps, "
              f"{found.percent:.3g}")
    return records


def test_two_unseen_points_at_tt(grid):
    print(f"direct runs: {CELL} at tt, the first data point and the first enable point, against build/lib")
    records = simulate(grid, "tt", lambda points: [points[0], next(point for point in points
                                                                  if point.run == "enable1")])
    assert len(records) == 6
    assert all(found.passed for found in records)


def test_point_that_missed_before_the_added_slew(grid):
    # With the kit's seven slews alone this point was 5.58 past its bound, between 0.65 and 1.5 ns; the 1 ns
    # point added to the index is what brings it in.
    slew, load = 0.5 * (0.650743e-9 + 1.5e-9), 0.0224e-12
    print(f"direct runs: {CELL} at ss, the data point at {slew * 1e9:.4f} ns and {load * 1e12:.4f} pF")
    records = simulate(grid, "ss", lambda points: [arcs.Unseen("data", slew, load, load + points[0].index
                                                               - points[0].load)])
    assert all(found.passed for found in records)


def test_disable_points_at_tt(grid):
    print(f"direct runs: {CELL} at tt, the first disable point of each level of A, against build/lib")
    records = simulate(grid, "tt", lambda points: [next(point for point in points if point.run == "disable1"),
                                                   next(point for point in points if point.run == "disable0")])
    assert sorted(found.table for found in records) == ["cell_fall", "cell_rise"]
    assert all(found.passed for found in records)
