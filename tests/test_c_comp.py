"""C_comp against a second method, the imaginary part of the PAD admittance"""

import numpy
import pytest

from essotables.characterise import SHAPE
from essotables.engine.decks import group_deck, project_header, project_netlist
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.pool import Job, Point, run_jobs
from essotables.measure import offcap
from essotables.measure.dc import State, pad_current

CELL = "esso_driver_1v8"
FREQUENCY = 100e6
BIASES = 13


def test_c_comp_equals_the_ac_capacitance_averaged_over_the_swing():
    kit = find_kit()
    corner = read_corners("esso_io_1v8")[0]
    deck = group_deck("esso_io_1v8", corner, [CELL], project_header(kit, corner), project_netlist([CELL]), SHAPE)

    # EN low, PAD tied to a DC level with 1 V of AC on it, at evenly spaced levels from 0 to Vcc
    biases = numpy.linspace(0.0, corner.vdd, BIASES)
    points = {f"ac.{number}": Point(State(corner.vdd, 0.0, float(bias), 0, 0).fixture().alters([CELL]),
                                    f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}", ("frequency", pad_current(CELL)), 1)
              for number, bias in enumerate(biases)}
    points["offcap"] = offcap.point([CELL], corner, SHAPE)
    results, _ = run_jobs([Job("c_comp", deck, points)], workers=1, cache=None)
    vectors = results["c_comp"]

    # capacitive where the susceptance dwarfs the conductance
    admittance = numpy.array([complex(vectors[f"ac.{number}"][pad_current(CELL)][0]) for number in range(BIASES)])
    print("admittance (S):", admittance)
    assert numpy.all(admittance.imag > 100 * numpy.abs(admittance.real))
    capacitance = admittance.imag / (2 * numpy.pi * FREQUENCY)

    # charge over swing is the integral of C(V) over the swing, divided by it
    averaged = float(numpy.trapezoid(capacitance, biases) / corner.vdd)
    ramp = offcap.reduce(CELL, corner, SHAPE, vectors["offcap"])
    print(f"C(V) from {capacitance.min() * 1e15:.2f} to {capacitance.max() * 1e15:.2f} fF; averaged "
          f"{averaged * 1e15:.3f} fF, C_comp from the ramp {ramp.total * 1e15:.3f} fF")
    assert ramp.total == pytest.approx(averaged, rel=0.05)
