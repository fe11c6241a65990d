"""Kit sample delay and slew tables at unseen points"""

import math
import zlib
from pathlib import Path

import numpy

from essotables.engine.files import write_atomic
from essotables.engine.kit import Corner
from essotables.engine.pool import Job, run_jobs
from essotables.liberty import sample as liberty_sample
from essotables.liberty import writer as liberty_writer
from essotables.measure import sample
from essotables.measure.sample import Cell, Timed
from essotables.measure.timing import ramp_time
from essotables.proof.arcs import BOUND_PCT, FLOOR, ArcError, DelayTable, Record, _draw, worst

# unseen points of each arc, drawn with this seed and the cell's name
SEED = 1409
POINTS_PER_ARC = 3

# tables that an arc's run measures
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _timing(cell: Cell, stimulus: sample.Stimulus) -> str:
    return "combinational" if stimulus.kind == "data" else "three_state_enable"


def read_tables(path: Path, cell: Cell) -> tuple[float, dict[tuple[str, str, str], DelayTable]]:
    """The output's own capacitance (F) and every delay and slew table of the cell's timed arcs"""
    library = liberty_writer.read(path)
    pin = liberty_writer.output_pin(library, cell.name, cell.kind.output)
    own = float(liberty_writer.text(pin.get("capacitance"))) * 1e-12 if pin.get("capacitance") is not None else 0.0
    tables = {}
    for stimulus in cell.arcs:
        if stimulus.kind == "disable":
            continue
        timing = _timing(cell, stimulus)
        for name in TABLE_NAMES:
            slews, loads, values = liberty_writer.delay_table(library, cell.name, cell.kind.output, stimulus.pin,
                                                              timing, name)
            tables[(stimulus.pin, timing, name)] = DelayTable(tuple(slews * 1e-9), tuple(loads * 1e-12),
                                                              values * 1e-9)
    if not tables:
        raise ArcError(f"{path} holds no timed arc of {cell.name}")
    return own, tables


def _drawn_points(cell: Cell, tables: dict, draw) -> list[tuple[sample.Stimulus, float, float]]:
    """The points that draw gives for the slew and load axes of each timed arc; an enable's point is run for both
    levels of A"""
    points = []
    for stimulus in cell.arcs:
        if stimulus.kind == "disable" or stimulus.kind == "enable" and stimulus.side["A"] == 0:
            continue
        table = tables[(stimulus.pin, _timing(cell, stimulus), "cell_rise")]
        for slew, index in draw(table.slews, table.loads):
            points.append((stimulus, slew, index))
            if stimulus.kind == "enable":
                other = next(item for item in cell.arcs if item.kind == "enable" and item.side["A"] == 0)
                points.append((other, slew, index))
    return points


def unseen(cell: Cell, tables: dict, count: int = POINTS_PER_ARC) -> list[tuple[sample.Stimulus, float, float]]:
    """Slews and indexes of every arc, off the grid in both axes and in the last interval of each"""
    generator = numpy.random.default_rng([SEED, zlib.crc32(cell.name.encode())])

    def draw(slews, loads):
        drawn = [(_draw(generator, slews), _draw(generator, loads)) for _ in range(count)]
        drawn.append((0.5 * (slews[-2] + slews[-1]), _draw(generator, loads)))
        drawn.append((_draw(generator, slews), 0.5 * (loads[-2] + loads[-1])))
        return drawn

    return _drawn_points(cell, tables, draw)


def given(cell: Cell, own: float, at: list[tuple[float, float]]) -> list[tuple[sample.Stimulus, float, float]]:
    """Every timed arc of the cell at each given input slew and external load, looked up at the load plus the
    output's own capacitance"""
    if not at:
        raise ArcError(f"{cell.name}: no point was given")
    points = []
    for slew, load in at:
        if not (math.isfinite(slew) and math.isfinite(load) and slew > 0 and load > 0):
            raise ArcError(f"{cell.name}: a point needs a positive slew and load, not {slew:.4g} s and {load:.4g} F")
        for stimulus in cell.arcs:
            if stimulus.kind in ("data", "enable"):
                points.append((stimulus, slew, load + own))
    return points


