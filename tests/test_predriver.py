"""Replayed inputs and the rest of the pre-driver"""

import numpy
import pytest

from essotables.measure.dc import MeasureError
from essotables.measure.predriver import (KINDS, SCALES, RateFit, Run, crossing, fit_rate, fixture, levels, moved,
                                          rate_at, rest_current, wave)

# replayed inputs an edge moves, each with whether it rises, and the fixture its output moves through
MOVED = {
    "a_rise": {"pullup": True, "pulldown": True},
    "a_fall": {"pullup": False, "pulldown": False},
    "a_rise_off": {},
    "a_fall_off": {},
    "en_rise_high": {"pullup": True},
    "en_fall_high": {"pullup": False},
    "en_rise_low": {"pulldown": False},
    "en_fall_low": {"pulldown": True},
}
FIXTURES = {
    "a_rise": "pulldown_ref",
    "a_fall": "pullup_ref",
    "a_rise_off": "pulldown_ref",
    "a_fall_off": "pulldown_ref",
    "en_rise_high": "pulldown_ref",
    "en_fall_high": "pulldown_ref",
    "en_rise_low": "pullup_ref",
    "en_fall_low": "pulldown_ref",
}

# time from the input's crossing, as the runs give it
TIME = numpy.round(numpy.arange(-500, 4501, 2) * 1e-12, 15)
FINE_TIME = numpy.round(numpy.arange(-500, 4501, 1) * 1e-12, 15)

# replayed inputs: delay and time constant
DELAY = 20e-12
TAU = 100e-12
SLOW_TAU = 600e-12

# rest current: a pulse of 1 mA peak at 100 ps and a 10 fC triangle before the crossing
PEAK = 1e-3
EARLY = ([-300e-12, -200e-12, -100e-12], [0.0, 1e-4, 0.0])
EARLY_CHARGE = 10e-15
FINAL = 2e-6


def share(time: numpy.ndarray, delay: float = DELAY, tau: float = TAU) -> numpy.ndarray:
    return numpy.where(time > delay, 1.0 - numpy.exp(-numpy.maximum(time - delay, 0.0) / tau), 0.0)


def pulse(time: numpy.ndarray) -> numpy.ndarray:
    """PEAK (t / TAU) exp(1 - t / TAU) after the crossing, the early triangle before it; its charge PEAK TAU e"""
    after = numpy.maximum(time, 0.0) / TAU
    return PEAK * after * numpy.exp(1.0 - after) + numpy.interp(time, *EARLY, left=0.0, right=0.0)


def run(time: numpy.ndarray, value: numpy.ndarray, scale: float = 1.0, current: numpy.ndarray | None = None) -> Run:
    current = numpy.zeros_like(time) if current is None else current
    return Run("a_rise", scale, "pulldown_ref", time, {"pullup": value, "pulldown": value},
               {"vdd": current, "vss": numpy.zeros_like(time)})


def test_levels():
    print("levels: the pullup input follows A and EN, the pulldown input A or not EN")
    assert levels(0, 0) == {"pullup": 0, "pulldown": 1}
    assert levels(1, 0) == {"pullup": 0, "pulldown": 1}
    assert levels(0, 1) == {"pullup": 0, "pulldown": 0}
    assert levels(1, 1) == {"pullup": 1, "pulldown": 1}


@pytest.mark.parametrize("kind", KINDS)
def test_moved_and_fixture(kind):
    print(f"{kind}: moves {MOVED[kind] or 'nothing'}, output through {FIXTURES[kind]}")
    assert moved(kind) == MOVED[kind]
    assert fixture(kind) == FIXTURES[kind]


def test_crossing_rising_and_falling():
    print("crossing: linear between samples, rising and falling")
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    # 1 + (0.5 - 0.2) / (0.6 - 0.2)
    assert crossing(time, numpy.array([0.0, 0.2, 0.6, 1.0]), 0.5, True) == pytest.approx(1.75, abs=1e-12)
    assert crossing(time, numpy.array([1.0, 0.8, 0.4, 0.0]), 0.5, False) == pytest.approx(1.75, abs=1e-12)

    # the first crossing of a wave that comes back: 0 + 0.5 / 0.8 rising, 2 + 0.3 / 0.8 falling
    wave_back = numpy.array([0.0, 0.8, 0.8, 0.0])
    assert crossing(time, wave_back, 0.5, True) == pytest.approx(0.625, abs=1e-12)
    assert crossing(time, wave_back, 0.5, False) == pytest.approx(2.375, abs=1e-12)


def test_crossing_never():
    print("crossing: a run that never crosses fails")
    time = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="never rises through 0.5"):
        crossing(time, numpy.array([0.0, 0.3, 0.4]), 0.5, True)
    with pytest.raises(MeasureError, match="never falls through 0.5"):
        crossing(time, numpy.array([0.0, 0.6, 1.0]), 0.5, False)


@pytest.mark.parametrize("rate", [0.93, 1.0, 1.08])
def test_rate_at(rate):
    print(f"rate: two replayed inputs, the scaled run's times divided by {rate}")
    nominal = [(TIME, share(TIME)), (TIME, share(TIME, 5e-12, 60e-12))]
    scaled = [(time / rate, value) for time, value in nominal]
    assert rate_at(nominal, scaled) == pytest.approx(rate, abs=1e-6)


