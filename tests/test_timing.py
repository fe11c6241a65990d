"""Timing runs, their stimulus and their measurements"""

import numpy
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from essotables.characterise import LIBRARIES, SHAPE
from essotables.engine.decks import group_deck, project_header, project_netlist
from essotables.engine.kit import ROOT, Corner, corner_by_name, find_kit
from essotables.engine.pool import Job, alter_command
from essotables.liberty import tables as liberty_tables
from essotables.liberty import writer as liberty_writer
from essotables.measure import timing
from essotables.measure.dc import NO_PULSE, Fixture, MeasureError
from essotables.measure.edge import TERMINALS, meters

NS = 1e-9
PS = 1e-12
CELL = "esso_driver_1v8"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)

# input and output thresholds, then the slew's lower and upper share, as the kit's header gives them
THRESHOLDS = (0.5, 0.5, 0.2, 0.8)

# the kit's third slew point, its ramp at 20 % to 80 %, and the third external load
SLEW = 0.0531329 * NS
RAMP = SLEW / 0.6
LOAD = 0.1e-12

BUILT = ROOT / "build" / "lib" / "esso_io_1v8__tt_025C_1v80.lib"


# ramp time

def test_kit_slew_is_a_longer_ramp():
    ramp = timing.ramp_time(0.06 * NS, 0.2, 0.8)
    derated = timing.ramp_time(0.06 * NS, 0.2, 0.8, 0.5)
    print(f"0.06 ns at 20 % to 80 %: {ramp / NS:.6f} ns ramp, {derated / NS:.6f} ns with a derate of 0.5")
    assert ramp == pytest.approx(0.1 * NS, rel=1e-12)
    assert derated == pytest.approx(0.05 * NS, rel=1e-12)


def test_full_swing_thresholds_give_the_slew_itself():
    assert timing.ramp_time(0.06 * NS, 0.0, 1.0) == pytest.approx(0.06 * NS, rel=1e-12)


@pytest.mark.parametrize("low, high", [(0.8, 0.2), (0.5, 0.5), (-0.01, 0.8), (0.2, 1.01)])
def test_thresholds_out_of_order_or_outside_a_share_are_refused(low, high):
    with pytest.raises(MeasureError, match="rising pair") as error:
        timing.ramp_time(0.06 * NS, low, high)
    print(error.value)


@pytest.mark.parametrize("slew, derate", [(0.0, 1.0), (-0.06 * NS, 1.0), (0.06 * NS, 0.0), (0.06 * NS, -1.0)])
def test_slew_or_derate_that_is_not_positive_is_refused(slew, derate):
    with pytest.raises(MeasureError):
        ramp = timing.ramp_time(slew, 0.2, 0.8, derate)
        print(f"slew {slew / NS} ns, derate {derate}: a ramp of {ramp / NS} ns")


# stimulus of each run

def runs() -> dict:
    return {
        "data": timing.DataRun(SLEW, LOAD, RAMP),
        "enable0": timing.EnableRun(SLEW, LOAD, RAMP, 0),
        "enable1": timing.EnableRun(SLEW, LOAD, RAMP, 1),
        "disable0": timing.DisableRun(SLEW, LOAD, RAMP, 0),
        "disable1": timing.DisableRun(SLEW, LOAD, RAMP, 1),
        "quiet0": timing.QuietRun(SLEW, RAMP, 0),
        "quiet1": timing.QuietRun(SLEW, RAMP, 1),
        "toggle": timing.ToggleRun(SLEW, LOAD, RAMP, 1.25 * NS),
        "hidden": timing.HiddenRun(SLEW, RAMP, 1.25 * NS),
    }


def analysis_stop(analysis: str) -> float:
    words = analysis.split()
    assert words[0] == "tran" and words[3] == "0", analysis
    assert float(words[1]) == float(words[4]) == 5 * PS, analysis
    return float(words[2])


@pytest.mark.parametrize("name", list(runs()))
def test_pulse_of_each_run(name):
    run = runs()[name]
    point = run.point([CELL], CORNER)
    pulse = dict(point.alters)["vpulse"]
    times, levels = pulse[0::2], pulse[1::2]
    stop = analysis_stop(point.analysis)
    print(f"{name}: {len(times)} pwl points, edges at {[round(edge / NS, 6) for edge in run.edges]} ns, "
          f"run to {run.stop / NS:.6f} ns, analysis to {stop / NS:.6f} ns")

    # times from zero, strictly rising, on the 0.1 ps grid
    assert (times[0], levels[0]) == (0.0, 0.0)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(time == round(time, 13) for time in times)
    assert len(pulse) == 2 + 4 * len(run.edges)

    # each edge from its start to the end of its ramp, alternating from low
    for position, start in enumerate(run.edges):
        before, after = position % 2, 1 - position % 2
        assert times[1 + 2 * position] == pytest.approx(start, abs=0.05 * PS + 1e-21)
        assert times[2 + 2 * position] == pytest.approx(start + RAMP, abs=0.05 * PS + 1e-21)
        assert (levels[1 + 2 * position], levels[2 + 2 * position]) == (before, after)

    # stop on the 10 ps grid, at or after the run's end and after the last point of the pulse
    steps = stop / (10 * PS)
    assert abs(steps - round(steps)) < 1e-6
    assert run.stop - 1e-21 <= stop < run.stop + 10 * PS
    assert times[-1] < stop


