"""IBIS writer and reader tests."""

import os
from pathlib import Path

import numpy
import pytest

import essotables.files
import essotables.ibis
from essotables.ibis import (
    IbisError,
    IbisFile,
    IVTable,
    Model,
    Pin,
    format_ibs,
    parse_number,
    read_ibs,
    write_ibs,
)
from essotables.table import Table

CASES = Path(__file__).parent / "cases" / "ibis"
FILE_NAME = "esso_driver_1v8.ibs"


def six_digits(values):
    return numpy.array([float(f"{value:.5e}") for value in values])


def driver_table(rows=19, round_values=True):
    voltage = numpy.linspace(-1.8, 3.6, rows)
    typ = 0.0301 * numpy.tanh(voltage / 0.45)
    low = 0.0224 * numpy.tanh(voltage / 0.55)
    high = 0.0379 * numpy.tanh(voltage / 0.38)
    if round_values:
        voltage, typ, low, high = (six_digits(column) for column in (voltage, typ, low, high))
    return IVTable(voltage, typ, low, high)


def clamp_table():
    voltage = six_digits(numpy.linspace(-1.8, 0.0, 7))
    return IVTable(voltage, six_digits(-1e-3 * numpy.exp(-voltage * 4.0) + 1e-3), None, None)


def driver_file(table=None, notes=None):
    table = driver_table() if table is None else table
    model = Model(
        name="esso_driver_1v8",
        model_type="3-state",
        voltage_range=(1.8, 1.6, 1.95),
        temperature_range=(25.0, 100.0, -40.0),
        tables={
            "Pulldown": table,
            "Pullup": driver_table(),
            "GND Clamp": clamp_table(),
            "ISSO PD": driver_table(),
            "ISSO PU": driver_table(),
        },
        notes=["typ tt_025C_1v80, min ss_100C_1v60, max ff_n40C_1v95", ""] if notes is None else notes,
    )
    return IbisFile(
        file_name=FILE_NAME,
        file_rev="0.1",
        source="ngspice with the sky130 device models",
        notes=["Die only: the package is left to the board model."],
        component="esso_io_1v8",
        manufacturer="essotables",
        pins=[
            Pin("1", "PAD", "esso_driver_1v8"),
            Pin("2", "VDD", "POWER"),
            Pin("3", "VSS", "GND"),
        ],
        models=[model],
        header_comment=["essotables ibis signoff/esso_io_1v8.toml"],
    )


def files_in(folder):
    return sorted(path.name for path in Path(folder).iterdir())


def broken_copy(tmp_path, edit):
    lines = format_ibs(driver_file()).splitlines()
    number = edit(lines)
    path = tmp_path / FILE_NAME
    path.write_text("\n".join(lines) + "\n")
    return path, number, lines


# writer

def test_round_trip_exact(tmp_path):
    print("round trip: 6-digit data reads back equal")
    original = driver_file()
    write_ibs(tmp_path / FILE_NAME, original)
    back = read_ibs(tmp_path / FILE_NAME)
    assert back == original
    assert list(back.models[0].tables) == ["Pulldown", "Pullup", "GND Clamp", "ISSO PD", "ISSO PU"]
    assert back.models[0].tables["GND Clamp"].min is None


def test_round_trip_six_digits(tmp_path):
    print("round trip: full-precision data reads back to 6 significant digits")
    table = driver_table(rows=37, round_values=False)
    write_ibs(tmp_path / FILE_NAME, driver_file(table))
    back = read_ibs(tmp_path / FILE_NAME).models[0].tables["Pulldown"]
    for name in ("voltage", "typ", "min", "max"):
        written = getattr(table, name)
        numpy.testing.assert_array_equal(getattr(back, name), six_digits(written))
        numpy.testing.assert_allclose(getattr(back, name), written, rtol=5e-6, atol=0)


def test_output_is_byte_identical(tmp_path):
    print("same input twice gives the same bytes")
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_ibs(first / FILE_NAME, driver_file())
    write_ibs(second / FILE_NAME, driver_file())
    assert (first / FILE_NAME).read_bytes() == (second / FILE_NAME).read_bytes()
    assert format_ibs(driver_file()) == (first / FILE_NAME).read_text()
    assert "[Date]" not in format_ibs(driver_file())


