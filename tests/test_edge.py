"""Edge windows, charges and waveform rows"""

import re
from types import SimpleNamespace

import numpy
import pytest

from essotables import reports
from essotables.characterise import SHAPE, Measured, waveform_rows
from essotables.engine.kit import Corner
from essotables.measure import edge
from essotables.measure.dc import MeasureError
from essotables.measure.edge import Edge, crossing, integrate, internal_charge, settling_end, transition_time
from essotables.measure.offcap import Capacitance
from essotables.measure.rows import RowError, choose_times

NS = 1e-9
CELL = "esso_driver_1v8"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)

# 0 to 10 ns in 0.1 ns steps; A steps between 1.0 and 1.1 ns, so it crosses 0.9 V at 1.05 ns
TIME = numpy.arange(101) * 0.1 * NS
INDEX = numpy.arange(TIME.size)


def run(settled=20, **late):
    """Vectors of one edge run: each current is 1 mA from sample 11 through its last sample, then zero"""
    vectors = {
        "time": TIME,
        "v(a)": 1.8 * (INDEX >= 11),
        f"v({CELL}_pad)": 1.8 * numpy.clip((INDEX - 11) / 10, 0.0, 1.0),
    }
    for terminal, name in edge.meters(CELL).items():
        last = late.get(terminal, settled)
        vectors[name] = numpy.where((INDEX >= 11) & (INDEX <= last), 1e-3, 0.0)
    return vectors


def constant_edge(kind, start, end, load="pulldown_ref", **milliamps):
    """A 1 ns window of constant terminal currents, PAD linear from start to end over it"""
    time = numpy.array([0.0, 0.5, 1.0, 2.0]) * NS
    pad = numpy.array([start, 0.5 * (start + end), end, end])
    currents = {terminal: numpy.full(time.size, milliamps.get(terminal, 0.0) * 1e-3) for terminal in edge.TERMINALS}
    return Edge(CELL, CORNER.name, load, kind, time, pad, currents, 1.0 * NS)


# crossing

def test_crossing_of_a_straight_line():
    time = numpy.linspace(0.0, 1.0, 11) * NS
    rising = 1.8 * time / NS
    found = [crossing(time, rising, level) for level in (0.45, 0.9, 1.35)]
    falling = crossing(time, 1.8 - rising, 0.36)
    print("rising crossings (ns):", [value / NS for value in found], "falling at 0.36 V (ns):", falling / NS)
    assert found == pytest.approx([0.25 * NS, 0.5 * NS, 0.75 * NS])
    assert falling == pytest.approx(0.8 * NS)


def test_crossing_takes_the_first_after_a_given_time():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    triangle = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    values = [crossing(time, triangle, 0.5), crossing(time, triangle, 0.5, 1.0), crossing(time, triangle, 0.5, 2.0)]
    print("crossings of 0.5:", values)
    assert values == pytest.approx([0.5, 1.5, 2.5])


def test_crossing_inside_the_interval_that_holds_the_given_time():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    triangle = numpy.array([0.0, 1.0, 0.0, 1.0])
    found = crossing(time, triangle, 0.5, 0.7)
    print("first crossing of 0.5 after 0.7:", found)
    assert found == pytest.approx(1.5)


def test_crossing_that_never_happens_fails():
    time = numpy.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="never crosses 1.9 V"):
        crossing(time, 1.8 * time, 1.9)
    with pytest.raises(MeasureError, match="never crosses 0.9 V after 0.6"):
        crossing(time, 1.8 * time, 0.9, 0.6)


# settling

@pytest.mark.parametrize("tail, settled", [(1.001 * edge.WINDOW_TOLERANCE, 5.0), (0.999 * edge.WINDOW_TOLERANCE, 4.0)])
def test_settling_band_is_a_share_of_the_peak(tail, settled):
    # the peak is -2 mA, so the band is 2 mA times the window tolerance around the final 0.3 mA
    time = numpy.arange(10.0)
    values = numpy.array([0.0, -2.0, -1.0, 0.5, 0.3 + 2 * tail, 0.3, 0.3, 0.3, 0.3, 0.3]) * 1e-3
    found = settling_end(time, values)
    print(f"tail {tail * 2:.4e} mA past the final value: settled at {found}")
    assert found == settled


def test_settling_of_a_flat_or_zero_current_is_the_first_point():
    time = numpy.arange(5.0) + 2.0
    assert settling_end(time, numpy.zeros(5)) == 2.0
    assert settling_end(time, numpy.full(5, 1e-3)) == 2.0


