"""Pre-driver start delay against the supply"""

import numpy

from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.ibis.companion import StartDelay
from essotables.measure import edge
from essotables.measure.dc import Fixture, MeasureError
from essotables.measure.edge import Shape, crossing

# supplies VDD - VSS as fractions of the corner's Vcc
FRACTIONS = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15)

# load of each edge, as [Ramp] has it, and the output gate that turns on
LOADS = {"rising": "pulldown_ref", "falling": "pullup_ref"}
GATES = {"rising": "pug", "falling": "pdg"}

# Stop at 3 ns, because the slowest gate (pdg of esso_driver_1v8_lvt at ss_100C_1v60 and 0.70 Vcc) crosses
# 1.36 ns after A does at 0.15 ns, which leaves 1.5 ns to spare.
STOP = 3e-9

# accepted time points of one run
MAX_POINTS = 6000


def supplies(corner: Corner) -> numpy.ndarray:
    return numpy.round(numpy.array(FRACTIONS) * corner.vdd, 9)


def point_name(kind: str, fraction: float) -> str:
    return f"predriver.{kind}.{fraction:.2f}"


def gate(cell: str, kind: str) -> str:
    return f"v(x{cell}.{GATES[kind]})"


def fixture(kind: str, supply: float) -> Fixture:
    if kind not in LOADS:
        raise MeasureError(f"unknown edge {kind!r}; edges: {', '.join(LOADS)}")
    load = LOADS[kind]
    before, after = edge.EDGES[kind]
    return Fixture(supply, 0.0, edge.reference(supply, load), edge.LOADS[load][0], before, after, 1)


def points(cells: list[str], corner: Corner, shape: Shape) -> dict[str, Point]:
    """One transient for each edge and supply, every cell in lockstep"""
    if STOP <= shape.edge_end:
        raise MeasureError(f"the {STOP} s run ends before the input edge does at {shape.edge_end} s")
    analysis = f"tran {shape.step!r} {STOP!r} 0 {shape.step!r}"
    result = {}
    for kind in LOADS:
        vectors = ("time", "v(a)", *(gate(cell, kind) for cell in cells))
        for fraction, supply in zip(FRACTIONS, supplies(corner)):
            result[point_name(kind, fraction)] = Point(fixture(kind, float(supply)).alters(cells), analysis, vectors,
                                                       MAX_POINTS)
    return result


def start_delay(cell: str, corner: Corner, kind: str, supply: float, vectors: dict) -> float:
    """Time from A's 50 % crossing to the 50 % crossing of the output gate that turns on"""
    where = f"{cell} {kind} at {corner.name} and {supply} V"
    name = gate(cell, kind)
    for vector in ("time", "v(a)", name):
        if vector not in vectors:
            raise MeasureError(f"{where}: the run holds no {vector}")
        if not numpy.all(numpy.isfinite(vectors[vector])):
            raise MeasureError(f"{where}: {vector} is not finite")
    time, level = vectors["time"], supply / 2

    # find A's crossing, then check that the gate is still off there
    try:
        start = crossing(time, vectors["v(a)"], level)
    except MeasureError as error:
        raise MeasureError(f"{where}: A: {error}") from None
    off = float(numpy.interp(start, time, vectors[name]))
    if (off <= level) if kind == "rising" else (off >= level):
        raise MeasureError(f"{where}: {name} is at {off} V when A crosses {level} V, so it has already switched")

    try:
        end = crossing(time, vectors[name], level, start)
    except MeasureError as error:
        raise MeasureError(f"{where}: {name}: {error}") from None
    delay = end - start
    if not (numpy.isfinite(delay) and delay > 0):
        raise MeasureError(f"{where}: the start delay is {delay} s")
    return delay


def reduce(cell: str, corner: Corner, vectors: dict) -> dict[str, StartDelay]:
    """Start delay and its shift from the delay at Vcc, for both edges of one cell at one corner"""
    levels = supplies(corner)
    nominal = FRACTIONS.index(1.00)
    result = {}
    for kind in LOADS:
        delay = []
        for fraction, supply in zip(FRACTIONS, levels):
            name = point_name(kind, fraction)
            if name not in vectors:
                raise MeasureError(f"{cell} at {corner.name}: no run {name}")
            delay.append(start_delay(cell, corner, kind, float(supply), vectors[name]))
        delay = numpy.array(delay)
        result[kind] = StartDelay(cell, corner.name, corner.column, kind, corner.vdd, levels, delay,
                                  delay - delay[nominal])
    return result