def fixture_of(name: str) -> dict:
    return dict(runs()[name].point([CELL], CORNER).alters)


@pytest.mark.parametrize("a", [0, 1])
def test_enable_holds_pad_weakly_at_the_other_rail(a):
    alters = fixture_of(f"enable{a}")
    print(alters)
    assert alters[f"r{CELL}_fix"] == 1e5
    assert alters["vfixdc"] == (0.0 if a else CORNER.vdd)
    assert (alters["vsela0"], alters["vsela1"], alters["vselen"]) == (a, a, 0)
    assert (alters["vgaina"], alters["vgainen"]) == (0.0, 1.0)
    assert alters[f"c{CELL}_load"] == LOAD and alters["vfixramp"] == 0.0


@pytest.mark.parametrize("a", [0, 1])
def test_disable_pulls_pad_to_the_other_rail(a):
    alters = fixture_of(f"disable{a}")
    print(alters)
    assert alters[f"r{CELL}_fix"] == 1e3
    assert alters["vfixdc"] == (0.0 if a else CORNER.vdd)
    assert (alters["vsela0"], alters["vsela1"], alters["vselen"]) == (a, a, 0)
    assert (alters["vgaina"], alters["vgainen"]) == (0.0, 1.0)
    assert alters[f"c{CELL}_load"] == LOAD


@pytest.mark.parametrize("name, en, gain_a, load", [
    ("data", 1, 1.0, LOAD), ("toggle", 1, 1.0, LOAD), ("hidden", 0, 1.0, 0.0),
    ("quiet0", 0, 0.0, 0.0), ("quiet1", 0, 0.0, 0.0),
])
def test_open_pad_runs(name, en, gain_a, load):
    alters = fixture_of(name)
    print(name, alters)
    assert alters[f"r{CELL}_fix"] >= 1e12
    assert alters["vselen"] == en
    assert (alters["vgaina"], alters["vgainen"]) == (gain_a, 1.0 - gain_a)
    assert alters[f"c{CELL}_load"] == load


@pytest.mark.parametrize("kind", [timing.ToggleRun, timing.HiddenRun])
def test_ramp_must_fit_the_interval(kind):
    def make(ramp):
        return kind(SLEW, LOAD, ramp, 1.25 * NS) if kind is timing.ToggleRun else kind(SLEW, ramp, 1.25 * NS)

    make(0.999 * 1.25 * NS).point([CELL], CORNER)
    with pytest.raises(MeasureError, match="does not fit") as error:
        make(1.25 * NS).point([CELL], CORNER)
    print(error.value)


def test_ramp_within_rounding_of_the_interval_is_refused_or_keeps_times_rising():
    toggle = timing.ToggleRun(SLEW, LOAD, 1.25 * NS - 0.01 * PS, 1.25 * NS)
    try:
        pulse = dict(toggle.point([CELL], CORNER).alters)["vpulse"]
    except MeasureError as error:
        print(error)
        return
    times = pulse[0::2]
    repeated = [time for earlier, time in zip(times, times[1:]) if time <= earlier]
    print(f"times that do not rise: {repeated}")
    assert not repeated


# alter commands

def test_alter_of_a_value():
    assert alter_command("vvdd", 1.8) == "alter vvdd = 1.8"
    assert alter_command("vsela0", 1) == "alter vsela0 = 1.0"


@pytest.mark.parametrize("points", [(0, 0, 1e-10, 1), [0.0, 0.0, 1e-10, 1.0]])
def test_alter_of_a_pwl(points):
    command = alter_command("vpulse", points)
    print(command)
    assert command == "alter @vpulse[pwl] = [ 0.0 0.0 1e-10 1.0 ]"


@pytest.mark.parametrize("points", [(), (0.0, 0.0), (0.0, 0.0, 1e-10), (0.0, 0.0, 1e-10, 1.0, 2e-10)])
def test_alter_of_a_short_or_odd_pwl_fails(points):
    with pytest.raises(ValueError, match="pairs") as error:
        alter_command("vpulse", points)
    print(error.value)


# fixture alters against the deck

