"""XSPICE table2D file tests"""

import shutil

import numpy
import pytest

from essotables.engine.pool import Point, batch_run
from essotables.playback.tables import TableFileError, lookup, read_table2d, write_table2d

# 3 x 4 grid, values[ix, iy], corners 1, 7, 10, 9
X_AXIS = [0.0, 1.0, 3.0]
Y_AXIS = [0.0, 2.0, 3.0, 5.0]
GRID = [
    [1.0, 4.0, 2.0, 7.0],
    [3.0, -1.0, 5.0, 6.0],
    [10.0, 8.0, 0.0, 9.0],
]

# the same grid as table2D reads it: counts, x row, y row, then one row for each y
TEXT = """* grid
3
4
0 1 3
0 2 3 5
1 3 10
4 -1 8
2 5 0
7 6 9
"""


def read_back(tmp_path):
    path = tmp_path / "grid.tbl"
    write_table2d(path, numpy.array(X_AXIS), numpy.array(Y_AXIS), numpy.array(GRID), ["grid of test_table"])
    return lookup(*read_table2d(path))


def test_round_trip_keeps_ten_digits(tmp_path):
    print("round trip: thirds in milliamps come back to 10 digits")
    path = tmp_path / "thirds.tbl"
    x = numpy.array(X_AXIS) / 3
    y = numpy.array(Y_AXIS) * 1e-9 / 3
    values = numpy.array(GRID) * 1e-3 / 3
    write_table2d(path, x, y, values, ["thirds", "second comment\nover two lines"])
    text = path.read_text()
    assert text.startswith("* thirds\n* second comment\n* over two lines\n3\n4\n")

    read_x, read_y, read_values = read_table2d(path)
    assert read_values.shape == (3, 4)
    for written, read in ((x, read_x), (y, read_y), (values, read_values)):
        numpy.testing.assert_array_equal(read, numpy.vectorize(lambda number: float(f"{number:.10g}"))(written))
        numpy.testing.assert_allclose(read, written, rtol=5e-10, atol=0)
    assert [read_values[0, 0], read_values[0, -1], read_values[-1, 0], read_values[-1, -1]] == pytest.approx(
        [1e-3 / 3, 7e-3 / 3, 10e-3 / 3, 9e-3 / 3], rel=5e-10)


def test_writer_matches_the_format_by_hand(tmp_path):
    print("the written grid is the hand-written file")
    path = tmp_path / "grid.tbl"
    write_table2d(path, numpy.array(X_AXIS), numpy.array(Y_AXIS), numpy.array(GRID), ["grid"])
    assert path.read_text() == TEXT


def test_lookup_off_grid_in_first_cell(tmp_path):
    print("lookup: off the grid in both axes, first cell")
    table = read_back(tmp_path)
    # tx = 0.5, ty = 0.5: 0.25 * (1 + 4 + 3 - 1)
    assert table(0.5, 1.0) == pytest.approx(1.75, abs=1e-12)
    # tx = 0.2, ty = 0.25: 0.8*0.75*1 + 0.8*0.25*4 + 0.2*0.75*3 + 0.2*0.25*(-1)
    assert table(0.2, 0.5) == pytest.approx(0.6 + 0.8 + 0.45 - 0.05, abs=1e-12)


def test_lookup_last_interval_of_both_axes(tmp_path):
    print("lookup: last interval of both axes")
    table = read_back(tmp_path)
    # x in [1, 3], y in [3, 5]: tx = 0.75, ty = 0.75
    # 0.25*0.25*5 + 0.25*0.75*6 + 0.75*0.25*0 + 0.75*0.75*9
    assert table(2.5, 4.5) == pytest.approx(6.5, abs=1e-12)
    # tx = 0.25, ty = 0.5: 0.75*0.5*5 + 0.75*0.5*6 + 0.25*0.5*0 + 0.25*0.5*9
    assert table(1.5, 4.0) == pytest.approx(1.875 + 2.25 + 1.125, abs=1e-12)
    assert table(3.0, 5.0) == 9.0


def replace_line(number: int, line: str) -> str:
    lines = TEXT.split("\n")
    lines[number - 1] = line
    return "\n".join(lines)


@pytest.mark.parametrize("text, message", [
    (replace_line(2, "3.5"), r"line 2: the count of x values must be one integer, found '3.5'"),
    (replace_line(3, "4 y"), r"line 3: the count of y values must be one integer"),
    (replace_line(2, "1"), r"line 2: 1 x value\(s\), table2D needs at least 2"),
    (replace_line(4, "0 1"), r"line 4: 2 x values, 3 expected on one line"),
    (replace_line(5, "0 2 3 5 7"), r"line 5: 5 y values, 4 expected"),
    (replace_line(7, "4 -1"), r"line 7: 2 values of y index 1, 3 expected"),
    (replace_line(8, "2 5 0 1"), r"line 8: 4 values of y index 2, 3 expected"),
    (replace_line(8, "2 5k 0"), r"line 8: '5k' among the values of y index 2 is not a number"),
    (replace_line(8, "2 nan 0"), r"line 8: 'nan' among the values of y index 2 is not a number"),
    (replace_line(8, "2 1e999 0"), r"line 8: '1e999' among the values of y index 2 is not finite"),
    (TEXT.replace("7 6 9\n", ""), r"ends at line 8 after 3 of 4 rows"),
    (TEXT + "1 2 3\n", r"line 10: a row past the 4 rows that iy counts"),
    (TEXT + "* the end\n", r"line 10: a comment after the last row, which table2D takes"),
    (replace_line(4, "0 3 1"), r"line 4: x axis is not strictly increasing: index 2 \(1\) is not above index 1 \(3\)"),
    (replace_line(5, "0 2 2 5"), r"line 5: y axis is not strictly increasing: index 2 \(2\)"),
    ("* only a title\n3\n", r"ends before the count of y values"),
], ids=["fractional count", "two words for a count", "one point", "short x row", "long y row", "short row",
        "long row", "suffix", "nan", "overflow", "missing row", "extra row", "trailing comment", "unsorted x",
        "repeated y", "no y count"])
