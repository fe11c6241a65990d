"""Playback runs and their comparison with the transistor netlist"""

from dataclasses import dataclass, field

import numpy

from essotables.engine.cache import Cache
from essotables.engine.kit import Corner
from essotables.engine.pool import Job, Stats, run_jobs
from essotables.ibis import companion
from essotables.ibis.model import IbisFile
from essotables.ibis.reader import read_ibs
from essotables.playback import behaviour as model
from essotables.playback import decks, figures
from essotables.playback.pattern import Pattern


class PlaybackError(RuntimeError):
    pass


# integration step and longest span, in start delays, of the pre-driver's progress
PROGRESS_STEP = 0.5e-12
PROGRESS_SPAN = 3.0


def transistor_job(cell: str, corner: Corner, header: str, netlist: str, found: list[Pattern],
                   step: float = decks.MAX_STEP) -> Job:
    deck = decks.transistor_deck(cell, corner, header, netlist, found)
    return Job(f"playback.{cell}.{corner.name}.transistor", deck, {"run": decks.point(decks.stop_time(found), step)})


def behavioural_job(driver: model.Behaviour, corner: Corner, variant: str, found: list[Pattern], label: str = "",
                    shifts: dict[int, list[float]] | None = None, step: float = decks.MAX_STEP,
                    setup: str = "alone") -> Job:
    """One setup with a behavioural driver, so that a setup the model cannot run leaves the others standing"""
    deck = decks.behavioural_deck(driver, corner, variant, found, shifts, (setup,))
    name = f"playback.{driver.name}.{corner.name}.{variant}{label}.{setup}"
    return Job(name, deck, {"run": decks.point(decks.stop_time(found), step, (setup,))})


def start_shifts(vectors: dict, number: int, edges, tables: dict[str, companion.StartDelay]) -> list[float]:
    """Move of each edge's start, from the supply that a run gives a driver over its pre-driver's delay

    The pre-driver is taken to progress at the rate 1 / d(S(t)), with d the measured start delay at a steady
    supply S, so that its start comes when that rate integrates to one. A steady supply gives d(S) itself.
    """
    time = numpy.asarray(vectors["time"], dtype=float)
    supply = numpy.asarray(vectors[f"v(dd{number})"], dtype=float) - numpy.asarray(vectors[f"v(ss{number})"],
                                                                                   dtype=float)
    found = []
    for edge in edges:
        table = tables[edge.kind]
        nominal = float(numpy.interp(table.vcc, table.supply, table.delay))
        grid = edge.time + numpy.arange(0.0, PROGRESS_SPAN * nominal, PROGRESS_STEP)
        if grid[-1] > time[-1]:
            raise PlaybackError(f"the run ends before the pre-driver of the edge at {edge.time * 1e9:.4f} ns starts")
        rate = 1.0 / numpy.interp(numpy.interp(grid, time, supply), table.supply, table.delay)
        progress = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (rate[1:] + rate[:-1]) * PROGRESS_STEP)])
        if progress[-1] < 1.0:
            raise PlaybackError(f"the pre-driver of the edge at {edge.time * 1e9:.4f} ns does not start within "
                                f"{PROGRESS_SPAN} times its delay")
        found.append(float(numpy.interp(1.0, progress, grid)) - edge.time - nominal)
    return found


@dataclass
class Comparison:
    """One driver of one setup, one variant against the transistor netlist"""
    cell: str
    corner: str
    variant: str
    setup: str
    number: int
    edges: list[figures.EdgeErrors]
    total: dict[str, float]
    rms: dict[str, float]
    reference: list[figures.EdgeFigures] = field(default_factory=list)
    failure: str | None = None
    detail: str = ""

    def worst(self, figure: str, terminal: str | None = None) -> float:
        if figure == "crossing_ps":
            return figures.worst([item.crossing_ps for item in self.edges])
        if figure == "crossing":
            return figures.worst([item.crossing for item in self.edges])
        return figures.worst([getattr(item, figure)[terminal] for item in self.edges])


def failures(comparisons: dict[str, list[Comparison]]) -> list[Comparison]:
    return [item for items in comparisons.values() for item in items if item.failure]


