"""Three-state capacitance and its split"""

import re

import numpy
import pytest

from essotables.characterise import SHAPE, _spread
from essotables.engine.kit import Corner
from essotables.measure import offcap
from essotables.measure.dc import TIED, MeasureError
from essotables.measure.edge import meters
from essotables.measure.offcap import Capacitance

CELL = "esso_driver_1v8"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)
STEP = 5e-12
TIME = numpy.arange(1221) * STEP


def ramp(top=1.8, back=0.0, total=80e-15, pullup=60e-15, pulldown=20e-15):
    """PAD ramped into an ideal capacitor whose charge returns through VDD and VSS in the given parts

    Each PAD ramp starts one step after its shape time, so that both integration ends sit on flat PAD. The
    currents are C dV/dt by central differences, whose trapezoidal integral is then exactly C times the swing.
    """
    knots = numpy.array([0.0, SHAPE.ramp_start + STEP, SHAPE.ramp_top + STEP, SHAPE.ramp_fall + STEP,
                         SHAPE.ramp_end + STEP, TIME[-1]])
    pad = numpy.interp(TIME, knots, [0.0, 0.0, top, top, back, back])
    slope = numpy.gradient(pad, STEP)
    names = meters(CELL)
    return {
        "time": TIME,
        f"v({CELL}_pad)": pad,
        names["fixture"]: total * slope,
        names["vdd"]: -pullup * slope,
        names["vss"]: -pulldown * slope,
        names["a"]: numpy.zeros(TIME.size),
        names["en"]: numpy.zeros(TIME.size),
    }


def test_capacitance_of_an_ideal_capacitor_by_hand():
    # 80 fF whose charge returns 60 fF through VDD and 20.4 fF through VSS: (60 + 20.4 - 80) / 80 = 0.5 %
    found = offcap.reduce(CELL, CORNER, SHAPE, ramp(pulldown=20.4e-15))
    print(f"C_comp {found.total * 1e15:.6f} fF, pullup {found.pullup * 1e15:.6f} fF, "
          f"pulldown {found.pulldown * 1e15:.6f} fF, split {100 * found.split_error:.6f} %, swing {found.swing} V")
    assert found.total == pytest.approx(80e-15, rel=1e-9)
    assert found.pullup == pytest.approx(60e-15, rel=1e-9)
    assert found.pulldown == pytest.approx(20.4e-15, rel=1e-9)
    assert found.swing == pytest.approx(1.8)
    assert found.split_error == pytest.approx(0.005, rel=1e-6)


def test_split_error_by_hand():
    # (52 + 17.3 - 70) / 70 = -1 %
    found = Capacitance(70e-15, 52e-15, 17.3e-15, 1.8).split_error
    print(f"split {100 * found:.6f} %")
    assert found == pytest.approx(-0.01)


@pytest.mark.parametrize("top, fails", [(0.9 * 1.8 * (1 - 1e-4), True), (0.9 * 1.8 * (1 + 1e-4), False)])
def test_ramp_must_reach_nine_tenths_of_vcc(top, fails):
    vectors = ramp(top=top)
    print(f"PAD top {top:.6f} V against {0.9 * 1.8:.6f} V")
    if fails:
        with pytest.raises(MeasureError, match="not through the ramp of 1.8 V"):
            offcap.reduce(CELL, CORNER, SHAPE, vectors)
    else:
        assert offcap.reduce(CELL, CORNER, SHAPE, vectors).total == pytest.approx(80e-15, rel=1e-9)


@pytest.mark.parametrize("back, fails", [(1.001e-3 * 1.8, True), (-1.001e-3 * 1.8, True),
                                         (0.999e-3 * 1.8, False), (-0.999e-3 * 1.8, False)])
def test_ramp_must_come_back_within_a_thousandth_of_vcc(back, fails):
    vectors = ramp(back=back)
    print(f"PAD back to {back * 1e3:.4f} mV")
    if fails:
        with pytest.raises(MeasureError, match="not through the ramp"):
            offcap.reduce(CELL, CORNER, SHAPE, vectors)
    else:
        offcap.reduce(CELL, CORNER, SHAPE, vectors)


def test_capacitance_must_be_positive():
    with pytest.raises(MeasureError, match="three-state capacitance is -8"):
        offcap.reduce(CELL, CORNER, SHAPE, ramp(total=-80e-15))


@pytest.mark.parametrize("name", ["time", f"v({CELL}_pad)", *(meters(CELL)[terminal] for terminal in
                                                                ("fixture", "vdd", "vss"))])
def test_reduce_needs_every_vector(name):
    vectors = ramp()
    del vectors[name]
    with pytest.raises(MeasureError, match=re.escape(f"holds no {name}")):
        offcap.reduce(CELL, CORNER, SHAPE, vectors)


def test_point_ramps_a_tied_pad_with_en_low():
    found = offcap.point([CELL], CORNER, SHAPE)
    alters = dict(found.alters)
    print(found.analysis, alters)
    assert found.analysis == "tran 5e-12 6.1e-09 0 5e-12"
    assert (alters["vfixramp"], alters["vfixdc"], alters["vselen"], alters["vsela0"]) == (1.8, 0.0, 0.0, 0.0)
    assert alters[f"r{CELL}_fix"] == TIED
    assert found.vectors[0] == "time" and f"v({CELL}_pad)" in found.vectors


# C_comp triples

@pytest.mark.parametrize("values, expected", [
    ({"typ": 80.0, "min": 70.0, "max": 90.0}, (80.0, 70.0, 90.0)),
    ({"typ": 80.0, "min": 90.0, "max": 70.0}, (80.0, 70.0, 90.0)),
    ({"typ": 95.0, "min": 70.0, "max": 90.0}, (95.0, 70.0, 95.0)),
    ({"typ": 65.0, "min": 70.0, "max": 90.0}, (65.0, 65.0, 90.0)),
])
def test_spread_takes_the_least_and_greatest_of_every_column(values, expected):
    found = _spread(values)
    print(values, "->", found)
    assert found == expected