def test_reader_refuses(tmp_path, text, message):
    path = tmp_path / "bad.tbl"
    path.write_text(text)
    with pytest.raises(TableFileError, match=message) as caught:
        read_table2d(path)
    print(f"refused: {caught.value}")
    assert str(path) in str(caught.value)


def test_reader_takes_comments_and_empty_lines_between_rows(tmp_path):
    print("comments and empty lines between rows are read past, as table2D does")
    path = tmp_path / "comments.tbl"
    path.write_text(TEXT.replace("4 -1 8\n", "4 -1 8\n* row 3 next\n\n").replace("3\n4\n", "3\n* y count\n4\n"))
    x, y, values = read_table2d(path)
    numpy.testing.assert_array_equal(x, X_AXIS)
    numpy.testing.assert_array_equal(y, Y_AXIS)
    numpy.testing.assert_array_equal(values, GRID)


def test_reader_refuses_a_missing_file(tmp_path):
    print("refused: a missing file")
    with pytest.raises(TableFileError, match=r"nofile\.tbl cannot be read"):
        read_table2d(tmp_path / "nofile.tbl")


@pytest.mark.parametrize("x, y, values, message", [
    (X_AXIS, Y_AXIS, numpy.where(numpy.array(GRID) == 5.0, numpy.inf, GRID), r"value at index \(1, 2\) is .*inf.*, not finite"),
    (X_AXIS, Y_AXIS, numpy.where(numpy.array(GRID) == 5.0, numpy.nan, GRID), r"value at index \(1, 2\) is .*nan.*, not finite"),
    ([0.0, numpy.nan, 3.0], Y_AXIS, GRID, r"axis 0 \(x\): index 1 is .*nan.*, not finite"),
    ([0.0, 3.0, 1.0], Y_AXIS, GRID, r"axis 0 \(x\) must be strictly increasing: index 2"),
    (X_AXIS, [0.0, 2.0, 2.0, 5.0], GRID, r"axis 1 \(y\) must be strictly increasing: index 2 .* repeats"),
    (X_AXIS, [0.0, 2.0, 2.0 + 1e-12, 5.0], GRID, r"y axis is not strictly increasing as written: index 2"),
    ([1.0], Y_AXIS, [GRID[0]], r"axis 0 \(x\) has 1 point\(s\)"),
    (X_AXIS, Y_AXIS, numpy.array(GRID).T, r"values have shape \(4, 3\), the axes need \(3, 4\)"),
], ids=["infinite value", "nan value", "nan on x", "unsorted x", "repeated y", "y equal to ten digits",
        "one x point", "transposed values"])
def test_writer_refuses(tmp_path, x, y, values, message):
    path = tmp_path / "bad.tbl"
    with pytest.raises(TableFileError, match=message) as caught:
        write_table2d(path, numpy.array(x), numpy.array(y), numpy.array(values), ["refused"])
    print(f"refused: {caught.value}")
    assert not list(tmp_path.iterdir())


def test_ngspice_reads_the_written_table(tmp_path):
    assert shutil.which("ngspice"), "the ngspice executable is not on PATH"
    path = tmp_path / "grid.tbl"
    values = numpy.array(GRID) * 1e-3 / 3
    write_table2d(path, numpy.array(X_AXIS), numpy.array(Y_AXIS), values, ["grid in thirds of a milliamp"])
    table = lookup(*read_table2d(path))

    def run(x: float, y: float, folder: str) -> float:
        deck = (f"* table2D at ({x}, {y})\nvx x 0 {x!r}\nvy y 0 {y!r}\na1 %v(x) %v(y) %v(out) tab\n"
                f".model tab table2d (offset=0 gain=1 order=2 file=\"{path}\")\n.end\n")
        return float(batch_run(deck, Point((), "op", ("v(out)",), 1), tmp_path / folder)["v(out)"][0])

    # off the grid in the last interval of both axes
    inside = run(2.2, 3.7, "inside")
    print(f"ngspice table2D at (2.2, 3.7): {inside!r}, lookup {table(2.2, 3.7)!r}")
    assert inside == pytest.approx(table(2.2, 3.7), rel=1e-9, abs=0)

    # Outside the grid ngspice 45's table2D takes each input at the nearest end of its axis, and says so only with
    # verbose=1: v(out) is the clamped lookup, with no error. Callers clamp their inputs themselves all the same.
    for (x, y), (low, high) in (((4.0, 4.5), (3.0, 4.5)), ((-0.5, 6.0), (0.0, 5.0))):
        outside = run(x, y, f"outside-{x}-{y}")
        clamped = table(low, high)
        print(f"ngspice table2D at ({x}, {y}), outside: {outside!r}; the lookup at ({low}, {high}) is {clamped!r}")
        assert outside == pytest.approx(clamped, rel=1e-9, abs=0)
