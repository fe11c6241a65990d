"""Playback units on synthetic vectors"""

import re

import numpy
import pytest

from essotables.engine.kit import Corner
from essotables.playback import decks, figures, run
from essotables.playback.behaviour import GAP, IDLE, BehaviourError, Curve, Placed, Switching, staircase
from essotables.playback.figures import EdgeErrors, EdgeFigures, FigureError
from essotables.playback.pattern import Edge, Pattern, PatternError, prbs7
from essotables.playback.run import Comparison

PS = 1e-12
NS = 1e-9


def pairs(series):
    return numpy.array(series[0::2]), numpy.array(series[1::2])


def value_at(series, time):
    times, values = pairs(series)
    return float(numpy.interp(time, times, values))


# PRBS7 and pattern

def test_prbs7_repeats_after_127_bits():
    bits = prbs7(0x7F, 254)
    windows = {tuple((bits + bits)[index:index + 7]) for index in range(127)}
    print(f"first bits {bits[:16]}, {sum(bits[:127])} ones in a period")
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(windows) == 127


@pytest.mark.parametrize("seed, count", [(0, 127), (128, 127), (0x7F, 1)])
def test_prbs7_rejects_seed_and_count(seed, count):
    with pytest.raises(PatternError):
        prbs7(seed, count)


def test_edges_are_timed_at_the_input_midpoint():
    pattern = Pattern((0, 1, 1, 0, 1), start=2 * NS, bit=1.25 * NS, ramp=100 * PS)
    edges = pattern.edges()
    print([(edge.time, edge.kind) for edge in edges])
    assert [edge.kind for edge in edges] == ["rising", "falling", "rising"]
    expected = [2 * NS + index * 1.25 * NS + 50 * PS for index in (1, 3, 4)]
    assert [edge.time for edge in edges] == pytest.approx(expected, rel=1e-12, abs=0)


def test_seeded_edges_alternate():
    kinds = [edge.kind for edge in Pattern.of_seed(0x7F).edges()]
    assert kinds[0] == "rising"
    assert all(first != second for first, second in zip(kinds, kinds[1:]))


@pytest.mark.parametrize("bits, first", [((0, 0, 0), 0), ((1, 1), 1)])
def test_pattern_without_transition_fails(bits, first):
    with pytest.raises(PatternError):
        Pattern(bits, first=first).edges()


def test_pwl_times_increase():
    pattern = Pattern.of_seed(0x35)
    times, levels = numpy.array(pattern.pwl()).T
    print(f"{times.size} pwl points up to {times[-1] * 1e9:.3f} ns")
    assert numpy.all(numpy.diff(times) > 0)
    assert set(levels) == {0.0, 1.0}
    assert times[-1] < pattern.stop


# table interpolation

CURVE = Curve(numpy.array([0.0, 1.0, 3.0, 4.0]), numpy.array([2.0, 5.0, 4.0, 10.0]))


@pytest.mark.parametrize("x, expected", [(1.0, 5.0), (2.0, 4.5), (0.25, 2.75), (3.5, 7.0), (-1.0, -1.0),
                                         (5.0, 16.0), (6.5, 25.0)])
def test_curve_by_hand(x, expected):
    assert float(CURVE(x)) == pytest.approx(expected, rel=1e-12, abs=0)


def test_curve_vector_matches_scalars():
    values = numpy.array([-1.0, 0.25, 2.0, 3.5, 5.0])
    assert numpy.array_equal(CURVE(values), [float(CURVE(value)) for value in values])


def test_curve_expression_round_trips():
    curve = Curve(numpy.array([-1.8, 0.0, 0.9, 3.6]), numpy.array([-0.0123456, 0.0, 1.5e-3, 0.0456789]))
    text = curve.expression("v(pad)")
    print(text)
    match = re.fullmatch(r"pwl\(v\(pad\), (.*)\)", text)
    assert match
    numbers = [float(item) for item in match.group(1).split(",")]
    assert numbers[0::2] == pytest.approx(curve.x, rel=1e-6, abs=0)
    assert numbers[1::2] == pytest.approx(curve.y, rel=1e-6, abs=0)


