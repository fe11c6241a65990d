"""Playback runs and their comparison with the transistor netlist"""

from dataclasses import dataclass, field

from essotables.engine.cache import Cache
from essotables.engine.kit import Corner
from essotables.engine.pool import Job, Stats, run_jobs
from essotables.ibis.model import IbisFile
from essotables.ibis.reader import read_ibs
from essotables.playback import behaviour as model
from essotables.playback import decks, figures
from essotables.playback.pattern import Pattern


# variant name of the gate-driven model
GATE = "gate"


class PlaybackError(RuntimeError):
    pass


def transistor_job(cell: str, corner: Corner, header: str, netlist: str, found: list[Pattern],
                   step: float = decks.MAX_STEP) -> Job:
    deck = decks.transistor_deck(cell, corner, header, netlist, found)
    return Job(f"playback.{cell}.{corner.name}.transistor", deck, {"run": decks.point(decks.stop_time(found), step)})


def behavioural_job(driver: model.Behaviour, corner: Corner, variant: str, found: list[Pattern],
                    step: float = decks.MAX_STEP, setup: str = "alone") -> Job:
    """One setup with a behavioural driver, so that a setup the model cannot run leaves the others standing"""
    deck = decks.behavioural_deck(driver, corner, variant, found, (setup,))
    name = f"playback.{driver.name}.{corner.name}.{variant}.{setup}"
    return Job(name, deck, {"run": decks.point(decks.stop_time(found), step, (setup,))})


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


def read_model(path) -> IbisFile:
    """The IBIS file that the behavioural drivers are built from"""
    if not path.is_file():
        raise PlaybackError(f"{path} is missing; run 'essotables build' first")
    return read_ibs(path)


def driver_model(ibs: IbisFile, cell: str, corner: Corner) -> model.Behaviour:
    found = [item for item in ibs.models if item.name == cell]
    if len(found) != 1:
        raise PlaybackError(f"the IBIS file holds {len(found)} [Model] {cell}, expected one")
    return model.behaviour(found[0], corner.column)


def gate_job(cell: str, corner: Corner, path, subcircuit: str, found: list[Pattern], step: float = decks.MAX_STEP,
             setup: str = "alone") -> Job:
    """One setup with the written gate-driven model"""
    deck = decks.gate_deck(cell, corner, path, subcircuit, found, (setup,))
    name = f"playback.{cell}.{corner.name}.{GATE}.{setup}"
    return Job(name, deck, {"run": decks.point(decks.stop_time(found), step, (setup,))})


def playback(targets: list[tuple[str, Corner, str, str]], ibs: IbisFile, workers: int | None = None,
             cache: Cache | None = None, kit_version: str = "", progress=None,
             step: float = decks.MAX_STEP, variants: tuple[str, ...] = tuple(model.VARIANTS),
             gates: dict | None = None) -> tuple[dict, Stats]:
    """Comparisons of every variant of every (cell, corner, header, netlist), by (cell, corner name) and variant

    gates gives, by (cell, corner name), the gate-driven model file and its subcircuit, which play as the variant
    'gate'. The transistor runs and the behavioural runs share one pool. A behavioural deck that stops early
    leaves its setup unmeasured, with the reason, while a transistor deck that stops early stops the whole
    playback.
    """
    found = decks.patterns()
    gates = gates or {}
    drivers, jobs = {}, []
    for cell, corner, header, netlist in targets:
        driver = driver_model(ibs, cell, corner)
        drivers[(cell, corner.name)] = (driver, corner)
        jobs.append(transistor_job(cell, corner, header, netlist, found, step))
        jobs += [behavioural_job(driver, corner, variant, found, step=step, setup=setup)
                 for setup in decks.SETUPS for variant in variants]
        if (cell, corner.name) in gates:
            path, subcircuit = gates[(cell, corner.name)]
            jobs += [gate_job(cell, corner, path, subcircuit, found, step, setup) for setup in decks.SETUPS]
    failed = {}
    results, stats = run_jobs(jobs, workers=workers, cache=cache, kit_version=kit_version, progress=progress,
                              failures=failed)
    for name, error in failed.items():
        if name.endswith(".transistor"):
            raise error

    comparisons = {}
    for (cell, corner_name), (driver, corner) in drivers.items():
        transistor = results[f"playback.{cell}.{corner_name}.transistor"]["run"]
        comparisons[(cell, corner_name)] = {}
        for variant in variants + ((GATE,) if (cell, corner_name) in gates else ()):
            runs, details = {}, {}
            for setup in decks.SETUPS:
                name = f"playback.{cell}.{corner_name}.{variant}.{setup}"
                if name in failed:
                    runs[setup] = f"the {setup} deck stopped before its end"
                    details[setup] = failed[name].message
                else:
                    runs[setup] = results[name]["run"]
            items = compare(cell, corner, variant, runs, transistor, found)
            for item in items:
                item.detail = details.get(item.setup, "")
            comparisons[(cell, corner_name)][variant] = items
    return comparisons, stats


