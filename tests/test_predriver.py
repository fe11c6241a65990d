"""Pre-driver start delay against the supply"""

import re
import subprocess
from pathlib import Path

import jinja2
import numpy
import pytest

from essotables.characterise import LIBRARIES, RAMP_LOADS, SHAPE
from essotables.engine.decks import CELLS, group_deck, project_header, project_netlist
from essotables.engine.kit import ROOT, Corner, find_kit, read_corners
from essotables.engine.pool import Job, run_jobs
from essotables.ibis.companion import (START_DELAY_HEADER, CompanionError, StartDelay, format_start_delays,
                                       read_start_delays, shift_at, write_start_delays)
from essotables.measure import predriver
from essotables.measure.dc import MeasureError

PS = 1e-12
CELL = "esso_driver_1v8"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)
HAND_DECK = Path(__file__).parent / "cases" / "decks" / "predriver.spice"
BUILT = ROOT / "build" / "ibis" / "esso_drivers.predriver.csv"


def tables():
    supply = numpy.array([1.26, 1.44, 1.8, 2.07])
    return [
        StartDelay(CELL, "tt_025C_1v80", "typ", "rising", 1.8, supply,
                   numpy.array([6.123456e-10, 3.944449e-10, 2.492837e-10, 2.0771e-10]),
                   numpy.array([3.630619e-10, 1.451612e-10, 0.0, -4.15737e-11])),
        StartDelay(CELL, "ss_100C_1v60", "min", "falling", 1.6, numpy.array([1.12, 1.6]),
                   numpy.array([9.887e-10, 3.2146e-10]), numpy.array([6.6724e-10, 0.0])),
    ]


def good_lines() -> list[str]:
    return format_start_delays(tables(), ["start delay of every pre-driver"]).splitlines()


def written(tmp_path, lines) -> Path:
    path = tmp_path / "esso_drivers.predriver.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# file

def test_round_trip_keeps_six_significant_digits(tmp_path):
    path = tmp_path / "esso_drivers.predriver.csv"
    write_start_delays(path, tables(), ["start delay of every pre-driver", "delay and shift in s"])
    found = read_start_delays(path)
    print(f"read {len(found)} tables, first delays {found[0].delay}")
    assert len(found) == 2
    for original, item in zip(tables(), found):
        assert (item.driver, item.corner, item.column, item.edge, item.vcc) == (
            original.driver, original.corner, original.column, original.edge, original.vcc)
        for name in ("supply", "delay", "shift"):
            values, expected = getattr(item, name), getattr(original, name)
            assert numpy.array_equal(values, [float(f"{value:.5e}") for value in expected])
            assert values == pytest.approx(expected, rel=5e-6, abs=0)


def test_format_by_hand():
    lines = good_lines()
    print("\n".join(lines[:3]))
    assert lines[0] == "# start delay of every pre-driver"
    assert lines[1] == ",".join(START_DELAY_HEADER)
    assert lines[2] == ("esso_driver_1v8,tt_025C_1v80,typ,rising,1.80000e+00,1.26000e+00,6.12346e-10,"
                        "3.63062e-10")
    assert lines[4] == "esso_driver_1v8,tt_025C_1v80,typ,rising,1.80000e+00,1.80000e+00,2.49284e-10,0.00000e+00"
    assert len(lines) == 2 + 4 + 2