def top_elements(deck: str) -> dict[str, list[str]]:
    """Element lines of a deck outside any subcircuit, by lower-case name"""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        found[words[0].lower()] = [word.lower() for word in words[1:]]
    return found


def test_fixture_alters_every_shared_source_and_each_cell_resistor_and_load():
    cells = LIBRARIES["esso_io_1v8"]
    elements = top_elements(group_deck("esso_io_1v8", CORNER, cells, "* header", "* netlist", SHAPE))
    alters = Fixture(1.8, 0.0, 0.0, 1e15, 0, 0, 1).alters(cells)
    names = [name for name, _ in alters]

    # meters are never altered, and the two shape sources are set by the deck's shape
    meters_of = {name.split("#")[0] for cell in cells for name in meters(cell).values()}
    shared = {name for name in elements if name.startswith("v")} - meters_of - {"vinshape", "vpadshape"}
    expected = shared | {f"r{cell}_fix" for cell in cells} | {f"c{cell}_load" for cell in cells}
    print("altered:", names)
    assert len(names) == len(set(names))
    assert set(names) == expected
    assert {name for name in elements if name[0] in "rc"} <= set(names)

    # defaults leave the pulse idle and the load empty
    values = dict(alters)
    assert values["vpulse"] == NO_PULSE
    assert (values["vgaina"], values["vgainen"]) == (0.0, 0.0)
    assert all(values[f"c{cell}_load"] == 0.0 for cell in cells)


def test_load_sits_on_the_fixture_side_of_the_pad_meter():
    elements = top_elements(group_deck("esso_io_1v8", CORNER, [CELL], "* header", "* netlist", SHAPE))
    print(f"c{CELL}_load", elements[f"c{CELL}_load"], f"v{CELL}_pad", elements[f"v{CELL}_pad"])
    assert elements[f"c{CELL}_load"][:2] == [f"{CELL}_fx", "0"]
    assert elements[f"v{CELL}_pad"][:2] == [f"{CELL}_fx", f"{CELL}_pad"]
    assert "v(gaina)*v(pulse)" in "".join(elements["ba"])
    assert "v(gainen)*v(pulse)" in "".join(elements["ben"])


# hand-made runs: 0 to 3 ns in 10 ps steps

TIME = numpy.arange(301) * 10 * PS


def wave(*corners, time=TIME) -> numpy.ndarray:
    """A piecewise-linear waveform through (ns, value) corners"""
    at, values = zip(*corners)
    return numpy.interp(time, numpy.array(at) * NS, values)


def hand_run(a_wave, en_wave, pad, time=TIME, **currents) -> timing.Run:
    flows = {terminal: currents.get(terminal, numpy.zeros(time.size)) for terminal in TERMINALS}
    return timing.Run(CELL, CORNER, time, a_wave, en_wave, pad, flows)


HIGH = wave((0, 1.8), (3, 1.8))
LOW = wave((0, 0.0), (3, 0.0))
RISING_A = wave((0, 0), (0.1, 0), (0.2, 1.8), (3, 1.8))
FALLING_A = wave((0, 1.8), (0.1, 1.8), (0.2, 0), (3, 0))
RISING_PAD = wave((0, 0), (0.3, 0), (0.4, 1.8), (3, 1.8))
FALLING_PAD = wave((0, 1.8), (0.3, 1.8), (0.4, 0), (3, 0))

# triangles of 0.1 ns at their base: 2 mA from VDD, 1 mA leaving PAD, 0.1 mA into A
VDD_PULSE = wave((0, 0), (0.3, 0), (0.35, 2e-3), (0.4, 0), (3, 0))
FIXTURE_PULSE = wave((0, 0), (0.3, 0), (0.35, -1e-3), (0.4, 0), (3, 0))
INPUT_PULSE = wave((0, 0), (0.1, 0), (0.15, 1e-4), (0.2, 0), (3, 0))


@pytest.mark.parametrize("rising", [True, False])
def test_output_edge_by_hand(rising):
    sign = 1 if rising else -1
    run = hand_run(RISING_A if rising else FALLING_A, HIGH, RISING_PAD if rising else FALLING_PAD,
                   vdd=VDD_PULSE, fixture=sign * FIXTURE_PULSE, a=sign * INPUT_PULSE)
    arc = timing.output_edge(run, "a", 0.05 * NS, 1.0 * NS, rising, rising, THRESHOLDS)
    print(arc)

    # A crosses 0.9 V at 0.15 ns and PAD at 0.35 ns; PAD passes 20 % and 80 % at 0.32 and 0.38 ns
    assert arc.delay == pytest.approx(0.2 * NS, rel=1e-9)
    assert arc.slew == pytest.approx(0.06 * NS, rel=1e-9)
    assert arc.crossing == pytest.approx(0.15 * NS, rel=1e-9)
    assert arc.vdd_charge == pytest.approx(1e-13, rel=1e-9)
    assert arc.fixture_charge == pytest.approx(-sign * 5e-14, rel=1e-9)
    assert arc.input_charge == pytest.approx(sign * 5e-15, rel=1e-9)
    assert arc.swing == pytest.approx(1.8, rel=1e-12)
    assert (arc.start, arc.end) == (0.05 * NS, 1.0 * NS)


