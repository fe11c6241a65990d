"""Engine: jobs, workers, cache and bad input"""

from pathlib import Path

import numpy
import pytest

from essotables.engine.cache import Cache
from essotables.engine.ngspice import SimulationError
from essotables.engine.pool import Job, Point, batch_run, run_jobs

CASES = Path(__file__).parent / "cases" / "decks"


def divider_points(*voltages):
    return {f"vin={v}": Point((("vin", v),), "op", ("v(out)",), 1) for v in voltages}


def test_second_run_loads_nothing_and_simulates_nothing(tmp_path):
    cache = Cache(tmp_path / "cache")
    job = Job("divider", (CASES / "divider.spice").read_text(), divider_points(1.0, 2.0))
    first, stats = run_jobs([job], workers=1, cache=cache)
    print("first run:", stats)
    assert (stats.loads, stats.runs, stats.hits) == (1, 2, 0)
    # v(out) = vin * 3k / (1k + 3k)
    assert [float(first["divider"][name]["v(out)"][0]) for name in ("vin=1.0", "vin=2.0")] == pytest.approx([0.75, 1.5])

    again, stats = run_jobs([job], workers=1, cache=cache)
    print("second run:", stats)
    assert (stats.loads, stats.runs, stats.hits) == (0, 0, 2)
    assert numpy.array_equal(again["divider"]["vin=2.0"]["v(out)"], first["divider"]["vin=2.0"]["v(out)"])


def test_workers_have_their_own_folders(tmp_path):
    jobs = [Job(f"divider{n}", (CASES / "divider.spice").read_text() + f"* copy {n}\n", divider_points(1.0))
            for n in range(2)]
    _, stats = run_jobs(jobs, workers=2, cache=None)
    print("folders:", stats.folders)
    assert stats.loads == 2 and len(stats.folders) >= 1


def _fails(tmp_path, deck: str, points, match: str):
    cache = Cache(tmp_path / "cache")
    with pytest.raises(SimulationError, match=match) as error:
        run_jobs([Job("bad", deck, points)], workers=1, cache=cache)
    print("error:", str(error.value).splitlines()[0])
    assert error.value.deck_path and error.value.deck_path.endswith("bad.spice")
    assert not list((tmp_path / "cache").rglob("*.npz")), "a failed run was cached"
    return error.value


def test_garbled_netlist_fails(tmp_path):
    _fails(tmp_path, (CASES / "garbled.spice").read_text(), divider_points(1.0), "could not load the deck")


def test_missing_include_fails(tmp_path):
    error = _fails(tmp_path, (CASES / "missing_include.spice").read_text(), divider_points(1.0),
                   "could not load the deck")
    assert any("nokit" in line for line in error.lines)


def test_deck_that_does_not_converge_fails(tmp_path):
    error = _fails(tmp_path, (CASES / "no_convergence.spice").read_text(), divider_points(1.0), "failed")
    assert any("could not be simulated" in line or "aborted" in line for line in error.lines)


def test_failed_job_is_collected_when_asked(tmp_path):
    cache = Cache(tmp_path / "cache")
    good = Job("divider", (CASES / "divider.spice").read_text(), divider_points(1.0))
    bad = Job("bad", (CASES / "no_convergence.spice").read_text(), divider_points(1.0))
    failures = {}
    found, stats = run_jobs([good, bad], workers=2, cache=cache, failures=failures)
    print("collected:", {name: str(error).splitlines()[0] for name, error in failures.items()})
    assert set(failures) == {"bad"} and isinstance(failures["bad"], SimulationError)
    assert found["bad"] == {"vin=1.0": None}
    assert float(found["divider"]["vin=1.0"]["v(out)"][0]) == pytest.approx(0.75)
    assert len(list((tmp_path / "cache").rglob("*.npz"))) == 1


def test_vector_that_is_not_finite_fails(tmp_path):
    points = {"huge": Point((("vin", 1e300),), "op", ("vin#branch",), 1)}
    _fails(tmp_path, (CASES / "infinite.spice").read_text(), points, "(?i)nan|inf|finite")


def test_missing_vector_fails(tmp_path):
    points = {"missing": Point((("vin", 1.0),), "op", ("v(nokit)",), 1)}
    _fails(tmp_path, (CASES / "divider.spice").read_text(), points, "no vector v\\(nokit\\)")


def test_second_path_fails_on_a_run_that_does_not_converge(tmp_path):
    deck = (CASES / "no_convergence.spice").read_text()
    with pytest.raises(SimulationError, match="ngspice -b failed") as error:
        batch_run(deck, divider_points(1.0)["vin=1.0"], tmp_path)
    print("ngspice -b lines:", [line for line in error.value.lines if "aborted" in line or "could not" in line])
    assert error.value.deck_path.endswith("batch.spice")



def test_second_path_fails_on_a_failed_measure(tmp_path):
    # ngspice prints no error line for it and exits 0
    point = Point((("vin", 1.0),), "tran 10p 2n", ("v(out)",), 1000)
    with pytest.raises(SimulationError, match="ngspice -b failed") as error:
        batch_run((CASES / "failed_measure.spice").read_text(), point, tmp_path)
    print("ngspice -b lines:", [line for line in error.value.lines if "failed" in line])


def test_points_by_position_are_refused():
    job = Job("divider", (CASES / "divider.spice").read_text(), list(divider_points(1.0).values()))
    with pytest.raises(TypeError, match="dict of named points"):
        run_jobs([job], workers=1, cache=None)
