"""Liberty delay and slew tables at unseen points"""

import math
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy

from essotables.engine.cache import Cache
from essotables.engine.decks import group_deck
from essotables.engine.files import write_atomic
from essotables.engine.kit import Corner
from essotables.engine.pool import Job, run_jobs
from essotables.liberty import writer as liberty_writer
from essotables.liberty.tables import Plan
from essotables.measure import timing
from essotables.measure.dc import MeasureError

# unseen points of each run, drawn with this seed and the cell's name
SEED = 1301
POINTS_PER_ARC = 4

# a drawn point is kept this share of its interval, on a log scale, away from either grid line
MARGIN = 0.05
MAX_DRAWS = 1000

# bound on the figure, and the delay under which the bound is 2 ps rather than 5 %
BOUND_PCT = 5.0
FLOOR = 40e-12

# the runs, and the PAD tables that each of them measures
RUNS = ("data", "enable1", "enable0", "disable1", "disable0")
COMBINATIONAL = ("A", "combinational")
ENABLE = ("EN", "three_state_enable")
DISABLE = ("EN", "three_state_disable")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARC_TABLES = (tuple((*arc, table) for arc in (COMBINATIONAL, ENABLE) for table in TABLE_NAMES)
              + ((*DISABLE, "cell_rise"), (*DISABLE, "cell_fall")))

# written values carry eight significant digits, so an index is matched to this
INDEX_TOLERANCE = 1e-6


class ArcError(MeasureError):
    pass


@dataclass(frozen=True)
class DelayTable:
    """A two-axis table in SI units: input slew (s) by total net capacitance on PAD (F)"""
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: numpy.ndarray

    def __post_init__(self):
        try:
            values = numpy.asarray(self.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ArcError(f"a table's values are not a grid of numbers: {error}") from None
        shape = (len(self.slews), len(self.loads))
        if values.shape != shape:
            raise ArcError(f"a table of {values.shape} values has indexes of {shape}")
        for name, index in (("index_1", self.slews), ("index_2", self.loads)):
            if len(index) < 2:
                raise ArcError(f"{name} holds {len(index)} points, and interpolation needs two")
            if not all(math.isfinite(value) for value in index):
                raise ArcError(f"{name} {index} holds a point that is not finite")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise ArcError(f"{name} {index} does not rise")
        if not numpy.all(numpy.isfinite(values)):
            raise ArcError("a table holds a value that is not finite")
        object.__setattr__(self, "values", values)

    def value(self, slew: float, load: float) -> float:
        """Bilinear lookup between the four entries around a point, as OpenSTA does inside the grid

        OpenSTA extrapolates past either end of an index. This lookup refuses, because a point outside the grid
        checks no written entry.
        """
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise ArcError(f"slew {slew:.6g} s is outside index_1, {self.slews[0]:.6g} to {self.slews[-1]:.6g} s")
        if not self.loads[0] <= load <= self.loads[-1]:
            raise ArcError(f"load {load:.6g} F is outside index_2, {self.loads[0]:.6g} to {self.loads[-1]:.6g} F")
        i, slew_share = _interval(self.slews, slew)
        j, load_share = _interval(self.loads, load)
        values = self.values
        return float((1 - slew_share) * (1 - load_share) * values[i, j]
                     + slew_share * (1 - load_share) * values[i + 1, j]
                     + slew_share * load_share * values[i + 1, j + 1]
                     + (1 - slew_share) * load_share * values[i, j + 1])


def _interval(index: tuple[float, ...], value: float) -> tuple[int, float]:
    """The interval that holds a value, the last one for the last point, and the share of it below the value"""
    lower = min(int(numpy.searchsorted(index, value, side="right")) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


# unseen points

@dataclass(frozen=True)
class Unseen:
    """One point of one run: input slew (s), external load on PAD (F) and the table index it is looked up at (F)"""
    run: str
    slew: float
    load: float
    index: float

    def stimulus(self, grid: Plan) -> timing.DataRun | timing.EnableRun | timing.DisableRun:
        ramp = grid.ramp(self.slew)
        if self.run == "data":
            return timing.DataRun(self.slew, self.load, ramp)
        if self.run in ("enable0", "enable1"):
            return timing.EnableRun(self.slew, self.load, ramp, int(self.run[-1]))
        if self.run in ("disable0", "disable1"):
            return timing.DisableRun(self.slew, self.load, ramp, int(self.run[-1]))
        raise ArcError(f"no run is named {self.run}")


def _draw(generator: numpy.random.Generator, axis: tuple[float, ...]) -> float:
    """A log-uniform value inside the axis, off every grid line by the margin"""
    logs = numpy.log(axis)
    for _ in range(MAX_DRAWS):
        value = float(f"{math.exp(generator.uniform(logs[0], logs[-1])):.4g}")
        lower = int(numpy.searchsorted(axis, value, side="right")) - 1
        if not 0 <= lower < len(axis) - 1:
            continue
        share = (math.log(value) - logs[lower]) / (logs[lower + 1] - logs[lower])
        if MARGIN <= share <= 1 - MARGIN:
            return value
    raise ArcError(f"no point off the grid lines of {axis} was drawn in {MAX_DRAWS} tries")


def unseen(cell: str, pad: float, grid: Plan, count: int = POINTS_PER_ARC) -> list[Unseen]:
    """Points of every run for one cell; a corner only moves each index by its own PAD capacitance"""
    for name, axis in (("slews", grid.slews), ("loads", grid.loads)):
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])) or axis[0] <= 0:
            raise ArcError(f"the plan's {name} {axis} are not a rising grid of positive values")
    generator = numpy.random.default_rng([SEED, zlib.crc32(cell.encode())])
    last_slew = 0.5 * (grid.slews[-2] + grid.slews[-1])
    last_load = 0.5 * (grid.loads[-2] + grid.loads[-1])
    points = []
    for run in RUNS:
        for _ in range(count):
            slew = _draw(generator, grid.slews)
            load = _draw(generator, grid.loads)
            points.append(Unseen(run, slew, load, load + pad))

        # centre of the last interval of each axis, drawn on the other
        load = _draw(generator, grid.loads)
        points.append(Unseen(run, last_slew, load, load + pad))
        slew = _draw(generator, grid.slews)
        points.append(Unseen(run, slew, last_load, last_load + pad))
    return points