def test_output_edge_of_en():
    run = hand_run(LOW, RISING_A, FALLING_PAD, en=INPUT_PULSE)
    arc = timing.output_edge(run, "en", 0.05 * NS, 1.0 * NS, True, False, THRESHOLDS)
    print(arc)
    assert arc.delay == pytest.approx(0.2 * NS, rel=1e-9)
    assert arc.input_charge == pytest.approx(5e-15, rel=1e-9)


def test_output_edge_window_of_three_points_is_enough_and_of_two_is_not():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    run = hand_run(numpy.array([0.0, 1.8, 1.8, 1.8]), numpy.full(4, 1.8), numpy.array([0.0, 0.0, 1.8, 1.8]),
                   time=time)
    arc = timing.output_edge(run, "a", 0.0, 2.0 * NS, True, True, THRESHOLDS)
    print(f"three points: delay {arc.delay / NS:.4f} ns, slew {arc.slew / NS:.4f} ns")
    assert arc.delay == pytest.approx(1.0 * NS) and arc.slew == pytest.approx(0.6 * NS)
    with pytest.raises(MeasureError, match="no time points") as error:
        timing.output_edge(run, "a", 0.0, 1.5 * NS, True, True, THRESHOLDS)
    print(error.value)


def test_output_edge_of_pad_moving_the_wrong_way_fails():
    # PAD passes every threshold upwards, then ends below where it began
    pad = wave((0, 0.1), (0.3, 0.1), (0.4, 1.8), (0.6, 1.8), (0.7, 0.0), (3, 0.0))
    with pytest.raises(MeasureError, match="wrong way") as error:
        timing.output_edge(hand_run(RISING_A, HIGH, pad), "a", 0.05 * NS, 1.0 * NS, True, True, THRESHOLDS)
    print(error.value)

    # a plain falling PAD, taken as a rising edge
    with pytest.raises(MeasureError) as error:
        timing.output_edge(hand_run(RISING_A, HIGH, FALLING_PAD), "a", 0.05 * NS, 1.0 * NS, True, True, THRESHOLDS)
    print(error.value)


@pytest.mark.parametrize("a, pad", [(LOW, RISING_PAD), (RISING_A, LOW)], ids=["input", "output"])
def test_output_edge_with_no_crossing_fails(a, pad):
    with pytest.raises(MeasureError, match="never crosses") as error:
        timing.output_edge(hand_run(a, HIGH, pad), "a", 0.05 * NS, 1.0 * NS, True, True, THRESHOLDS)
    print(error.value)


def test_output_crossing_up_to_a_nanosecond_before_the_input():
    late_a = wave((0, 0), (1.5, 0), (1.6, 1.8), (3, 1.8))
    early = wave((0, 0), (0.6, 0), (0.7, 1.8), (3, 1.8))
    arc = timing.output_edge(hand_run(late_a, HIGH, early), "a", 0.0, 2.9 * NS, True, True, THRESHOLDS)
    print(f"PAD 0.9 ns ahead of A: delay {arc.delay / NS:.4f} ns")
    assert arc.delay == pytest.approx(-0.9 * NS, rel=1e-9)

    too_early = wave((0, 0), (0.4, 0), (0.5, 1.8), (3, 1.8))
    with pytest.raises(MeasureError, match="never crosses") as error:
        timing.output_edge(hand_run(late_a, HIGH, too_early), "a", 0.0, 2.9 * NS, True, True, THRESHOLDS)
    print(f"PAD 1.1 ns ahead of A: {error.value}")


# disable delay: EN falls from 1.0 to 1.1 ns, PAD leaves its rail from 1.2 ns over 1 ns

FALLING_EN = wave((0, 1.8), (1.0, 1.8), (1.1, 0), (3, 0))
LEAVING_HIGH = wave((0, 1.8), (1.2, 1.8), (2.2, 0), (3, 0))
LEAVING_LOW = wave((0, 0), (1.2, 0), (2.2, 1.8), (3, 1.8))


@pytest.mark.parametrize("a, pad", [(1, LEAVING_HIGH), (0, LEAVING_LOW)])
def test_disable_delay_by_hand(a, pad):
    # EN crosses 0.9 V at 1.05 ns and PAD is 0.18 V off its rail at 1.3 ns
    delay = timing.disable_delay(hand_run(HIGH if a else LOW, FALLING_EN, pad), 0.9 * NS, 3.0 * NS, a, 0.5)
    print(f"A={a}: disable delay {delay / NS:.6f} ns")
    assert delay == pytest.approx(0.25 * NS, rel=1e-9)