def parse_at(text: str) -> tuple[float, float]:
    """An input slew in ns and an external load in fF, as SLEW:LOAD"""
    try:
        slew, load = (float(value) for value in text.split(":"))
    except ValueError:
        raise ArcError(f"a point is SLEW:LOAD in ns and fF, such as 1.127:8.7, not {text!r}") from None
    return slew * 1e-9, load * 1e-15


def between(cell: Cell, tables: dict) -> list[tuple[sample.Stimulus, float, float]]:
    """Every timed arc at the middle of each interval of each axis, on every grid line of the other, and at the
    centre of each grid cell"""
    def draw(slews, loads):
        middle_slews = [0.5 * (low + high) for low, high in zip(slews, slews[1:])]
        middle_loads = [0.5 * (low + high) for low, high in zip(loads, loads[1:])]
        return ([(slew, index) for slew in slews for index in middle_loads]
                + [(slew, index) for slew in middle_slews for index in loads]
                + [(slew, index) for slew in middle_slews for index in middle_loads])

    return _drawn_points(cell, tables, draw)


def check(cell_name: str, corner: Corner, path: Path, header: str, netlist: Path, kit_version: str,
          header_of_library: liberty_writer.Header, at: list[tuple[float, float]] | None = None,
          every_middle: bool = False, workers: int = 1) -> list[Record]:
    """The unseen points of one cell's timed arcs, the given ones, or every middle between grid points, simulated
    on the given header and netlist"""
    if every_middle and at is not None:
        raise ArcError(f"{cell_name}: the middles between grid points and given points are two checks, not one")
    cell = sample.read_cell(cell_name, netlist)
    own, tables = read_tables(path, cell)
    if every_middle:
        points = between(cell, tables)
    else:
        points = unseen(cell, tables) if at is None else given(cell, own, at)
    thresholds = (header_of_library.input_threshold, header_of_library.output_threshold,
                  header_of_library.slew_low, header_of_library.slew_high)

    # one run a point, the external load being the index less the output's own capacitance
    runs = {}
    named = {}
    for number, (stimulus, slew, index) in enumerate(points):
        load = index - own
        if load <= 0:
            raise ArcError(f"{cell.name}: index {index * 1e15:.4g} fF lies below the output's own "
                           f"{own * 1e15:.4g} fF")
        timing = _timing(cell, stimulus)
        # the run settles for the slower edge
        transition = max(tables[(stimulus.pin, timing, name)].value(slew, index)
                         for name in ("rise_transition", "fall_transition"))
        timed = Timed(stimulus, ramp_time(slew, header_of_library.slew_low, header_of_library.slew_high,
                                          header_of_library.slew_derate), load,
                      max(liberty_sample.LEAST_TRANSITION, transition))
        name = f"unseen.{number}"
        runs[name] = timed
        named[name] = sample.timing_point([cell], {cell.name: timed}, corner,
                                          timed.stop + liberty_sample.PROBE_TRANSITION)

    # a job for each worker, each loading the model library once
    text = liberty_sample.deck([cell], corner, header, f".include {netlist}")
    names = list(named)
    count = max(1, min(workers, len(names)))
    jobs = [Job(f"{liberty_sample.LIBRARY}.{corner.name}.{cell.short}.unseen.{part}", text,
                {name: named[name] for name in names[part::count]}) for part in range(count)]
    found, _ = run_jobs(jobs, workers=count, kit_version=kit_version)
    vectors = {name: value for job in jobs for name, value in found[job.name].items()}

    records = []
    for number, (stimulus, slew, index) in enumerate(points):
        name = f"unseen.{number}"
        timed = runs[name]
        run = sample.Run.of(cell, corner, vectors[name])
        timing = _timing(cell, stimulus)
        stop = timed.stop + liberty_sample.PROBE_TRANSITION
        if stimulus.kind == "data":
            first, second = timed.edges
            edges = [(True, first, second), (False, second, stop)]
        else:
            edges = [(False, timed.edges[0], stop)]
        for rising_input, start, end in edges:
            rising = stimulus.rising_output(cell, rising_input)
            edge = sample.output_edge(run, stimulus.pin, start, end, rising_input, rising, thresholds)
            sense = "rise" if rising else "fall"
            measured = {f"cell_{sense}": edge.delay, f"{sense}_transition": edge.slew / header_of_library.slew_derate}
            for table, value in measured.items():
                written = tables[(stimulus.pin, timing, table)].value(slew, index)
                records.append(Record(cell.name, corner.name, f"{stimulus.pin} {timing}", table, slew, timed.load,
                                      index, written, value))
    return records


