"""Time-domain tables against the I-V tables and direct runs"""

import numpy
import pytest

from essotables.engine.kit import Corner
from essotables.ibis.model import IVTable, Model, Ramp, Waveform, WaveTable
from essotables.measure import iv
from essotables.measure.dc import MeasureError, State
from essotables.measure.edge import Edge
from essotables.proof import ibis as proof_ibis
from essotables.proof.ibis import (Check, Consistency, ProofError, consistency, fixture_name, interpolation_misses,
                                   operating_point, split_error, supply_current, waveform_misses, worst_check)

VCC = 1.8
PULLUP = 34.0
PULLDOWN = 34.0
FIXTURE = 50.0
VOLTAGE = numpy.array([-1.8, 0.0, 1.8, 3.6])
TIME = numpy.array([0.0, 0.5, 1.0, 2.0]) * 1e-9

# operating points into 50 ohm: the pullup to 0 V, the pulldown to Vcc
HIGH = VCC * FIXTURE / (PULLUP + FIXTURE)
LOW = VCC * PULLDOWN / (PULLDOWN + FIXTURE)
SUPPLY = (VCC - HIGH) / PULLUP

# peak of the rising [Composite Current] into the pulldown reference
PEAK = 0.040


def iv_table(values):
    return IVTable(VOLTAGE, values, values.copy(), values.copy())


def wave_table(values, time=TIME):
    values = numpy.array(values, dtype=float)
    return WaveTable(time.copy(), values, values.copy(), values.copy())


def model(ramp_rising=0.6 * HIGH, ramp_falling=0.6 * (VCC - LOW)):
    """Linear 34 ohm pullup and pulldown, no clamp current, and waveforms that end at their operating points"""
    tables = {"Pulldown": iv_table(VOLTAGE / PULLDOWN), "Pullup": iv_table(-VOLTAGE / PULLUP),
              "GND Clamp": iv_table(0 * VOLTAGE), "POWER Clamp": iv_table(0 * VOLTAGE)}
    ground, power = (0.0, 0.0, 0.0), (VCC, VCC, VCC)
    rising = [
        Waveform(FIXTURE, ground, wave_table([0.0, 0.6, 1.0, HIGH]), wave_table([0.0, PEAK, 0.03, SUPPLY])),
        Waveform(FIXTURE, power, wave_table([LOW, 1.5, 1.75, VCC]), wave_table([0.0, 0.012, 0.003, 0.0])),
    ]
    falling = [
        Waveform(FIXTURE, ground, wave_table([HIGH, 0.4, 0.1, 0.0]), wave_table([0.0, 0.004, 0.001, 0.0])),
        Waveform(FIXTURE, power, wave_table([VCC, 1.2, 0.9, LOW]), wave_table([0.0, 0.005, 0.002, 0.0])),
    ]
    ramp = Ramp(rising=((ramp_rising,) * 3, (0.3e-9,) * 3), falling=((ramp_falling,) * 3, (0.3e-9,) * 3))
    return Model("esso_driver_1v8", "3-state", (VCC, VCC, VCC), (25.0, 100.0, -40.0), tables,
                 c_comp=(80e-15, 70e-15, 90e-15), c_comp_pullup=(60e-15, 52e-15, 68e-15),
                 c_comp_pulldown=(20.4e-15, 18e-15, 22e-15), ramp=ramp, rising=rising, falling=falling)


def figures(results, check):
    return {result.where: result.value for result in results if result.check == check}


# operating points

def test_operating_point_by_hand():
    # pullup 34 ohm into 50 ohm to 0 V: 1.8 * 50 / 84 = 1.071429 V; pulldown into 50 ohm to 1.8 V: 1.8 * 34 / 84
    high = operating_point(model(), "typ", "rising", FIXTURE, 0.0)
    low = operating_point(model(), "typ", "falling", FIXTURE, VCC)
    print(f"rising into 50 ohm to 0 V: {high:.6f} V, falling into 50 ohm to 1.8 V: {low:.6f} V")
    assert high == pytest.approx(1.8 * 50 / 84, rel=1e-12)
    assert low == pytest.approx(1.8 * 34 / 84, rel=1e-12)


@pytest.mark.parametrize("reference, fails", [(6.26, True), (6.24, False)])
def test_operating_point_must_lie_on_the_table(reference, fails):
    # (1.8 * 50 + 34 * reference) / 84 passes the last row, 3.6 V, at a reference of 6.247 V
    if fails:
        with pytest.raises(ProofError, match="no operating point"):
            operating_point(model(), "typ", "rising", FIXTURE, reference)
    else:
        found = operating_point(model(), "typ", "rising", FIXTURE, reference)
        print(f"reference {reference} V: {found:.6f} V")
        assert found == pytest.approx((90 + 34 * reference) / 84)


