"""Device tables of the gate-driven model"""

import numpy
import pytest

from essotables.engine.kit import ROOT, find_kit
from essotables.engine.pool import Point, batch_run
from essotables.measure.dc import MeasureError
from essotables.measure.devices import FREQUENCY, UNSEEN_BOUND_PCT, Grid, capacitance, charge_of, unseen
from essotables.measure.roles import ROLES, find_roles
from essotables.parts import Measured
from essotables.playback import gate
from essotables.table import Table

CELL = "esso_driver_1v8"
CORNER = "tt_025C_1v80"

# a capacitance line from 1 pF at -1 V to 3 pF at +1 V, and its charge from 0 V, 2 v + v ** 2 / 2 in pC
LINE_VOLTAGE = [-1.0, -0.5, 0.0, 0.5, 1.0]
LINE_CAPACITANCE = [1e-12, 1.5e-12, 2e-12, 2.5e-12, 3e-12]

# small tables on a 0.5 V grid, corners all different; current in mA and charges in pC
GATE = [0.0, 0.5, 1.0]
DRAIN = [0.0, 0.5, 1.0, 1.5]
VALUES = {
    "current": [[0.0, 1.0, 2.0, 4.0],
                [0.5, 2.0, 5.0, 8.0],
                [1.0, 3.0, 7.0, 10.0]],
    "gate_charge": [[-2.0, -1.0, 0.0, 1.0],
                    [0.0, 1.0, 3.0, 4.0],
                    [1.5, 2.0, 4.0, 6.0]],
    "drain_charge": [[-1.0, 1.0, 3.0, 5.0],
                     [-2.0, -0.5, 1.0, 2.5],
                     [-3.0, -2.0, -1.0, 0.0]],
}
UNITS = {"current": 1e-3, "gate_charge": 1e-12, "drain_charge": 1e-12}

# full scale of each: largest current, range of a charge
SCALES = {"current": 10.0, "gate_charge": 8.0, "drain_charge": 8.0}

# cells of the centres: the first, and the last of both axes
FIRST = (0, 0)
LAST = (1, 2)

# direct point of an output device, near which the centre of a table cell is taken
DIRECT_POINT = (1.5, 0.6)
DIRECT_BOUND = 0.01


def centres() -> Grid:
    return Grid(numpy.array(GATE), numpy.array(DRAIN), 0.5, 1.0).centres


def tables(flat: tuple[str, str] | None = None, short: str | None = None) -> dict:
    """The same tables for every role, one of them flat or one short of the last drain column"""
    found = {}
    for role in ROLES:
        found[role] = {}
        for name, values in VALUES.items():
            values = numpy.array(values) * UNITS[name]
            drain = numpy.array(DRAIN)
            if (role, name) == flat:
                values = numpy.full_like(values, 0.0 if name == "current" else 2e-12)
            if role == short:
                values, drain = values[:, :-1], drain[:-1]
            found[role][name] = (numpy.array(GATE), drain, values)
    return found


def direct(misses: dict[tuple[str, str, tuple[int, int]], float]) -> dict:
    """The tables' own values at the centres, the mean of each cell's corners, some moved by a miss in table units"""
    found = {}
    for role in ROLES:
        found[role] = {}
        for name, values in VALUES.items():
            values = numpy.array(values)
            centre = 0.25 * (values[:-1, :-1] + values[:-1, 1:] + values[1:, :-1] + values[1:, 1:])
            for (miss_role, miss_name, cell), miss in misses.items():
                if (miss_role, miss_name) == (role, name):
                    centre[cell] += miss
            found[role][name] = centre * UNITS[name]
    return found


def worst_of(found: list, role: str, name: str):
    (miss,) = [miss for miss in found if (miss.role, miss.table) == (role, name)]
    return miss


def test_grid_on_one_lattice():
    print("grid: 1.95 V span, 60 mV step, both axes on one lattice, ends as the ranges say")
    grid = Grid.of(1.95, 0.06)
    for axis in (grid.gate, grid.drain):
        numpy.testing.assert_allclose(axis / 0.06, numpy.round(axis / 0.06), atol=1e-9)
        numpy.testing.assert_allclose(numpy.diff(axis), 0.06, atol=1e-9)

    # -0.2925 V down to -0.30 V, 2.34 V on the lattice, -0.585 V down to -0.60 V, 2.4375 V up to 2.46 V
    assert (grid.gate[0], grid.gate[-1]) == (-0.3, 2.34)
    assert (grid.drain[0], grid.drain[-1]) == (-0.6, 2.46)
    assert (grid.gate.size, grid.drain.size) == (45, 52)


