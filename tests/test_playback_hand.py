"""Behavioural driver against its own fixtures and a hand calculation"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from essotables.bench import MEASURED_FILE
from essotables.engine.kit import ROOT, corner_by_name
from essotables.engine.pool import run_jobs
from essotables.playback import decks, run

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
CELL = "esso_driver_1v8"
CORNER = corner_by_name("tt_025C_1v80")

# bounds in percent
WAVEFORM_BOUND = 1.0
COMPOSITE_BOUND = 2.0
PEAK_BOUND = 1.0
LEVEL_BOUND = 1.0
CROSSING_BOUND = 25.0
CHARGE_BOUND = 10.0

# the fixture runs, shared with the replay in a copy of the package
_spec = importlib.util.spec_from_file_location("replay", CASES / "playback" / "replay.py")
replay = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(replay)
START = replay.START


@pytest.fixture(scope="module")
def ibs():
    return run.read_model(MEASURED_FILE)


@pytest.fixture(scope="module")
def driver(ibs):
    return run.driver_model(ibs, CELL, CORNER)


@pytest.fixture(scope="module")
def model(ibs):
    found = [item for item in ibs.models if item.name == CELL]
    assert len(found) == 1, f"the IBIS file holds {len(found)} [Model] {CELL}"
    return found[0]


def column(table) -> numpy.ndarray:
    values = getattr(table, CORNER.column)
    assert values is not None, f"no {CORNER.column} column"
    return numpy.asarray(values, dtype=float)


def fixture_run(driver, wave, reference: float, kind: str, variant: str, folder: Path) -> dict:
    return replay.fixture_run(driver, wave, reference, kind, variant, folder)


@pytest.mark.parametrize("kind, position, fixture", [("rising", 0, "pulldown_ref"), ("falling", 1, "pullup_ref")],
                         ids=["rising_into_pulldown_ref", "falling_into_pullup_ref"])
def test_fixture_gives_back_its_waveform(driver, model, kind, position, fixture, tmp_path):
    wave = (model.rising if kind == "rising" else model.falling)[position]
    reference = wave.v_fixture[("typ", "min", "max").index(CORNER.column)]
    assert reference == (0.0 if fixture == "pulldown_ref" else driver.vcc)

    # run the IBIS 5.0 variant in the waveform's fixture
    print(f"running the fixture deck: {kind} edge into {wave.r_fixture:g} ohm to {reference:g} V")
    vectors = fixture_run(driver, wave, reference, kind, "ibis", tmp_path / "ibis")
    time = vectors["time"]
    assert numpy.all(numpy.isfinite(vectors["v(pad)"])) and numpy.all(numpy.isfinite(vectors["vdd#branch"]))

    # compare PAD with the written waveform at every row
    rows, written = numpy.asarray(wave.table.time, dtype=float), column(wave.table)
    pad = numpy.interp(START + rows, time, vectors["v(pad)"])
    swing = abs(written[-1] - written[0])
    pad_error = 100.0 * numpy.abs(pad - written) / swing
    worst = int(numpy.argmax(pad_error))
    print(f"  PAD: worst {pad_error[worst]:.3f} % of the {swing:.4f} V swing at {rows[worst] * 1e12:.1f} ps "
          f"({pad[worst]:.5f} V against {written[worst]:.5f} V)")
    assert pad_error[worst] < WAVEFORM_BOUND

    # compare the VDD current with the written [Composite Current] at every row
    composite_rows, composite = numpy.asarray(wave.composite.time, dtype=float), column(wave.composite)
    peak = float(numpy.max(numpy.abs(composite)))
    current = numpy.interp(START + composite_rows, time, vectors["vdd#branch"])
    current_error = 100.0 * numpy.abs(current - composite) / peak
    worst = int(numpy.argmax(current_error))
    print(f"  VDD: worst {current_error[worst]:.3f} % of the {peak * 1e3:.3f} mA peak at "
          f"{composite_rows[worst] * 1e12:.1f} ps ({current[worst] * 1e3:.4f} mA against "
          f"{composite[worst] * 1e3:.4f} mA)")
    assert current_error[worst] < COMPOSITE_BOUND

    # show that the check sees the extra current: the table-only variant has none
    print("running the fixture deck with the table-only variant")
    bare = fixture_run(driver, wave, reference, kind, "table", tmp_path / "table")
    missed = 100.0 * numpy.max(numpy.abs(numpy.interp(START + composite_rows, bare["time"], bare["vdd#branch"])
                                         - composite)) / peak
    print(f"  VDD without the extra current: worst {missed:.2f} % of the peak")
    assert missed > COMPOSITE_BOUND


def bisect(function, low: float, high: float, count: int = 80) -> float:
    """Root of a function that changes sign between low and high"""
    at_low, at_high = function(low), function(high)
    assert numpy.sign(at_low) != numpy.sign(at_high), f"no sign change from {low} to {high} V"
    for _ in range(count):
        middle = 0.5 * (low + high)
        at_middle = function(middle)
        if numpy.sign(at_middle) == numpy.sign(at_low):
            low, at_low = middle, at_middle
        else:
            high = middle
    return 0.5 * (low + high)


def first_passing(time: numpy.ndarray, values: numpy.ndarray, level: float) -> float:
    """Time at which values first rise through a level, by linear interpolation"""
    above = numpy.flatnonzero(values >= level)
    assert above.size and above[0] > 0, f"never rises through {level}"
    index = int(above[0])
    return float(numpy.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))


def window_charge(time: numpy.ndarray, current: numpy.ndarray, start: float, end: float) -> float:
    inside = (time > start) & (time < end)
    grid = numpy.concatenate([[start], time[inside], [end]])
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid))


def outside(value: float, reference: float, bound: float) -> bool:
    return abs(value - reference) > bound / 100.0 * abs(reference)


def test_alone_setup_by_hand(driver):
    vcc, middle = driver.vcc, driver.vcc / 2
    load, c_load = decks.CIRCUIT.r_load, decks.CIRCUIT.c_load
    found = decks.patterns()
    pattern = found[0]
    edges = pattern.edges()
    edge, following = edges[0], edges[1]
    assert (edge.kind, following.kind) == ("rising", "falling")

    # run the four setups and take driver 1, the alone setup
    print(f"running the IBIS 5.0 deck of the four setups for {CELL} at {CORNER.name}")
    job = run.behavioural_job(driver, CORNER, "ibis", found)
    results, _ = run_jobs([job], workers=1, cache=None)
    vectors = results[job.name]["run"]
    time = numpy.asarray(vectors["time"], dtype=float)
    pad = numpy.asarray(vectors["v(pad1)"], dtype=float)
    delivered = numpy.asarray(vectors["vdd1#branch"], dtype=float)
    assert numpy.all(numpy.isfinite(pad)) and numpy.all(numpy.isfinite(delivered))
    print(f"  first rising edge at {edge.time * 1e9:.4f} ns, falling edge at {following.time * 1e9:.4f} ns")

    # solve the load lines for the high and low PAD levels
    def into_pin(voltage, table):
        return float(table + driver.gnd_clamp(voltage) + driver.power_clamp(vcc - voltage) - (middle - voltage) / load)

    high = bisect(lambda voltage: into_pin(voltage, driver.pullup(vcc - voltage)), middle, vcc)
    low = bisect(lambda voltage: into_pin(voltage, driver.pulldown(voltage)), 0.0, middle)
    run_high = float(numpy.interp(edge.time + pattern.bit, time, pad))
    run_low = float(numpy.interp(edge.time, time, pad))
    print(f"  high level: hand {high:.5f} V, run {run_high:.5f} V; low level: hand {low:.5f} V, run {run_low:.5f} V")
    assert run_high == pytest.approx(high, rel=LEVEL_BOUND / 100, abs=0)
    assert run_low == pytest.approx(low, rel=LEVEL_BOUND / 100, abs=0)

    # work out the crossing from Ku and a single pole
    rising = driver.edges["rising"]
    switched = first_passing(rising.time, rising.ku, 0.5)
    on_current = -float(driver.pullup(vcc - middle))
    assert on_current > 0
    r_on = (vcc - middle) / on_current
    r_thevenin = r_on * load / (r_on + load)
    v_thevenin = (vcc * load + middle * r_on) / (r_on + load)
    assert v_thevenin > middle
    c_total = c_load + driver.c_pullup + driver.c_pulldown
    charging = r_thevenin * c_total * numpy.log((v_thevenin - low) / (v_thevenin - middle))
    hand_delay = switched + charging
    window = (time >= edge.time) & (time <= edge.time + pattern.bit)
    run_delay = first_passing(time[window], pad[window], middle) - edge.time
    print(f"  R_on {r_on:.2f} ohm, Thevenin {v_thevenin:.4f} V behind {r_thevenin:.2f} ohm, "
          f"tau {r_thevenin * c_total * 1e12:.2f} ps")
    print(f"  delay: hand {hand_delay * 1e12:.2f} ps (Ku at 0.5 after {switched * 1e12:.2f} ps, pole "
          f"{charging * 1e12:.2f} ps), run {run_delay * 1e12:.2f} ps, "
          f"{100 * (hand_delay - run_delay) / run_delay:+.2f} %")
    assert hand_delay == pytest.approx(run_delay, rel=CROSSING_BOUND / 100, abs=0)

    # work out the VDD charge over the bit
    q_capacitance = (c_load + driver.c_pulldown) * (high - low)
    q_static = (high - middle) / load * (pattern.bit - hand_delay)
    rows = numpy.concatenate([rising.time[rising.time < pattern.bit], [pattern.bit]])
    q_extra = float(numpy.trapezoid(rising.curve("vdd")(rows), rows))
    hand_charge = q_capacitance + q_static + q_extra
    run_charge = window_charge(time, delivered, edge.time, edge.time + pattern.bit)
    print(f"  VDD charge: hand {hand_charge * 1e12:.4f} pC (capacitance {q_capacitance * 1e12:.4f}, static "
          f"{q_static * 1e12:.4f}, extra {q_extra * 1e12:.4f}), run {run_charge * 1e12:.4f} pC, "
          f"{100 * (hand_charge - run_charge) / run_charge:+.2f} %")
    assert hand_charge == pytest.approx(run_charge, rel=CHARGE_BOUND / 100, abs=0)

    # show the checks fail on a factor of 2 and on the falling edge
    falling_charge = window_charge(time, delivered, following.time, following.time + pattern.bit)
    print(f"  failing cases: twice the hand charge {2 * hand_charge * 1e12:.4f} pC, falling edge's run charge "
          f"{falling_charge * 1e12:.4f} pC, twice the hand delay {2 * hand_delay * 1e12:.2f} ps")
    assert outside(2 * hand_charge, run_charge, CHARGE_BOUND)
    assert outside(hand_charge, falling_charge, CHARGE_BOUND)
    assert outside(2 * hand_delay, run_delay, CROSSING_BOUND)


def test_fixture_is_named_by_its_resistance_too(ibs):
    # a 50 ohm waveform written with another R_fixture is no fixture of the two-waveform solution
    import copy

    from essotables.playback import behaviour
    model = copy.deepcopy(next(item for item in ibs.models if item.name == CELL))
    print("rising fixtures:", [(wave.r_fixture, wave.v_fixture[0]) for wave in model.rising])
    assert set(behaviour._waveforms(model, "rising", "typ")) == {"pulldown_ref", "pullup_ref"}
    model.rising[0].r_fixture = 75.0
    with pytest.raises(behaviour.BehaviourError, match="no rising waveform into pulldown_ref"):
        behaviour._waveforms(model, "rising", "typ")


# composite current at its peak, with and without the C_comp_pullup term (DR19)

def replay_errors(package: Path, cell: str, corner: str, library: str, folder: Path) -> list[float]:
    """Errors at the peak of every [Composite Current] of one model, replayed with a package's code"""
    command = [sys.executable, str(CASES / "playback" / "replay.py"), str(MEASURED_FILE), cell, corner, library,
               str(folder)]
    result = subprocess.run(command, cwd=package, env={**os.environ, "PYTHONPATH": str(package)},
                            capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the replay did not run"
    errors = [float(line.rsplit("error_pct = ", 1)[1]) for line in result.stdout.splitlines() if "error_pct = " in line]
    assert len(errors) == 4, "the replay gave no four fixtures"
    return errors


@pytest.fixture(scope="module")
def without_c_comp_pullup(tmp_path_factory):
    """A copy of the package with the planted test bug composite_c_comp_pullup.patch applied"""
    copy = tmp_path_factory.mktemp("without_c_comp_pullup")
    for name in ("essotables", "decks", "signoff", "cells"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "composite_c_comp_pullup.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


@pytest.mark.parametrize("cell, corner, library", [("esso_driver_3v3", "tt_025C_3v30", "esso_io_3v3"),
                                                   ("esso_driver_1v8", "tt_025C_1v80", "esso_io_1v8")])
def test_composite_current_at_its_peak(cell, corner, library, tmp_path):
    print(f"replaying {cell} at {corner} in the four fixtures of its waveforms")
    errors = replay_errors(ROOT, cell, corner, library, tmp_path)
    assert max(abs(error) for error in errors) < PEAK_BOUND


@pytest.mark.parametrize("cell, corner, library", [("esso_driver_3v3", "tt_025C_3v30", "esso_io_3v3")])
def test_composite_current_without_c_comp_pullup_fails(cell, corner, library, without_c_comp_pullup, tmp_path):
    print(f"replaying {cell} at {corner} with the C_comp_pullup current left in the composite residual")
    errors = replay_errors(without_c_comp_pullup, cell, corner, library, tmp_path)
    assert max(abs(error) for error in errors) > PEAK_BOUND