def switching(ku, kd, vdd=1e-3):
    time = numpy.arange(5) * 10 * PS
    return Switching("rising", time, numpy.array(ku), numpy.array(kd), numpy.full(5, vdd),
                     {"pullup_ref": numpy.full(5, vdd)})


def test_dead_time_is_the_last_row_before_k_moves():
    edge = switching([0.0, 0.005, 0.008, 0.5, 1.0], [1.0, 1.0, 0.995, 0.4, 0.0])
    assert edge.dead_time() == 20 * PS
    with pytest.raises(BehaviourError, match="never move"):
        switching([0.0] * 5, [1.0] * 5).dead_time()


def test_switching_curve_is_held_flat_outside_the_table():
    edge = switching([0.0, 0.005, 0.008, 0.5, 1.0], [1.0, 1.0, 0.995, 0.4, 0.0])
    curve = edge.curve("ku")
    assert curve([-1e-6, 35 * PS, 1e-6]) == pytest.approx([0.0, 0.75, 1.0], rel=1e-12, abs=0)
    with pytest.raises(BehaviourError, match="no vdd column"):
        switching([0.0, 0.005, 0.008, 0.5, 1.0], [1.0, 1.0, 0.995, 0.4, 0.0], numpy.nan).curve("vdd")
    with pytest.raises(BehaviourError, match="no vss column by fixture"):
        edge.curve("vss", "pullup_ref")


# edge layout

DEAD = {"rising": 50 * PS, "falling": 80 * PS}
EDGES = [Placed(1.0 * NS, "rising"), Placed(2.25 * NS, "falling"), Placed(3.5 * NS, "rising")]


def test_staircase_times_increase():
    series = staircase(EDGES, 5 * NS, DEAD)
    assert set(series) == {"rising", "falling", "rise", "extra"}
    for name, values in series.items():
        times, _ = pairs(values)
        print(f"{name}: {len(times)} points")
        assert numpy.all(numpy.diff(times) > 0), name


def test_staircase_switches_at_start_and_after_dead_time():
    series = staircase(EDGES, 5 * NS, DEAD)
    previous = {"extra": 0.0, "rise": 0.0, "rising": IDLE, "falling": IDLE}
    for edge in EDGES:
        start = edge.time
        sense = 1.0 if edge.kind == "rising" else 0.0

        # check the extra currents' selector at the start
        assert value_at(series["extra"], start - GAP) == previous["extra"]
        assert value_at(series["extra"], start) == sense

        # check the Ku and Kd selector after the dead time
        switch = start + DEAD[edge.kind]
        assert value_at(series["rise"], switch - GAP) == previous["rise"]
        assert value_at(series["rise"], switch) == sense

        # check the clock jumps to the start before either selector moves
        clock = series[edge.kind]
        assert value_at(clock, start - 2 * GAP) == previous[edge.kind]
        assert value_at(clock, start - GAP) == pytest.approx(start / NS, rel=1e-12, abs=0)
        previous.update(extra=sense, rise=sense)
        previous[edge.kind] = start / NS


def test_staircase_starts_high_before_a_falling_edge():
    series = staircase([Placed(1.0 * NS, "falling")], 2 * NS, DEAD)
    assert series["rise"][:2] == [0.0, 1.0]
    assert series["extra"][:2] == [0.0, 1.0]


@pytest.mark.parametrize("edges", [
    [Placed(2.25 * NS, "rising"), Placed(1.0 * NS, "falling")],
    [Placed(1.0 * NS, "rising"), Placed(1.0 * NS + 40 * PS, "falling")],
    [Placed(0.0, "rising"), Placed(1.0 * NS, "falling")],
    [],
], ids=["out_of_order", "inside_dead_time", "at_the_start_of_the_run", "empty"])
def test_staircase_rejects_layout(edges):
    with pytest.raises(BehaviourError):
        staircase(edges, 5 * NS, DEAD)


# PAD crossing