def test_supply_current_by_hand():
    # (1.8 - 1.071429) / 34 = 21.43 mA through the pullup; nothing through VDD after a falling edge
    rising = supply_current(model(), "typ", "rising", HIGH)
    falling = supply_current(model(), "typ", "falling", LOW)
    print(f"rising {rising * 1e3:.4f} mA, falling {falling * 1e3:.4f} mA")
    assert rising == pytest.approx(0.6 / 28)
    assert falling == 0.0


# consistency of the written model

def test_consistent_model_gives_zero():
    results = consistency(model(), "typ")
    for result in results:
        print(f"{result.check} {result.where}: {result.value:.3e}")
    assert len(results) == 4 * 3 + 2
    assert all(result.value == pytest.approx(0.0, abs=1e-12) for result in results)
    assert set(figures(results, "ramp dV")) == {"rising into pulldown_ref", "falling into pullup_ref"}


@pytest.mark.parametrize("factor", [1.001, 0.999])
@pytest.mark.parametrize("check, bound_pct", [("end voltage", proof_ibis.END_VOLTAGE_BOUND_PCT),
                                              ("composite end", proof_ibis.COMPOSITE_END_BOUND_PCT),
                                              ("ramp dV", proof_ibis.RAMP_BOUND_PCT)])
def test_each_bound(check, bound_pct, factor):
    target = factor * bound_pct / 100
    item = model()
    wave = item.rising[0]
    if check == "end voltage":
        # |V_end - 1.071429| / (V_end - 0) = target
        wave.table.typ[-1] = HIGH / (1 - target)
    elif check == "composite end":
        # |I_end - 21.43 mA| / 40 mA = target
        wave.composite.typ[-1] = SUPPLY + target * PEAK
    else:
        item = model(ramp_rising=0.6 * HIGH * (1 + target))
    worst = worst_check(consistency(item, "typ"), check)
    print(f"{check}: {worst.percent:.5f} % into {worst.where}, bound {bound_pct} %")
    assert worst.where == "rising into pulldown_ref"
    assert worst.value == pytest.approx(target, rel=1e-6)
    assert (worst.percent > bound_pct) == (factor > 1)


def test_composite_time_one_point_off():
    item = model()
    item.falling[1].composite.time[2] += 1e-12
    worst = worst_check(consistency(item, "typ"), "composite time")
    print(f"composite time: {worst.value * 1e12:.4f} ps into {worst.where}")
    assert worst.where == "falling into pullup_ref"
    assert worst.value == pytest.approx(1e-12, rel=1e-3)


def test_composite_row_count_must_match():
    item = model()
    item.rising[1].composite = wave_table([0.0, 0.012, 0.0], TIME[[0, 1, 3]])
    with pytest.raises(ProofError, match=r"rising into pullup_ref: \[Composite Current\] has 3 rows, its waveform 4"):
        consistency(item, "typ")


def test_model_without_ramp_fails():
    item = model()
    item.ramp = None
    with pytest.raises(ProofError, match=r"has no \[Ramp\]"):
        consistency(item, "typ")


def test_waveform_without_composite_current_fails():
    item = model()
    item.falling[0].composite = None
    with pytest.raises(ProofError, match=r"falling into pulldown_ref: no \[Composite Current\]"):
        consistency(item, "typ")


def test_na_waveform_column_fails():
    item = model()
    item.rising[0].table.max = None
    print("typ still checks:", len(consistency(item, "typ")))
    with pytest.raises(ProofError, match="rising into pulldown_ref: the max column is NA"):
        consistency(item, "max")


def test_na_composite_column_fails():
    item = model()
    item.falling[1].composite.min = None
    with pytest.raises(ProofError, match=r"falling into pullup_ref \[Composite Current\]: the min column is NA"):
        consistency(item, "min")


def test_na_ramp_column_fails():
    item = model()
    item.ramp.falling = ((0.6 * HIGH, None, 0.6 * HIGH), (0.3e-9,) * 3)
    with pytest.raises(ProofError, match=r"\[Ramp\] falling: the min column is NA"):
        consistency(item, "min")


def test_model_without_waveforms_fails():
    item = model()
    item.rising, item.falling = [], []
    with pytest.raises(ProofError, match=r"has no \[Rising Waveform\] or \[Falling Waveform\]"):
        consistency(item, "typ")


