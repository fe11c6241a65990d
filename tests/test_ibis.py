"""IBIS writer and reader tests."""

import os
import re
from pathlib import Path

import numpy
import pytest

import essotables.engine.files
from essotables.ibis.model import (
    IbisError,
    IbisFile,
    IVTable,
    Model,
    Pin,
    PinMapping,
    Ramp,
    Waveform,
    WaveTable,
)
from essotables.ibis.reader import parse_number, read_ibs
from essotables.ibis.writer import format_ibs, write_ibs
from essotables.table import Table, TableError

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


def edge_table(rows=61, rising=True, step=20e-12):
    time = six_digits(numpy.arange(rows) * step)
    shape = 1.0 / (1.0 + numpy.exp(-(time - 0.4e-9) / 0.08e-9))
    if not rising:
        shape = 1.0 - shape
    columns = [six_digits(swing * shape) for swing in (1.8, 1.6, 1.95)]
    return WaveTable(time, *columns)


def current_table(wave):
    pulse = numpy.exp(-(((wave.time - 0.4e-9) / 0.1e-9) ** 2))
    return WaveTable(wave.time.copy(), six_digits(0.030 * pulse), six_digits(0.022 * pulse), None)


def complete_file(rows=61):
    ibis = driver_file()
    model = ibis.models[0]
    model.c_comp = (8.5e-14, 8.1e-14, 8.9e-14)
    model.c_comp_pullup = (6.0e-14, 5.7e-14, 6.3e-14)
    model.c_comp_pulldown = (2.5e-14, 2.4e-14, 2.6e-14)
    model.ramp = Ramp(
        rising=((1.08, 0.96, 1.17), (5.27e-10, 6.1e-10, 4.5e-10)),
        falling=((1.08, 0.96, 1.17), (4.9e-10, 5.8e-10, 4.2e-10)),
    )
    for rising, waves in ((True, model.rising), (False, model.falling)):
        for fixture in ((0.0, 0.0, 0.0), (1.8, 1.6, 1.95)):
            table = edge_table(rows, rising)
            waves.append(Waveform(50.0, fixture, table, current_table(table)))
    ibis.pin_mapping = [
        PinMapping("1", "VSS", "VDD", "VSS", "VDD"),
        PinMapping("2", "NC", "VDD", "NC", "NC"),
        PinMapping("3", "VSS", "NC", "NC", "NC"),
    ]
    return ibis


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

    monkeypatch.setattr(essotables.engine.files.os, "replace", refuse)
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

    def model_spec(lines):
        index = lines.index("[Pulldown]")
        lines.insert(index, "[Model Spec]")
        return index + 1

    path, number, _ = broken_copy(tmp_path, model_spec)
    with pytest.raises(IbisError, match=rf":{number}: \[Model Spec\] is not a keyword"):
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
    print("numbers: meg, stray letters and non-numbers are refused")
    with pytest.raises(IbisError, match="'meg' is a SPICE suffix"):
        parse_number("10meg")
    with pytest.raises(IbisError, match="'meg' is a SPICE suffix"):
        parse_number("10MEG")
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


# time-domain keywords

def complete_copy(tmp_path, edit, rows=61):
    lines = format_ibs(complete_file(rows)).splitlines()
    number = edit(lines)
    path = tmp_path / FILE_NAME
    path.write_text("\n".join(lines) + "\n")
    return path, number, lines


def keyword_line(lines, keyword, occurrence=1):
    found = [index for index, line in enumerate(lines) if line == keyword]
    return found[occurrence - 1]