RING_TIME = 1 * NS + numpy.arange(8) * 10 * PS
RING_UP = numpy.array([0.0, 0.3, 0.6, 0.4, 0.7, 0.9, 1.0, 1.0])


def test_crossing_takes_the_last_rise():
    found = figures.crossing(RING_TIME, RING_UP, 0.5, RING_TIME[0], RING_TIME[-1], True)
    print(f"crossing at {found / PS:.3f} ps")
    assert found == pytest.approx(RING_TIME[3] + 10 * PS / 3, rel=0, abs=1e-16)


def test_crossing_takes_the_last_fall():
    pad = 1.0 - RING_UP
    found = figures.crossing(RING_TIME, pad, 0.5, RING_TIME[0], RING_TIME[-1], False)
    assert found == pytest.approx(RING_TIME[3] + 10 * PS / 3, rel=0, abs=1e-16)


def test_crossing_fails_on_the_wrong_side():
    with pytest.raises(FigureError, match="is not above"):
        figures.crossing(RING_TIME, RING_UP, 0.5, RING_TIME[0], RING_TIME[3], True)


def test_crossing_fails_without_a_crossing():
    with pytest.raises(FigureError, match="never rises"):
        figures.crossing(RING_TIME, numpy.full(RING_TIME.size, 1.0), 0.5, RING_TIME[0], RING_TIME[-1], True)


# relative errors