def test_settling_of_a_current_still_moving_at_the_end_fails():
    time = numpy.arange(10.0)
    with pytest.raises(MeasureError, match="still moving"):
        print("settled at", settling_end(time, time * 1e-3))


# reduce

def test_reduce_starts_at_the_input_crossing():
    item = edge.reduce(CELL, CORNER, "pulldown_ref", "rising", run())
    # first kept sample is 1.1 ns, 0.05 ns after the crossing; the window ends at sample 21 (2.1 ns)
    print(f"window {item.window / NS:.4f} ns, first times {item.time[:3] / NS} ns, I_VDD(0) {item.currents['vdd'][0]}")
    assert item.time[0] == 0.0
    assert item.time[1] == pytest.approx(0.05 * NS)
    assert numpy.all(numpy.diff(item.time) > 0)
    assert item.window == pytest.approx(1.05 * NS)
    assert item.pad[0] == 0.0
    assert item.currents["vdd"][0] == pytest.approx(0.5e-3)
    assert (item.cell, item.corner, item.load, item.edge) == (CELL, CORNER.name, "pulldown_ref", "rising")


def test_reduce_keeps_no_repeated_time_when_the_crossing_is_a_sample():
    # A passes 0.9 V exactly at the 1.0 ns sample, which would otherwise be kept twice at time zero
    vectors = run()
    vectors["v(a)"] = numpy.interp(INDEX, [9, 11], [0.0, 1.8])
    item = edge.reduce(CELL, CORNER, "open", "falling", vectors)
    print("first times (ns):", item.time[:3] / NS)
    assert item.time[0] == 0.0
    assert numpy.all(numpy.diff(item.time) > 0)


@pytest.mark.parametrize("terminal", ["vdd", "a"])
def test_window_is_the_latest_settling_terminal(terminal):
    # one terminal, first or last of the settling set, stays at 1 mA through sample 40
    item = edge.reduce(CELL, CORNER, "pullup_ref", "falling", run(**{terminal: 40}))
    print(f"{terminal} settles last: window {item.window / NS:.4f} ns")
    assert item.window == pytest.approx(4.1 * NS - 1.05 * NS)


def test_en_current_does_not_hold_the_window():
    item = edge.reduce(CELL, CORNER, "pullup_ref", "rising", run(en=80))
    print(f"EN moving until 8 ns: window {item.window / NS:.4f} ns")
    assert item.window == pytest.approx(1.05 * NS)


def test_window_must_end_in_the_first_half_of_the_run():
    # the run lasts 8.95 ns after the crossing, so half of it is 4.475 ns
    inside = edge.reduce(CELL, CORNER, "pulldown_ref", "rising", run(settled=54))
    print(f"settled through sample 54: window {inside.window / NS:.4f} ns")
    assert inside.window == pytest.approx(4.45 * NS)
    with pytest.raises(MeasureError, match=r"settle only 4.550 ns .* past half of the 8.950 ns run"):
        edge.reduce(CELL, CORNER, "pulldown_ref", "rising", run(settled=55))


def test_current_still_moving_at_the_end_of_the_run_fails():
    vectors = run()
    vectors[f"v{CELL}_vdd#branch"] = 1e-3 * TIME / TIME[-1]
    with pytest.raises(MeasureError, match="still moving|past half"):
        edge.reduce(CELL, CORNER, "open", "rising", vectors)


@pytest.mark.parametrize("name", ["time", "v(a)", f"v({CELL}_pad)", *edge.meters(CELL).values()])
def test_reduce_needs_every_vector(name):
    vectors = run()
    del vectors[name]
    with pytest.raises(MeasureError, match=re.escape(f"holds no {name}")):
        edge.reduce(CELL, CORNER, "open", "rising", vectors)


def test_reduce_needs_an_input_crossing():
    vectors = run()
    vectors["v(a)"] = numpy.full(TIME.size, 0.8)
    with pytest.raises(MeasureError, match="never crosses 0.9 V"):
        edge.reduce(CELL, CORNER, "open", "rising", vectors)


# integration

def test_integral_of_a_trapezoid_by_hand():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 2.0, 2.0, 0.0])
    # 1 + 2 + 1 = 4 over the whole run; 0.75 + 2 + 0.75 = 3.5 from 0.5 to 2.5
    whole, part = integrate(time, values, 0.0, 3.0), integrate(time, values, 0.5, 2.5)
    print("whole", whole, "part", part)
    assert whole == pytest.approx(4.0)
    assert part == pytest.approx(3.5)