def test_grid_ends_on_the_lattice():
    print("grid: 3.6 V span, 30 mV step, range ends that fall on the lattice are the axis ends")
    grid = Grid.of(3.6, 0.03)
    assert (grid.gate[0], grid.gate[-1]) == (-0.54, 4.32)
    assert (grid.drain[0], grid.drain[-1]) == (-1.08, 4.5)


def test_centres_off_the_grid():
    print("grid: centres off the grid in both axes, one fewer, the last interval included")
    grid = Grid.of(1.95, 0.06)
    middle = grid.centres
    for axis, between in ((grid.gate, middle.gate), (grid.drain, middle.drain)):
        assert between.size == axis.size - 1
        assert numpy.min(numpy.abs(between[:, None] - axis[None, :])) == pytest.approx(0.03, abs=1e-9)
        assert between[0] == pytest.approx(axis[0] + 0.03, abs=1e-12)
        assert between[-1] == pytest.approx(axis[-1] - 0.03, abs=1e-12)
    assert middle.step == grid.step and middle.span == grid.span


@pytest.mark.parametrize("span, step", [(1.95, 0.0), (0.0, 0.06), (1.95, -0.06)])
def test_grid_needs_a_step_and_a_span(span, step):
    print(f"grid: span {span} V, step {step} V fails")
    with pytest.raises(MeasureError, match="positive step and span"):
        Grid.of(span, step)


def test_charge_at_samples_and_zero():
    print("charge: linear capacitance, hand values at interior samples and exactly 0 at 0 V")
    # 2 v + v ** 2 / 2: 1.125 pC at 0.5 V, -0.875 pC at -0.5 V
    found = charge_of(LINE_VOLTAGE, LINE_CAPACITANCE, numpy.array([0.5, -0.5, 0.0]))
    numpy.testing.assert_allclose(found[:2], [1.125e-12, -0.875e-12], rtol=1e-12)
    assert found[2] == 0.0
    assert charge_of(LINE_VOLTAGE, LINE_CAPACITANCE, 0.0) == 0.0


def test_charge_between_samples():
    print("charge: linear capacitance, hand value at -0.75 V between two samples")
    # 2 (-0.75) + 0.75 ** 2 / 2
    assert float(charge_of(LINE_VOLTAGE, LINE_CAPACITANCE, -0.75)) == pytest.approx(-1.21875e-12, rel=1e-9, abs=0)


def test_charge_beyond_the_samples():
    print("charge: beyond the samples it grows at the end capacitance")
    # 2.5 pC at 1 V and 3 pF on; -1.5 pC at -1 V and 1 pF below
    found = charge_of(LINE_VOLTAGE, LINE_CAPACITANCE, numpy.array([1.5, 2.0, -1.5, -2.0]))
    numpy.testing.assert_allclose(found, [4.0e-12, 5.5e-12, -2.0e-12, -2.5e-12], rtol=1e-12)


@pytest.mark.parametrize("voltage, values", [
    ([0.0, 1.0, 0.5], [1e-12, 1e-12, 1e-12]),
    ([0.0, 1.0, 1.0], [1e-12, 1e-12, 1e-12]),
    ([0.0, 0.5, 1.0], [1e-12, 1e-12]),
    ([0.0], [1e-12]),
])
def test_charge_needs_an_increasing_line(voltage, values):
    print(f"charge: {len(values)} capacitances at {voltage} V fail")
    with pytest.raises(MeasureError, match="two increasing voltages"):
        charge_of(voltage, values, 0.5)


def test_capacitance_of_each_polarity():
    print("capacitance: 1 fF from the meter current, its sign by polarity")
    vectors = {"vpullup_g#branch": numpy.array([complex(0.0, 2 * numpy.pi * FREQUENCY * 1e-15)])}
    assert capacitance(vectors, "vpullup_g#branch", "n", "devices.drain.0") == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert capacitance(vectors, "vpullup_g#branch", "p", "devices.drain.0") == pytest.approx(-1e-15, rel=1e-12, abs=0)


