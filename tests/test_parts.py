"""Parts of the IBIS file, the rows that leave them out and the truth of those rows"""

import math
import tomllib

import pytest

from essotables import parts
from essotables.engine.kit import ROOT
from essotables.ibis.model import IVTable
from essotables.ibis.reader import read_ibs
from essotables.parts import GATE, MODEL, POWER, LeftOut, Measured, PartsError
from essotables.pending import Row

EDGE = "ibis_two_patterns_edge_pct"
CROSSING = "table_rpkg_crossing_pct"
REASON = (f"left out: {EDGE} = 8.716 % at ff_n40C_1v95 (VDD peak per edge in the two_patterns setup; "
          "bound 5 %)")


def row(key="esso_driver_1v8:ibis_power", reason=REASON, line=3):
    return Row(line, key, reason)


# rows of signoff/pending

def test_a_row_reads_back_as_written():
    found = parts.left_out([row(), Row(1, "essotables:kit_sample", "not built yet")])
    print(found)
    item = found[("esso_driver_1v8", POWER)]
    assert (item.figure, item.value, item.corner) == (EDGE, "8.716", "ff_n40C_1v95")
    assert item.detail == "VDD peak per edge in the two_patterns setup"
    assert item.reason == REASON and item.key == "esso_driver_1v8:ibis_power"


@pytest.mark.parametrize("key, reason, message", [
    ("esso_driver_1v8:ibis_isso", REASON, "names one of the parts"),
    ("esso_driver_1v8:ibis_power", "not built yet", "must read 'left out"),
    ("esso_driver_1v8:ibis_power", REASON.replace("left out: ", "left out "), "must read 'left out"),
    ("esso_driver_1v8:ibis_model", REASON, "no figure of the part ibis_model"),
    ("esso_driver_1v8:ibis_power", REASON.replace("bound 5 %", "bound 10 %"), "held to 5 %"),
    ("esso_driver_1v8:ibis_power", REASON.replace("8.716", "4.999"), "not a miss"),
    ("esso_driver_1v8:ibis_power", REASON.replace("8.716", "8.7160"), "not a miss"),
    ("esso_driver_1v8:ibis_power", REASON.replace("8.716", "8.7x6"), "not a number"),
    ("esso_driver_1v8:ibis_power", REASON.replace("ff_n40C_1v95", "ff_n40C_3v60"), "not a corner"),
    ("esso_driver_1v8:ibis_power", REASON.replace("ff_n40C_1v95", "nokit"), "not a corner"),
], ids=["unknown_part", "no_left_out", "garbled", "figure_of_another_part", "wrong_bound", "within_bound",
        "more_digits", "garbled_value", "corner_of_another_domain", "unknown_corner"])
def test_a_garbled_row_stops_the_build(key, reason, message):
    with pytest.raises(PartsError, match=message):
        parts.left_out([row(key, reason)])


def test_a_part_listed_twice_fails():
    with pytest.raises(PartsError, match="listed twice"):
        parts.left_out([row(line=3), row(line=4)])


def test_a_value_just_past_the_bound_is_a_miss():
    found = parts.left_out([row(reason=REASON.replace("8.716", "5.001"))])
    assert found[("esso_driver_1v8", POWER)].value == "5.001"


def test_a_part_goes_with_its_model():
    reason = f"left out: {CROSSING} = 5.8 % at ff_n40C_1v95 (crossing at Vcc/2 in the rpkg setup; bound 5 %)"
    left = parts.left_out([row("esso_driver_1v8:ibis_model", reason)])
    assert not parts.written(left, "esso_driver_1v8", MODEL)
    assert not parts.written(left, "esso_driver_1v8", POWER)
    assert parts.written(left, "esso_driver_3v3", MODEL) and parts.written(left, "esso_driver_3v3", POWER)


# worst figure of a part

def test_ratio_to_a_bound():
    assert parts.ratio(7.5, 5.0) == 1.5
    assert parts.ratio(0.0, 0.0) == 0.0
    assert math.isinf(parts.ratio(1e-3, 0.0))


@pytest.mark.parametrize("edge, pattern, expected", [(6.0, 13.0, "ibis_alone_pattern_pct"),
                                                     (7.0, 13.0, "ibis_alone_edge_pct")])
def test_worst_is_by_ratio_to_the_bound_in_both_orders(edge, pattern, expected):
    measured = {"ibis_alone_edge_pct": Measured(edge, "a"), "ibis_alone_pattern_pct": Measured(pattern, "b")}
    assert parts.worst(measured, POWER) == expected


