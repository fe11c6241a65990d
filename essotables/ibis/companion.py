"""Companion tables of the IBIS file"""

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy

from essotables.engine.files import write_atomic
from essotables.ibis.model import COLUMNS, format_number

HEADER = ("driver", "corner", "column", "fixture", "r_fixture", "v_fixture", "edge", "time", "v_pad", "i_vdd",
          "i_vss")
FIXTURES = ("pullup_ref", "pulldown_ref", "open")
EDGES = ("rising", "falling")


class CompanionError(ValueError):
    pass


@dataclass
class Edge:
    """One edge of one driver at one corner, as the companion table holds it"""
    driver: str
    corner: str
    column: str
    fixture: str
    r_fixture: float
    v_fixture: float
    edge: str
    time: numpy.ndarray
    v_pad: numpy.ndarray
    i_vdd: numpy.ndarray
    i_vss: numpy.ndarray


def format_csv(edges: list[Edge], comment: list[str]) -> str:
    stream = io.StringIO()
    for line in comment:
        if "\n" in line or "\r" in line:
            raise CompanionError(f"a comment line holds a line break: {line!r}")
        stream.write(f"# {line}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(HEADER)
    for item in edges:
        for row in zip(item.time, item.v_pad, item.i_vdd, item.i_vss):
            writer.writerow([item.driver, item.corner, item.column, item.fixture, format_number(item.r_fixture),
                             format_number(item.v_fixture), item.edge, *(format_number(value) for value in row)])
    return stream.getvalue()


def write_csv(path: Path, edges: list[Edge], comment: list[str]) -> None:
    write_atomic(path, format_csv(edges, comment))


def read_csv(path: Path) -> list[Edge]:
    """Every edge of a companion table, in the order written"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompanionError(f"cannot read {path}: {error}") from error
    body = [(number, line) for number, line in enumerate(lines, 1) if line and not line.startswith("#")]
    if not body or next(csv.reader([body[0][1]])) != list(HEADER):
        raise CompanionError(f"{path}: the first row must be the header {','.join(HEADER)}")

    # group rows by edge, in order
    edges: dict[tuple, dict] = {}
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(HEADER):
            raise CompanionError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        driver, corner, column, fixture, r_fixture, v_fixture, kind = fields[:7]
        if column not in COLUMNS or fixture not in FIXTURES or kind not in EDGES:
            raise CompanionError(f"{path}:{number}: unknown column, fixture or edge in {line!r}")
        try:
            values = [float(value) for value in fields[4:6] + fields[7:]]
        except ValueError:
            raise CompanionError(f"{path}:{number}: a value is not a number: {line!r}") from None
        if not numpy.all(numpy.isfinite(values)):
            raise CompanionError(f"{path}:{number}: a value is not finite: {line!r}")
        key = (driver, corner, column, fixture, kind)
        entry = edges.setdefault(key, {"r": values[0], "v": values[1], "rows": [], "line": number})
        if (entry["r"], entry["v"]) != (values[0], values[1]):
            raise CompanionError(f"{path}:{number}: the fixture of {driver} {corner} {fixture} {kind} changes")
        if entry["rows"] and values[2] <= entry["rows"][-1][0]:
            raise CompanionError(f"{path}:{number}: time {fields[7]} is not after the row before it")
        entry["rows"].append(values[2:])

    result = []
    for (driver, corner, column, fixture, kind), entry in edges.items():
        if len(entry["rows"]) < 2:
            raise CompanionError(f"{path}:{entry['line']}: {driver} {corner} {fixture} {kind} has one row")
        time, v_pad, i_vdd, i_vss = numpy.array(entry["rows"]).T
        result.append(Edge(driver, corner, column, fixture, entry["r"], entry["v"], kind, time, v_pad, i_vdd,
                           i_vss))
    return result


# start delay of the pre-driver against the supply

START_DELAY_HEADER = ("driver", "corner", "column", "edge", "vcc", "supply", "delay", "shift")


@dataclass
class StartDelay:
    """Start delay of one driver's edge at one corner against the supply VDD - VSS, and its shift from Vcc"""
    driver: str
    corner: str
    column: str
    edge: str
    vcc: float
    supply: numpy.ndarray
    delay: numpy.ndarray
    shift: numpy.ndarray


def format_start_delays(tables: list[StartDelay], comment: list[str]) -> str:
    stream = io.StringIO()
    for line in comment:
        if "\n" in line or "\r" in line:
            raise CompanionError(f"a comment line holds a line break: {line!r}")
        stream.write(f"# {line}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(START_DELAY_HEADER)
    for table in tables:
        for row in zip(table.supply, table.delay, table.shift):
            writer.writerow([table.driver, table.corner, table.column, table.edge, format_number(table.vcc),
                             *(format_number(value) for value in row)])
    return stream.getvalue()


def write_start_delays(path: Path, tables: list[StartDelay], comment: list[str]) -> None:
    write_atomic(path, format_start_delays(tables, comment))


def read_start_delays(path: Path) -> list[StartDelay]:
    """Every table of a start delay file, in the order written"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompanionError(f"cannot read {path}: {error}") from error
    body = [(number, line) for number, line in enumerate(lines, 1) if line and not line.startswith("#")]
    if not body or next(csv.reader([body[0][1]])) != list(START_DELAY_HEADER):
        raise CompanionError(f"{path}: the first row must be the header {','.join(START_DELAY_HEADER)}")

    # group the rows by table, in order
    tables: dict[tuple, dict] = {}
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(START_DELAY_HEADER):
            raise CompanionError(f"{path}:{number}: {len(fields)} fields, expected {len(START_DELAY_HEADER)}")
        driver, corner, column, kind = fields[:4]
        if not driver or not corner or column not in COLUMNS or kind not in EDGES:
            raise CompanionError(f"{path}:{number}: unknown driver, corner, column or edge in {line!r}")
        try:
            vcc, supply, delay, shift = (float(value) for value in fields[4:])
        except ValueError:
            raise CompanionError(f"{path}:{number}: a value is not a number: {line!r}") from None
        if not numpy.all(numpy.isfinite([vcc, supply, delay, shift])):
            raise CompanionError(f"{path}:{number}: a value is not finite: {line!r}")
        if vcc <= 0 or supply <= 0 or delay <= 0:
            raise CompanionError(f"{path}:{number}: vcc, supply and delay must be positive: {line!r}")
        entry = tables.setdefault((driver, corner, column, kind), {"vcc": vcc, "rows": [], "line": number})
        if vcc != entry["vcc"]:
            raise CompanionError(f"{path}:{number}: the vcc of {driver} {corner} {kind} changes")
        if entry["rows"] and supply <= entry["rows"][-1][0]:
            raise CompanionError(f"{path}:{number}: supply {fields[5]} is not above the row before it")
        entry["rows"].append((supply, delay, shift))
    if not tables:
        raise CompanionError(f"{path} holds no start delay table")

    # check the length of every table and its row at Vcc
    result = []
    for (driver, corner, column, kind), entry in tables.items():
        where = f"{path}:{entry['line']}: {driver} {corner} {kind}"
        if len(entry["rows"]) < 2:
            raise CompanionError(f"{where} has fewer than 2 rows")
        supply, delay, shift = numpy.array(entry["rows"]).T
        at_vcc = numpy.flatnonzero(supply == entry["vcc"])
        if at_vcc.size != 1 or shift[at_vcc[0]] != 0.0:
            raise CompanionError(f"{where} has no row at its vcc of {format_number(entry['vcc'])} V with shift 0")
        result.append(StartDelay(driver, corner, column, kind, entry["vcc"], supply, delay, shift))
    return result


def shift_at(table: StartDelay, supply):
    """Shift of the start delay at a supply, interpolated linearly between rows

    Outside the table's supply range the shift is held at the value of the nearest end row, not extrapolated.
    """
    values = numpy.asarray(supply, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise CompanionError(f"{table.driver} {table.corner} {table.edge}: supply {supply} is not finite")
    found = numpy.interp(values, table.supply, table.shift)
    return float(found) if found.ndim == 0 else found