def test_comment_with_a_line_break_fails():
    with pytest.raises(CompanionError, match="line break"):
        format_start_delays(tables(), ["two\nlines"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompanionError, match="cannot read"):
        read_start_delays(tmp_path / "nokit.predriver.csv")


def replace_row(index: int, row: str):
    def edit(lines):
        lines[index] = row
        return lines
    return edit


def replace_field(index: int, field: int, value: str):
    def edit(lines):
        fields = lines[index].split(",")
        fields[field] = value
        lines[index] = ",".join(fields)
        return lines
    return edit


GARBLED = {
    "empty": (lambda lines: [], "first row must be the header"),
    "wrong header": (replace_row(1, "driver,corner,column,edge,supply,delay,shift"), "first row must be the header"),
    "header only": (lambda lines: lines[:2], "holds no start delay table"),
    "missing field": (replace_row(3, "esso_driver_1v8,tt_025C_1v80,typ,rising,1.8,1.44,3.9e-10"), "7 fields"),
    "extra field": (replace_field(3, 7, "1.45e-10,0"), "9 fields"),
    "unknown edge": (replace_field(3, 3, "rise"), "unknown driver, corner, column or edge"),
    "unknown column": (replace_field(3, 2, "nom"), "unknown driver, corner, column or edge"),
    "empty driver": (replace_field(3, 0, ""), "unknown driver, corner, column or edge"),
    "not a number": (replace_field(3, 6, "3.9e-10ps"), "not a number"),
    "empty value": (replace_field(3, 7, ""), "not a number"),
    "nan": (replace_field(3, 6, "nan"), "not finite"),
    "infinite": (replace_field(3, 7, "-inf"), "not finite"),
    "negative delay": (replace_field(3, 6, "-3.9e-10"), "must be positive"),
    "vcc changes": (replace_field(3, 4, "1.9"), "vcc of esso_driver_1v8 tt_025C_1v80 rising changes"),
    "supply repeated": (replace_field(3, 5, "1.26"), "supply 1.26 is not above"),
    "supply falls": (replace_field(3, 5, "1.2"), "supply 1.2 is not above"),
    "one row": (lambda lines: lines[:-1], "esso_driver_1v8 ss_100C_1v60 falling has fewer than 2 rows"),
    "no row at vcc": (replace_field(4, 5, "1.81"), "no row at its vcc of 1.80000e\\+00 V with shift 0"),
    "shift at vcc": (replace_field(4, 7, "1e-15"), "no row at its vcc"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    edit, message = GARBLED[case]
    path = written(tmp_path, edit(good_lines()))
    with pytest.raises(CompanionError, match=message) as error:
        read_start_delays(path)
    print(f"{case}: {error.value}")


def test_blank_lines_and_comments_are_skipped(tmp_path):
    lines = good_lines()
    path = written(tmp_path, ["# generated", ""] + lines[:4] + ["", "# more"] + lines[4:])
    found = read_start_delays(path)
    assert [len(item.supply) for item in found] == [4, 2]


# interpolation

def test_shift_between_rows():
    table = tables()[0]
    found = shift_at(table, 1.35)
    print(f"shift at 1.35 V: {found / PS:.4f} ps")
    assert found == pytest.approx(0.5 * (3.630619e-10 + 1.451612e-10), rel=1e-12)
    assert shift_at(table, 1.53) == pytest.approx(1.451612e-10 * 0.75, rel=1e-12)


def test_shift_in_the_last_interval():
    table = tables()[0]
    found = shift_at(table, 2.0)
    expected = -4.15737e-11 * (2.0 - 1.8) / (2.07 - 1.8)
    print(f"shift at 2.0 V: {found / PS:.4f} ps, by hand {expected / PS:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-12)


def test_shift_past_both_ends_holds_the_end_rows():
    table = tables()[0]
    found = [shift_at(table, supply) for supply in (0.5, 1.26, 2.07, 3.0)]
    print("shifts at 0.5, 1.26, 2.07 and 3.0 V (ps):", [value / PS for value in found])
    assert found == [3.630619e-10, 3.630619e-10, -4.15737e-11, -4.15737e-11]


def test_shift_of_an_array_and_of_a_bad_supply():
    table = tables()[0]
    assert numpy.array_equal(shift_at(table, numpy.array([1.26, 1.8])), [3.630619e-10, 0.0])
    with pytest.raises(CompanionError, match="not finite"):
        shift_at(table, float("nan"))


# points and reduction

def test_points_set_the_supply_and_the_ramp_fixtures():
    points = predriver.points([CELL, "esso_driver_1v8_lvt"], CORNER, SHAPE)
    print("points:", sorted(points))
    assert predriver.LOADS == RAMP_LOADS
    assert len(points) == 20
    for kind, reference in (("rising", lambda supply: 0.0), ("falling", lambda supply: supply)):
        for fraction in predriver.FRACTIONS:
            point = points[f"predriver.{kind}.{fraction:.2f}"]
            alters = dict(point.alters)
            supply = fraction * 1.8
            assert (alters["vvdd"], alters["vvss"], alters["vfixdc"]) == pytest.approx(
                (supply, 0.0, reference(supply)), abs=1e-12)
            assert alters[f"r{CELL}_fix"] == 50.0 and alters["vselen"] == 1.0
            assert point.analysis == "tran 5e-12 3e-09 0 5e-12"
            gate = "pug" if kind == "rising" else "pdg"
            assert point.vectors == ("time", "v(a)", f"v(x{CELL}.{gate})", f"v(xesso_driver_1v8_lvt.{gate})")


def ramp_run(supply: float, kind: str, delay: float) -> dict:
    """A crosses half the supply at 150 ps, and the gate that turns on crosses it delay later"""
    time = numpy.arange(301) * 5 * PS
    a = supply * numpy.clip((time - 100 * PS) / (100 * PS), 0.0, 1.0)
    gate = supply * numpy.clip((time - 150 * PS - delay) / (100 * PS) + 0.5, 0.0, 1.0)
    if kind == "rising":
        return {"time": time, "v(a)": a, f"v(x{CELL}.pug)": supply - gate}
    return {"time": time, "v(a)": supply - a, f"v(x{CELL}.pdg)": gate}


def ramp_runs(delays=lambda supply: 300 * PS / supply) -> dict:
    runs = {}
    for kind in predriver.LOADS:
        for fraction, supply in zip(predriver.FRACTIONS, predriver.supplies(CORNER)):
            runs[predriver.point_name(kind, fraction)] = ramp_run(supply, kind, delays(supply))
    return runs


def test_reduce_gives_the_delay_and_its_shift():
    found = predriver.reduce(CELL, CORNER, ramp_runs())
    for kind, table in found.items():
        print(f"{kind}: delays {numpy.round(table.delay / PS, 3)} ps, shifts {numpy.round(table.shift / PS, 3)} ps")
        assert (table.driver, table.corner, table.column, table.edge, table.vcc) == (
            CELL, CORNER.name, "typ", kind, 1.8)
        assert table.supply == pytest.approx(numpy.array(predriver.FRACTIONS) * 1.8, abs=1e-12)
        assert table.delay == pytest.approx(300 * PS / table.supply, abs=1e-6 * PS)
        assert table.shift == pytest.approx(300 * PS / table.supply - 300 * PS / 1.8, abs=1e-6 * PS)
        assert table.shift[predriver.FRACTIONS.index(1.00)] == 0.0


def broken(edit):
    runs = ramp_runs()
    edit(runs)
    return runs


BROKEN = {
    "missing run": (lambda runs: runs.pop("predriver.falling.0.85"), "no run predriver.falling.0.85"),
    "missing gate": (lambda runs: runs["predriver.rising.1.00"].pop(f"v(x{CELL}.pug)"), "holds no v\\(x"),
    "missing time": (lambda runs: runs["predriver.rising.1.00"].pop("time"), "holds no time"),
    "gate not finite": (lambda runs: runs["predriver.rising.0.70"][f"v(x{CELL}.pug)"].__setitem__(5, numpy.nan),
                        "is not finite"),
    "gate never crosses": (lambda runs: runs["predriver.falling.1.15"].__setitem__(
        f"v(x{CELL}.pdg)", numpy.zeros(301)), "never crosses"),
    "A never crosses": (lambda runs: runs["predriver.rising.0.90"].__setitem__("v(a)", numpy.zeros(301)),
                        "A: the waveform never crosses"),
    "gate switched early": (lambda runs: runs["predriver.rising.0.90"].__setitem__(
        f"v(x{CELL}.pug)", numpy.zeros(301)), "already switched"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(case):
    edit, message = BROKEN[case]
    with pytest.raises(MeasureError, match=message) as error:
        predriver.reduce(CELL, CORNER, broken(edit))
    print(f"{case}: {error.value}")


# measured

@pytest.fixture(scope="module")
def measured():
    kit = find_kit()
    corner = read_corners("esso_io_1v8")[0]
    assert corner.name == "tt_025C_1v80"
    deck = group_deck("esso_io_1v8", corner, [CELL], project_header(kit, corner), project_netlist([CELL]), SHAPE)
    print(f"running the 20 start delay points of {CELL} at {corner.name}", flush=True)
    results, stats = run_jobs([Job("predriver", deck, predriver.points([CELL], corner, SHAPE))], workers=1,
                              cache=None)
    print(f"  {stats}", flush=True)
    return kit, corner, predriver.reduce(CELL, corner, results["predriver"])


def test_measured_delay_falls_with_the_supply(measured):
    _, corner, found = measured
    for kind, table in found.items():
        nominal = table.delay[predriver.FRACTIONS.index(1.00)]
        print(f"{kind}: d(Vcc) {nominal / PS:.2f} ps, d over the supplies "
              f"{' '.join(f'{value / PS:.1f}' for value in table.delay)} ps")
        assert 20 * PS <= nominal <= 400 * PS
        assert numpy.all(numpy.diff(table.delay) < 0)


def test_measured_shift_against_a_hand_deck(measured, tmp_path):
    kit, corner, found = measured
    fraction = 0.85
    supply = round(fraction * corner.vdd, 9)
    environment = jinja2.Environment(trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    deck = environment.from_string(HAND_DECK.read_text()).render(
        cell=CELL, library=kit.model_library, process=corner.process, temp=corner.temp,
        netlist=CELLS / f"{CELL}.spice", vcc=corner.vdd, supply=supply)
    path = tmp_path / "predriver.spice"
    path.write_text(deck)

    # run the hand deck in ngspice -b and read its measures
    print(f"running {HAND_DECK.name} in ngspice -b at {corner.vdd} V and {supply} V", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    times = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)}
    names = [f"{signal}_{level}" for signal in ("a_rise", "pug", "a_fall", "pdg") for level in ("nominal", "low")]
    missing = [name for name in names if name not in times]
    assert not missing, f"ngspice -b gave no {', '.join(missing)}:\n{text[-2000:]}"

    # compare both edges' shift at 0.85 Vcc
    index = predriver.FRACTIONS.index(fraction)
    for kind, a, gate in (("rising", "a_rise", "pug"), ("falling", "a_fall", "pdg")):
        nominal = times[f"{gate}_nominal"] - times[f"{a}_nominal"]
        low = times[f"{gate}_low"] - times[f"{a}_low"]
        table = found[kind]
        print(f"{kind}: ngspice -b d(Vcc) {nominal / PS:.3f} ps, d(0.85 Vcc) {low / PS:.3f} ps, "
              f"shift {(low - nominal) / PS:.3f} ps; table shift {table.shift[index] / PS:.3f} ps")
        assert abs(table.shift[index] - (low - nominal)) <= 0.5 * PS


def test_built_file_holds_every_driver_corner_and_edge():
    assert BUILT.is_file(), f"{BUILT} is missing; run 'essotables build' first"
    comment = [line for line in BUILT.read_text().splitlines() if line.startswith("#")]
    found = read_start_delays(BUILT)
    print(f"{BUILT.name}: {len(found)} tables; {comment[0]}")
    assert comment[0] == "# Generated by 'essotables build' with esso_drivers.ibs."
    expected = {(cell, corner.name, corner.column, kind) for library, cells in LIBRARIES.items()
                for corner in read_corners(library) for cell in cells for kind in predriver.LOADS}
    assert sorted((item.driver, item.corner, item.column, item.edge) for item in found) == sorted(expected)
    for item in found:
        assert item.supply == pytest.approx(numpy.array(predriver.FRACTIONS) * item.vcc, rel=1e-6, abs=0)