def test_relative_is_signed_percent():
    assert figures.relative(105.0, 100.0) == pytest.approx(5.0, rel=1e-12, abs=0)
    assert figures.relative(0.9e-12, 1e-12) == pytest.approx(-10.0, rel=1e-12, abs=0)
    assert figures.relative(-11e-3, -10e-3) == pytest.approx(-10.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("reference", [0.0, numpy.nan, numpy.inf])
def test_relative_rejects_reference(reference):
    with pytest.raises(FigureError):
        figures.relative(1.0, reference)


@pytest.mark.parametrize("values, expected", [([-7.0, 5.0], -7.0), ([5.0, -7.0], -7.0), ([3.0, -2.0], 3.0),
                                              ([-2.0, 3.0], 3.0), ([0.5], 0.5)])
def test_worst_keeps_the_sign(values, expected):
    assert figures.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(FigureError):
        figures.worst([])


# crossing error

def edge_at(crossing):
    return EdgeFigures(0, "rising", 1 * NS, {}, {}, crossing)


@pytest.mark.parametrize("delay, error, expected", [(100 * PS, 5 * PS, 5.0), (100 * PS, -5 * PS, -5.0),
                                                    (30 * PS, 2 * PS, 5.0), (40 * PS, 2 * PS, 5.0),
                                                    (30 * PS, 2.1 * PS, 5.25)])
def test_crossing_error(delay, error, expected):
    reference = edge_at(1 * NS + delay)
    found = figures.crossing_error(edge_at(reference.crossing + error), reference)
    print(f"{error / PS:g} ps at a {delay / PS:g} ps delay reads {found:.4f} %")
    assert found == pytest.approx(expected, rel=1e-6, abs=0)


def test_crossing_error_past_the_limit():
    reference = edge_at(1 * NS + 30 * PS)
    assert figures.crossing_error(edge_at(reference.crossing + 2.1 * PS), reference) > figures.CROSSING_BOUND


# per-edge figures

BIT = 1.25 * NS
SWITCHED = [Edge(1.0 * NS, "rising"), Edge(2.25 * NS, "falling")]

# rail current of each edge in A, delivered: VDD then VSS
HEIGHTS = {"rising": (10e-3, 3e-3), "falling": (4e-3, 12e-3)}


def trapezoid(time, edges, heights):
    corners, values = [0.0], [0.0]
    for edge, height in zip(edges, heights):
        corners += [edge.time + offset * PS for offset in (20, 50, 90, 120)]
        values += [0.0, height, height, 0.0]
    return numpy.interp(time, corners + [time[-1]], values + [0.0])


def synthetic_run(delay=0.0):
    time = numpy.arange(4001) * PS
    corners, levels = [0.0], [0.0]
    for edge in SWITCHED:
        start, end = (0.0, 1.8) if edge.kind == "rising" else (1.8, 0.0)
        corners += [edge.time + delay + 50 * PS, edge.time + delay + 150 * PS]
        levels += [start, end]
    moved = [Edge(edge.time + delay, edge.kind) for edge in SWITCHED]
    return {
        "time": time,
        "v(pad1)": numpy.interp(time, corners + [time[-1]], levels + [0.0]),
        "vdd1#branch": trapezoid(time, moved, [HEIGHTS[edge.kind][0] for edge in SWITCHED]),
        "vss1#branch": -trapezoid(time, moved, [HEIGHTS[edge.kind][1] for edge in SWITCHED]),
    }


def test_edge_figures_by_hand():
    found = figures.edge_figures(synthetic_run(), 1, SWITCHED, 0.9, BIT)
    assert [item.kind for item in found] == ["rising", "falling"]
    for item, edge in zip(found, SWITCHED):
        vdd, vss = HEIGHTS[edge.kind]
        print(f"edge {item.index}: peak {item.peak}, charge {item.charge}, delay {item.delay / PS:.3f} ps")
        assert item.peak == pytest.approx({"vdd": vdd, "vss": vss}, rel=1e-9, abs=0)

        # compare with the trapezoid's area: 40 ps flat and two 30 ps ramps
        assert item.charge == pytest.approx({"vdd": vdd * 70 * PS, "vss": vss * 70 * PS}, rel=1e-6, abs=0)
        assert item.delay == pytest.approx(100 * PS, rel=0, abs=1e-16)


def test_model_figures_follow_the_crossing():
    reference = figures.edge_figures(synthetic_run(), 1, SWITCHED, 0.9, BIT)
    model = figures.model_figures(synthetic_run(5 * PS), reference, 1, SWITCHED, 0.9, BIT)
    errors = figures.compare_edges(model, reference)
    for error in errors:
        print(f"edge {error.index}: charge {error.charge}, crossing {error.crossing_ps:.3f} ps")
        assert error.crossing_ps == pytest.approx(5.0, rel=1e-6, abs=0)
        assert error.crossing == pytest.approx(5.0, rel=1e-6, abs=0)
        for terminal in figures.TERMINALS:
            assert abs(error.charge[terminal]) < 1e-6
            assert abs(error.peak[terminal]) < 1e-6


def test_edge_figures_without_a_rail_fail():
    vectors = synthetic_run()
    del vectors["vss1#branch"]
    with pytest.raises(FigureError, match="vss1#branch"):
        figures.edge_figures(vectors, 1, SWITCHED, 0.9, BIT)


def test_edge_figures_without_pad_fail():
    vectors = synthetic_run()
    del vectors["v(pad1)"]
    with pytest.raises((FigureError, KeyError)):
        figures.edge_figures(vectors, 1, SWITCHED, 0.9, BIT)


def test_edge_figures_with_a_non_finite_current_fail():
    vectors = synthetic_run()
    vectors["vdd1#branch"][1500] = numpy.nan
    with pytest.raises(FigureError, match="not finite"):
        figures.edge_figures(vectors, 1, SWITCHED, 0.9, BIT)


def test_edge_figures_past_the_run_fail():
    with pytest.raises(FigureError, match="ends after the run"):
        figures.edge_figures(synthetic_run(), 1, SWITCHED + [Edge(3.5 * NS, "rising")], 0.9, BIT)


# figures of each setup

def errors(vdd_peak, vss_charge):
    """Two edges whose worst VDD figure is vdd_peak and worst VSS figure vss_charge"""
    return [EdgeErrors(0, "rising", {"vdd": vdd_peak, "vss": 1.0}, {"vdd": 2.0, "vss": -1.0}, -4.0, -4.0),
            EdgeErrors(1, "falling", {"vdd": 1.0, "vss": -0.5}, {"vdd": -1.5, "vss": vss_charge}, 2.5, 2.5)]


def comparisons(vdd_peak=-3.0, vss_charge=-9.0, total=(-6.0, 12.0), variants=("table", "isso", "ibis")):
    found = {}
    for variant in variants:
        found[variant] = [Comparison("esso_driver_1v8", "tt_025C_1v80", variant, setup, number,
                                     errors(vdd_peak, vss_charge), {"vdd": total[0], "vss": total[1]},
                                     {"vdd": 4.0, "vss": 3.0})
                          for setup, numbers in decks.SETUPS.items() for number in numbers]
    return found


@pytest.mark.parametrize("variant", ["ibis", "table"])
def test_every_variant_counts_vdd_and_vss(variant):
    found = run.setup_figures(comparisons(), variant)
    print(found)
    assert set(found) == {f"{variant}_{setup}_{kind}_pct" for setup in decks.SETUPS
                          for kind in ("edge", "crossing", "pattern")}
    for setup in decks.SETUPS:
        assert found[f"{variant}_{setup}_edge_pct"] == (9.0, f"VSS charge per edge in the {setup} setup")
        assert found[f"{variant}_{setup}_crossing_pct"] == (4.0, f"crossing at Vcc/2 in the {setup} setup")
        assert found[f"{variant}_{setup}_pattern_pct"] == (12.0, f"VSS charge over the pattern in the {setup} setup")


@pytest.mark.parametrize("vdd_peak, vss_charge, value, detail", [(-9.5, -9.0, 9.5, "VDD peak per edge"),
                                                                 (-9.0, 9.5, 9.5, "VSS charge per edge")])
def test_worst_of_either_rail_in_both_orders(vdd_peak, vss_charge, value, detail):
    found = run.setup_figures(comparisons(vdd_peak, vss_charge), "ibis")["ibis_alone_edge_pct"]
    print(found)
    assert found == (value, f"{detail} in the alone setup")


@pytest.mark.parametrize("total, detail", [((-13.0, 12.0), "VDD charge over the pattern"),
                                           ((-6.0, 12.0), "VSS charge over the pattern")])
def test_worst_pattern_figure_in_both_orders(total, detail):
    value, what = run.setup_figures(comparisons(total=total), "ibis")["ibis_rpkg_pattern_pct"]
    assert value == max(abs(item) for item in total) and what == f"{detail} in the rpkg setup"


def test_run_times_split_transistor_from_behavioural():
    stats = run.Stats(seconds={"playback.esso_driver_1v8.tt_025C_1v80.transistor": 60.0,
                               "playback.esso_driver_1v8.tt_025C_1v80.ibis.alone": 10.0,
                               "playback.esso_driver_1v8.tt_025C_1v80.table.rpkg": 12.5,
                               "playback.esso_driver_1v8.tt_025C_1v80.gate.rpkg": 7.5})
    found = run.run_times(stats)
    print(found)
    assert found == {"transistor": (1, 60.0), "behavioural": (2, 22.5), "gate-driven": (1, 7.5)}


def test_setup_without_a_run_is_not_measured():
    # hand-made reference runs, each driver on its own pattern, and a reason in place of every behavioural run
    found = decks.patterns()
    time = numpy.linspace(0.0, decks.stop_time(found), 20001)
    vectors = {"time": time}
    for numbers in decks.SETUPS.values():
        for number in numbers:
            level = numpy.interp(time - 100e-12, *zip(*found[decks.PATTERN_OF[number]].pwl()))
            vectors.update({f"v(pad{number})": 0.2 + 1.4 * level, f"vdd{number}#branch": 0.01 * level,
                            f"vss{number}#branch": -0.01 * (1 - level)})
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    runs = {setup: f"the {setup} deck did not run: timestep too small" for setup in decks.SETUPS}
    items = run.compare("esso_driver_1v8", corner, "ibis", runs, vectors, found)
    print([item.failure for item in items][:1])
    assert all(item.failure and "did not run" in item.failure for item in items)
    assert not run.setup_figures({"ibis": items}, "ibis")
