"""Row placement"""

import numpy
import pytest

from essotables.measure.rows import RowError, choose_rows, relative_error


def test_relative_error_by_hand():
    # |1.05 - 1.00| / max(1.00, 0.001 * 2) = 0.05; |0.0 - 0.001| / max(0.001, 0.002) = 0.5
    errors = relative_error(numpy.array([1.05, 0.0]), numpy.array([1.0, 0.001]), 2.0)
    print("errors:", errors)
    assert errors == pytest.approx([0.05, 0.5])


def test_rows_follow_the_bend():
    voltage = numpy.round(numpy.arange(-100, 201) * 0.01, 9)
    knee = numpy.where(voltage < 0.5, voltage * 0.01, 0.005 + (voltage - 0.5) * 0.0001)
    curved = numpy.tanh(voltage)
    rows = choose_rows(voltage, [knee, curved], required=[0.0, 1.0], max_rows=100, tolerance=1e-3)
    print("rows:", len(rows), "at", voltage[rows][:10], "...")
    assert {0, voltage.size - 1} <= set(rows)
    assert numpy.flatnonzero(numpy.isclose(voltage, 0.5))[0] in rows
    assert len(rows) < 100
    for column in (knee, curved):
        table = numpy.interp(voltage, voltage[rows], column[rows])
        assert numpy.max(relative_error(table, column, numpy.max(numpy.abs(column)))) <= 1e-3


def test_row_limit_is_kept():
    voltage = numpy.round(numpy.arange(0, 500) * 0.01, 9)
    noisy = numpy.sin(voltage * 40.0)
    rows = choose_rows(voltage, [noisy], required=[], max_rows=100, tolerance=0.0)
    print("rows at the limit:", len(rows))
    assert len(rows) == 100


def test_too_many_required_rows_fail():
    voltage = numpy.round(numpy.arange(0, 200) * 0.01, 9)
    with pytest.raises(RowError, match="exceed the limit"):
        choose_rows(voltage, [voltage], required=list(voltage[1:100]), max_rows=100)
    rows = choose_rows(voltage, [voltage], required=list(voltage[1:99]), max_rows=100)
    assert len(rows) == 100


def test_bad_input_fails():
    voltage = numpy.array([0.0, 0.1, 0.2])
    with pytest.raises(RowError, match="not on the sweep grid"):
        choose_rows(voltage, [voltage], required=[0.15])
    with pytest.raises(RowError, match="strictly increasing"):
        choose_rows(voltage[::-1], [voltage], required=[])
    with pytest.raises(RowError, match="finite"):
        choose_rows(voltage, [numpy.array([0.0, numpy.nan, 1.0])], required=[])
    with pytest.raises(RowError, match="finite"):
        choose_rows(voltage, [numpy.array([0.0, 1.0])], required=[])
    with pytest.raises(RowError, match="no scale"):
        relative_error(numpy.zeros(2), numpy.zeros(2), 0.0)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_first_row_goes_to_the_larger_bump(first, second):
    voltage = numpy.round(numpy.arange(0, 41) * 0.025, 9)
    curve = 1.0 + first * (numpy.abs(voltage - 0.25) < 1e-9) + second * (numpy.abs(voltage - 0.75) < 1e-9)
    rows = choose_rows(voltage, [curve], required=[], max_rows=3, tolerance=1e-3)
    larger = 0.25 if first > second else 0.75
    print("added row at", voltage[rows[1]])
    assert list(voltage[rows]) == [0.0, larger, 1.0]


def test_tolerance_is_a_limit():
    # a bump whose interpolation error is just past the tolerance gets a row; one just inside does not
    voltage = numpy.round(numpy.arange(0, 5) * 0.5, 9)
    for bump, expected in ((1.0011e-3, 3), (0.9989e-3, 2)):
        curve = numpy.ones(5) + bump * (voltage == 1.0)
        rows = choose_rows(voltage, [curve], required=[], tolerance=1e-3)
        print(f"bump {bump}: {len(rows)} rows")
        assert len(rows) == expected