def report(records: list[Record], where: str = "unseen points") -> str:
    """Every record as a Markdown table"""
    lines = [
        f"# Kit sample arcs at {where}",
        "",
        "Each delay and slew table of a timed arc is looked up at the input slew and at the table index, the total "
        "net capacitance, and compared with a direct ngspice run whose external load is that index less the "
        "output's own three-state capacitance. The error is 100 |table - ngspice| / max(ngspice, "
        f"{FLOOR * 1e12:g} ps), and the bound is {BOUND_PCT:g} (5 % or 2 ps).",
        "",
        "| cell | corner | arc | table | slew (ns) | external load (fF) | index (fF) | table (ps) | ngspice (ps) | "
        "error | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        lines.append(f"| {record.cell} | {record.corner} | {record.arc} | {record.table} | {record.slew * 1e9:.4g} | "
                     f"{record.load * 1e15:.4g} | {record.index * 1e15:.5g} | {record.written * 1e12:.2f} | "
                     f"{record.ngspice * 1e12:.2f} | {record.percent:.3g} | {'pass' if record.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def bench(cell: str, corner: Corner, path: Path, header: str, netlist: Path, kit_version: str,
          header_of_library: liberty_writer.Header, folder: Path, at: list[tuple[float, float]] | None = None) -> Record:
    """Print the worst record as a signoff figure and write every record to arcs.md in the folder"""
    records = check(cell, corner, path, header, netlist, kit_version, header_of_library, at)
    where = "unseen points" if at is None else "the given points"
    write_atomic(Path(folder) / "arcs.md", report(records, where))
    found = worst(records)
    print(f"# {len(records)} table lookups at {where}; the external load is the index less the output's own "
          f"capacitance, and the floor of the figure is {FLOOR * 1e12:g} ps", flush=True)
    print(f"# worst arc point: {found.where()}, table {found.written * 1e12:.3f} ps, "
          f"ngspice {found.ngspice * 1e12:.3f} ps", flush=True)
    print(f"arcs_pct = {found.percent:.4g}", flush=True)
    return found


def summary_line(records: list[Record]) -> str:
    """One cell's count of lookups, of misses and its worst"""
    found = worst(records)
    misses = sum(not record.passed for record in records)
    return (f"{found.cell}: {len(records)} lookups, {misses} beyond the bound, worst {found.percent:.3g} % "
            f"({found.arc} {found.table} at {found.slew * 1e9:.4g} ns and {found.index * 1e15:.4g} fF)")


def survey_report(records: list[Record], path: Path) -> str:
    """The worst lookup of every table, and every lookup beyond the bound"""
    if not records:
        raise ArcError("no table was checked")
    by_table = {}
    for record in records:
        key = (record.cell, record.arc, record.table)
        by_table.setdefault(key, []).append(record)
    misses = [record for record in records if not record.passed]
    lines = [
        f"# Kit sample tables between their grid points: {path.name}",
        "",
        "Written by `essotables survey`. Each delay and slew table of a timed arc is looked up at the middle of every "
        "interval of each index, on every grid line of the other index, and at the centre of every grid cell, and "
        "compared with a direct ngspice run of the cell alone, whose external load is the index less the output's "
        f"own three-state capacitance, at the grid's largest step of {sample.MAX_STEP * 1e12:g} ps. The error is 100 |table - ngspice| / max(ngspice, {FLOOR * 1e12:g} ps), and the bound "
        f"is {BOUND_PCT:g} (5 % or 2 ps).",
        "",
        f"{len(records)} lookups, {len(misses)} beyond the bound.",
        "",
        "| cell | arc | table | lookups | worst error | at slew (ns) | at index (fF) | table (ps) | ngspice (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, arc, table), found in by_table.items():
        top = worst(found)
        lines.append(f"| {cell} | {arc} | {table} | {len(found)} | {top.percent:.3g} | {top.slew * 1e9:.4g} | "
                     f"{top.index * 1e15:.5g} | {top.written * 1e12:.2f} | {top.ngspice * 1e12:.2f} |")
    if misses:
        lines += ["", "## Lookups beyond the bound", "", report(misses).split("\n", 2)[2]]
    return "\n".join(lines) + "\n"