def test_capacitance_needs_one_value():
    print("capacitance: a missing vector or two values fail")
    with pytest.raises(MeasureError, match="devices.drain.3 holds no single value of vpullup_d#branch"):
        capacitance({}, "vpullup_d#branch", "n", "devices.drain.3")
    with pytest.raises(MeasureError, match="no single value"):
        capacitance({"vpullup_d#branch": numpy.array([1j, 1j])}, "vpullup_d#branch", "n", "devices.drain.3")


def test_unseen_worst_by_hand():
    print("unseen: worst point and percent of each table, in the last cell of both axes")
    misses = {
        ("pullup", "current", LAST): -0.3,
        ("pullup", "current", FIRST): 0.2,
        ("pullup", "gate_charge", LAST): 0.12,
        ("pullup", "gate_charge", FIRST): -0.08,
        ("pullup", "drain_charge", LAST): -0.04,
        ("pullup", "drain_charge", (0, 1)): 0.02,
    }
    found = unseen(tables(), centres(), direct(misses))
    assert len(found) == len(ROLES) * len(VALUES)

    # last cell, centre 0.75 V by 1.25 V: corners 5, 8, 7, 10 mA; 3, 4, 4, 6 pC; 1, 2.5, -1, 0 pC
    expected = {"current": (7.5e-3, 7.2e-3, 3.0),
                "gate_charge": (4.25e-12, 4.37e-12, 1.5),
                "drain_charge": (0.625e-12, 0.585e-12, 0.5)}
    for name, (value, straight, percent) in expected.items():
        miss = worst_of(found, "pullup", name)
        assert (miss.gate, miss.drain) == (0.75, 1.25), name
        assert miss.value == pytest.approx(value, rel=1e-12, abs=0), name
        assert miss.direct == pytest.approx(straight, rel=1e-12, abs=0), name
        assert miss.percent == pytest.approx(percent, rel=1e-9, abs=0), name
    for role in ROLES[1:]:
        assert all(miss.percent < 1e-9 for miss in found if miss.role == role), role


@pytest.mark.parametrize("bigger", ["pullup", "pulldown"])
def test_unseen_worst_of_each_role(bigger):
    smaller = "pulldown" if bigger == "pullup" else "pullup"
    print(f"unseen: two roles, the bigger miss in the {bigger}, each role's worst its own")
    misses = {(bigger, "current", LAST): 0.3, (smaller, "current", FIRST): -0.1}
    found = unseen(tables(), centres(), direct(misses))
    big, small = worst_of(found, bigger, "current"), worst_of(found, smaller, "current")
    assert (big.gate, big.drain, big.percent) == (0.75, 1.25, pytest.approx(3.0, rel=1e-9, abs=0))
    assert (small.gate, small.drain, small.percent) == (0.25, 0.25, pytest.approx(1.0, rel=1e-9, abs=0))
    assert big.direct == pytest.approx(7.8e-3, rel=1e-12, abs=0)
    assert small.direct == pytest.approx(0.775e-3, rel=1e-12, abs=0)


def test_unseen_needs_cover():
    print("unseen: a table short of the last centre fails")
    with pytest.raises(MeasureError, match="pulldown_driver_n current table does not cover"):
        unseen(tables(short="pulldown_driver_n"), centres(), direct({}))


def test_unseen_needs_finite_direct_values():
    print("unseen: a NaN among the direct values fails")
    found = direct({})
    found["pulldown"]["gate_charge"][LAST] = numpy.nan
    with pytest.raises(MeasureError, match="direct pulldown gate_charge does not fill"):
        unseen(tables(), centres(), found)


@pytest.mark.parametrize("name", ["current", "drain_charge"])
def test_unseen_needs_a_scale(name):
    print(f"unseen: a flat {name} table has no scale and fails")
    with pytest.raises(MeasureError, match=f"pullup_driver_p {name} table is flat"):
        unseen(tables(flat=("pullup_driver_p", name)), centres(), direct({}))


