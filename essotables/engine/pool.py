"""Simulation engine"""

import multiprocessing
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from essotables.engine.cache import Cache, key
from essotables.engine.decks import key_text
from essotables.engine.ngspice import RUNS, SimulationError, instance, is_error_line

SCALES = ("v-sweep", "time", "frequency")


def alter_command(element: str, value) -> str:
    """An ngspice alter of a value, or of a source's pwl points when given a sequence"""
    if isinstance(value, (tuple, list)):
        if len(value) < 4 or len(value) % 2:
            raise ValueError(f"pwl of {element} needs time and value pairs, got {len(value)} numbers")
        return f"alter @{element}[pwl] = [ {' '.join(repr(float(item)) for item in value)} ]"
    return f"alter {element} = {float(value)!r}"


def _recorded(value):
    if isinstance(value, (tuple, list)):
        return [repr(float(item)) for item in value]
    return repr(float(value))


@dataclass(frozen=True)
class Point:
    alters: tuple[tuple[str, float | tuple[float, ...]], ...]
    analysis: str
    vectors: tuple[str, ...]
    max_points: int

    def record(self) -> dict:
        return {
            "alters": [[name, _recorded(value)] for name, value in self.alters],
            "analysis": self.analysis,
            "vectors": list(self.vectors),
            "max_points": self.max_points,
        }


@dataclass
class Job:
    name: str
    deck: str
    points: dict[str, Point]


@dataclass
class Stats:
    loads: int = 0
    runs: int = 0
    hits: int = 0
    folders: set = field(default_factory=set)
    seconds: dict = field(default_factory=dict)

    def __str__(self) -> str:
        return f"{self.loads} model-library loads, {self.runs} ngspice runs, {self.hits} cached results"


def ngspice_version() -> str:
    return instance().version()


def cores() -> int:
    """Cores this process may run on, as nproc counts them under taskset"""
    return len(os.sched_getaffinity(0)) or 1


def job_keys(job: Job, version: str, kit_version: str) -> dict[str, str]:
    """Cache key of every point of a job, from what ngspice reads of its deck"""
    text = key_text(job.deck)
    return {name: key(text, point.record(), version, kit_version) for name, point in job.points.items()}


def run_jobs(jobs: list[Job], workers: int | None = None, cache: Cache | None = None,
             kit_version: str = "", executor=None, progress=None, failures: dict | None = None) -> tuple[dict, Stats]:
    """Vectors of every point of every job, by job and point name, from the cache or from ngspice

    A failed job raises, unless a failures dictionary is given: it then gets the job's error by name, the
    job's points hold no vectors, and the other jobs go on.
    """
    stats = Stats()
    version = ngspice_version()
    results: dict[str, dict] = {}
    pending: dict[str, tuple[Job, list[str], dict[str, str]]] = {}

    # look up every point
    for job in jobs:
        if job.name in results:
            raise ValueError(f"two jobs are named {job.name}")
        if not isinstance(job.points, dict):
            raise TypeError(f"job {job.name}: points must be a dict of named points")
        digests = job_keys(job, version, kit_version)
        found = {name: cache.load(digest) if cache else None for name, digest in digests.items()}
        results[job.name] = found
        missing = [name for name, vectors in found.items() if vectors is None]
        stats.hits += len(job.points) - len(missing)
        if missing:
            pending[job.name] = (job, missing, digests)
    if not pending:
        return results, stats

    # simulate what is missing, one job a worker
    workers = workers or cores()
    owned = executor is None
    if owned:
        # Give every deck a fresh process, because libngspice 45 loads each
        # further deck in one process more slowly (scripts/load_times.py).
        executor = ProcessPoolExecutor(
            max_workers=min(workers, len(pending)),
            mp_context=multiprocessing.get_context("spawn"),
            initializer=_start_worker,
            initargs=(str(RUNS),),
            max_tasks_per_child=1,
        )
    try:
        futures = {
            executor.submit(simulate, job.name, job.deck, [job.points[point_name] for point_name in missing]): name
            for name, (job, missing, _) in pending.items()
        }
        for future in as_completed(futures):
            name = futures[future]
            job, missing, digests = pending[name]
            outcome = future.result()
            if outcome["error"]:
                message, deck_path, lines = outcome["error"]
                if failures is None:
                    raise SimulationError(message, deck_path, lines)
                failures[name] = SimulationError(message, deck_path, lines)
                results[name] = {point_name: None for point_name in job.points}
                continue
            stats.loads += 1
            stats.runs += len(missing)
            stats.folders.add(outcome["folder"])
            stats.seconds[name] = outcome["seconds"]
            for point_name, vectors in zip(missing, outcome["vectors"]):
                if cache:
                    cache.store(digests[point_name], vectors)
                results[name][point_name] = vectors
            if progress:
                progress(name)
    except BaseException:
        if owned:
            executor.shutdown(wait=True, cancel_futures=True)
        raise
    if owned:
        executor.shutdown()
    return results, stats


def _start_worker(runs: str) -> None:
    folder = Path(runs) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)


def simulate(name: str, deck: str, points: list[Point]) -> dict:
    """Load one deck and run every point on it, in this process"""
    folder = Path.cwd()
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    start = time.monotonic()
    try:
        ngspice = instance()
        ngspice.command("set num_threads=1")
        ngspice.load(deck, str(deck_path))
        vectors = []
        for point in points:
            vectors.append(run_point(ngspice, point, str(deck_path)))
        return {"error": None, "vectors": vectors, "folder": str(folder), "seconds": time.monotonic() - start}
    except SimulationError as error:
        return {"error": (error.message, error.deck_path or str(deck_path), list(error.lines)),
                "vectors": [], "folder": str(folder), "seconds": time.monotonic() - start}


def run_point(ngspice, point: Point, deck_path: str) -> dict:
    for element, value in point.alters:
        ngspice.command(alter_command(element, value))
    found = ngspice.run(point.analysis, point.max_points)
    kept = {}
    for name in point.vectors:
        if name not in found:
            ngspice.command("destroy all")
            raise SimulationError(f"{point.analysis} gave no vector {name}", deck_path, ngspice.lines[-40:])
        kept[name] = numpy.array(found[name])
    ngspice.command("destroy all")
    return kept


def batch_run(deck: str, point: Point, folder: Path) -> dict[str, numpy.ndarray]:
    """Run one point through the ngspice executable, as a second path"""
    folder.mkdir(parents=True, exist_ok=True)
    # the scale of the plot comes first in every row, so it is not named
    written = [name for name in point.vectors if name not in SCALES]
    control = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option numdgt=15"]
    control += [alter_command(element, value) for element, value in point.alters]
    control.append(point.analysis)
    control.append(f"wrdata {folder / 'batch.data'} {' '.join(written)}")
    text = re.sub(r"^\.end\s*$", "", deck.rstrip(), flags=re.MULTILINE | re.IGNORECASE)
    text += "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    deck_path = folder / "batch.spice"
    deck_path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    lines = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0 or any(is_error_line(line) for line in lines):
        raise SimulationError("ngspice -b failed", str(deck_path), lines[-40:])
    return _read_wrdata(folder / "batch.data", point.vectors)


def _read_wrdata(path: Path, names: tuple[str, ...]) -> dict[str, numpy.ndarray]:
    try:
        rows = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"ngspice -b wrote no data: {error}", str(path), []) from error
    header = rows[0].split()
    data = numpy.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError("ngspice -b data is garbled", str(path), rows[:5])
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), data[:, index])
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"ngspice -b data has no {', '.join(missing)}", str(path), rows[:2])
    return {name: columns[name] for name in names}
