"""esso_driver_1v8 through the binding and through ngspice -b"""

import numpy
import pytest

from essotables.characterise import LIBRARIES, SHAPE
from essotables.engine.decks import group_deck, project_header, project_netlist
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.pool import Job, batch_run
from essotables.measure import edge, iv, isso
from essotables.measure.dc import current_into_pad, index_of

CELL = "esso_driver_1v8"
CELLS = LIBRARIES["esso_io_1v8"]


@pytest.fixture(scope="module")
def typical(built_runs):
    kit = find_kit()
    corners = read_corners()
    span = max(corner.vdd for corner in corners)
    corner = corners[0]

    # read the build's runs of both 1.8 V drivers, which went through the binding
    deck = group_deck("esso_io_1v8", corner, CELLS, project_header(kit, corner), project_netlist(CELLS), SHAPE)
    points = {"iv": iv.points(CELLS, corner, span)["iv.low"], "isso": isso.points(CELLS, corner, span)["isso_pd.on"]}
    return corner, span, deck, points, built_runs(Job("second_path", deck, points))


@pytest.mark.parametrize("kind", ["iv", "isso"])
def test_batch_ngspice_gives_the_binding_value(tmp_path, typical, kind):
    corner, span, deck, points, binding = typical
    batch = batch_run(deck, points[kind], tmp_path)
    voltages = iv.pad_grid(corner, span) if kind == "iv" else isso.offset_grid(span)
    at = index_of(voltages, 0.9 if kind == "iv" else 0.1)
    mine = current_into_pad(CELL, binding[kind], voltages)[at]
    theirs = current_into_pad(CELL, batch, voltages)[at]
    print(f"{kind}: binding {mine:.9e} A, ngspice -b {theirs:.9e} A")
    assert abs(mine - theirs) <= 1e-6 * abs(theirs)


def test_pulldown_resistance_by_hand(typical):
    corner, span, _, _, binding = typical
    voltages = iv.pad_grid(corner, span)
    current = current_into_pad(CELL, binding["iv"], voltages)[index_of(voltages, 0.9)]
    # 0.9 V over a 34 ohm pulldown is 26.5 mA; the enabled current includes the pA of leakage
    print(f"pulldown at 0.9 V: {current * 1e3:.3f} mA, {0.9 / current:.2f} ohm")
    assert 0.9 / current == pytest.approx(34.0, rel=0.06)


def test_batch_ngspice_gives_the_binding_edge(tmp_path, built_runs):
    kit = find_kit()
    corner = read_corners()[0]

    # read the build's run of the edge, and run its deck and point through ngspice -b
    deck = group_deck("esso_io_1v8", corner, CELLS, project_header(kit, corner), project_netlist(CELLS), SHAPE)
    point = edge.points(CELLS, corner, SHAPE)["edge.pulldown_ref.rising"]
    mine = edge.reduce(CELL, corner, "pulldown_ref", "rising", built_runs(Job("second_path_edge", deck,
                                                                              {"edge": point}))["edge"])
    theirs = edge.reduce(CELL, corner, "pulldown_ref", "rising", batch_run(deck, point, tmp_path))

    # PAD voltage, VDD current and the 20 % to 80 % time of the same edge by both paths
    times = numpy.linspace(0.0, mine.window, 11)
    swing = mine.end_voltage - mine.start_voltage
    peak = numpy.max(numpy.abs(mine.currents["vdd"]))
    voltage = numpy.abs(numpy.interp(times, mine.time, mine.pad) - numpy.interp(times, theirs.time, theirs.pad))
    current = numpy.abs(numpy.interp(times, mine.time, mine.currents["vdd"])
                        - numpy.interp(times, theirs.time, theirs.currents["vdd"]))
    low, high = edge.transition_time(mine)
    batch_low, batch_high = edge.transition_time(theirs)
    print(f"binding: 20-80 % in {(high - low) * 1e12:.4f} ps, window {mine.window * 1e9:.4f} ns; ngspice -b: "
          f"{(batch_high - batch_low) * 1e12:.4f} ps, {theirs.window * 1e9:.4f} ns; largest differences "
          f"{voltage.max():.3e} V and {current.max():.3e} A")
    assert voltage.max() <= 1e-6 * swing and current.max() <= 1e-6 * peak
    assert (batch_high - batch_low) == pytest.approx(high - low, rel=1e-6)