@pytest.mark.parametrize("start, end", [(-1e-9, 3.0), (0.0, 3.0 + 1e-9), (1.0, 1.0), (2.0, 1.0)])
def test_integral_outside_the_run_fails(start, end):
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="cannot integrate"):
        integrate(time, numpy.ones(4), start, end)


# charges of one edge

def test_charge_and_closure_over_the_window():
    item = constant_edge("rising", 0.0, 1.0, vdd=2.0, vss=-0.49, fixture=-1.5, a=0.004, en=-0.004)
    # 1 ns window: 2.0 - 0.49 - 1.5 + 0.004 - 0.004 = 0.01 mA over 1 ns is 0.01 pC; the run after 1 ns is left out
    print(f"Q_VDD {item.charge('vdd') * 1e12:.4f} pC, closure {item.closure * 1e15:.4f} fC")
    assert item.charge("vdd") == pytest.approx(2.0e-12)
    assert item.closure == pytest.approx(0.01e-12)
    assert (item.start_voltage, item.end_voltage) == (0.0, 1.0)


def test_internal_charge_by_hand():
    # rising: Q_VDD - (max(0, -Q_fixture) + C_comp_pulldown * swing) = 2.0 pC - (1.5 pC + 20 fF * 1.0 V) = 0.48 pC
    rising = constant_edge("rising", 0.0, 1.0, vdd=2.0, fixture=-1.5)
    # falling: Q_VDD - C_comp_pullup * swing = 0.25 pC - 60 fF * 1.0 V = 0.19 pC
    falling = constant_edge("falling", 1.8, 0.8, "pullup_ref", vdd=0.25, fixture=1.0)
    # rising into the pullup reference takes charge from the fixture: 0.3 pC - (0 + 20 fF * 1.0 V) = 0.28 pC
    from_fixture = constant_edge("rising", 0.8, 1.8, "pullup_ref", vdd=0.3, fixture=0.5)
    found = [internal_charge(item, 60e-15, 20e-15) for item in (rising, falling, from_fixture)]
    print("internal charges (pC):", [value * 1e12 for value in found])
    assert found == pytest.approx([0.48e-12, 0.19e-12, 0.28e-12])


def test_transition_time_of_a_straight_ramp():
    # PAD moves linearly over 1 ns, so 20 % and 80 % of the swing are passed at 0.2 and 0.8 ns
    time = numpy.linspace(0.0, 2.0, 15) * NS
    ramp = numpy.clip(time / NS, 0.0, 1.0)
    rising = Edge(CELL, CORNER.name, "open", "rising", time, 1.8 * ramp, {}, 1.5 * NS)
    falling = Edge(CELL, CORNER.name, "open", "falling", time, 1.8 * (1 - ramp), {}, 1.5 * NS)
    for item in (rising, falling):
        low, high = transition_time(item)
        print(f"{item.edge}: 20 % at {low / NS:.4f} ns, 80 % at {high / NS:.4f} ns")
        assert (low, high) == pytest.approx((0.2 * NS, 0.8 * NS))


def test_transition_time_needs_a_swing():
    time = numpy.linspace(0.0, 2.0, 5) * NS
    item = Edge(CELL, CORNER.name, "open", "rising", time, numpy.full(5, 0.7), {}, 1.0 * NS)
    with pytest.raises(MeasureError, match="does not move PAD"):
        transition_time(item)


# fixtures and points

def test_fixture_of_each_load():
    found = {load: edge.fixture(CORNER, load, "rising") for load in edge.LOADS}
    print({load: (item.reference, item.resistance) for load, item in found.items()})
    assert (found["pullup_ref"].reference, found["pullup_ref"].resistance) == (1.8, 50.0)
    assert (found["pulldown_ref"].reference, found["pulldown_ref"].resistance) == (0.0, 50.0)
    assert (found["open"].reference, found["open"].resistance) == (0.0, 1e9)
    assert (found["open"].a, found["open"].a_end, found["open"].en) == (0, 1, 1)
    falling = edge.fixture(CORNER, "open", "falling")
    assert (falling.a, falling.a_end) == (1, 0)


def test_six_edge_points():
    points = edge.points([CELL], CORNER, SHAPE)
    print(sorted(points), points["edge.open.rising"].analysis)
    assert len(points) == 6
    item = points["edge.pullup_ref.falling"]
    assert item.analysis == "tran 5e-12 1.01e-08 0 5e-12"
    assert item.max_points == edge.MAX_POINTS
    assert set(item.vectors) == {"time", "v(a)", f"v({CELL}_pad)", *edge.meters(CELL).values()}
    assert (f"r{CELL}_fix", 50.0) in item.alters


