"""Charge split, VSS departure and their report"""

import re

import numpy
import pytest

from essotables import reports
from essotables.characterise import characterise
from essotables.engine.cache import Cache
from essotables.measure import edge
from essotables.measure.dc import MeasureError
from essotables.measure.edge import Edge
from essotables.measure.split import peak_departure, split_edge

NS = 1e-9
MA = 1e-3
FF = 1e-15
CELL = "esso_driver_1v8"
CORNER = "tt_025C_1v80"

# C_comp parts of the hand cases
PULLUP = 120 * FF
PULLDOWN = 50 * FF

# a number as reports.significant prints it
SIGNIFICANT = re.compile(r"-?\d\.\d{3}e[+-]\d{2}")


def hand_edge(kind, load, pad, milliamps, time=(0.0, 0.5, 1.0, 2.0), window=1.0, cell=CELL, corner=CORNER):
    """An edge from samples in ns, V and mA; a terminal left out of milliamps carries no current"""
    axis = numpy.array(time) * NS
    currents = {terminal: numpy.asarray(milliamps.get(terminal, numpy.zeros(axis.size)), dtype=float) * MA
                for terminal in edge.TERMINALS}
    return Edge(cell, corner, load, kind, axis, numpy.asarray(pad, dtype=float), currents, window * NS)


def constant(value, size=4):
    return numpy.full(size, float(value))


def driven(kind, extra_en=0.0, cell=CELL, corner=CORNER):
    """1 ns of constant currents into 50 ohm to the pulldown reference, PAD swinging 1.2 V

    10 mA in through VDD, 9 mA out into the fixture, 0.1 mA into A and 0.01 mA into EN, with VSS taking the rest
    out, so every terminal charge in pC equals its current in mA. extra_en adds EN current that VSS does not
    return, which is the closure.
    """
    pad = [0.0, 0.6, 1.2, 1.2] if kind == "rising" else [1.2, 0.6, 0.0, 0.0]
    return hand_edge(kind, "pulldown_ref", pad, {
        "vdd": constant(10.0), "fixture": constant(-9.0), "a": constant(0.1), "en": constant(0.01 + extra_en),
        "vss": constant(-(10.0 - 9.0 + 0.1 + 0.01)),
    }, cell=cell, corner=corner)


# split by hand

def test_rising_split_of_constant_currents():
    found = split_edge(driven("rising"), PULLUP, PULLDOWN)
    print(f"Q_VDD {found.q_vdd:.4e} C, load {found.load_part:.4e} C, internal {found.internal:.4e} C, "
          f"closure {found.closure:.3e} C, departures {found.charge_departure:.4f} and {found.peak_departure:.4f}")

    # 9 pC into the fixture plus 50 fF over 1.2 V
    assert (found.cell, found.corner, found.load, found.edge) == (CELL, CORNER, "pulldown_ref", "rising")
    assert [found.q_vdd, found.q_vss, found.q_fixture, found.q_a, found.q_en] == pytest.approx(
        [10e-12, -1.11e-12, -9e-12, 0.1e-12, 0.01e-12])
    assert found.load_part == pytest.approx(9.06e-12)
    assert found.internal == pytest.approx(0.94e-12)
    assert abs(found.closure) < 1e-24
    assert found.closure_share < 1e-10

    # 1.11 pC leaves through VSS against 10 pC in through VDD
    assert found.charge_departure == pytest.approx((1.11 - 10.0) / 10.0)
    assert found.peak_departure == pytest.approx(8.89 / 10.0)

    # Kirchhoff's law ties the charge departure to the fixture, A and EN charges
    assert found.charge_departure == pytest.approx((found.q_fixture + found.q_a + found.q_en) / found.q_vdd)


def test_falling_split_takes_c_comp_pullup():
    found = split_edge(driven("falling"), PULLUP, PULLDOWN)
    print(f"load {found.load_part:.4e} C, internal {found.internal:.4e} C")
    assert found.load_part == pytest.approx(9e-12 + 120 * FF * 1.2)
    assert found.internal == pytest.approx(10e-12 - 9.144e-12)