def test_waveform_that_does_not_move_fails():
    item = model()
    item.falling[0].table.typ[:] = HIGH
    with pytest.raises(ProofError, match="the waveform does not move"):
        consistency(item, "typ")
    item = model()
    item.rising[1].composite.typ[:] = 0.0
    with pytest.raises(ProofError, match=r"\[Composite Current\] is zero"):
        consistency(item, "typ")


@pytest.mark.parametrize("name", [
    "Pulldown",
    "Pullup", "GND Clamp", "POWER Clamp"])
def test_model_without_an_iv_table_fails(name):
    item = model()
    del item.tables[name]
    with pytest.raises(ProofError, match=rf"has no \[{name}\]"):
        consistency(item, "typ")


@pytest.mark.parametrize("resistance, reference, fails", [(50.0 + 0.5e-9, 0.0, False), (50.0 + 2e-9, 0.0, True),
                                                          (50.0, 1e-10, False), (50.0, -2e-9, True),
                                                          (49.0, 0.0, True), (50.0, 0.9, True)])
def test_fixture_must_be_one_of_the_kit(resistance, reference, fails):
    item = model()
    wave = Waveform(resistance, (reference,) * 3, wave_table([0.0, 1.0, 1.0, 1.0]))
    print(f"{resistance!r} ohm to {reference} V")
    if fails:
        with pytest.raises(ProofError, match="no fixture of this kit"):
            fixture_name(item, wave, "typ")
    else:
        assert fixture_name(item, wave, "typ") == "pulldown_ref"


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_check_in_either_order(order):
    worse = Consistency("m", "typ", "ramp dV", "rising into pulldown_ref", 0.002)
    better = Consistency("m", "typ", "ramp dV", "falling into pullup_ref", 0.001)
    other = Consistency("m", "typ", "end voltage", "rising into pullup_ref", 0.5)
    results = [worse, other, better] if order == "worst first" else [better, other, worse]
    found = worst_check(results, "ramp dV")
    print(f"{order}: {found.where} {found.percent} %")
    assert found is worse
    with pytest.raises(ProofError, match="no composite end was checked"):
        worst_check(results, "composite end")


# C_comp split