# closures in the reports

def measured(first, second):
    capacitance = Capacitance(80e-15, 60e-15, 20e-15, 1.8)
    return {(CELL, CORNER.name): Measured({}, (34.0, 34.0), capacitance, dict([first, second]))}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_closure_in_either_order(order):
    # internal 0.48 pC each; closures 0.01 pC (2.083 %) and 0.005 pC (1.042 %)
    worse = (("pulldown_ref", "rising"), constant_edge("rising", 0.0, 1.0, vdd=2.0, vss=-0.49, fixture=-1.5))
    better = (("open", "rising"), constant_edge("rising", 0.0, 1.0, "open", vdd=2.0, vss=-0.495, fixture=-1.5))
    pair = (worse, better) if order == "worst first" else (better, worse)
    found = reports.worst_closure(measured(*pair))
    print(f"{order}: {found.where} at {found.percent:.4f} %")
    assert found.where == f"{CELL} {CORNER.name} rising into pulldown_ref"
    assert found.percent == pytest.approx(100 * 0.01 / 0.48)
    assert sorted(item.percent for item in reports.closures(measured(*pair))) == pytest.approx(
        [100 * 0.005 / 0.48, 100 * 0.01 / 0.48])


@pytest.mark.parametrize("bound, fails", [(100 * 0.01 / 0.48 * 1.001, False), (100 * 0.01 / 0.48 * 0.999, True)])
def test_closure_past_its_bound_stops_the_build(bound, fails):
    worse = (("pulldown_ref", "rising"), constant_edge("rising", 0.0, 1.0, vdd=2.0, vss=-0.49, fixture=-1.5))
    better = (("open", "rising"), constant_edge("rising", 0.0, 1.0, "open", vdd=2.0, vss=-0.495, fixture=-1.5))
    if fails:
        with pytest.raises(MeasureError, match="past the bound"):
            reports.checked_closure(measured(better, worse), bound)
    else:
        print(f"bound {bound:.4f} %: {reports.checked_closure(measured(better, worse), bound).percent:.4f} %")
    assert reports.CLOSURE_BOUND_PCT == 1.0


def test_worst_closure_needs_an_edge():
    with pytest.raises(ValueError, match="no edge"):
        reports.worst_closure({})


# waveform rows

def swing_edge(window, stop, start=0.0, end=1.8):
    time = numpy.linspace(0.0, stop, int(round(stop / (0.01 * NS))) + 1)
    pad = start + (end - start) * numpy.clip(time / (0.6 * NS), 0.0, 1.0) ** 2
    currents = {"vdd": 20e-3 * numpy.exp(-time / (0.2 * NS)), "vss": -5e-3 * numpy.exp(-time / (0.3 * NS))}
    return Edge(CELL, "x", "pulldown_ref", "rising", time, pad, currents, window)


def per_column(edges):
    return {column: SimpleNamespace(edges={("pulldown_ref", "rising"): item}) for column, item in edges.items()}


@pytest.mark.parametrize("longest", ["typ", "max"])
def test_waveform_rows_end_at_the_longest_window(longest):
    windows = {"typ": 1.0 * NS, "min": 1.2 * NS, "max": 1.0 * NS}
    windows[longest] = 1.5 * NS
    edges = {column: swing_edge(window, 3.0 * NS) for column, window in windows.items()}
    rows = waveform_rows(CELL, "pulldown_ref", "rising", per_column(edges))
    print(f"longest window in {longest}: {rows.time.size} rows to {rows.time[-1] / NS:.4f} ns")
    assert rows.time[0] == 0.0
    assert rows.time[-1] == pytest.approx(1.5 * NS)
    assert rows.time.size <= 1000

    # every column within 0.1 % of its own swing or peak between the rows
    dense = numpy.linspace(0.0, 1.5 * NS, 151)
    for column, item in edges.items():
        for written, direct, scale in ((rows.pad[column], item.pad, 1.8),
                                       (rows.vdd[column], item.currents["vdd"], 20e-3),
                                       (rows.vss[column], item.currents["vss"], 5e-3)):
            error = numpy.abs(numpy.interp(dense, rows.time, written) - numpy.interp(dense, item.time, direct))
            assert numpy.max(error) / scale <= 1e-3


