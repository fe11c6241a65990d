"""VSS companion table"""

import numpy
import pytest

from essotables.ibis import companion
from essotables.ibis.companion import HEADER, CompanionError, Edge, format_csv, read_csv, write_csv

TIME = numpy.array([0.0, 1.234567e-11, 5.5e-11, 2.0e-10])


def edges():
    return [
        Edge("esso_driver_1v8", "tt_025C_1v80", "typ", "pulldown_ref", 50.0, 0.0, "rising", TIME,
             numpy.array([0.0, 0.1234567, 0.98765432, 1.0714286]), numpy.array([1.0e-9, 0.0412345678, 0.03, 0.0214286]),
             numpy.array([-2.0e-9, -0.0398765, -1.1e-5, 0.0])),
        Edge("esso_driver_1v8", "ss_100C_1v60", "min", "pullup_ref", 50.0, 1.6, "falling", TIME * 1.5,
             numpy.array([1.6, 1.2, 0.7, 0.6476190]), numpy.array([0.0, 0.004, 0.0011, -3.3e-13]),
             numpy.array([0.0, -0.031, -0.0287654321, -0.0191]))
    ]


def written(tmp_path, text):
    path = tmp_path / "esso_drivers.vss.csv"
    path.write_text(text)
    return path


def good_lines():
    return format_csv(edges(), ["VSS current of every edge"]).splitlines()


def test_round_trip_keeps_six_significant_digits(tmp_path):
    path = tmp_path / "esso_drivers.vss.csv"
    write_csv(path, edges(), ["VSS current of every edge", "on the time axis of [Composite Current]"])
    found = read_csv(path)
    print(f"read {len(found)} edges, first I_VSS {found[0].i_vss}")
    assert len(found) == 2
    for original, item in zip(edges(), found):
        assert (item.driver, item.corner, item.column, item.fixture, item.r_fixture, item.v_fixture, item.edge) == (
            original.driver, original.corner, original.column, original.fixture, original.r_fixture,
            original.v_fixture, original.edge)
        for name in ("time", "v_pad", "i_vdd", "i_vss"):
            values, expected = getattr(item, name), getattr(original, name)
            assert numpy.array_equal(values, [float(f"{value:.5e}") for value in expected])
            assert values == pytest.approx(expected, rel=5e-6, abs=0)


def test_format_by_hand():
    lines = format_csv(edges()[:1], ["VSS current of every edge"]).splitlines()
    print("\n".join(lines[:3]))
    assert lines[0] == "# VSS current of every edge"
    assert lines[1] == ",".join(HEADER)
    assert lines[3] == ("esso_driver_1v8,tt_025C_1v80,typ,pulldown_ref,5.00000e+01,0.00000e+00,rising,"
                        "1.23457e-11,1.23457e-01,4.12346e-02,-3.98765e-02")
    assert len(lines) == 2 + TIME.size


def test_blank_lines_and_comments_are_skipped(tmp_path):
    lines = good_lines()
    text = "\n".join(lines[:3] + ["", "# between rows"] + lines[3:]) + "\n"
    found = read_csv(written(tmp_path, text))
    print(f"{len(found)} edges with {[item.time.size for item in found]} rows")
    assert [item.time.size for item in found] == [4, 4]


@pytest.mark.parametrize("header", ["", "driver,corner,column,fixture,r_fixture,v_fixture,edge,time,v_pad,i_vdd",
                                    "driver,corner,column,fixture,r_fixture,v_fixture,edge,time,v_pad,i_vss,i_vdd"])
def test_bad_header_fails(tmp_path, header):
    lines = good_lines()
    text = "\n".join([lines[0], header] + lines[2:]) if header else "# only a comment\n"
    with pytest.raises(CompanionError, match="first row must be the header"):
        read_csv(written(tmp_path, text))


@pytest.mark.parametrize("value, message", [("0.1x", "not a number"), ("", "not a number"), ("nan", "not finite"),
                                            ("inf", "not finite")])
def test_garbled_value_fails(tmp_path, value, message):
    lines = good_lines()
    fields = lines[4].split(",")
    fields[8] = value
    lines[4] = ",".join(fields)
    with pytest.raises(CompanionError, match=f":5: a value is {message}"):
        read_csv(written(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("change", [-1, 1])
def test_wrong_field_count_fails(tmp_path, change):
    lines = good_lines()
    lines[3] = lines[3] + ",0.0" if change > 0 else lines[3].rsplit(",", 1)[0]
    with pytest.raises(CompanionError, match=f":4: {len(HEADER) + change} fields, expected {len(HEADER)}"):
        read_csv(written(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("index, value", [(2, "nom"), (3, "nowhere_ref"), (6, "both")])
def test_unknown_column_fixture_or_edge_fails(tmp_path, index, value):
    lines = good_lines()
    fields = lines[3].split(",")
    fields[index] = value
    lines[3] = ",".join(fields)
    with pytest.raises(CompanionError, match="unknown column, fixture or edge"):
        read_csv(written(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("time, fails", [("1.23457e-11", True), ("1.23456e-11", True), ("1.23458e-11", False)])
def test_time_must_increase_within_an_edge(tmp_path, time, fails):
    # the row before is at 1.23457e-11 s
    lines = good_lines()
    fields = lines[4].split(",")
    fields[7] = time
    lines[4] = ",".join(fields)
    path = written(tmp_path, "\n".join(lines))
    print(f"second time point {fields[7]} after 1.23457e-11")
    if fails:
        with pytest.raises(CompanionError, match=f":5: time {time} is not after the row before it"):
            read_csv(path)
    else:
        assert read_csv(path)[0].time[2] == 1.23458e-11


def test_fixture_must_not_change_within_an_edge(tmp_path):
    lines = good_lines()
    fields = lines[4].split(",")
    fields[4] = "5.00001e+01"
    lines[4] = ",".join(fields)
    with pytest.raises(CompanionError, match="the fixture of esso_driver_1v8 tt_025C_1v80 pulldown_ref rising changes"):
        read_csv(written(tmp_path, "\n".join(lines)))


def test_edge_needs_two_rows(tmp_path):
    lines = good_lines()
    with pytest.raises(CompanionError, match=":3: .* has one row"):
        read_csv(written(tmp_path, "\n".join(lines[:3] + lines[6:])))
    found = read_csv(written(tmp_path, "\n".join(lines[:4] + lines[6:])))
    print("two rows:", found[0].time)
    assert found[0].time.size == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompanionError, match="cannot read"):
        read_csv(tmp_path / "missing.csv")


def test_names_of_the_file():
    assert companion.FIXTURES == ("pullup_ref", "pulldown_ref", "open")
    assert companion.EDGES == ("rising", "falling")