# written tables

@dataclass(frozen=True)
class Written:
    """PAD's own capacitance (F) and the PAD delay and slew tables of one cell, as read back"""
    pad: float
    tables: dict[tuple[str, str, str], DelayTable]


def read_written(path: Path, cell: str, grid: Plan, name: str | None = None) -> Written:
    """The tables of one cell, read back with liberty-parser and checked against the plan's grid"""
    path = Path(path)
    try:
        library = liberty_writer.read(path)
    except liberty_writer.LibertyError as error:
        raise ArcError(str(error)) from None

    # check the library's name and units
    found_name = liberty_writer.text(library.args[0]) if library.args else ""
    if name is not None and found_name != name:
        raise ArcError(f"{path} holds library {found_name!r}, not {name!r}")
    if liberty_writer.text(library.get("time_unit")) != "1ns":
        raise ArcError(f"{path} has time_unit {liberty_writer.text(library.get('time_unit'))}, not 1ns")
    capacitive = library.get("capacitive_load_unit")
    try:
        unit = (float(capacitive[0]), liberty_writer.text(capacitive[1]).lower())
    except (TypeError, IndexError, ValueError):
        unit = None
    if unit != liberty_writer.CAPACITIVE_UNIT:
        raise ArcError(f"{path} has capacitive_load_unit {capacitive}, not 1 pf")

    # find PAD and its capacitance
    try:
        pin = liberty_writer.output_pin(library, cell, "PAD")
    except liberty_writer.LibertyError as error:
        raise ArcError(f"{path}: {error}") from None
    try:
        pad = float(liberty_writer.text(pin.get("capacitance"))) / liberty_writer.FARADS
    except ValueError:
        pad = math.nan
    if not pad >= 0:
        raise ArcError(f"{path} {cell}: PAD has no capacitance")

    # read each table and check its axes
    tables = {}
    for related_pin, timing_type, table_name in ARC_TABLES:
        where = f"{path} {cell} {related_pin} {timing_type} {table_name}"
        try:
            index_1, index_2, found = liberty_writer.delay_table(library, cell, "PAD", related_pin, timing_type,
                                                                 table_name)
        except liberty_writer.LibertyError as error:
            raise ArcError(f"{path}: {error}") from None
        slews = tuple(float(value) / liberty_writer.SECONDS for value in index_1)
        loads = tuple(float(value) / liberty_writer.FARADS for value in index_2)
        values = found / liberty_writer.SECONDS
        try:
            tables[(related_pin, timing_type, table_name)] = DelayTable(slews, loads, values)
        except ArcError as error:
            raise ArcError(f"{where}: {error}") from None

        # Refuse a library written on another grid, because the drawn points are off its grid lines only.
        if not _matches(slews, grid.slews) or not _matches([load - pad for load in loads], grid.loads):
            raise ArcError(f"{where}: the indexes are not the plan's slews and its loads plus PAD's capacitance, "
                           "so the library was written on another grid")
    return Written(pad, tables)