def test_open_load_with_vss_late_departs_at_peak_only():
    # VDD carries 5 mA from 0.2 to 0.4 ns, VSS the same 0.2 ns later, both with 0.2 ns ramps
    time = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 2.0)
    pad = [0.0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8]
    item = hand_edge("rising", "open", pad, {
        "vdd": numpy.array([0, 5, 5, 0, 0, 0, 0]), "vss": numpy.array([0, 0, -5, -5, 0, 0, 0]),
    }, time=time)
    found = split_edge(item, PULLUP, PULLDOWN)
    print(f"Q_VDD {found.q_vdd:.4e} C, Q_VSS {found.q_vss:.4e} C, load {found.load_part:.4e} C, "
          f"charge departure {found.charge_departure:.3e}, peak departure {found.peak_departure:.4f}")

    # 1 pC of trapezoid ramps and 1 pC of plateau each; 50 fF over 1.8 V is the whole load part
    assert found.q_vdd == pytest.approx(2e-12)
    assert found.q_vss == pytest.approx(-2e-12)
    assert found.load_part == pytest.approx(90 * FF)
    assert found.internal == pytest.approx(2e-12 - 90 * FF)
    assert abs(found.charge_departure) < 1e-12
    assert found.peak_departure == pytest.approx(1.0)


def test_peak_departure_looks_only_inside_the_window():
    # VSS departs by 50 mA at 1.5 ns, past the 1 ns window
    item = hand_edge("rising", "open", [0.0, 0.9, 1.8, 1.8], {
        "vdd": constant(10.0), "vss": numpy.array([-10.0, -10.0, -10.0, 40.0]),
    }, time=(0.0, 0.5, 1.0, 1.5))
    found = peak_departure(item)
    print(f"peak departure inside the window: {found}")
    assert found == pytest.approx(0.0)


# departure

def test_vss_equal_to_vdd_departs_by_zero():
    ramp = numpy.array([0.0, 8.0, 3.0, 0.0])
    item = hand_edge("rising", "open", [0.0, 0.9, 1.8, 1.8], {"vdd": ramp, "vss": -ramp})
    found = split_edge(item, PULLUP, PULLDOWN)
    print(f"charge departure {found.charge_departure}, peak departure {found.peak_departure}")
    assert found.charge_departure == 0.0
    assert found.peak_departure == 0.0


@pytest.mark.parametrize("vdd, vss, charge, peak", [
    (10.0, 12.0, 0.2, 0.2),
    (12.0, 10.0, -1 / 6, 1 / 6),
])
def test_vss_unequal_to_vdd_in_both_orders(vdd, vss, charge, peak):
    item = hand_edge("rising", "open", [0.0, 0.9, 1.8, 1.8], {
        "vdd": constant(vdd), "vss": constant(-vss), "a": constant(vss - vdd),
    })
    found = split_edge(item, PULLUP, PULLDOWN)
    print(f"VDD {vdd} mA in, VSS {vss} mA out: charge departure {found.charge_departure:.5f}, "
          f"peak departure {found.peak_departure:.5f}")
    assert found.charge_departure == pytest.approx(charge)
    assert found.peak_departure == pytest.approx(peak)


# closure against its bound

def test_closure_share_is_against_the_internal_charge():
    found = split_edge(driven("rising", extra_en=0.01 * 0.94), PULLUP, PULLDOWN)
    print(f"closure {found.closure:.4e} C, {100 * found.closure_share:.4f} % of {found.internal:.4e} C")
    assert found.closure == pytest.approx(0.01 * 0.94e-12)
    assert found.closure_share == pytest.approx(0.01)


@pytest.mark.parametrize("share", [0.01001, -0.01001])
def test_report_stops_on_a_closure_just_past_one_percent(share):
    splits = [split_edge(driven("rising", extra_en=share * 0.94), PULLUP, PULLDOWN)]
    print(f"closure {100 * splits[0].closure_share:.4f} % of the internal charge")
    with pytest.raises(MeasureError, match=r"1\.001e\+00 % of the internal charge .* past the bound of 1\.0 %"):
        reports.charge_split_report(splits, hidden_of([(CELL, CORNER)]))