def compare(cell: str, corner: Corner, variant: str, runs: dict[str, dict | str], transistor: dict,
            found: list[Pattern]) -> list[Comparison]:
    """Every switching driver of every setup, from each setup's behavioural run or the reason it has none

    A driver whose figures cannot be read carries the reason instead.
    """
    level = corner.vdd / 2
    result = []
    for setup, numbers in decks.SETUPS.items():
        behavioural = runs[setup]
        for number in numbers:
            pattern = found[decks.PATTERN_OF[number]]
            edges = pattern.edges()
            node = decks.PINS[number]
            reference = figures.edge_figures(transistor, number, edges, level, pattern.bit, node=node)
            if isinstance(behavioural, str):
                result.append(Comparison(cell, corner.name, variant, setup, number, [], {}, {}, reference,
                                         behavioural))
                continue
            try:
                mine = figures.model_figures(behavioural, reference, number, edges, level, pattern.bit, node)
                total_mine = figures.pattern_charge(behavioural, number, pattern.start, pattern.stop)
                rms = {terminal: 100.0 * figures.rms_difference(behavioural, transistor, number, terminal,
                                                                pattern.start, pattern.stop)
                       for terminal in figures.TERMINALS}
                errors = figures.compare_edges(mine, reference)
            except figures.FigureError as error:
                result.append(Comparison(cell, corner.name, variant, setup, number, [], {}, {}, reference,
                                         str(error)))
                continue
            total_reference = figures.pattern_charge(transistor, number, pattern.start, pattern.stop)
            result.append(Comparison(
                cell, corner.name, variant, setup, number, errors,
                {terminal: figures.relative(total_mine[terminal], total_reference[terminal])
                 for terminal in figures.TERMINALS},
                rms, reference))
    return result


def start_delays(tables: list[companion.StartDelay], cell: str, corner: Corner) -> dict[str, companion.StartDelay]:
    found = {}
    for table in tables:
        if table.driver == cell and table.corner == corner.name:
            if table.edge in found:
                raise PlaybackError(f"the start delay table holds two {table.edge} tables of {cell} at {corner.name}")
            found[table.edge] = table
    missing = [kind for kind in ("rising", "falling") if kind not in found]
    if missing:
        raise PlaybackError(f"the start delay table has no {', '.join(missing)} table of {cell} at {corner.name}")
    return found


def shifts(first_pass: dict, found: list[Pattern], tables: dict[str, companion.StartDelay],
           numbers: tuple[int, ...] | None = None) -> tuple[dict[int, list[float]], dict[int, str]]:
    """Move of every edge of some switching drivers (default: all), from the supply of the first pass

    A driver whose pre-driver never starts on that supply keeps its edges where they are and is named, with
    the reason, in the second dictionary, so that its figures are reported as not measured.
    """
    moved, failed = {}, {}
    for number in numbers or [number for group in decks.SETUPS.values() for number in group]:
        edges = found[decks.PATTERN_OF[number]].edges()
        try:
            moved[number] = start_shifts(first_pass, number, edges, tables)
        except PlaybackError as error:
            moved[number] = [0.0] * len(edges)
            failed[number] = f"the first pass gave no start delay: {error}"
    return moved, failed


@dataclass
class Sources:
    """The written model files that the behavioural drivers are built from"""
    ibs: IbisFile
    vss: list[companion.Edge]
    delays: list[companion.StartDelay]


def read_sources(ibs_path, vss_path, delay_path) -> Sources:
    for path in (ibs_path, vss_path, delay_path):
        if not path.is_file():
            raise PlaybackError(f"{path} is missing; run 'essotables build' first")
    return Sources(read_ibs(ibs_path), companion.read_csv(vss_path), companion.read_start_delays(delay_path))


def driver_model(sources: Sources, cell: str, corner: Corner) -> model.Behaviour:
    found = [item for item in sources.ibs.models if item.name == cell]
    if len(found) != 1:
        raise PlaybackError(f"the IBIS file holds {len(found)} [Model] {cell}, expected one")
    return model.behaviour(found[0], corner.column, sources.vss, corner.name)


FIRST_PASS = ".first"