@pytest.mark.parametrize("a, pad", [(1, HIGH), (0, LOW)])
def test_disable_with_pad_holding_its_rail_fails(a, pad):
    with pytest.raises(MeasureError, match="never crosses") as error:
        timing.disable_delay(hand_run(HIGH if a else LOW, FALLING_EN, pad), 0.9 * NS, 3.0 * NS, a, 0.5)
    print(error.value)


def test_disable_with_pad_moving_the_wrong_way_fails():
    run = hand_run(HIGH, FALLING_EN, LEAVING_LOW)
    with pytest.raises(MeasureError):
        delay = timing.disable_delay(run, 0.9 * NS, 3.0 * NS, 1, 0.5)
        print(f"a rising PAD with A high gave a disable delay of {delay / NS:.4f} ns")


# energy of an edge

def arc(vdd_charge: float, fixture_charge: float) -> timing.Arc:
    return timing.Arc(delay=0.2 * NS, slew=0.06 * NS, vdd_charge=vdd_charge, fixture_charge=fixture_charge,
                      input_charge=0.0, swing=1.8, start=0.0, crossing=0.1 * NS, end=1.1 * NS)


# C_comp_pullup 0.12 pF, C_comp_pulldown 0.04 pF, leakage 0.1 mW before the crossing and 0.2 mW after
PULLUP, PULLDOWN = 0.12e-12, 0.04e-12
LEAKED = 1e-4 * 0.1 * NS + 2e-4 * 1.0 * NS


def test_internal_energy_of_a_rising_edge_by_hand():
    energy = timing.internal_energy(arc(1e-12, -0.2e-12), True, 1.8, PULLUP, PULLDOWN, 1e-4, 2e-4)
    hand = 1.8 * (1e-12 - 0.2e-12 - 0.04e-12 * 1.8) - LEAKED
    print(f"rising: {energy * 1e12:.6f} pJ, by hand {hand * 1e12:.6f} pJ")
    assert energy == pytest.approx(hand, rel=1e-12)


def test_internal_energy_of_a_falling_edge_by_hand():
    # the charge that enters PAD from the fixture on a falling edge is not VDD's
    energy = timing.internal_energy(arc(1e-12, 0.2e-12), False, 1.8, PULLUP, PULLDOWN, 1e-4, 2e-4)
    hand = 1.8 * (1e-12 - 0.12e-12 * 1.8) - LEAKED
    print(f"falling: {energy * 1e12:.6f} pJ, by hand {hand * 1e12:.6f} pJ")
    assert energy == pytest.approx(hand, rel=1e-12)


def test_rising_edge_with_charge_entering_pad_books_none_of_it():
    energy = timing.internal_energy(arc(1e-12, 0.2e-12), True, 1.8, PULLUP, PULLDOWN, 0.0, 0.0)
    assert energy == pytest.approx(1.8 * (1e-12 - 0.04e-12 * 1.8), rel=1e-12)


def test_cycle_leaves_the_net_capacitance_to_switching_energy():
    load, vcc = 0.5e-12, 1.8
    rise = timing.internal_energy(arc(2e-12, -load * vcc), True, vcc, PULLUP, PULLDOWN, 0.0, 0.0)
    fall = timing.internal_energy(arc(3e-12, load * vcc), False, vcc, PULLUP, PULLDOWN, 0.0, 0.0)
    hand = vcc * 5e-12 - (load + PULLUP + PULLDOWN) * vcc ** 2
    print(f"rise {rise * 1e12:.6f} pJ + fall {fall * 1e12:.6f} pJ, by hand {hand * 1e12:.6f} pJ")
    assert rise + fall == pytest.approx(hand, rel=1e-12)


def test_quiet_energy_by_hand():
    current = wave((0, 0), (1.0, 0), (1.05, 2e-3), (1.1, 0), (3, 0))
    run = hand_run(HIGH, FALLING_EN, HIGH, vdd=current)
    energy = timing.quiet_energy(run, 0.9 * NS, 2.9 * NS, 1.8, 1e-5, 2e-5, 0.5)
    hand = 1.8 * 1e-13 - (1e-5 * 0.15 * NS + 2e-5 * 1.85 * NS)
    print(f"quiet: {energy * 1e15:.6f} fJ, by hand {hand * 1e15:.6f} fJ")
    assert energy == pytest.approx(hand, rel=1e-9)


def test_quiet_energy_with_no_en_crossing_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        timing.quiet_energy(hand_run(HIGH, HIGH, HIGH), 0.9 * NS, 2.9 * NS, 1.8, 0.0, 0.0, 0.5)