@pytest.mark.parametrize("share", [0.00999, -0.00999])
def test_report_takes_a_closure_just_inside_one_percent(share):
    splits = [split_edge(driven("rising", extra_en=share * 0.94), PULLUP, PULLDOWN)]
    text = reports.charge_split_report(splits, hidden_of([(CELL, CORNER)]))
    row = next(line for line in text.splitlines() if line.startswith(f"| {CORNER} | pulldown_ref | rising |"))
    print(row)
    assert row.split("|")[7].strip() == "9.990e-01"


@pytest.mark.parametrize("order", [(0.005, 0.0101), (0.0101, 0.005)])
def test_report_finds_the_worst_closure_in_either_order(order):
    splits = [split_edge(driven("rising", extra_en=share * 0.94, corner=corner), PULLUP, PULLDOWN)
              for share, corner in zip(order, ("tt_025C_1v80", "ss_100C_1v60"))]
    worst = "tt_025C_1v80" if order[0] > order[1] else "ss_100C_1v60"
    print(f"closures {order}, worst at {worst}")
    with pytest.raises(MeasureError, match=f"1.010e\\+00 % .* at {worst}"):
        reports.charge_split_report(splits, hidden_of([(CELL, "tt_025C_1v80"), (CELL, "ss_100C_1v60")]))


# garbled edges

def test_missing_terminal_fails():
    item = driven("rising")
    del item.currents["en"]
    with pytest.raises(MeasureError, match="pulldown_ref rising at tt_025C_1v80 holds no en current"):
        split_edge(item, PULLUP, PULLDOWN)
    with pytest.raises(MeasureError, match="holds no en current"):
        peak_departure(item)


@pytest.mark.parametrize("window", [0.0, -0.5, 2.5, float("nan")])
def test_empty_or_outside_window_fails(window):
    item = driven("rising")
    item.window = window * NS
    with pytest.raises(MeasureError, match="is empty or outside the run"):
        split_edge(item, PULLUP, PULLDOWN)


@pytest.mark.parametrize("terminal, value", [("vss", float("nan")), ("vdd", float("inf")), ("a", -float("inf"))])
def test_non_finite_current_fails(terminal, value):
    item = driven("rising")
    item.currents[terminal][2] = value
    with pytest.raises(MeasureError, match=f"the {terminal} current is not finite"):
        split_edge(item, PULLUP, PULLDOWN)
    with pytest.raises(MeasureError, match="not finite"):
        peak_departure(item)


def test_non_finite_pad_fails():
    item = driven("falling")
    item.pad[1] = float("nan")
    with pytest.raises(MeasureError, match="the PAD is not finite"):
        split_edge(item, PULLUP, PULLDOWN)


def test_current_on_another_axis_fails():
    item = driven("rising")
    item.currents["fixture"] = item.currents["fixture"][:3]
    with pytest.raises(MeasureError, match="fixture current has 3 samples on 4 time points"):
        split_edge(item, PULLUP, PULLDOWN)


@pytest.mark.parametrize("time", [(0.0, 1.0, 0.5, 2.0), (0.0, 1.0, 1.0, 2.0)])
def test_time_that_does_not_rise_fails(time):
    item = driven("rising")
    item.time = numpy.array(time) * NS
    with pytest.raises(MeasureError, match="not a finite, rising axis"):
        split_edge(item, PULLUP, PULLDOWN)


def test_zero_vdd_peak_fails():
    item = hand_edge("rising", "open", [0.0, 0.9, 1.8, 1.8], {"vss": constant(-1.0)})
    with pytest.raises(MeasureError, match="VDD current is zero over the window"):
        peak_departure(item)
    with pytest.raises(MeasureError, match="internal charge"):
        split_edge(item, PULLUP, PULLDOWN)


@pytest.mark.parametrize("pullup, pulldown", [(-1 * FF, PULLDOWN), (PULLUP, float("nan"))])
def test_garbled_c_comp_fails(pullup, pulldown):
    with pytest.raises(MeasureError, match="C_comp_pu"):
        split_edge(driven("rising"), pullup, pulldown)