def test_waveform_rows_need_every_run_past_the_longest_window():
    edges = {"typ": swing_edge(1.5 * NS, 3.0 * NS), "min": swing_edge(1.0 * NS, 1.5 * NS),
             "max": swing_edge(1.0 * NS, 3.0 * NS)}
    rows = waveform_rows(CELL, "pulldown_ref", "rising", per_column(edges))
    print(f"min run ends at the longest window: {rows.time.size} rows")
    edges["min"] = swing_edge(1.0 * NS, 1.49 * NS)
    with pytest.raises(MeasureError, match="the min run ends before the longest window"):
        waveform_rows(CELL, "pulldown_ref", "rising", per_column(edges))


@pytest.mark.parametrize("end, fails", [(0.9001, True), (0.8999, False)])
def test_waveform_rows_need_a_tenth_of_the_pad_voltage_as_swing(end, fails):
    edges = {column: swing_edge(1.0 * NS, 3.0 * NS) for column in ("typ", "min", "max")}
    edges["max"] = swing_edge(1.0 * NS, 3.0 * NS, 1.0, end)
    print(f"max column from 1.0 V to {end} V")
    if fails:
        with pytest.raises(MeasureError, match="max: PAD swings only"):
            waveform_rows(CELL, "pulldown_ref", "rising", per_column(edges))
    else:
        waveform_rows(CELL, "pulldown_ref", "rising", per_column(edges))


# row placement in time

def test_time_row_limit_is_kept():
    time = numpy.arange(500.0)
    rows = choose_times(time, [numpy.sin(time * 0.4)], [1.0], max_rows=50, tolerance=0.0)
    print("rows at the limit:", rows.size)
    assert rows.size == 50


def test_time_rows_meet_the_tolerance():
    time = numpy.linspace(0.0, 2.0, 401)
    columns = [numpy.tanh(3 * time), 5e-3 * numpy.exp(-time)]
    scales = [1.0, 5e-3]
    rows = choose_times(time, columns, scales, max_rows=1000, tolerance=1e-3)
    errors = [numpy.max(numpy.abs(numpy.interp(time, time[rows], column[rows]) - column)) / scale
              for column, scale in zip(columns, scales)]
    print(f"{rows.size} rows, errors over scale {errors}")
    assert rows.size < 401
    assert max(errors) <= 1e-3


@pytest.mark.parametrize("bump, expected", [(1.0011e-3, 3), (0.9989e-3, 2)])
def test_time_tolerance_is_a_limit(bump, expected):
    time = numpy.arange(5.0)
    column = 2.0 + 2.0 * bump * (time == 2.0)
    rows = choose_times(time, [column], [2.0], max_rows=1000, tolerance=1e-3)
    print(f"bump {bump} of the scale: {rows.size} rows")
    assert rows.size == expected


@pytest.mark.parametrize("small", [0, 1])
def test_each_column_is_taken_over_its_own_scale(small):
    # both columns carry a 0.01 bump; over a scale of 100 it is 1e-4, inside the tolerance, over 1 it is 1e-2
    time = numpy.arange(41.0)
    columns = [0.01 * (time == 10), 0.01 * (time == 30)]
    scales = [100.0, 100.0]
    scales[small] = 1.0
    rows = choose_times(time, columns, scales, max_rows=1000, tolerance=1e-3)
    print(f"scales {scales}: rows at {time[rows]}")
    assert (10.0, 30.0)[small] in time[rows]
    assert (30.0, 10.0)[small] not in time[rows]


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_first_time_row_goes_to_the_larger_error(first, second):
    time = numpy.arange(41.0)
    column = first * (time == 10) + second * (time == 30)
    rows = choose_times(time, [column], [1.0], max_rows=3, tolerance=1e-3)
    print("added row at", time[rows[1]])
    assert time[rows[1]] == (10.0 if first > second else 30.0)


@pytest.mark.parametrize("scales", [[1.0], [1.0, 0.0], [1.0, -1.0], [1.0, float("nan")]])
def test_time_rows_need_a_positive_scale_for_every_column(scales):
    time = numpy.arange(5.0)
    with pytest.raises(RowError, match="positive scale"):
        choose_times(time, [time, time], scales, max_rows=10)


def test_fixture_reference_follows_the_load():
    # 50 ohm to the pullup reference sits at Vcc, the other two loads at 0 V
    print({load: edge.reference(1.6, load) for load in edge.LOADS})
    assert [edge.reference(1.6, load) for load in ("pullup_ref", "pulldown_ref", "open")] == [1.6, 0.0, 0.0]
    with pytest.raises(MeasureError, match="unknown load 'nokit'"):
        edge.reference(1.6, "nokit")