def test_layout_and_number_format():
    print("keywords, number format and the package comment")
    text = format_ibs(driver_file())
    lines = text.splitlines()
    assert lines[1].split() == ["[IBIS", "Ver]", "5.0"]
    for keyword in ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[ISSO PD]", "[ISSO PU]"):
        index = lines.index(keyword)
        assert lines[index + 1] == "| voltage I(typ) I(min) I(max)"
    assert lines.index("[Pulldown]") < lines.index("[Pullup]") < lines.index("[GND Clamp]")
    assert lines.index("[GND Clamp]") < lines.index("[ISSO PD]") < lines.index("[ISSO PU]")
    assert "[POWER Clamp]" not in lines
    assert lines[-1] == "[End]"
    assert any("no package" in line for line in lines)
    assert "-1.80000e+00" in lines[lines.index("[Pulldown]") + 2]
    row = lines[lines.index("[GND Clamp]") + 2].split()
    assert row[2:] == ["NA", "NA"]


def test_tables_follow_keyword_order():
    print("tables come out in keyword order whatever the dict order")
    ibis = driver_file()
    tables = ibis.models[0].tables
    ibis.models[0].tables = {key: tables[key] for key in reversed(list(tables))}
    assert format_ibs(ibis) == format_ibs(driver_file())


def test_line_length_limit():
    print("lines of 80 characters pass, 81 fail")
    text = format_ibs(driver_file())
    assert max(len(line) for line in text.splitlines()) <= 80

    # "| " plus 78 characters is 80
    format_ibs(driver_file(notes=["x" * 78]))
    with pytest.raises(IbisError, match=r"line \d+ has 81 characters"):
        format_ibs(driver_file(notes=["x" * 79]))


def test_hundred_rows_pass_and_one_more_fails(tmp_path):
    print("100 rows pass, 101 fail and leave no file")
    write_ibs(tmp_path / FILE_NAME, driver_file(driver_table(rows=100)))
    back = read_ibs(tmp_path / FILE_NAME)
    assert back.models[0].tables["Pulldown"].voltage.size == 100

    other = tmp_path / "other"
    other.mkdir()
    with pytest.raises(IbisError, match="101 rows"):
        write_ibs(other / FILE_NAME, driver_file(driver_table(rows=101)))
    assert files_in(other) == []


def test_nan_leaves_nothing_behind(tmp_path):
    print("NaN fails before writing and leaves no file or temporary file")
    table = driver_table()
    table.typ[4] = numpy.nan
    with pytest.raises(IbisError, match=r"\[Pulldown\].*typ column row 4"):
        write_ibs(tmp_path / FILE_NAME, driver_file(table))
    assert files_in(tmp_path) == []

    table = driver_table()
    table.max[0] = numpy.inf
    with pytest.raises(IbisError, match="max column row 0"):
        write_ibs(tmp_path / FILE_NAME, driver_file(table))
    assert files_in(tmp_path) == []


def test_good_file_survives_a_failed_write(tmp_path):
    print("a failed write leaves the earlier good file untouched")
    path = tmp_path / FILE_NAME
    write_ibs(path, driver_file())
    good = path.read_bytes()

    # a bad table is refused before the temporary file exists
    table = driver_table()
    table.min[2] = numpy.nan
    with pytest.raises(IbisError):
        write_ibs(path, driver_file(table))
    assert path.read_bytes() == good
    assert files_in(tmp_path) == [FILE_NAME]


def test_failed_rename_removes_temporary(tmp_path, monkeypatch):
    print("a failure at the rename removes the temporary file")
    path = tmp_path / FILE_NAME
    write_ibs(path, driver_file())
    good = path.read_bytes()

    def refuse(source, target):
        raise OSError("rename refused")

    monkeypatch.setattr(essotables.files.os, "replace", refuse)
    changed = driver_file()
    changed.file_rev = "0.2"
    with pytest.raises(OSError, match="rename refused"):
        write_ibs(path, changed)
    assert path.read_bytes() == good
    assert files_in(tmp_path) == [FILE_NAME]