# energy window: A ramps from 0.05 to 0.15 ns, and the stretch runs to 3 ns, so the currents must settle by 1.575 ns

RAMP_START, HAND_RAMP = 0.05 * NS, 0.1 * NS
RAMPING_A = wave((0, 0), (0.05, 0), (0.15, 1.8), (3, 1.8))


def tail(end: float, peak: float = 2e-3) -> numpy.ndarray:
    """A current that peaks at 0.2 ns and falls straight to zero at end (ns)"""
    return wave((0, 0), (0.15, 0), (0.2, peak), (end, 0), (3, 0))


def window_of(**currents) -> timing.Window:
    return timing.energy_window(hand_run(RAMPING_A, HIGH, HIGH, **currents), "a", RAMP_START, 3 * NS, HAND_RAMP)


@pytest.mark.parametrize("vdd_end, vss_end", [(1.0, 1.2), (1.2, 1.0)])
def test_energy_window_ends_where_the_last_current_settles(vdd_end, vss_end):
    window = window_of(vdd=tail(vdd_end), vss=-tail(vss_end), a=INPUT_PULSE)
    print(window)
    assert window.end == pytest.approx(1.2 * NS, abs=10 * PS)
    assert window.share == pytest.approx((window.end - 0.15 * NS) / (2.85 * NS), rel=1e-12)


@pytest.mark.parametrize("settled, fails", [(1.55, False), (1.60, True)])
def test_energy_window_must_settle_in_the_first_half_after_the_ramp(settled, fails):
    if fails:
        with pytest.raises(MeasureError, match="past half"):
            window_of(vdd=tail(settled))
    else:
        assert window_of(vdd=tail(settled)).share == pytest.approx(0.491, abs=0.005)


def test_energy_window_takes_the_whole_tail_of_vdd():
    current = tail(1.4)
    run = hand_run(RAMPING_A, HIGH, RISING_PAD, vdd=current)
    window = timing.energy_window(run, "a", RAMP_START, 3 * NS, HAND_RAMP)
    arc = timing.output_edge(run, "a", RAMP_START, window.end, True, True, THRESHOLDS)
    whole = 0.5 * 2e-3 * (1.4 - 0.15) * NS
    print(f"VDD charge {arc.vdd_charge * 1e15:.4f} fC in a window to {window.end / NS:.3f} ns, {whole * 1e15:.4f} fC "
          "in all")
    assert arc.vdd_charge == pytest.approx(whole, rel=1e-6)


def test_energy_window_is_not_held_open_by_a_current_that_barely_moves():
    noise = 1e-9 * numpy.sin(numpy.arange(TIME.size))
    window = window_of(vdd=tail(1.0), fixture=noise)
    assert window.end == pytest.approx(1.0 * NS, abs=10 * PS)


def test_energy_window_of_a_current_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError, match="still moving"):
        window_of(vdd=wave((0, 0), (0.2, 2e-3), (3, 1e-3)))


def test_energy_window_with_no_current_or_no_room_fails():
    with pytest.raises(MeasureError, match="no current"):
        window_of()
    run = hand_run(RAMPING_A, HIGH, HIGH, vdd=tail(1.0))
    with pytest.raises(MeasureError, match="no time points"):
        timing.energy_window(run, "a", 3.5 * NS, 4 * NS, HAND_RAMP)
    with pytest.raises(MeasureError, match="before the input's ramp"):
        timing.energy_window(run, "a", RAMP_START, 0.1 * NS, HAND_RAMP)


def test_energy_window_of_en_waits_for_the_en_current():
    window = timing.energy_window(hand_run(LOW, RAMPING_A, HIGH, vdd=tail(0.5), en=tail(0.9, 1e-4)), "en",
                                  RAMP_START, 3 * NS, HAND_RAMP)
    assert window.end == pytest.approx(0.9 * NS, abs=10 * PS)


@pytest.mark.parametrize("shares", [(0.2, 0.4), (0.4, 0.2)])
def test_tables_keep_the_largest_settling_share(shares):
    tables = liberty_tables.Tables(CELL, CORNER, None, (), ())
    for number, share in enumerate(shares):
        assert tables.settled(timing.Window(float(number), share), f"edge {number}") == float(number)
    assert tables.settling == (0.4, f"edge {shares.index(0.4)}")


# charge of a burst and of a period: 0 to 11 ns in 10 ps steps

LONG = numpy.arange(1101) * 10 * PS


def steps(*spans) -> numpy.ndarray:
    """A current of each (start ns, end ns, amperes) span, 5 mA elsewhere"""
    current = numpy.full(LONG.size, 5e-3)
    for start, end, value in spans:
        current[(LONG >= start * NS - 1e-15) & (LONG <= end * NS + 1e-15)] = value
    return current