def test_worst_on_a_tie_is_the_earlier_gate():
    measured = {"ibis_rpkg_edge_pct": Measured(6.0, "a"), "ibis_alone_edge_pct": Measured(6.0, "b")}
    assert parts.worst(measured, POWER) == "ibis_alone_edge_pct"


def test_worst_of_another_part_is_none():
    assert parts.worst({"ibis_alone_edge_pct": Measured(6.0, "a")}, MODEL) is None


# truth of a row at one corner

LISTED = LeftOut("esso_driver_1v8", POWER, EDGE, "8.716", "ff_n40C_1v95",
                 "VDD peak per edge in the two_patterns setup")


def figures(edge=8.716, detail="VDD peak per edge in the two_patterns setup", other=3.0):
    return {EDGE: Measured(edge, detail), "ibis_alone_edge_pct": Measured(other, "VSS peak per edge"),
            "table_alone_crossing_pct": Measured(30.0, "crossing at Vcc/2")}


def test_the_row_holds_at_its_corner_and_elsewhere():
    assert parts.contradictions(LISTED, "ff_n40C_1v95", figures()) == []
    assert parts.contradictions(LISTED, "tt_025C_1v80", figures(edge=3.0)) == []


@pytest.mark.parametrize("found, corner, message, departure", [
    (figures(edge=8.7164), "ff_n40C_1v95", None, 0.0),
    (figures(edge=8.7166), "ff_n40C_1v95", "the row says 8.716", 100 * 0.001 / 8.716),
    (figures(edge=4.2), "ff_n40C_1v95", "the row says 8.716", 100 * (8.716 - 4.2) / 8.716),
    (figures(detail="VSS peak per edge in the two_patterns setup"), "ff_n40C_1v95", "the row says 8.716", 100.0),
    (figures(edge=8.717), "tt_025C_1v80", "is worse than the row", 100 * (8.717 / 8.716 - 1)),
    (figures(edge=8.716), "tt_025C_1v80", None, 0.0),
    (figures(other=8.717), "ff_n40C_1v95", "ibis_alone_edge_pct = 8.717 % at ff_n40C_1v95 is worse",
     100 * (8.717 / 8.716 - 1)),
    (figures(other=17.432), "tt_025C_1v80", "is worse than the row", 100 * (17.43 / 8.716 - 1)),
    ({}, "ff_n40C_1v95", "measured no figure", 100.0),
    ({"ibis_alone_edge_pct": Measured(3.0, "x")}, "ff_n40C_1v95", "printed no ibis_two_patterns_edge_pct", 100.0),
    ({"time_points_ps": Measured(0.5, "x")}, "tt_025C_1v80", "time_points_ps = 0.5 ps", 100.0),
], ids=["rounds_to_the_row", "just_past_the_printed_digits", "now_passes", "another_terminal",
        "worse_at_another_corner", "equal_at_another_corner", "another_figure_worse", "twice_the_row",
        "nothing_measured", "figure_missing", "misses_a_bound_of_zero"])
def test_the_row_breaks(found, corner, message, departure):
    reasons = parts.contradictions(LISTED, corner, found)
    print(reasons)
    if message is None:
        assert reasons == []
    else:
        assert any(message in reason for _, reason in reasons)
        assert max(value for value, _ in reasons) == pytest.approx(departure, rel=1e-9)


def test_rows_called_for_take_the_worst_corner_in_both_orders():
    tt = {EDGE: Measured(6.0, "VDD peak"), "table_alone_crossing_pct": Measured(1.0, "crossing")}
    ff = {EDGE: Measured(8.0, "VSS peak"), "table_alone_crossing_pct": Measured(6.0, "crossing")}
    for order in ([("tt_025C_1v80", tt), ("ff_n40C_1v95", ff)], [("ff_n40C_1v95", ff), ("tt_025C_1v80", tt)]):
        rows = parts.rows_called_for("esso_driver_1v8", dict(order))
        print([item.reason for item in rows])
        assert [(item.part, item.figure, item.value, item.corner) for item in rows] == [
            (MODEL, "table_alone_crossing_pct", "6", "ff_n40C_1v95"), (POWER, EDGE, "8", "ff_n40C_1v95")]


def test_rows_called_for_on_a_tie_take_the_earlier_corner():
    same = {EDGE: Measured(6.0, "VDD peak")}
    rows = parts.rows_called_for("esso_driver_1v8", {"tt_025C_1v80": same, "ff_n40C_1v95": dict(same)})
    assert [item.corner for item in rows] == ["tt_025C_1v80"]