def _matches(found, planned) -> bool:
    return len(found) == len(planned) and all(
        math.isclose(value, target, rel_tol=INDEX_TOLERANCE, abs_tol=INDEX_TOLERANCE * planned[-1])
        for value, target in zip(found, planned))


# direct runs

def arc_jobs(cell: str, library: str, corner: Corner, points: list[Unseen], grid: Plan, header: str, netlist: str,
             shape) -> list[Job]:
    """One deck of this cell alone for each run, holding that run's points"""
    jobs = []
    for run in RUNS:
        named = {f"{point.run}.{position}": point.stimulus(grid).point([cell], corner)
                 for position, point in enumerate(points) if point.run == run}
        if named:
            deck = group_deck(library, corner, [cell], header, netlist, shape)
            jobs.append(Job(f"{library}.{corner.name}.{cell}.arcs.{run}", deck, named))
    return jobs


def measure(cell: str, corner: Corner, grid: Plan, point: Unseen, vectors: dict) -> dict[tuple[str, str, str], float]:
    """Delay and slew of one run, measured as the tables are"""
    run = timing.Run.of(cell, corner, vectors)
    stimulus = point.stimulus(grid)
    derate = grid.header.slew_derate
    if point.run == "data":
        first, second = stimulus.edges
        rise = timing.output_edge(run, "a", first, second, True, True, grid.thresholds)
        fall = timing.output_edge(run, "a", second, stimulus.stop, False, False, grid.thresholds)
        return {(*COMBINATIONAL, "cell_rise"): rise.delay, (*COMBINATIONAL, "rise_transition"): rise.slew / derate,
                (*COMBINATIONAL, "cell_fall"): fall.delay, (*COMBINATIONAL, "fall_transition"): fall.slew / derate}
    if point.run.startswith("disable"):
        # a high PAD that is let go falls towards the pull, so its disable is cell_fall
        delay = timing.disable_delay(run, stimulus.edges[1], stimulus.stop, stimulus.a, grid.header.input_threshold)
        return {(*DISABLE, "cell_fall" if stimulus.a else "cell_rise"): delay}
    edge = timing.output_edge(run, "en", stimulus.edges[0], stimulus.stop, True, bool(stimulus.a), grid.thresholds)
    sense = "rise" if stimulus.a else "fall"
    return {(*ENABLE, f"cell_{sense}"): edge.delay, (*ENABLE, f"{sense}_transition"): edge.slew / derate}


# records and the figure

def figure(written: float, ngspice: float) -> float:
    """Error in percent of the ngspice value, or of 40 ps below it, so 5 means 5 % or 2 ps"""
    return 100 * abs(written - ngspice) / max(ngspice, FLOOR)