def long_run(current: numpy.ndarray) -> timing.Run:
    level = numpy.zeros(LONG.size)
    flows = {terminal: numpy.zeros(LONG.size) for terminal in TERMINALS}
    flows["vdd"] = current
    return timing.Run(CELL, CORNER, LONG, level, level, level, flows)


def test_burst_charge_by_hand():
    hidden = timing.HiddenRun(SLEW, RAMP, 1.25 * NS)
    charge = timing.burst_charge(long_run(steps((0.1, 10.1, 1e-3))), hidden)
    print(f"burst of {len(hidden.edges)} edges from 0.1 ns: {charge * 1e12:.6f} pC")
    assert charge == pytest.approx(1e-3 * 10 * NS, rel=1e-9)


def test_period_charge_and_toggle_power_by_hand():
    toggle = timing.ToggleRun(SLEW, LOAD, RAMP, 1.25 * NS)
    run = long_run(steps((0.0, 7.6, 1e-3), (7.6, 10.1, 2e-3)))
    charge = timing.period_charge(run, toggle.edges, toggle.interval)
    power = timing.toggle_power(run, toggle)
    print(f"last period from 7.6 ns: {charge * 1e12:.6f} pC, {power * 1e3:.6f} mW")
    assert charge == pytest.approx(2e-3 * 2.5 * NS, rel=1e-9)
    assert power == pytest.approx(1.8 * 5e-12 / (2.5 * NS), rel=1e-9)


def test_period_charge_of_two_edges():
    charge = timing.period_charge(long_run(steps((0.1, 2.6, 1e-3))), [0.1 * NS, 1.35 * NS], 1.25 * NS)
    assert charge == pytest.approx(1e-3 * 2.5 * NS, rel=1e-9)


@pytest.mark.parametrize("count", [0, 1, 7])
def test_period_charge_of_an_odd_or_too_short_edge_list_fails(count):
    edges = [0.1 * NS + index * 1.25 * NS for index in range(count)]
    with pytest.raises(MeasureError, match="whole last period") as error:
        timing.period_charge(long_run(steps()), edges, 1.25 * NS)
    print(error.value)


# vectors of a run

def found_vectors() -> dict:
    count = 5
    found = {"time": numpy.linspace(0.0, 1.0, count) * NS, "v(a)": numpy.zeros(count, dtype=complex),
             "v(en)": numpy.full(count, 1.8), f"v({CELL}_pad)": numpy.zeros(count)}
    for name in meters(CELL).values():
        found[name] = numpy.zeros(count)
    return found


def test_run_of_takes_the_real_part():
    found = found_vectors()
    found["v(a)"] = numpy.array([0, 0.9, 1.8, 1.8, 1.8]) + 1e-3j
    run = timing.Run.of(CELL, CORNER, found)
    assert run.a.dtype == float and run.a[2] == 1.8
    assert set(run.currents) == set(TERMINALS)


@pytest.mark.parametrize("name", ["time", "v(a)", "v(en)", f"v({CELL}_pad)", *meters(CELL).values()])
def test_run_of_with_a_missing_vector_fails(name):
    found = found_vectors()
    del found[name]
    with pytest.raises(MeasureError, match="holds no") as error:
        timing.Run.of(CELL, CORNER, found)
    print(error.value)


@pytest.mark.parametrize("name, bad", [(f"v({CELL}_pad)", numpy.nan), (meters(CELL)["vdd"], numpy.inf),
                                       ("time", -numpy.inf)])
def test_run_of_with_a_value_that_is_not_finite_fails(name, bad):
    found = found_vectors()
    found[name] = numpy.array(found[name], dtype=float)
    found[name][2] = bad
    with pytest.raises(MeasureError, match="not finite") as error:
        timing.Run.of(CELL, CORNER, found)
    print(error.value)


# leakage

def leakage_vectors(vdd: float, a: float, en: float) -> dict:
    names = meters(CELL)
    return {names["vdd"]: numpy.array([vdd]), names["a"]: numpy.array([a]), names["en"]: numpy.array([en])}