def playback(targets: list[tuple[str, Corner, str, str]], sources: Sources, workers: int | None = None,
             cache: Cache | None = None, kit_version: str = "", progress=None,
             step: float = decks.MAX_STEP, variants: tuple[str, ...] = tuple(model.VARIANTS)) -> tuple[dict, Stats]:
    """Comparisons of every variant of every (cell, corner, header, netlist), by (cell, corner name) and variant

    The transistor runs and the first behavioural runs go in one pool; the extended variant's second pass, which
    moves each edge by the start delay at the supply that its first pass gave, goes in a second one.
    """
    found = decks.patterns()
    drivers, first, stats = {}, [], Stats()
    for cell, corner, header, netlist in targets:
        driver = driver_model(sources, cell, corner)
        drivers[(cell, corner.name)] = (driver, corner)
        first.append(transistor_job(cell, corner, header, netlist, found, step))
        for setup in decks.SETUPS:
            first += [behavioural_job(driver, corner, variant, found, step=step, setup=setup) for variant in variants
                      if variant != "extended"]
            if "extended" in variants:
                first.append(behavioural_job(driver, corner, "extended", found, FIRST_PASS, step=step, setup=setup))
    failed = {}
    results, done = run_jobs(first, workers=workers, cache=cache, kit_version=kit_version, progress=progress,
                             failures=failed)
    _add(stats, done)
    for name, error in failed.items():
        if name.endswith(".transistor"):
            raise error

    # second pass of the extended variant, each setup on its own first pass's supply
    second, reasons, details = [], {}, {}
    for (cell, corner_name), (driver, corner) in drivers.items():
        if "extended" not in variants:
            break
        tables = start_delays(sources.delays, cell, corner)
        for setup, numbers in decks.SETUPS.items():
            name = f"playback.{cell}.{corner_name}.extended{FIRST_PASS}.{setup}"
            if name in failed:
                reasons[(cell, corner_name, setup)] = "the first pass stopped before its end"
                details[(cell, corner_name, "extended", setup)] = failed[name].message
                continue
            moved, unmoved = shifts(results[name]["run"], found, tables, numbers)
            for number, reason in unmoved.items():
                reasons[(cell, corner_name, setup, number)] = reason
            second.append(behavioural_job(driver, corner, "extended", found, shifts=moved, step=step, setup=setup))
    later, done = run_jobs(second, workers=workers, cache=cache, kit_version=kit_version, progress=progress,
                           failures=failed)
    _add(stats, done)
    results.update(later)

    comparisons = {}
    for (cell, corner_name), (driver, corner) in drivers.items():
        transistor = results[f"playback.{cell}.{corner_name}.transistor"]["run"]
        comparisons[(cell, corner_name)] = {}
        for variant in variants:
            runs = {}
            for setup in decks.SETUPS:
                name = f"playback.{cell}.{corner_name}.{variant}.{setup}"
                if (cell, corner_name, setup) in reasons and variant == "extended":
                    runs[setup] = reasons[(cell, corner_name, setup)]
                elif name in failed:
                    runs[setup] = f"the {setup} deck stopped before its end"
                    details[(cell, corner_name, variant, setup)] = failed[name].message
                else:
                    runs[setup] = results[name]["run"]
            comparisons[(cell, corner_name)][variant] = compare(cell, corner, variant, runs, transistor, found)
        for item in comparisons[(cell, corner_name)].get("extended", []):
            reason = reasons.get((cell, corner_name, item.setup, item.number))
            if reason:
                item.failure, item.edges, item.total, item.rms = reason, [], {}, {}
        for variant, items in comparisons[(cell, corner_name)].items():
            for item in items:
                item.detail = details.get((cell, corner_name, variant, item.setup), "")
    return comparisons, stats


def _add(total: Stats, done: Stats) -> None:
    total.loads += done.loads
    total.runs += done.runs
    total.hits += done.hits
    total.folders |= done.folders
    total.seconds.update(done.seconds)


def run_times(stats: Stats) -> dict[str, tuple[int, float]]:
    """Count and summed load-and-run time of the decks simulated, transistor and behavioural apart"""
    found = {"transistor": [0, 0.0], "behavioural": [0, 0.0]}
    for name, seconds in stats.seconds.items():
        kind = "transistor" if name.split(".")[3] == "transistor" else "behavioural"
        found[kind][0] += 1
        found[kind][1] += seconds
    return {kind: (count, total) for kind, (count, total) in found.items()}


# figures that gate each variant: the terminals of its per-edge and whole-pattern figures, and the setups in which
# its crossings are held to their bound
GATES = {
    "ibis": {"terminals": ("vdd",), "crossing": ("alone",)},
    "extended": {"terminals": ("vdd", "vss"), "crossing": tuple(decks.SETUPS)},
}