@dataclass(frozen=True)
class Record:
    """One table at one point, in SI units"""
    cell: str
    corner: str
    arc: str
    table: str
    slew: float
    load: float
    index: float
    written: float
    ngspice: float

    @property
    def percent(self) -> float:
        return figure(self.written, self.ngspice)

    @property
    def passed(self) -> bool:
        return self.percent <= BOUND_PCT

    def where(self) -> str:
        return (f"{self.cell} at {self.corner}, {self.arc} {self.table} at {self.slew * 1e9:.4g} ns and "
                f"{self.load * 1e12:.4g} pF external ({self.index * 1e12:.4g} pF index)")


def compare(written: Written, cell: str, corner: Corner, grid: Plan, points: list[Unseen],
            found: dict[str, dict]) -> list[Record]:
    """A record of every table at every point, each table looked up at the external load plus PAD's capacitance"""
    records = []
    for position, point in enumerate(points):
        name = f"{point.run}.{position}"
        if name not in found:
            raise ArcError(f"{cell} at {corner.name}: no {name} run was simulated")
        measured = measure(cell, corner, grid, point, found[name])
        index = point.load + written.pad
        for (related_pin, timing_type, table_name), value in measured.items():
            table = written.tables[(related_pin, timing_type, table_name)]
            records.append(Record(cell, corner.name, f"{related_pin} {timing_type}", table_name, point.slew,
                                  point.load, index, table.value(point.slew, index), value))
    for record in records:
        if not (math.isfinite(record.written) and math.isfinite(record.ngspice)):
            raise ArcError(f"{record.where()}: a value is not finite")
    return records


def check(cell: str, library: str, corner: Corner, path: Path, grid: Plan, header: str, netlist: str, shape,
          kit_version: str, points: list[Unseen] | None = None, workers: int = 1, cache: Cache | None = None,
          progress=None) -> list[Record]:
    """Direct ngspice runs of one cell at unseen points against its written library"""
    written = read_written(path, cell, grid, f"{library}__{corner.name}")
    points = unseen(cell, written.pad, grid) if points is None else points
    if not points:
        raise ArcError(f"{cell} at {corner.name}: no point to check")
    jobs = arc_jobs(cell, library, corner, points, grid, header, netlist, shape)
    results, _ = run_jobs(jobs, workers=workers, cache=cache, kit_version=kit_version, progress=progress)
    found = {name: vectors for job in results.values() for name, vectors in job.items()}
    return compare(written, cell, corner, grid, points, found)


def worst(records: list[Record]) -> Record:
    if not records:
        raise ArcError("no table was checked")
    return max(records, key=lambda record: record.percent)


def report(records: list[Record]) -> str:
    """Every record as a Markdown table"""
    lines = [
        "# Liberty arcs at unseen points",
        "",
        "Each written delay and slew table of PAD is looked up at the input slew and at the external load plus PAD's "
        "own capacitance, as OpenSTA does, and compared with a direct ngspice run of the same fixture. The error is "
        f"100 |table - ngspice| / max(ngspice, {FLOOR * 1e12:g} ps), and the bound is {BOUND_PCT:g} (5 % or 2 ps).",
        "",
        "| cell | corner | arc | table | slew (ns) | external load (pF) | index (pF) | table (ps) | ngspice (ps) | "
        "error | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        lines.append(f"| {record.cell} | {record.corner} | {record.arc} | {record.table} | {record.slew * 1e9:.4g} | "
                     f"{record.load * 1e12:.4g} | {record.index * 1e12:.5g} | {record.written * 1e12:.2f} | "
                     f"{record.ngspice * 1e12:.2f} | {record.percent:.3g} | {'pass' if record.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def bench(cell: str, library: str, corner: Corner, path: Path, grid: Plan, header: str, netlist: str, shape,
          kit_version: str, folder: Path, workers: int = 1) -> Record:
    """Print the worst record as a signoff figure and write every record to arcs.md in the folder"""
    records = check(cell, library, corner, path, grid, header, netlist, shape, kit_version, workers=workers)
    write_atomic(Path(folder) / "arcs.md", report(records))
    found = worst(records)
    print(f"# worst arc point: {found.where()}, table {found.written * 1e12:.3f} ps, "
          f"ngspice {found.ngspice * 1e12:.3f} ps", flush=True)
    print(f"arcs_pct = {found.percent:.4g}", flush=True)
    return found
