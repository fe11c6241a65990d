"""Table lookup tests."""

import numpy
import pytest

from essotables.table import Table, TableError

# 3 x 4 grid, corners 1, 7, 10, 9
X_AXIS = [0.0, 1.0, 3.0]
Y_AXIS = [0.0, 2.0, 3.0, 5.0]
GRID = [
    [1.0, 4.0, 2.0, 7.0],
    [3.0, -1.0, 5.0, 6.0],
    [10.0, 8.0, 0.0, 9.0],
]

# 1D table with uneven steps
CURVE_AXIS = [0.0, 1.0, 2.0, 4.0]
CURVE = [0.0, 2.0, 1.0, 5.0]


def surface(extrapolate=False):
    return Table([X_AXIS, Y_AXIS], GRID, names=["x", "y"], extrapolate=extrapolate)


def curve(extrapolate=False):
    return Table([CURVE_AXIS], CURVE, names=["voltage"], extrapolate=extrapolate)


def test_surface_off_grid_in_first_cell():
    print("2D: off the grid in both axes, first cell")
    # tx = 0.5, ty = 0.5: 0.25 * (1 + 4 + 3 - 1)
    assert surface()(0.5, 1.0) == pytest.approx(1.75, abs=1e-12)

    # tx = 0.2, ty = 0.25: 0.8*0.75*1 + 0.8*0.25*4 + 0.2*0.75*3 + 0.2*0.25*(-1)
    assert surface()(0.2, 0.5) == pytest.approx(0.6 + 0.8 + 0.45 - 0.05, abs=1e-12)


def test_surface_last_interval_of_each_axis():
    print("2D: last interval of both axes")
    # x in [1, 3], y in [3, 5]: tx = 0.75, ty = 0.75
    # 0.25*0.25*5 + 0.25*0.75*6 + 0.75*0.25*0 + 0.75*0.75*9
    assert surface()(2.5, 4.5) == pytest.approx(6.5, abs=1e-12)


def test_surface_grid_points_are_exact():
    print("2D: grid points and corners come back unchanged")
    table = surface()
    assert table(1.0, 3.0) == 5.0
    assert table(3.0, 5.0) == 9.0
    assert table(0.0, 0.0) == 1.0
    assert table(3.0, 0.0) == 10.0
    assert table(0.0, 5.0) == 7.0


def test_surface_takes_arrays():
    print("2D: arrays broadcast against scalars")
    result = surface()(numpy.array([0.5, 2.5]), numpy.array([1.0, 4.5]))
    numpy.testing.assert_allclose(result, [1.75, 6.5], atol=1e-12)

    # x = 1 across the y axis reads the middle row
    row = surface()(1.0, numpy.array(Y_AXIS))
    numpy.testing.assert_array_equal(row, GRID[1])


def test_surface_extrapolates_from_the_end_cell():
    print("2D: extrapolation along x past the last row")
    # at y = 5 the column runs 6 (x = 1) to 9 (x = 3), slope 1.5: 9 + 1.5 * (4 - 3)
    assert surface(extrapolate=True)(4.0, 5.0) == pytest.approx(10.5, abs=1e-12)
    with pytest.raises(TableError, match=r"axis 0 \(x\)"):
        surface()(4.0, 5.0)


def test_curve_last_interval_and_rows():
    print("1D: last interval and exact rows")
    table = curve()
    # 1 + (3 - 2) / (4 - 2) * (5 - 1)
    assert table(3.0) == pytest.approx(3.0, abs=1e-12)
    assert table(1.0) == 2.0
    assert table(4.0) == 5.0
    assert isinstance(table(1.5), float)
    assert table.ndim == 1


def test_curve_extrapolation_on():
    print("1D: extrapolation continues the end slopes")
    table = curve(extrapolate=True)
    # 5 + (5 - 4) * (5 - 1) / (4 - 2)
    assert table(5.0) == pytest.approx(7.0, abs=1e-12)
    # 0 + (-1 - 0) * (2 - 0) / (1 - 0)
    assert table(-1.0) == pytest.approx(-2.0, abs=1e-12)


def test_curve_extrapolation_off():
    print("1D: points past either end fail without extrapolation")
    table = curve()
    with pytest.raises(TableError, match="outside"):
        table(numpy.nextafter(4.0, numpy.inf))
    with pytest.raises(TableError, match="outside"):
        table(-1e-9)
    with pytest.raises(TableError, match="outside"):
        table(numpy.array([1.0, 4.5]))


def test_unsorted_axis():
    print("bad input: unsorted axis")
    with pytest.raises(TableError, match=r"axis 0.*index 2.*below"):
        Table([[0.0, 2.0, 1.0]], [1.0, 2.0, 3.0])


def test_repeated_axis_value():
    print("bad input: repeated axis value")
    with pytest.raises(TableError, match=r"axis 1 \(y\).*index 2.*repeats"):
        Table([[0.0, 1.0], [0.0, 1.0, 1.0]], [[1, 2, 3], [4, 5, 6]], names=["x", "y"])


def test_nan_value():
    print("bad input: NaN among the values")
    values = numpy.array(GRID)
    values[1, 2] = numpy.nan
    with pytest.raises(TableError, match=r"index \(1, 2\).*not finite"):
        Table([X_AXIS, Y_AXIS], values)


def test_nan_on_axis():
    print("bad input: NaN on an axis")
    with pytest.raises(TableError, match=r"axis 0: index 1.*not finite"):
        Table([[0.0, numpy.nan, 2.0]], [1.0, 2.0, 3.0])


def test_wrong_shape():
    print("bad input: values do not match the axes")
    with pytest.raises(TableError, match=r"shape \(4, 3\).*\(3, 4\)"):
        Table([X_AXIS, Y_AXIS], numpy.array(GRID).T)


def test_one_point_axis():
    print("bad input: one-point axis")
    with pytest.raises(TableError, match="1 point"):
        Table([[1.0]], [2.0])


def test_point_just_past_the_end_fails():
    print("bad input: a point one ulp past the end of each axis")
    table = surface()
    with pytest.raises(TableError, match=r"axis 1 \(y\).*outside"):
        table(1.0, numpy.nextafter(5.0, numpy.inf))
    with pytest.raises(TableError, match=r"axis 0 \(x\).*outside"):
        table(numpy.nextafter(0.0, -numpy.inf), 1.0)


def test_wrong_coordinate_count():
    print("bad input: one coordinate for a 2D table")
    with pytest.raises(TableError, match="2 axes"):
        surface()(1.0)


def test_nan_coordinate():
    print("bad input: NaN coordinate, even when extrapolating")
    with pytest.raises(TableError, match="NaN"):
        curve(extrapolate=True)(numpy.nan)


def test_table_keeps_its_own_copy():
    print("stored arrays are copies and read-only")
    axis = numpy.array(CURVE_AXIS)
    table = Table([axis], CURVE)
    axis[0] = -10.0
    assert table.axes[0][0] == 0.0
    with pytest.raises(ValueError):
        table.values[0] = 1.0