def test_split_error_by_hand():
    # typ: (60 + 20.4 - 80) / 80 = 0.5 %; min: (52 + 18 - 70) / 70 = 0
    found = {column: split_error(model(), column) for column in ("typ", "min", "max")}
    print("split:", found)
    assert found["typ"] == pytest.approx(0.005)
    assert found["min"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pulldown, fails", [(20.8008e-15, True), (20.7992e-15, False)])
def test_split_bound(pulldown, fails):
    # (60 + 20.8008 - 80) / 80 = 1.001 %, (60 + 20.7992 - 80) / 80 = 0.999 %
    item = model()
    item.c_comp_pulldown = (pulldown, 18e-15, 22e-15)
    found = 100 * split_error(item, "typ")
    print(f"split {found:.5f} % against {proof_ibis.SPLIT_BOUND_PCT} %")
    assert found == pytest.approx(100 * (pulldown - 20e-15) / 80e-15)
    assert (found > proof_ibis.SPLIT_BOUND_PCT) == fails


def test_split_needs_every_capacitance():
    item = model()
    item.c_comp_pullup = None
    with pytest.raises(ProofError, match="no c_comp_pullup in the typ column"):
        split_error(item, "typ")
    item = model()
    item.c_comp_pulldown = (20e-15, None, 22e-15)
    with pytest.raises(ProofError, match="no c_comp_pulldown in the min column"):
        split_error(item, "min")
    item = model()
    item.c_comp = (0.0, 70e-15, 90e-15)
    with pytest.raises(ProofError, match="C_comp typ is 0.0"):
        split_error(item, "typ")


# waveform tables against direct edges

FINE = numpy.linspace(0.0, 3e-9, 301)


def bump(height, at):
    return height * numpy.clip(1 - numpy.abs(FINE - at) / (FINE[1] - FINE[0]), 0.0, None)


def direct_edges(item, pad_bumps=(), current_bumps=()):
    """Direct runs that pass through every row of the written tables, with bumps on the rising edge to 0 V"""
    edges = {}
    for kind, waves in (("rising", item.rising), ("falling", item.falling)):
        for wave in waves:
            load = fixture_name(item, wave, "typ")
            pad = numpy.interp(FINE, wave.table.time, wave.table.typ)
            vdd = numpy.interp(FINE, wave.composite.time, wave.composite.typ)
            if (load, kind) == ("pulldown_ref", "rising"):
                pad = pad + sum(bump(height, at) for height, at in pad_bumps)
                vdd = vdd + sum(bump(height, at) for height, at in current_bumps)
            edges[(load, kind)] = Edge(item.name, "tt_025C_1v80", load, kind, FINE, pad, {"vdd": vdd}, 1.5e-9)
    return edges


def misses_of(found, table):
    return {miss.where: miss for miss in found if miss.table == table}


@pytest.mark.parametrize("first, last", [(0.02, 0.01), (0.01, 0.02)])
def test_waveform_miss_at_a_midpoint(first, last):
    # bumps of first and last times the swing (1.071429 V) at the midpoints 0.25 ns and 1.5 ns
    item = model()
    edges = direct_edges(item, pad_bumps=((first * HIGH, 0.25e-9), (last * HIGH, 1.5e-9)))
    found = misses_of(waveform_misses(item, "typ", edges), "V-t")
    miss = found["rising into pulldown_ref"]
    print(f"V-t: {miss.percent:.4f} % at {miss.time * 1e9:.3f} ns, table {miss.model_value:.6f} V, "
          f"direct {miss.direct:.6f} V")
    assert miss.error == pytest.approx(max(first, last), rel=1e-6)
    assert miss.time == pytest.approx(0.25e-9 if first > last else 1.5e-9)
    # the table's midpoint is the mean of its rows: (0 + 0.6) / 2 or (1.0 + 1.071429) / 2
    assert miss.model_value == pytest.approx(0.3 if first > last else 0.5 * (1.0 + HIGH))
    assert miss.direct == pytest.approx(miss.model_value + max(first, last) * HIGH, rel=1e-6)
    assert all(other.error == pytest.approx(0.0, abs=1e-12) for where, other in found.items() if where != miss.where)


@pytest.mark.parametrize("first, last", [(-0.0012, 0.0008), (0.0008, -0.0012)])
def test_composite_miss_at_a_midpoint(first, last):
    # bumps of -1.2 mA and 0.8 mA at 0.25 ns and 1.5 ns, over the 40 mA peak: 3 % at the larger
    item = model()
    edges = direct_edges(item, current_bumps=((first, 0.25e-9), (last, 1.5e-9)))
    found = waveform_misses(item, "typ", edges)
    miss = misses_of(found, "I-t")["rising into pulldown_ref"]
    print(f"I-t: {miss.percent:.4f} % at {miss.time * 1e9:.3f} ns")
    assert miss.error == pytest.approx(0.03, rel=1e-6)
    assert miss.time == pytest.approx(0.25e-9 if abs(first) > abs(last) else 1.5e-9)
    assert len(found) == 8
    assert misses_of(found, "V-t")["rising into pulldown_ref"].error == pytest.approx(0.0, abs=1e-12)


def test_direct_run_must_cover_the_table():
    item = model()
    end = 0.5 * (TIME[-2] + TIME[-1])
    edges = direct_edges(item)
    short = edges[("pulldown_ref", "rising")]
    for stop, fails in ((end, False), (end - 1e-12, True)):
        time = numpy.linspace(0.0, stop, 151)
        edges[("pulldown_ref", "rising")] = Edge(item.name, "x", "pulldown_ref", "rising", time,
                                                 numpy.interp(time, FINE, short.pad),
                                                 {"vdd": numpy.interp(time, FINE, short.currents["vdd"])}, 1e-9)
        print(f"direct run to {stop * 1e9:.4f} ns, last midpoint {end * 1e9:.4f} ns")
        if fails:
            with pytest.raises(ProofError, match="the direct rising run into pulldown_ref does not cover the table"):
                waveform_misses(item, "typ", edges)
        else:
            waveform_misses(item, "typ", edges)


def test_direct_run_must_start_before_the_table():
    item = model()
    edges = direct_edges(item)
    for waves in (item.rising, item.falling):
        for wave in waves:
            wave.table.time -= 0.4e-9
            wave.composite.time -= 0.4e-9
    with pytest.raises(ProofError, match="does not cover the table"):
        print(waveform_misses(item, "typ", edges))


def test_waveform_misses_need_their_inputs():
    item = model()
    edges = direct_edges(item)
    del edges[("pullup_ref", "falling")]
    with pytest.raises(ProofError, match="no direct run of the falling edge into pullup_ref"):
        waveform_misses(item, "typ", edges)
    item = model()
    item.rising[1].composite = None
    with pytest.raises(ProofError, match="rising into pullup_ref has no I-t table"):
        waveform_misses(item, "typ", direct_edges(model()))
    item = model()
    item.falling[0].table.typ = None
    with pytest.raises(ProofError, match="falling into pulldown_ref V-t: the typ column is NA"):
        waveform_misses(item, "typ", direct_edges(model()))


# interpolation against direct operating points

ON = State(1.8, 0.0, 0.45, 0, 1)
OFF = State(1.8, 0.0, 0.45, 0, 0)
CLAMPS = State(1.8, 0.0, -0.9, 0, 0)


def test_interpolation_misses_by_hand():
    checks = [Check("Pulldown", 0.45, (ON, OFF), 0.0135, 0.06),
              Check("GND Clamp + POWER Clamp", -0.9, (CLAMPS,), -0.0101, 0.2)]
    currents = {ON: 0.0140, OFF: 0.0004, CLAMPS: -0.0100}
    found = interpolation_misses(checks, currents)
    # pulldown: direct 14.0 - 0.4 = 13.6 mA, |13.5 - 13.6| / 13.6 = 0.7353 %; clamps: |-10.1 + 10.0| / 10.0 = 1 %
    for miss in found:
        print(f"{miss.table} at {miss.voltage} V: table {miss.model_value}, direct {miss.direct}, {miss.percent:.4f} %")
    assert found[0].direct == pytest.approx(0.0136)
    assert found[0].error == pytest.approx(0.1 / 13.6)
    assert found[1].direct == -0.0100
    assert found[1].error == pytest.approx(0.01)
    assert proof_ibis.worst(found) is found[1]


@pytest.mark.parametrize("direct, expected", [(0.0, 0.0101 / 0.0002), (0.0003, 0.0098 / 0.0003)])
def test_interpolation_miss_floor_is_a_thousandth_of_the_largest(direct, expected):
    # |I_table - I_direct| / max(|I_direct|, 0.001 * 0.2 A)
    found = interpolation_misses([Check("GND Clamp + POWER Clamp", 0.2, (CLAMPS,), 0.0101, 0.2)], {CLAMPS: direct})
    print(f"direct {direct}: {found[0].error:.4f}")
    assert found[0].error == pytest.approx(expected)


def test_interpolation_miss_without_a_direct_current_fails():
    with pytest.raises(ProofError):
        interpolation_misses([Check("Pulldown", 0.45, (ON, OFF), 0.0135, 0.06)], {ON: 0.0140})


# table rows at the fixture's operating points

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)
GRID = iv.table_grid(1.95)