def test_round_trip_time_domain(tmp_path):
    print("round trip: C_comp, its split, [Ramp], waveforms, composite currents and [Pin Mapping]")
    original = complete_file()
    write_ibs(tmp_path / FILE_NAME, original)
    back = read_ibs(tmp_path / FILE_NAME)
    assert back == original
    model = back.models[0]
    assert model.c_comp == (8.5e-14, 8.1e-14, 8.9e-14)
    assert model.ramp.rising[1] == (5.27e-10, 6.1e-10, 4.5e-10)
    assert model.ramp.r_load == 50.0
    assert [wave.v_fixture for wave in model.falling] == [(0.0, 0.0, 0.0), (1.8, 1.6, 1.95)]
    assert all(wave.composite is not None for wave in model.rising + model.falling)
    assert back.pin_mapping[2] == PinMapping("3", "VSS", "NC", "NC", "NC")

    # a model without the new keywords still reads back without them
    plain = read_ibs(CASES / "ordinary.ibs").models[0]
    assert (plain.c_comp, plain.ramp, plain.rising, plain.falling) == (None, None, [], [])


def test_time_domain_layout():
    print("keyword order inside [Model], ratio format and [Pin Mapping] placement")
    lines = format_ibs(complete_file()).splitlines()
    assert max(len(line) for line in lines) <= 80

    # pin mapping sits between [Pin] and the first [Model]
    mapping = next(i for i, line in enumerate(lines) if line.startswith("[Pin Mapping]"))
    assert lines[mapping].split() == ["[Pin", "Mapping]", "pulldown_ref", "pullup_ref",
                                      "gnd_clamp_ref", "power_clamp_ref"]
    assert lines.index("3      VSS          GND") < mapping < lines.index("[Model]             esso_driver_1v8")
    assert lines[mapping + 2].split() == ["2", "NC", "VDD", "NC", "NC"]

    # subparameters, tables, ramp, then each waveform with its composite current
    order = [next(i for i, line in enumerate(lines) if line.startswith(start))
             for start in ("Model_type", "C_comp ", "C_comp_pullup", "C_comp_pulldown", "[Temperature Range]",
                           "[Pulldown]", "[ISSO PU]", "[Ramp]", "[Rising Waveform]", "[Falling Waveform]")]
    assert order == sorted(order)
    keywords = [line for line in lines if line.startswith("[")]
    start = keywords.index("[Ramp]")
    assert keywords[start:start + 9] == ["[Ramp]"] + ["[Rising Waveform]", "[Composite Current]"] * 2 \
        + ["[Falling Waveform]", "[Composite Current]"] * 2

    # ratios stay unreduced, with R_load and the fixture written out
    ramp = lines.index("[Ramp]")
    assert lines[ramp + 2] == "dV/dt_r 1.08000e+00/5.27000e-10 9.60000e-01/6.10000e-10 1.17000e+00/4.50000e-10"
    assert lines[ramp + 4] == "R_load = 5.00000e+01"
    wave = keyword_line(lines, "[Falling Waveform]", 2)
    assert lines[wave + 1:wave + 5] == ["R_fixture = 5.00000e+01", "V_fixture = 1.80000e+00",
                                        "V_fixture_min = 1.60000e+00", "V_fixture_max = 1.95000e+00"]
    assert lines[wave + 5] == "| time V(typ) V(min) V(max)"


def test_thousand_wave_rows_pass_and_one_more_fails(tmp_path):
    print("waveforms: 1000 rows pass, 1001 fail in the writer and in the reader")
    write_ibs(tmp_path / FILE_NAME, complete_file(rows=1000))
    assert read_ibs(tmp_path / FILE_NAME).models[0].rising[0].table.time.size == 1000

    ibis = complete_file(rows=1000)
    table = edge_table(1001)
    ibis.models[0].rising[1] = Waveform(50.0, (1.8, 1.6, 1.95), table, current_table(table))
    with pytest.raises(IbisError, match=r"\[Model\] esso_driver_1v8 \[Rising Waveform\] 2: 1001 rows"):
        format_ibs(ibis)

    # one row more in the file itself
    def extra_row(lines):
        index = keyword_line(lines, "[Composite Current]") - 1
        lines.insert(index, "  1.00000e-07  1.80000e+00  1.60000e+00  1.95000e+00")
        return index + 1

    path, number, _ = complete_copy(tmp_path, extra_row, rows=1000)
    with pytest.raises(IbisError, match=rf":{number}: \[Rising Waveform\] has more than 1000 rows"):
        read_ibs(path)