def setup_figures(comparisons: dict[str, list[Comparison]], variant: str) -> dict[str, float]:
    """Worst figures of one variant in each setup, as the bench prints them: magnitudes in percent

    A setup with a driver whose figures could not be read has none, so that its rows fail as unread.
    """
    terminals = GATES.get(variant, {"terminals": figures.TERMINALS})["terminals"]
    found = {}
    for setup in decks.SETUPS:
        mine = [item for item in comparisons[variant] if item.setup == setup]
        if any(item.failure for item in mine):
            continue
        edge_values = [abs(getattr(error, kind)[terminal]) for item in mine for error in item.edges
                       for kind in ("peak", "charge") for terminal in terminals]
        pattern_values = [abs(values[terminal]) for item in mine for values in (item.total, item.rms)
                          for terminal in terminals]
        found[f"{variant}_{setup}_edge_pct"] = max(edge_values)
        found[f"{variant}_{setup}_crossing_pct"] = max(abs(error.crossing) for item in mine for error in item.edges)
        found[f"{variant}_{setup}_pattern_pct"] = max(pattern_values)
    return found


def gated(variant: str, name: str) -> bool:
    """Whether a figure of setup_figures is held to its bound"""
    if variant not in GATES:
        return False
    setup = name.removeprefix(f"{variant}_").rsplit("_", 2)[0]
    return not name.endswith("_crossing_pct") or setup in GATES[variant]["crossing"]


# convergence run: a second step, and the largest changes that the chosen step may make
CONVERGENCE_STEP = decks.MAX_STEP / 2
CONVERGENCE_LIMITS = {"crossing_ps": 1.0, "peak_pct": 1.0, "charge_pct": 0.5}


@dataclass
class Convergence:
    cell: str
    corner: str
    steps: tuple[float, float]
    changes: dict[str, dict[str, float]]

    def misses(self) -> list[str]:
        return [f"{run} {name} moved {value:.4g} (limit {CONVERGENCE_LIMITS[name]})"
                for run, values in self.changes.items() for name, value in values.items()
                if value > CONVERGENCE_LIMITS[name]]


def step_changes(fine: dict, coarse: dict, found: list[Pattern], level: float,
                 numbers: tuple[int, ...] | None = None) -> dict[str, float]:
    """Largest change of every per-edge figure of some switching drivers (default: all) between two steps"""
    changes = {"crossing_ps": 0.0, "peak_pct": 0.0, "charge_pct": 0.0}
    for group in ([numbers] if numbers else decks.SETUPS.values()):
        for number in group:
            pattern = found[decks.PATTERN_OF[number]]
            edges = pattern.edges()
            node = decks.PINS[number]
            errors = figures.compare_edges(figures.edge_figures(coarse, number, edges, level, pattern.bit, node=node),
                                           figures.edge_figures(fine, number, edges, level, pattern.bit, node=node))
            for error in errors:
                changes["crossing_ps"] = max(changes["crossing_ps"], abs(error.crossing_ps))
                changes["peak_pct"] = max(changes["peak_pct"], *(abs(value) for value in error.peak.values()))
                changes["charge_pct"] = max(changes["charge_pct"], *(abs(value) for value in error.charge.values()))
    return changes


def convergence(cell: str, corner: Corner, header: str, netlist: str, sources: Sources, workers: int | None = None,
                cache: Cache | None = None, kit_version: str = "") -> tuple[Convergence, Stats]:
    """Transistor and IBIS 5.0 runs at the chosen step and at half of it"""
    found = decks.patterns()
    driver = driver_model(sources, cell, corner)
    jobs = {}
    for step in (decks.MAX_STEP, CONVERGENCE_STEP):
        jobs[("transistor", step, None)] = transistor_job(cell, corner, header, netlist, found, step)
        for setup in decks.SETUPS:
            jobs[("ibis", step, setup)] = behavioural_job(driver, corner, "ibis", found, step=step, setup=setup)
    for (kind, step, setup), job in jobs.items():
        if step != decks.MAX_STEP:
            job.name += f".step{step * 1e12:g}ps"
    results, stats = run_jobs(list(jobs.values()), workers=workers, cache=cache, kit_version=kit_version)

    def run_of(kind, step, setup=None):
        return results[jobs[(kind, step, setup)].name]["run"]

    changes = {"transistor": step_changes(run_of("transistor", CONVERGENCE_STEP),
                                          run_of("transistor", decks.MAX_STEP), found, corner.vdd / 2)}
    changes["ibis"] = {}
    for setup in decks.SETUPS:
        moved = step_changes(run_of("ibis", CONVERGENCE_STEP, setup), run_of("ibis", decks.MAX_STEP, setup), found,
                             corner.vdd / 2, decks.SETUPS[setup])
        changes["ibis"] = {name: max(value, changes["ibis"].get(name, 0.0)) for name, value in moved.items()}
    return Convergence(cell, corner.name, (decks.MAX_STEP, CONVERGENCE_STEP), changes), stats