def test_a_row_whose_detail_holds_parentheses_reads_back():
    found = {"isso_pd_match_pct": Measured(0.25, "ISSO PD, Isso(0) = I(Vcc)")}
    listed = parts.rows_called_for("esso_driver_1v8", {"tt_025C_1v80": found})[0]
    print(listed.reason)
    back = parts.left_out([row(reason=listed.reason)])[("esso_driver_1v8", POWER)]
    assert (back.figure, back.value, back.detail) == ("isso_pd_match_pct", "0.25", "ISSO PD, Isso(0) = I(Vcc)")


def test_a_part_within_its_bounds_calls_for_no_row():
    assert parts.rows_called_for("esso_driver_1v8", {"tt_025C_1v80": {EDGE: Measured(5.0, "VDD peak")}}) == []


def test_a_called_row_reads_back():
    reason = next(item.reason for item in parts.rows_called_for("esso_driver_1v8", {"ff_n40C_1v95": figures()})
                  if item.part == POWER)
    assert parts.left_out([row(reason=reason)])[("esso_driver_1v8", POWER)] == LeftOut(
        *(getattr(LISTED, name) for name in ("driver", "part", "figure", "value", "corner", "detail")), line=3)


# configuration rows that follow the list

def config(folder, driver="esso_driver_3v3", library="esso_io_3v3", skip=(), left=(), bound=None):
    """A configuration with a row of every figure of the parts not in skip, and a truth row of each left part"""
    text = [f'[[bench]]\nname = "ibis_x"\ncommand = ".venv/bin/python -m essotables bench ibis --cell {driver}"\n'
            f'cell = "{driver}"\n']
    for gate in parts.GATES:
        if gate.part in skip:
            continue
        text.append(f'[[spec]]\nname = "{gate.figure}"\nfigure = "ibis_x.{gate.figure}"\n'
                    f'max = {bound if bound is not None and gate.figure == EDGE else gate.bound}\n')
    for part in left:
        text.append(f'[[spec]]\nname = "left_out_{part}"\nfigure = "ibis_x.left_out_{part}_pct"\nmax = 0\n')
    (folder / f"{library}.toml").write_text("\n".join(text))


def other_library(folder):
    """The 1.8 V configuration as the project has it, which the 3.3 V cases leave alone"""
    (folder / "esso_io_1v8.toml").write_text((ROOT / "signoff" / "esso_io_1v8.toml").read_text())


def project_rows():
    from essotables import pending
    return [item for item in pending.read() if item.key.split(":")[0].startswith("esso_driver_1v8")]


POWER_ROW = Row(9, "esso_driver_3v3:ibis_power",
                f"left out: {EDGE} = 8.221 % at ff_n40C_3v60 (VDD peak per edge in the two_patterns setup; bound 5 %)")


def test_configuration_that_follows_the_list(tmp_path):
    other_library(tmp_path)
    config(tmp_path, skip=(POWER,), left=(POWER,))
    problems = parts.consistency(project_rows() + [POWER_ROW], tmp_path)
    print(problems)
    assert problems == []


@pytest.mark.parametrize("options, rows, message", [
    (dict(skip=(POWER,)), [POWER_ROW], "no row of ibis_x.left_out_ibis_power_pct"),
    (dict(left=(POWER,)), [POWER_ROW], "still holds"),
    (dict(skip=(POWER,), left=(POWER,)), [], "holds no row of ibis_x.isso_pd_match_pct"),
    (dict(left=(POWER,)), [], "but esso_driver_3v3:ibis_power is not left out"),
    (dict(bound=10), [], "holds ibis_x.ibis_two_patterns_edge_pct to 10"),
], ids=["no_truth_row", "rows_of_a_part_left_out", "no_rows_of_a_written_part", "truth_row_of_a_written_part",
        "eased_bound"])
def test_configuration_that_does_not(tmp_path, options, rows, message):
    other_library(tmp_path)
    config(tmp_path, **options)
    problems = parts.consistency(project_rows() + rows, tmp_path)
    print(problems)
    assert any(message in problem for problem in problems)


def test_a_missing_configuration_is_a_problem(tmp_path):
    problems = parts.consistency([], tmp_path)
    assert problems and "cannot read" in problems[0]


def test_project_configurations_follow_the_list():
    from essotables import pending
    problems = parts.consistency(pending.read())
    print(problems)
    assert problems == []