def test_composite_needs_the_time_points_of_its_waveform(tmp_path):
    print("composite current: one time point off, or one row short, is refused")
    ibis = complete_file()
    composite = ibis.models[0].falling[1].composite
    composite.time[30] = six_digits([composite.time[30] + 1e-12])[0]
    with pytest.raises(IbisError, match=r"\[Falling Waveform\] 2 \[Composite Current\] time row 30"):
        format_ibs(ibis)

    ibis = complete_file()
    wave = ibis.models[0].rising[0]
    wave.composite = WaveTable(wave.composite.time[:-1], wave.composite.typ[:-1])
    with pytest.raises(IbisError, match=r"\[Rising Waveform\] 1 \[Composite Current\] has 60 time points"):
        format_ibs(ibis)

    # the same fault in a file
    def shift(lines):
        index = keyword_line(lines, "[Composite Current]") + 32
        cells = lines[index].split()
        cells[0] = format(float(cells[0]) + 1e-12, ".5e")
        lines[index] = " ".join(cells)
        return keyword_line(lines, "[Composite Current]") + 1

    path, number, _ = complete_copy(tmp_path, shift)
    with pytest.raises(IbisError, match=rf":{number}: \[Composite Current\] must have the time points"):
        read_ibs(path)


def test_composite_must_follow_a_waveform(tmp_path):
    print("composite current: only directly under a waveform, and once")

    def before_ramp(lines):
        index = lines.index("[Ramp]")
        lines[index:index] = ["[Composite Current]", "0 0 NA NA", "1n 0 NA NA"]
        return index + 1

    path, number, _ = complete_copy(tmp_path, before_ramp)
    with pytest.raises(IbisError, match=rf":{number}: \[Composite Current\] must follow"):
        read_ibs(path)

    def twice(lines):
        index = keyword_line(lines, "[Rising Waveform]", 2) - 1
        lines[index:index] = ["[Composite Current]", "0 0 NA NA", "1n 0 NA NA"]
        return index + 1

    path, number, _ = complete_copy(tmp_path, twice)
    with pytest.raises(IbisError, match=rf":{number}: \[Composite Current\] must follow"):
        read_ibs(path)


def test_ramp_line_length_limit():
    print("[Ramp]: an 80-character ratio line passes, 81 fails")
    ibis = complete_file()
    ibis.models[0].ramp.rising = ((1.08, 0.96, 1.17), (1e-100, 6.1e-10, 4.5e-10))
    assert max(len(line) for line in format_ibs(ibis).splitlines()) == 80

    ibis.models[0].ramp.rising = ((1.08, 0.96, 1.17), (1e-100, 1e-100, 4.5e-10))
    with pytest.raises(IbisError, match=r"line \d+ has 81 characters.*dV/dt_r"):
        format_ibs(ibis)


def test_non_finite_values_refused():
    print("NaN and infinity are refused in every new table and subparameter")
    cases = [
        (lambda model: model.rising[0].table.typ.__setitem__(3, numpy.nan),
         r"\[Rising Waveform\] 1: typ column row 3"),
        (lambda model: model.falling[1].composite.min.__setitem__(0, numpy.inf),
         r"\[Falling Waveform\] 2 \[Composite Current\]: min column row 0"),
        (lambda model: setattr(model, "c_comp", (numpy.nan, 8.1e-14, 8.9e-14)), r"C_comp has a value that is not finite"),
        (lambda model: setattr(model.rising[1], "r_fixture", numpy.inf), r"\[Rising Waveform\] 2 R_fixture"),
        (lambda model: setattr(model.falling[0], "v_fixture", (0.0, numpy.nan, 0.0)), r"V_fixture has a value"),
        (lambda model: setattr(model.ramp, "falling", ((1.08, numpy.nan, 1.17), (4.9e-10, 5.8e-10, 4.2e-10))),
         r"\[Ramp\] dV/dt_f dV has a value"),
        (lambda model: setattr(model.ramp, "r_load", 0.0), r"\[Ramp\] R_load must be a positive number"),
    ]
    for edit, message in cases:
        ibis = complete_file()
        edit(ibis.models[0])
        with pytest.raises(IbisError, match=r"\[Model\] esso_driver_1v8.*" + message):
            format_ibs(ibis)