def test_load_part_above_vdd_charge_fails():
    item = hand_edge("rising", "open", [0.0, 0.9, 1.8, 1.8], {"vdd": constant(0.05), "vss": constant(-0.05)})
    with pytest.raises(MeasureError, match="the internal charge is"):
        split_edge(item, PULLUP, PULLDOWN)


# report

def hidden_of(keys, short=0.551 * FF, long=0.630 * FF):
    return {key: {"rising": (short, long), "falling": (0.5 * short, 0.5 * long)} for key in keys}


def test_report_without_hidden_charge_fails():
    splits = [split_edge(driven("rising"), PULLUP, PULLDOWN)]
    for hidden in (None, [((CELL, CORNER), 1.0)]):
        with pytest.raises(MeasureError, match="needs the hidden charge"):
            reports.charge_split_report(splits, hidden)


def test_report_without_splits_fails():
    with pytest.raises(MeasureError, match="no edge was split"):
        reports.charge_split_report([], hidden_of([(CELL, CORNER)]))


@pytest.mark.parametrize("hidden, message", [
    ({("esso_driver_1v8", "ss_100C_1v60"): {"rising": (1e-16, 2e-16), "falling": (1e-16, 2e-16)}},
     "no hidden charge was given for esso_driver_1v8 at tt_025C_1v80"),
    ({(CELL, CORNER): {"rising": (1e-16, 2e-16)}}, "falling hidden charge .* is not a pair"),
    ({(CELL, CORNER): {"rising": (1e-16, 2e-16, 3e-16), "falling": (1e-16, 2e-16)}}, "rising hidden charge"),
    ({(CELL, CORNER): {"rising": (1e-16, "lots"), "falling": (1e-16, 2e-16)}}, "rising hidden charge"),
    ({(CELL, CORNER): {"rising": (1e-16, 2e-16), "falling": (float("nan"), 2e-16)}}, "not finite and non-zero"),
    ({(CELL, CORNER): {"rising": (1e-16, float("inf")), "falling": (1e-16, 2e-16)}}, "not finite and non-zero"),
    ({(CELL, CORNER): {"rising": (0.0, 2e-16), "falling": (1e-16, 2e-16)}}, "not finite and non-zero"),
    ({(CELL, CORNER): (1e-16, 2e-16)}, "rising hidden charge .* is not a pair"),
])
def test_report_with_garbled_hidden_charge_fails(hidden, message):
    splits = [split_edge(driven("rising"), PULLUP, PULLDOWN)]
    with pytest.raises(MeasureError, match=message):
        reports.charge_split_report(splits, hidden)


def test_report_layout():
    keys = [("esso_driver_1v8", "tt_025C_1v80"), ("esso_driver_1v8", "ss_100C_1v60"),
            ("esso_driver_3v3", "tt_025C_3v30")]
    splits = [split_edge(driven(kind, cell=cell, corner=corner), PULLUP, PULLDOWN)
              for cell, corner in keys for kind in edge.EDGES]
    text = reports.charge_split_report(splits, hidden_of(keys))
    print(text)
    lines = text.splitlines()

    # check the title, definitions and sections in order
    assert lines[0] == "# Charge split"
    for part in ("| load |", "| internal |", "| hidden |"):
        assert sum(line.startswith(part) for line in lines) == 1
    assert "out of the cell through VSS" in text
    headings = [line for line in lines if line.startswith("#")]
    assert headings == ["# Charge split", "## Edges", "### esso_driver_1v8", "### esso_driver_3v3",
                        "## Hidden charge", "### esso_driver_1v8", "### esso_driver_3v3"]

    # check that every row is present and every figure has four significant digits
    edge_rows = [line for line in lines if re.match(r"\| \S+ \| (pullup_ref|pulldown_ref|open) \|", line)]
    hidden_rows = [line for line in lines if re.match(r"\| \S+ \| (rising|falling) \|", line)]
    assert len(edge_rows) == len(splits) == 6
    assert len(hidden_rows) == 2 * len(keys)
    for row in edge_rows + hidden_rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        figures = cells[3:] if row in edge_rows else cells[2:]
        assert all(SIGNIFICANT.fullmatch(figure) for figure in figures), row

    # check one edge row and one hidden row against the hand figures
    rising = next(line for line in edge_rows if line.startswith("| tt_025C_1v80 | pulldown_ref | rising |"))
    assert [cell.strip() for cell in rising.strip("|").split("|")][3:7] == [
        "1.000e-11", "9.060e-12", "9.400e-13", reports.significant(100 * splits[0].closure_share)]
    assert [cell.strip() for cell in rising.strip("|").split("|")][7:] == ["-8.890e+01", "8.890e+01"]
    assert "| ss_100C_1v60 | rising | 5.510e-16 | 6.300e-16 | 1.434e+01 |" in lines
    assert "| tt_025C_3v30 | falling | 2.755e-16 | 3.150e-16 | 1.434e+01 |" in lines