@pytest.mark.parametrize("past, above", [(0.001, True), (-0.001, False)])
def test_unseen_at_the_bound(past, above):
    percent = UNSEEN_BOUND_PCT + past
    print(f"unseen: a worst miss of {percent:.3f} % reads {'above' if above else 'below'} the "
          f"{UNSEEN_BOUND_PCT} % bound")
    miss = percent / 100 * SCALES["current"]
    found = unseen(tables(), centres(), direct({("pulldown", "current", LAST): miss}))
    worst = max(found, key=lambda item: item.percent)
    assert (worst.role, worst.table, worst.gate, worst.drain) == ("pulldown", "current", 0.75, 1.25)
    assert worst.percent == pytest.approx(percent, rel=1e-9, abs=0)
    assert (worst.percent > UNSEEN_BOUND_PCT) is above
    assert (Measured(worst.percent, "").ratio("gate_devices_pct") > 1.0) is above


def direct_current(line: str, polarity: str, gate_source: float, drain_source: float, folder) -> float:
    """Drain current of one instance line at an operating point, in the frame of an n device"""
    sign = 1.0 if polarity == "n" else -1.0
    deck = "\n".join([
        "* one output device at a direct operating point",
        f".lib {find_kit().model_library} tt",
        ".temp 25",
        f"vgate g 0 {sign * gate_source!r}",
        f"vdrain d 0 {sign * drain_source!r}",
        line,
        ".end",
    ])
    found = batch_run(deck, Point((), "op", ("vdrain#branch",), 1), folder)
    # the meter's branch current runs into its positive node, out of the drain
    return -sign * float(found["vdrain#branch"][0])


@pytest.mark.parametrize("role", ["pullup", "pulldown"])
def test_output_table_against_ngspice(role, tmp_path):
    path = gate.measured_path(CELL, CORNER)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'essotables build' first")
    x, y, values = gate.read_device(path, role)["current"]
    table = Table([x, y], values, names=["Vgs", "Vds"])

    # centre of the cell that holds the point
    column = int(numpy.searchsorted(x, DIRECT_POINT[0], side="right")) - 1
    row = int(numpy.searchsorted(y, DIRECT_POINT[1], side="right")) - 1
    gate_source, drain_source = float(x[column] + x[column + 1]) / 2, float(y[row] + y[row + 1]) / 2
    assert numpy.min(numpy.abs(x - gate_source)) > 1e-3 and numpy.min(numpy.abs(y - drain_source)) > 1e-3
    print(f"{CELL} at {CORNER}: {role} table at Vgs {gate_source:.4g} V, Vds {drain_source:.4g} V against ngspice -b")

    # the instance line of the netlist, source and body at 0
    device = find_roles((ROOT / "cells" / f"{CELL}.spice").read_text(), CELL).devices[role]
    looked_up = table(gate_source, drain_source)
    straight = direct_current(device.line("d", "g", "0", "0"), device.polarity, gate_source, drain_source,
                              tmp_path / "direct")
    print(f"  table {looked_up * 1e3:.5g} mA, direct {straight * 1e3:.5g} mA")
    assert straight > 0.0
    assert abs(looked_up - straight) <= DIRECT_BOUND * abs(straight)

    # a factor of 2 would miss
    for factor in (0.5, 2.0):
        assert abs(looked_up - factor * straight) > 20 * DIRECT_BOUND * abs(straight), factor

    # drain and source exchanged: with the body held at 0 the device is the same, so the body goes with the source
    exchanged = direct_current(device.line("0", "g", "d", "0"), device.polarity, gate_source, drain_source,
                               tmp_path / "exchanged")
    assert exchanged == pytest.approx(straight, rel=1e-6, abs=0)
    swapped = direct_current(device.line("0", "g", "d", "d"), device.polarity, gate_source, drain_source,
                             tmp_path / "swapped")
    print(f"  drain and source exchanged {exchanged * 1e3:.5g} mA, with the body on the source {swapped * 1e3:.5g} mA")
    assert abs(looked_up - swapped) > 10 * DIRECT_BOUND * abs(straight)

    # the table read as a model with drain and source swapped would see Vgd and -Vds, held at the table's edge
    # as table2D holds them, and reverse the current
    reversed_current = -table(numpy.clip(gate_source - drain_source, x[0], x[-1]),
                              numpy.clip(-drain_source, y[0], y[-1]))
    print(f"  the table read with drain and source swapped {reversed_current * 1e3:.5g} mA")
    assert abs(reversed_current - straight) > 5 * DIRECT_BOUND * abs(straight)