def test_na_typ_refused(tmp_path):
    print("NA in typ is refused in the writer and the reader")
    ibis = complete_file()
    wave = ibis.models[0].rising[0]
    wave.table = WaveTable(wave.table.time, None, wave.table.min, wave.table.max)
    with pytest.raises(IbisError, match=r"\[Rising Waveform\] 1: typ column is NA"):
        format_ibs(ibis)

    def na_typ(lines):
        index = keyword_line(lines, "[Falling Waveform]") + 8
        cells = lines[index].split()
        cells[1] = "NA"
        lines[index] = " ".join(cells)
        return index + 1

    path, number, _ = complete_copy(tmp_path, na_typ)
    with pytest.raises(IbisError, match=rf":{number}: NA is not allowed here"):
        read_ibs(path)


def test_c_comp_rules():
    print("C_comp: the split comes whole and beside C_comp, and min <= typ <= max")
    ibis = complete_file()
    ibis.models[0].c_comp = None
    with pytest.raises(IbisError, match="C_comp_pullup and C_comp_pulldown need C_comp"):
        format_ibs(ibis)

    ibis = complete_file()
    ibis.models[0].c_comp_pulldown = None
    with pytest.raises(IbisError, match="given together or not at all"):
        format_ibs(ibis)

    # min above typ, and max below typ
    for value in ((8.5e-14, 8.6e-14, 8.9e-14), (8.5e-14, 8.1e-14, 8.4e-14)):
        ibis = complete_file()
        ibis.models[0].c_comp = value
        ibis.models[0].c_comp_pullup = ibis.models[0].c_comp_pulldown = None
        with pytest.raises(IbisError, match=r"\[Model\] esso_driver_1v8 C_comp must read typ, min, max"):
            format_ibs(ibis)

    ibis = complete_file()
    ibis.models[0].c_comp_pullup = (0.0, 0.0, 0.0)
    ibis.models[0].c_comp_pulldown = ibis.models[0].c_comp
    with pytest.raises(IbisError, match="C_comp_pullup must be positive"):
        format_ibs(ibis)


def test_edges_need_c_comp_and_ramp():
    print("a model with edges needs C_comp, and waveforms need [Ramp]")
    ibis = complete_file()
    model = ibis.models[0]
    model.c_comp = model.c_comp_pullup = model.c_comp_pulldown = None
    with pytest.raises(IbisError, match=r"\[Model\] esso_driver_1v8: \[Ramp\] and waveforms need C_comp"):
        format_ibs(ibis)

    ibis = complete_file()
    ibis.models[0].ramp = None
    with pytest.raises(IbisError, match="a model with waveforms needs \\[Ramp\\] too"):
        format_ibs(ibis)

    # a ramp alone, without waveforms, is a legal model
    ibis = complete_file()
    ibis.models[0].rising = []
    ibis.models[0].falling = []
    format_ibs(ibis)