def test_written_file_is_readable_by_others(tmp_path):
    print("the written file is not left private to its owner")
    write_ibs(tmp_path / FILE_NAME, driver_file())
    assert os.stat(tmp_path / FILE_NAME).st_mode & 0o044 == 0o044


def test_writer_refuses_bad_tables():
    print("unsorted voltage, short column and merged voltages are refused")
    table = driver_table()
    table.voltage[[3, 4]] = table.voltage[[4, 3]]
    with pytest.raises(IbisError, match="strictly increasing: row 4"):
        format_ibs(driver_file(table))

    table = driver_table()
    table.max = table.max[:-1]
    with pytest.raises(IbisError, match="max column has 18 rows, voltage has 19"):
        format_ibs(driver_file(table))

    voltage = numpy.array([0.0, 1.0, 1.0000001, 2.0])
    table = IVTable(voltage, voltage * 0.01, None, None)
    with pytest.raises(IbisError, match="rows 1 and 2 print the same voltage"):
        format_ibs(driver_file(table))


def test_writer_refuses_bad_names(tmp_path):
    print("file name case, long names, unknown models and a mismatched path are refused")
    ibis = driver_file()
    ibis.file_name = "Esso_driver_1v8.ibs"
    with pytest.raises(IbisError, match="lower case"):
        format_ibs(ibis)

    ibis = driver_file()
    ibis.models[0].name = "m" * 41
    with pytest.raises(IbisError, match="longer than 40"):
        format_ibs(ibis)

    ibis = driver_file()
    ibis.pins[0].model = "nokit_driver"
    with pytest.raises(IbisError, match="not in the file"):
        format_ibs(ibis)

    ibis = driver_file()
    ibis.models[0].tables["Ramp"] = driver_table()
    with pytest.raises(IbisError, match="unknown tables"):
        format_ibs(ibis)

    with pytest.raises(IbisError, match="must match the file written"):
        write_ibs(tmp_path / "other.ibs", driver_file())
    assert files_in(tmp_path) == []


# reader

def test_reader_needs_end(tmp_path):
    print("reader: a truncated file without [End] fails at its last line")

    def truncate(lines):
        del lines[lines.index("[End]") - 1:]
        return len(lines)

    path, number, lines = broken_copy(tmp_path, truncate)
    with pytest.raises(IbisError, match=rf":{number}: file ends without \[End\]") as caught:
        read_ibs(path)
    assert lines[number - 1] in str(caught.value)


def test_reader_three_columns_in_four_column_table(tmp_path):
    print("reader: a 3-column row in an I-V table names its line")

    def drop_column(lines):
        index = lines.index("[Pullup]") + 5
        lines[index] = " ".join(lines[index].split()[:3])
        return index + 1

    path, number, lines = broken_copy(tmp_path, drop_column)
    with pytest.raises(IbisError, match=rf":{number}: expected 4 columns .* found 3") as caught:
        read_ibs(path)
    assert lines[number - 1] in str(caught.value)


def test_reader_garbled_number(tmp_path):
    print("reader: a garbled number names its line")

    def garble(lines):
        index = lines.index("[ISSO PD]") + 3
        cells = lines[index].split()
        cells[1] = "2.5q3"
        lines[index] = " ".join(cells)
        return index + 1

    path, number, lines = broken_copy(tmp_path, garble)
    with pytest.raises(IbisError, match=rf":{number}: '2.5q3'") as caught:
        read_ibs(path)
    assert lines[number - 1] in str(caught.value)


def test_reader_row_outside_table(tmp_path):
    print("reader: a row after [Voltage Range] is outside any table")

    def stray_row(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith("[Voltage Range]")) + 1
        lines.insert(index, "0.0 0.0 0.0 0.0")
        return index + 1

    path, number, _ = broken_copy(tmp_path, stray_row)
    with pytest.raises(IbisError, match=rf":{number}: table row outside a table keyword"):
        read_ibs(path)


def test_reader_unknown_keyword(tmp_path):
    print("reader: a keyword it does not handle names its line")

    def ramp(lines):
        index = lines.index("[Pulldown]")
        lines.insert(index, "[Ramp]")
        return index + 1

    path, number, _ = broken_copy(tmp_path, ramp)
    with pytest.raises(IbisError, match=rf":{number}: \[Ramp\] is not a keyword"):
        read_ibs(path)