# real build

def test_open_load_rising_load_part_of_the_build():
    print("characterising esso_io_1v8 (cached in build/cache)", flush=True)
    results, stats = characterise(["esso_io_1v8"], workers=2, cache=Cache(),
                                  progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}")
    measured = results[0].measured[("esso_driver_1v8", "tt_025C_1v80")]
    item = measured.edges[("open", "rising")]
    capacitance = measured.capacitance
    found = split_edge(item, capacitance.pullup, capacitance.pulldown)

    # add C_comp_pulldown over the swing to the charge into the fixture, integrated here on its own
    inside = item.time <= item.window
    fixture = -float(numpy.trapezoid(item.currents["fixture"][inside], item.time[inside]))
    swing = item.end_voltage - item.start_voltage
    expected = capacitance.pulldown * swing + max(0.0, fixture)
    print(f"  C_comp_pulldown {capacitance.pulldown / FF:.3f} fF over {swing:.4f} V, fixture {fixture / FF:.3e} fC: "
          f"{expected / FF:.3f} fC expected, load part {found.load_part / FF:.3f} fC "
          f"({100 * (found.load_part / expected - 1):+.3f} %), internal {found.internal / FF:.3f} fC, "
          f"Q_VDD {found.q_vdd / FF:.3f} fC, closure {100 * found.closure_share:.3e} %, "
          f"VSS departures {100 * found.charge_departure:+.3f} % (charge) and {100 * found.peak_departure:.3f} % (peak)")
    assert abs(found.load_part - expected) <= 0.05 * expected

    # the VSS charge departure again, by Kirchhoff's law from the fixture, A and EN charges integrated here
    others = sum(float(numpy.trapezoid(item.currents[terminal][inside], item.time[inside]))
                 for terminal in ("fixture", "a", "en"))
    vdd = float(numpy.trapezoid(item.currents["vdd"][inside], item.time[inside]))
    print(f"  departure from the other three terminals: {100 * others / vdd:+.4f} %")
    assert abs(others / vdd - found.charge_departure) <= 1e-3 * abs(found.charge_departure) + 1e-9


def test_report_with_the_last_period():
    print("report: the last period of every burst is listed beside the burst, and a missing one fails")
    keys = [("esso_driver_1v8", "tt_025C_1v80"), ("esso_driver_3v3", "tt_025C_3v30")]
    splits = [split_edge(driven(kind, cell=cell, corner=corner), PULLUP, PULLDOWN)
              for cell, corner in keys for kind in edge.EDGES]
    late = {keys[0]: 6.5e-18, keys[1]: -7.5e-18}
    text = reports.charge_split_report(splits, hidden_of(keys), late)
    section = text.split("## Last period of the burst")[1]
    print(section)
    assert "| esso_driver_1v8 | tt_025C_1v80 | 6.500e-18 |" in section
    assert "| esso_driver_3v3 | tt_025C_3v30 | -7.500e-18 |" in section
    with pytest.raises(MeasureError, match="no last-period charge"):
        reports.charge_split_report(splits, hidden_of(keys), {keys[0]: 6.5e-18})