def test_pin_mapping_refusals(tmp_path):
    print("[Pin Mapping]: unknown pins, missing rows, stray labels and long labels are refused")
    cases = [
        (lambda rows: rows.append(PinMapping("9", "VSS", "VDD", "NC", "NC")), r"pin 9 is not a pin of \[Pin\]"),
        (lambda rows: rows.pop(1), r"has no row for pin\(s\) 2"),
        (lambda rows: rows.__setitem__(0, PinMapping("1", "VSSIO", "VDD", "NC", "NC")),
         "pin 1 pulldown_ref 'VSSIO' is a bus label that no POWER or GND pin carries"),
        (lambda rows: rows.__setitem__(2, PinMapping("3", "NC", "VSS", "NC", "NC")),
         "pin 3 is a GND pin and needs its bus label in pulldown_ref"),
        (lambda rows: rows.__setitem__(1, PinMapping("2", "VSS", "VDD", "NC", "NC")),
         "pin 2 is a POWER pin, so only pullup_ref may hold a label"),
        (lambda rows: rows.append(rows[0]), "pin 1 is given twice"),
    ]
    for edit, message in cases:
        ibis = complete_file()
        edit(ibis.pin_mapping)
        with pytest.raises(IbisError, match=r"\[Pin Mapping\] " + message):
            format_ibs(ibis)

    # bus labels of 15 characters pass, 16 fail
    for length, passes in ((15, True), (16, False)):
        ibis = complete_file()
        label = "V" * length
        ibis.pin_mapping[1] = PinMapping("2", "NC", label, "NC", "NC")
        ibis.pin_mapping[0] = PinMapping("1", "VSS", label, "VSS", label)
        if passes:
            format_ibs(ibis)
        else:
            with pytest.raises(IbisError, match="longer than 15 characters"):
                format_ibs(ibis)

    # the reader names the row
    def stray(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith("[Pin Mapping]")) + 1
        lines[index] = "1  VSS  VDDIO  VSS  VDD"
        return index + 1

    path, number, _ = complete_copy(tmp_path, stray)
    with pytest.raises(IbisError, match=rf":{number}: \[Pin Mapping\] pin 1 pullup_ref 'VDDIO' is a bus label"):
        read_ibs(path)

    def unknown(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith("[Pin Mapping]")) + 4
        lines.insert(index, "7  VSS  VDD  NC  NC")
        return index + 1

    path, number, _ = complete_copy(tmp_path, unknown)
    with pytest.raises(IbisError, match=rf":{number}: \[Pin Mapping\] pin 7 is not a pin of \[Pin\]"):
        read_ibs(path)


def test_reader_garbled_subparameters(tmp_path):
    print("reader: garbled ratios, short C_comp lines and unsupported fixtures name their line")
    edits = [
        ("dV/dt_r", "dV/dt_r 1.0/ 1.0/1n 1.0/1n", r"'1.0/' is not a ratio dV/dt"),
        ("dV/dt_f", "dV/dt_f 1.0/1n 1.0/1n", r"dV/dt_f needs 3 ratios dV/dt \(typ, min, max\), found 2"),
        ("C_comp ", "C_comp 1pF 2", r"C_comp needs 3 values \(typ, min, max\), found 2"),
        ("C_comp_pullup", "C_comp_pullup 60f NA x", r"'x' is not a number"),
        ("R_load", "R_load 50", r"expected 'R_load = value'"),
        ("R_fixture", "L_fixture = 1n", r"L_fixture is not supported"),
        ("V_fixture_max", "V_fixture_typ = 0", r"unknown sub-parameter 'V_fixture_typ'"),
    ]
    for start, text, message in edits:
        def garble(lines, start=start, text=text):
            index = next(i for i, line in enumerate(lines) if line.startswith(start))
            lines[index] = text
            return index + 1

        path, number, _ = complete_copy(tmp_path, garble)
        with pytest.raises(IbisError, match=rf":{number}: {message}") as caught:
            read_ibs(path)
        assert text in str(caught.value)

    # a waveform without R_fixture fails at its keyword
    def no_fixture(lines):
        index = keyword_line(lines, "[Rising Waveform]")
        del lines[index + 1]
        return index + 1

    path, number, _ = complete_copy(tmp_path, no_fixture)
    with pytest.raises(IbisError, match=rf":{number}: \[Rising Waveform\] has no R_fixture"):
        read_ibs(path)