def run_times(stats: Stats) -> dict[str, tuple[int, float]]:
    """Count and summed load-and-run time of the decks simulated: transistor, IBIS behavioural and gate-driven"""
    found = {"transistor": [0, 0.0], "behavioural": [0, 0.0], "gate-driven": [0, 0.0]}
    for name, seconds in stats.seconds.items():
        variant = name.split(".")[3]
        kind = {"transistor": "transistor", GATE: "gate-driven"}.get(variant, "behavioural")
        found[kind][0] += 1
        found[kind][1] += seconds
    return {kind: (count, total) for kind, (count, total) in found.items()}


# names of the per-edge and whole-pattern figures, as the details of a worst value give them
KINDS = {"peak": "peak per edge", "charge": "charge per edge", "total": "charge over the pattern",
         "rms": "RMS current difference over the pattern"}


def setup_figures(comparisons: dict[str, list[Comparison]], variant: str) -> dict[str, tuple[float, str]]:
    """Worst magnitudes of one variant in each setup, in percent, each with what gave it

    Per edge and over the pattern, VDD and VSS alike. A setup with a driver whose figures could not be read has
    none, so that its rows fail as unread.
    """
    found = {}
    for setup in decks.SETUPS:
        mine = [item for item in comparisons[variant] if item.setup == setup]
        if not mine or any(item.failure for item in mine):
            continue
        per_edge = [(abs(getattr(error, kind)[terminal]), f"{terminal.upper()} {KINDS[kind]}")
                    for item in mine for error in item.edges for kind in ("peak", "charge")
                    for terminal in figures.TERMINALS]
        pattern = [(abs(getattr(item, kind)[terminal]), f"{terminal.upper()} {KINDS[kind]}")
                   for item in mine for kind in ("total", "rms") for terminal in figures.TERMINALS]
        crossings = [(abs(error.crossing), "crossing at Vcc/2") for item in mine for error in item.edges]
        for name, values in (("edge", per_edge), ("pattern", pattern), ("crossing", crossings)):
            value, what = max(values, key=lambda pair: pair[0])
            found[f"{variant}_{setup}_{name}_pct"] = (value, f"{what} in the {setup} setup")
    return found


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


def convergence(cell: str, corner: Corner, header: str, netlist: str, ibs: IbisFile, workers: int | None = None,
                cache: Cache | None = None, kit_version: str = "", gate: tuple | None = None) -> tuple[Convergence, Stats]:
    """Transistor, IBIS 5.0 and, given its file and subcircuit, gate-driven runs at the chosen step and at half of it"""
    found = decks.patterns()
    driver = driver_model(ibs, cell, corner)
    jobs = {}
    for step in (decks.MAX_STEP, CONVERGENCE_STEP):
        jobs[("transistor", step, None)] = transistor_job(cell, corner, header, netlist, found, step)
        for setup in decks.SETUPS:
            jobs[("ibis", step, setup)] = behavioural_job(driver, corner, "ibis", found, step=step, setup=setup)
            if gate:
                jobs[(GATE, step, setup)] = gate_job(cell, corner, *gate, found, step, setup)
    for (kind, step, setup), job in jobs.items():
        if step != decks.MAX_STEP:
            job.name += f".step{step * 1e12:g}ps"
    results, stats = run_jobs(list(jobs.values()), workers=workers, cache=cache, kit_version=kit_version)

    def run_of(kind, step, setup=None):
        return results[jobs[(kind, step, setup)].name]["run"]

    changes = {"transistor": step_changes(run_of("transistor", CONVERGENCE_STEP),
                                          run_of("transistor", decks.MAX_STEP), found, corner.vdd / 2)}
    for kind in ("ibis", GATE) if gate else ("ibis",):
        changes[kind] = {}
        for setup in decks.SETUPS:
            moved = step_changes(run_of(kind, CONVERGENCE_STEP, setup), run_of(kind, decks.MAX_STEP, setup), found,
                                 corner.vdd / 2, decks.SETUPS[setup])
            changes[kind] = {name: max(value, changes[kind].get(name, 0.0)) for name, value in moved.items()}
    return Convergence(cell, corner.name, (decks.MAX_STEP, CONVERGENCE_STEP), changes), stats
