"""VSS companion table of the IBIS file"""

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