@pytest.mark.parametrize("a, en", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_leakage_by_hand(a, en):
    power = timing.leakage(CELL, CORNER, leakage_vectors(1e-10, 2e-11, 3e-11), a, en)
    hand = 1.8 * (1e-10 + a * 2e-11 + en * 3e-11)
    print(f"A={a} EN={en}: {power * 1e9:.6f} nW, by hand {hand * 1e9:.6f} nW")
    assert power == pytest.approx(hand, rel=1e-12)


def test_leakage_with_a_missing_or_non_finite_current_fails():
    found = leakage_vectors(1e-10, 0.0, 0.0)
    del found[meters(CELL)["en"]]
    with pytest.raises(MeasureError, match="holds no"):
        timing.leakage(CELL, CORNER, found, 1, 1)
    with pytest.raises(MeasureError, match="not finite"):
        timing.leakage(CELL, CORNER, leakage_vectors(numpy.nan, 0.0, 0.0), 1, 1)


# one grid point in ngspice against the written library

def written_arcs(cell: str) -> tuple:
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run 'essotables build' first")
    pin = select_pin(select_cell(parse_liberty(BUILT.read_text()), cell), "PAD")
    arcs = {}
    for group in pin.get_groups("timing"):
        arcs[(str(group["related_pin"]).strip('"'), str(group["timing_type"]).strip('"'))] = group
    return pin, arcs


def entry(group, table: str, i: int, j: int) -> float:
    return float(group.get_group(table).get_array("values")[i, j])


def test_data_and_enable_runs_against_the_written_tables(built_runs):
    i, j = 3, 4
    library = "esso_io_1v8"
    cells = LIBRARIES[library]
    corner = corner_by_name("tt", library)
    header = liberty_writer.kit_header()
    assert (header.slew_low, header.slew_high, header.slew_derate) == (0.2, 0.8, 1.0)
    grid = liberty_tables.plan(header)
    slew, load = grid.slews[i], grid.loads[j]
    ramp = timing.ramp_time(slew, 0.2, 0.8)
    pin, arcs = written_arcs(CELL)

    # index_2 is the external load plus PAD's own capacitance
    index = float(arcs[("A", "combinational")].get_group("cell_rise").get_array("index_2")[0, j]) * 1e-12
    pad = float(pin["capacitance"]) * 1e-12
    print(f"slew {slew / NS:.6g} ns, load {load * 1e12:.4g} pF, C_PAD {pad * 1e15:.3f} fF, "
          f"index {index * 1e12:.8g} pF")
    assert index == pytest.approx(load + pad, rel=1e-7)

    # read the build's own runs of its deck
    data = timing.DataRun(slew, load, ramp)
    enables = {a: timing.EnableRun(slew, load, ramp, a) for a in (0, 1)}
    points = {"data": data.point(cells, corner), **{f"enable{a}": run.point(cells, corner)
                                                    for a, run in enables.items()}}
    deck = group_deck(library, corner, cells, project_header(find_kit(), corner), project_netlist(cells), SHAPE)
    found = built_runs(Job("timing_point", deck, points))

    # A follows the pulse: it crosses 0.9 V half a ramp after each edge starts
    run = timing.Run.of(CELL, corner, found["data"])
    first, second = data.edges
    rise = timing.output_edge(run, "a", first, second, True, True, THRESHOLDS)
    fall = timing.output_edge(run, "a", second, data.stop, False, False, THRESHOLDS)
    print(f"A crosses at {rise.crossing / NS:.5f} and {fall.crossing / NS:.5f} ns, "
          f"pulse edges start at {first / NS:.5f} and {second / NS:.5f} ns")
    assert rise.crossing == pytest.approx(first + ramp / 2, abs=0.2 * PS)
    assert fall.crossing == pytest.approx(second + ramp / 2, abs=0.2 * PS)

    # delay and slew against the written entries
    measured = {
        ("A", "combinational", "cell_rise"): rise.delay, ("A", "combinational", "rise_transition"): rise.slew,
        ("A", "combinational", "cell_fall"): fall.delay, ("A", "combinational", "fall_transition"): fall.slew,
    }
    for a, enable in enables.items():
        edge = timing.output_edge(timing.Run.of(CELL, corner, found[f"enable{a}"]), "en", enable.edges[0],
                                  enable.stop, True, bool(a), THRESHOLDS)
        sense = "rise" if a else "fall"
        measured[("EN", "three_state_enable", f"cell_{sense}")] = edge.delay
        measured[("EN", "three_state_enable", f"{sense}_transition")] = edge.slew
    for (related, kind, table), value in measured.items():
        written = entry(arcs[(related, kind)], table, i, j) * NS
        print(f"  {related} {kind} {table}: {value / NS:.8g} ns run, {written / NS:.8g} ns written")
        assert value == pytest.approx(written, rel=1e-3)

    # Kirchhoff over the cell's five terminals, for each edge and for the whole run
    for start, end in ((first, second), (second, data.stop), (first, data.stop)):
        vdd = run.charge("vdd", start, end)
        total = sum(run.charge(terminal, start, end) for terminal in TERMINALS)
        print(f"  {start / NS:.4f} to {end / NS:.4f} ns: VDD {vdd * 1e12:.6f} pC, sum of five {total:.3e} C")
        assert abs(total) <= 1e-3 * abs(vdd)