def test_every_gate_bound_is_the_configurations():
    for library in ("esso_io_1v8", "esso_io_3v3"):
        data = tomllib.loads((ROOT / "signoff" / f"{library}.toml").read_text())
        for spec in data["spec"]:
            figure = spec["figure"].split(".", 1)[1]
            if figure in GATE:
                assert spec["max"] == GATE[figure].bound, spec["name"]


# the file that a user receives

@pytest.fixture(scope="module")
def measured():
    from essotables.bench import MEASURED_FILE
    return read_ibs(MEASURED_FILE)


def test_power_aware_part_left_out(measured):
    left = parts.left_out([POWER_ROW])
    written = parts.written_file(measured, left, ["companion"], ["header"])
    model = next(item for item in written.models if item.name == "esso_driver_3v3")
    full = next(item for item in measured.models if item.name == "esso_driver_3v3")
    print("\n".join(model.notes))
    assert set(full.tables) - set(model.tables) == {"ISSO PU", "ISSO PD"}
    assert all(wave.composite is None for wave in model.rising + model.falling)
    assert all(wave.composite is not None for wave in full.rising + full.falling)
    assert [wave.table for wave in model.rising] == [wave.table for wave in full.rising]
    assert "IBIS 4-level model" in " ".join(model.notes) and "8.221" in " ".join(model.notes)
    assert all(len(line) <= parts.WIDTH for line in model.notes)
    assert isinstance(model.tables["Pullup"], IVTable) and model.c_comp_pullup == full.c_comp_pullup
    others = [item for item in written.models if item.name != "esso_driver_3v3"]
    assert others == [item for item in measured.models if item.name != "esso_driver_3v3"]
    assert "companion" in written.notes and written.header_comment == ["header"]


def test_model_left_out_takes_its_pins(measured):
    reason = f"left out: {CROSSING} = 5.8 % at ff_n40C_1v95 (crossing at Vcc/2 in the rpkg setup; bound 5 %)"
    left = parts.left_out([row("esso_driver_1v8:ibis_model", reason), row("esso_driver_1v8_lvt:ibis_model", reason,
                                                                           line=4), POWER_ROW])
    written = parts.written_file(measured, left, ["companion"], ["header"])
    print([(pin.name, pin.signal, pin.model) for pin in written.pins])
    assert [model.name for model in written.models] == ["esso_driver_3v3"]
    assert {pin.model for pin in written.pins} == {"esso_driver_3v3", "POWER", "GND"}
    assert {pin.signal for pin in written.pins if pin.model != "esso_driver_3v3"} == {"VDD33", "VSS33"}
    assert {item.pin for item in written.pin_mapping} == {pin.name for pin in written.pins}
    assert "companion" not in written.notes
    assert any("[Model] esso_driver_1v8 is left out" in line for line in written.notes)
    assert not any(line.startswith("[") for line in written.notes)


def test_no_model_left_writes_no_file(measured):
    reason = f"left out: {CROSSING} = 5.8 % at ff_n40C_1v95 (crossing at Vcc/2 in the rpkg setup; bound 5 %)"
    three = "left out: table_rpkg_crossing_pct = 5.8 % at ff_n40C_3v60 (crossing at Vcc/2 in the rpkg setup; bound 5 %)"
    rows = [row(f"{driver}:ibis_model", reason, line=number)
            for number, driver in enumerate(("esso_driver_1v8", "esso_driver_1v8_lvt"))]
    left = parts.left_out(rows + [row("esso_driver_3v3:ibis_model", three, line=5)])
    assert parts.written_file(measured, left, [], []) is None


# the command that CI runs

def test_command_passes_on_the_project(capsys):
    assert parts.main([]) == 0
    print(capsys.readouterr().out)


def test_command_fails_on_a_configuration_that_does_not_follow(tmp_path, capsys):
    other_library(tmp_path)
    config(tmp_path, left=(POWER,))
    (tmp_path / "pending").write_text("\n".join(f"{item.key}  {item.reason}" for item in project_rows()) + "\n")
    assert parts.main([str(tmp_path / "pending")]) == 1
    print(capsys.readouterr().err)


def test_command_fails_on_a_garbled_row(tmp_path):
    (tmp_path / "pending").write_text("esso_driver_3v3:ibis_power  left out: somewhat\n")
    assert parts.main([str(tmp_path / "pending")]) == 2
    assert parts.main([str(tmp_path / "absent")]) == 2