def test_reader_time_domain_case():
    print("reader: hand-written time-domain keywords with NA, defaults, suffixes and underscores")
    ibis = read_ibs(CASES / "time_domain.ibs")
    model = ibis.models[0]
    assert model.c_comp == (0.085e-12, 0.085e-12, 0.086e-12)
    # NA in min and max stands for typ
    assert model.c_comp_pullup == (60e-15, 60e-15, 60e-15)
    assert model.c_comp_pulldown == (25e-15, 25e-15, 26e-15)
    assert model.ramp.rising == ((1.08, 1.08, 1.17), (0.527e-9, 0.527e-9, 0.45e-9))
    assert model.ramp.falling == ((1.08, 0.96, 1.17), (490e-12, 580e-12, 420e-12))
    assert model.ramp.r_load == 50.0

    # V_fixture alone holds for every corner
    rising, falling = model.rising[0], model.falling[0]
    assert rising.v_fixture == (0.0, 0.0, 0.0)
    assert falling.v_fixture == (1.8, 1.6, 1.95)
    assert rising.r_fixture == 50.0
    numpy.testing.assert_array_equal(rising.table.time, [0.0, 0.2e-9, 0.4e-9, 0.6e-9, 1e-9])
    numpy.testing.assert_array_equal(rising.composite.typ, [0.0, 1.5e-3, 30e-3, 2e-3, 0.1e-3])
    assert rising.composite.min is None and falling.composite is None
    assert ibis.pin_mapping == [PinMapping("1", "VSS", "VDD", "VSS", "VDD"),
                                PinMapping("2", "NC", "VDD", "NC", "NC"),
                                PinMapping("3", "VSS", "NC", "NC", "NC")]


def test_every_scale_suffix():
    print("numbers: every IBIS scale suffix, with and without a unit")
    exponents = {"T": 12, "G": 9, "M": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
    for suffix, exponent in exponents.items():
        assert parse_number(f"1{suffix}") == 10.0 ** exponent
        assert parse_number(f"-1.5{suffix}") == float(f"-1.5e{exponent}")
    assert parse_number("1M") == 1e6
    assert parse_number("1m") == 1e-3
    assert parse_number("2MOhm") == 2e6
    assert parse_number("1.5nH") == 1.5e-9
    assert parse_number("0.5ns") == 0.5e-9
    assert parse_number("85fF") == 85e-15
    assert parse_number("3.3V") == 3.3
    assert parse_number("1F") == 1.0

    # upper-case K is no IBIS suffix, and hertz is no unit the tables use
    for token in ("1K", "1.5nHz", "1Meg", "1.0/"):
        with pytest.raises(IbisError, match=f"'{re.escape(token)}'"):
            parse_number(token)


def test_wave_column_interpolates():
    print("WaveTable.column interpolates between rows and refuses times outside the window")
    table = WaveTable(
        numpy.array([0.0, 1e-10, 3e-10, 6e-10]),
        numpy.array([0.05, 0.3, 1.2, 1.7]),
        numpy.array([0.02, 0.2, 0.9, 1.5]),
        None,
    )
    typ = table.column("typ")
    assert isinstance(typ, Table) and typ.names == ("time",)
    # between 1e-10 and 3e-10, a quarter of the way: 0.3 + 0.25 * 0.9
    assert typ(1.5e-10) == pytest.approx(0.525, abs=1e-12)
    # last interval, two thirds of the way: 1.2 + (2 / 3) * 0.5
    assert typ(5e-10) == pytest.approx(1.2 + 0.5 * 2 / 3, abs=1e-12)
    assert table.column("min")(5e-10) == pytest.approx(0.9 + 0.6 * 2 / 3, abs=1e-12)
    assert typ(6e-10) == 1.7
    assert typ(0.0) == 0.05

    with pytest.raises(TableError, match="outside"):
        typ(6.1e-10)
    with pytest.raises(TableError, match="outside"):
        typ(-1e-12)
    with pytest.raises(IbisError, match="max column is NA"):
        table.column("max")