def columns(pullup, pulldown):
    return {"Pulldown": GRID / pulldown, "Pullup": -GRID / pullup, "GND Clamp": 0 * GRID, "POWER Clamp": 0 * GRID}


def test_fixture_rows_by_hand():
    # pullup 34 ohm into 50 ohm to 0 V: PAD 1.071429 V, so 1.070 and 1.075 V, or 0.730 and 0.725 V below VDD;
    # pulldown 32 ohm into 50 ohm to 1.8 V: PAD 1.8 * 32 / 82 = 0.702439 V, so 0.700 and 0.705 V
    found = iv.fixture_rows(CORNER, 1.95, columns(34.0, 32.0), 50.0)
    print("rows:", found)
    assert found["Pullup"] == pytest.approx([0.725, 0.73])
    assert found["Pulldown"] == pytest.approx([0.7, 0.705])


def test_fixture_rows_with_an_operating_point_on_the_grid():
    # 40 ohm into 50 ohm: the pullup puts PAD at 1.0 V (0.8 V below VDD), the pulldown at 0.8 V
    found = iv.fixture_rows(CORNER, 1.95, columns(40.0, 40.0), 50.0)
    print("rows:", found)
    assert min(abs(value - 0.8) for value in found["Pullup"]) < 1e-9
    assert min(abs(value - 0.8) for value in found["Pulldown"]) < 1e-9


def test_fixture_rows_need_one_operating_point():
    table = columns(34.0, 34.0)
    table["Pullup"] = numpy.full(GRID.size, 1e-3)
    with pytest.raises(MeasureError, match="Pullup into 50.0 ohm at tt_025C_1v80 has 0 operating points"):
        iv.fixture_rows(CORNER, 1.95, table, 50.0)
    table = columns(34.0, 34.0)
    # a flat 10.33 mA from 1.0 to 1.4 V adds two more crossings, near 1.0 V and at 1.2835 V; the balance
    # rises through zero twice of the three
    table["Pulldown"] = numpy.where((GRID > 1.0) & (GRID < 1.4), 0.01033, GRID / 34.0)
    with pytest.raises(MeasureError, match="Pulldown into 50.0 ohm at tt_025C_1v80 has 2 operating points"):
        iv.fixture_rows(CORNER, 1.95, table, 50.0)