def test_reader_unsorted_rows(tmp_path):
    print("reader: voltages must rise row by row")

    def swap(lines):
        index = lines.index("[Pullup]") + 3
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
        return index + 2

    path, number, _ = broken_copy(tmp_path, swap)
    with pytest.raises(IbisError, match=rf":{number}: voltage .* not above"):
        read_ibs(path)


def test_reader_ordinary_file():
    print("reader: ordinary IBIS with suffixes, units and NA columns")
    ibis = read_ibs(CASES / "ordinary.ibs")
    assert ibis.file_name == "ordinary.ibs"
    assert ibis.header_comment[0].startswith("Hand-written IBIS")
    assert [pin.model for pin in ibis.pins] == ["esso_driver_1v8", "POWER", "GND"]
    model = ibis.models[0]
    assert model.notes == ["pulldown only, no ISSO tables"]
    assert model.voltage_range == (1.8, 1.6, 1.95)
    assert model.temperature_range == (25.0, 100.0, -40.0)
    assert list(model.tables) == ["Pulldown", "GND Clamp"]

    pulldown = model.tables["Pulldown"]
    numpy.testing.assert_array_equal(pulldown.voltage, [-1.8, 0.0, 0.9, 1.8, 3.6])
    numpy.testing.assert_array_equal(pulldown.typ, [-0.0281067, 0.0, 15.2e-6, 0.03016485, 0.045])
    assert pulldown.min is None and pulldown.max is None

    clamp = model.tables["GND Clamp"]
    numpy.testing.assert_array_equal(clamp.min, [-1.0, -200e-6, 0.0])
    numpy.testing.assert_array_equal(clamp.max, [-1.4, -300e-6, 0.0])


def test_scale_suffixes():
    print("numbers: scale suffixes and units")
    assert parse_number("30.16485m") == 0.03016485
    assert parse_number("-28.1067mA") == -0.0281067
    assert parse_number("1.8V") == 1.8
    assert parse_number("2.5p") == 2.5e-12
    assert parse_number("4.7nH") == 4.7e-9
    assert parse_number("1.5k") == 1500.0
    assert parse_number("-2.71852e-02") == -0.0271852
    assert parse_number("3f") == 3e-15
    assert parse_number(".5u") == 0.5e-6


def test_scale_suffixes_refused():
    print("numbers: meg, upper-case M and stray letters are refused")
    with pytest.raises(IbisError, match="'meg' is a SPICE suffix"):
        parse_number("10meg")
    with pytest.raises(IbisError, match="upper-case M"):
        parse_number("10M")
    with pytest.raises(IbisError, match="neither"):
        parse_number("10x")
    with pytest.raises(IbisError, match="not a number"):
        parse_number("nan")
    with pytest.raises(IbisError, match="not a number"):
        parse_number("inf")


def test_column_interpolates_min():
    print("IVTable.column('min') interpolates the min column")
    table = IVTable(
        numpy.array([-1.8, -0.6, 0.0]),
        numpy.array([-1.2, -250e-6, 0.0]),
        numpy.array([-1.0, -200e-6, 0.0]),
        numpy.array([-1.4, -300e-6, 0.0]),
    )
    low = table.column("min")
    assert isinstance(low, Table)
    # midway between -1.8 and -0.6: (-1.0 + -0.0002) / 2
    assert low(-1.2) == pytest.approx(-0.5001, abs=1e-12)
    # half a step before -1.8: -1.0 - 0.6 * (1.0 - 0.0002) / 1.2
    assert low(-2.4) == pytest.approx(-1.4999, abs=1e-12)
    # past 0 on the last slope: 0.3 * 0.0002 / 0.6
    assert low(0.3) == pytest.approx(0.0001, abs=1e-12)
    assert low(-0.6) == -200e-6

    with pytest.raises(IbisError, match="NA"):
        clamp_table().column("min")
    with pytest.raises(IbisError, match="one of typ, min, max"):
        table.column("nominal")