def test_rate_at_needs_crossings_after_the_input():
    print("rate: a replayed input that crosses before the input fails")
    early = [(TIME, share(TIME, -200e-12))]
    with pytest.raises(MeasureError, match="before the input does"):
        rate_at(early, early)


def test_fit_rate_exact():
    print("rate fit: rates of scale ** 0.9")
    found = fit_rate(SCALES, tuple(scale ** 0.9 for scale in SCALES))
    assert found.exponent == pytest.approx(0.9, abs=1e-9)
    assert found.residual_pct < 1e-9
    assert found.scales == SCALES
    assert found(1.1) == pytest.approx(1.1 ** 0.9, rel=1e-9, abs=0)


def test_fit_rate_one_rate_off():
    print("rate fit: the nominal rate 1 % off, which no exponent can move")
    rates = [scale ** 0.9 for scale in SCALES]
    rates[SCALES.index(1.0)] = 1.01
    found = fit_rate(SCALES, tuple(rates))
    assert found.exponent == pytest.approx(0.9, abs=1e-6)
    # 0.01 / 1.01 of the measured rate
    assert found.residual_pct == pytest.approx(100 * 0.01 / 1.01, rel=1e-6, abs=0)


@pytest.mark.parametrize("scales, rates", [
    ((1.0,), (1.0,)),
    ((0.9, 1.0, 1.1), (0.9, numpy.nan, 1.1)),
    ((0.9, 1.0, 1.1), (0.9, 1.0)),
])
def test_fit_rate_refuses(scales, rates):
    print(f"rate fit: rates {rates} at {scales} fail")
    with pytest.raises(MeasureError, match="a rate fit needs"):
        fit_rate(scales, rates)


def rest_runs(exponent: float, rate: RateFit) -> dict[float, Run]:
    """s ** exponent I0(r(s) t) + final at every supply"""
    return {scale: run(TIME, share(TIME), scale, scale ** exponent * pulse(rate(scale) * TIME) + FINAL * scale)
            for scale in SCALES}


def test_rest_current_fit():
    print("rest current: s ** 2 I0(r(s) t) with r = s ** 0.8, the exponent back and the early charge reported")
    rate = RateFit(SCALES, tuple(scale ** 0.8 for scale in SCALES), 0.8, 0.0)
    found = rest_current(rest_runs(2.0, rate), "vdd", rate)
    print(f"  exponent {found.exponent:.6f}, residual {found.residual_pct:.4f} %, charge {found.charge_pct:.4f} %, "
          f"before {found.before_pct:.4f} %")
    assert found.exponent == pytest.approx(2.0, abs=1e-3)
    assert found.residual_pct < 0.05
    assert found.charge_pct < 0.1
    assert found.final == pytest.approx(FINAL, rel=1e-9, abs=0)

    # the table from the crossing, ending at 0
    assert found.time[0] == 0.0
    assert abs(found.current[0]) < 1e-9 * PEAK
    assert found.current[-1] == 0.0
    assert numpy.max(found.current) == pytest.approx(PEAK, rel=1e-3, abs=0)

    # 10 fC of 10 fC + PEAK TAU e
    assert found.before_pct == pytest.approx(100 * EARLY_CHARGE / (EARLY_CHARGE + PEAK * TAU * numpy.e),
                                             rel=1e-3, abs=0)


def test_rest_current_never_moves():
    print("rest current: a current that never moves fails")
    runs = {scale: run(TIME, share(TIME), scale, numpy.full_like(TIME, FINAL)) for scale in SCALES}
    rate = RateFit(SCALES, tuple(1.0 for _ in SCALES), 0.0, 0.0)
    with pytest.raises(MeasureError, match="vdd current of the rest of the pre-driver never moves"):
        rest_current(runs, "vdd", rate)


def test_wave_rising():
    print("wave: a rising input that settles, from 0 to 1, its feed-through before the crossing taken off")
    found = wave([run(TIME, 0.02 + 0.98 * share(TIME))], "pullup", True)
    assert found.time[0] == 0.0 and found.value[0] == 0.0
    assert found.value[-1] == 1.0
    assert found.before == pytest.approx(0.02, abs=1e-12)
    assert found.spread_ps == 0.0
    assert numpy.all(numpy.diff(found.time) > 0)
    assert numpy.all((found.value >= 0.0) & (found.value <= 1.0))


def test_wave_falling():
    print("wave: a falling input gives the share of its swing moved, from 0 to 1")
    found = wave([run(TIME, 1.0 - share(TIME))], "pulldown", False)
    assert (found.value[0], found.value[-1], found.before) == (0.0, 1.0, 0.0)
    middle = int(numpy.argmin(numpy.abs(found.time - 200e-12)))
    assert found.value[middle] == pytest.approx(float(share(found.time[middle])), abs=1e-4)


def test_wave_not_settled():
    print("wave: an input that has not settled by the end of the run fails")
    with pytest.raises(MeasureError, match="the pullup input has not settled"):
        wave([run(TIME, share(TIME, tau=SLOW_TAU))], "pullup", True)


def test_wave_spread_of_two_fixtures():
    print("wave: two fixtures 1 ps apart")
    first = run(FINE_TIME, share(FINE_TIME))
    second = run(FINE_TIME + 1e-12, share(FINE_TIME))
    found = wave([first, second], "pullup", True)
    assert found.spread_ps == pytest.approx(1.0, abs=1e-6)
    assert (found.value[0], found.value[-1]) == (0.0, 1.0)
