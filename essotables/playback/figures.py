"""Per-edge and whole-pattern figures of a playback run"""

from dataclasses import dataclass

import numpy

from essotables.measure.edge import integrate
from essotables.playback.pattern import Edge

# terminals compared, each as the current its rail delivers
TERMINALS = ("vdd", "vss")

# delay below which the crossing bound is 2 ps rather than 5 % of the delay
FLOOR = 40e-12

# bounds of the comparison, in percent
EDGE_BOUND = 5.0
CROSSING_BOUND = 5.0
PATTERN_BOUND = 10.0

# ringing that returns past the crossing level by less than this share of Vcc is not a new crossing
HYSTERESIS = 0.02

# sample spacing of the RMS difference
RMS_STEP = 1e-12


class FigureError(ValueError):
    pass


@dataclass
class EdgeFigures:
    """One edge of one driver: peaks and charges delivered by each rail, and the PAD crossing"""
    index: int
    kind: str
    time: float
    peak: dict[str, float]
    charge: dict[str, float]
    crossing: float

    @property
    def delay(self) -> float:
        return self.crossing - self.time


def delivered(vectors: dict, number: int, terminal: str) -> numpy.ndarray:
    """Current that a rail delivers to a driver: into VDD, out of VSS"""
    name = f"{terminal}{number}#branch"
    if name not in vectors:
        raise FigureError(f"the run holds no {name}")
    values = numpy.asarray(vectors[name], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise FigureError(f"{name} is not finite")
    return values if terminal == "vdd" else -values


def crossing(time: numpy.ndarray, pad: numpy.ndarray, level: float, start: float, end: float, rising: bool,
             hysteresis: float = 0.0) -> float:
    """Crossing of a level in the edge's sense within a window, by linear interpolation

    The crossing taken is the first one after PAD was last on the old side by more than the hysteresis, so
    that ringing which only grazes the level neither adds a crossing nor hides one.
    """
    inside = numpy.flatnonzero((time >= start) & (time <= end))
    if inside.size < 2:
        raise FigureError(f"the run holds no points from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    sign = 1.0 if rising else -1.0
    relative = sign * (pad[inside] - level)
    if relative[-1] < 0:
        raise FigureError(f"PAD is not {'above' if rising else 'below'} {level} V at {end * 1e9:.4f} ns, one bit "
                          f"after the edge at {start * 1e9:.4f} ns")
    back = numpy.flatnonzero(relative < -hysteresis)
    after = int(back[-1]) if back.size else 0
    moved = numpy.flatnonzero((relative[after:-1] < 0) & (relative[after + 1:] >= 0))
    if moved.size == 0:
        raise FigureError(f"PAD never {'rises' if rising else 'falls'} through {level} V after {start * 1e9:.4f} ns")
    index = int(inside[after + moved[0]])
    low, high = pad[index], pad[index + 1]
    return float(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))


def peak_value(time: numpy.ndarray, values: numpy.ndarray, inside: numpy.ndarray) -> float:
    """Largest value among some samples, refined by the parabola through it and its neighbours

    The time points of two runs fall in different places on a narrow peak, so the sampled maximum alone
    would make the comparison depend on the step.
    """
    if inside.size == 0:
        raise FigureError("no sample to take a peak from")
    index = int(inside[numpy.argmax(values[inside])])
    if index == 0 or index + 1 >= time.size:
        return float(values[index])
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = values[index - 1:index + 2]
    left, right = (y1 - y0) / (t1 - t0), (y2 - y1) / (t2 - t1)
    curvature = (right - left) / (t2 - t0)
    if curvature >= 0:
        return float(y1)
    # vertex of the parabola through the three samples
    slope = left + curvature * (t1 - t0)
    offset = -slope / (2 * curvature)
    vertex = y1 + slope * offset + curvature * offset ** 2
    return float(max(y1, min(vertex, y1 + abs(y2 - y0) + abs(y1 - y0))))


def edge_figures(vectors: dict, number: int, edges: list[Edge], level: float, bit: float,
                 moves: list[float] | None = None, node: str | None = None) -> list[EdgeFigures]:
    """Figures of every edge of one driver, each over one bit from the input's 50 % crossing

    The crossing is looked for in that bit. The peaks and charges are taken over the bit moved by the edge's
    entry in moves, so that a model's window can follow its crossing error.
    """
    node = node or f"pad{number}"
    for name in ("time", f"v({node})"):
        if name not in vectors:
            raise FigureError(f"the run holds no {name}")
    time = numpy.asarray(vectors["time"], dtype=float)
    pad = numpy.asarray(vectors[f"v({node})"], dtype=float)
    currents = {terminal: delivered(vectors, number, terminal) for terminal in TERMINALS}
    moves = moves if moves is not None else [0.0] * len(edges)
    if len(moves) != len(edges):
        raise FigureError(f"{len(moves)} window moves for {len(edges)} edges")
    found = []
    for index, (edge, move) in enumerate(zip(edges, moves)):
        start, end = edge.time + move, edge.time + move + bit
        if start < time[0] or max(end, edge.time + bit) > time[-1]:
            raise FigureError(f"edge {index} at {edge.time * 1e9:.4f} ns ends after the run")
        inside = numpy.flatnonzero((time >= start) & (time <= end))
        peak = {terminal: peak_value(time, values, inside) for terminal, values in currents.items()}
        charge = {terminal: integrate(time, values, start, end) for terminal, values in currents.items()}
        found.append(EdgeFigures(index, edge.kind, edge.time, peak, charge,
                                 crossing(time, pad, level, edge.time, edge.time + bit, edge.kind == "rising",
                                          HYSTERESIS * 2 * level)))
    return found


def model_figures(vectors: dict, reference: list[EdgeFigures], number: int, edges: list[Edge], level: float,
                  bit: float, node: str | None = None) -> list[EdgeFigures]:
    """A model's figures, each edge's window moved by its crossing less the reference's

    A crossing error is judged on its own; moving the window keeps it from being counted again in the charge.
    """
    crossings = edge_figures(vectors, number, edges, level, bit, node=node)
    if len(crossings) != len(reference):
        raise FigureError(f"{len(crossings)} edges against {len(reference)}")
    return edge_figures(vectors, number, edges, level, bit,
                        [mine.crossing - theirs.crossing for mine, theirs in zip(crossings, reference)], node)


def pattern_charge(vectors: dict, number: int, start: float, stop: float) -> dict[str, float]:
    if "time" not in vectors:
        raise FigureError("the run holds no time")
    time = numpy.asarray(vectors["time"], dtype=float)
    return {terminal: integrate(time, delivered(vectors, number, terminal), start, stop) for terminal in TERMINALS}


def rms_difference(model: dict, reference: dict, number: int, terminal: str, start: float, stop: float) -> float:
    """RMS of the difference of a rail's current over the RMS of the reference's, on an even grid"""
    grid = numpy.arange(start, stop, RMS_STEP)
    sampled = [numpy.interp(grid, numpy.asarray(run["time"], dtype=float), delivered(run, number, terminal))
               for run in (model, reference)]
    scale = float(numpy.sqrt(numpy.mean(sampled[1] ** 2)))
    if scale == 0.0:
        raise FigureError(f"the {terminal} current of driver {number} is zero over the pattern")
    return float(numpy.sqrt(numpy.mean((sampled[0] - sampled[1]) ** 2))) / scale


def relative(model: float, reference: float) -> float:
    """Signed error of a figure in percent of the reference"""
    if reference == 0.0 or not numpy.isfinite(reference) or not numpy.isfinite(model):
        raise FigureError(f"no relative error of {model} against {reference}")
    return 100.0 * (model - reference) / abs(reference)


def crossing_error(model: EdgeFigures, reference: EdgeFigures) -> float:
    """Crossing difference in percent of the reference delay, or of 40 ps below it: 5 % or 2 ps"""
    return 100.0 * (model.crossing - reference.crossing) / max(reference.delay, FLOOR)


@dataclass
class EdgeErrors:
    index: int
    kind: str
    peak: dict[str, float]
    charge: dict[str, float]
    crossing: float
    crossing_ps: float


def compare_edges(model: list[EdgeFigures], reference: list[EdgeFigures]) -> list[EdgeErrors]:
    if len(model) != len(reference):
        raise FigureError(f"{len(model)} edges against {len(reference)}")
    errors = []
    for mine, theirs in zip(model, reference):
        if (mine.index, mine.kind, mine.time) != (theirs.index, theirs.kind, theirs.time):
            raise FigureError(f"edge {mine.index} is not the same edge in both runs")
        errors.append(EdgeErrors(
            mine.index, mine.kind,
            {terminal: relative(mine.peak[terminal], theirs.peak[terminal]) for terminal in TERMINALS},
            {terminal: relative(mine.charge[terminal], theirs.charge[terminal]) for terminal in TERMINALS},
            crossing_error(mine, theirs), (mine.crossing - theirs.crossing) * 1e12))
    return errors


def worst(values: list[float]) -> float:
    """The value of largest magnitude, with its sign"""
    if not values:
        raise FigureError("no value to take the worst of")
    return max(values, key=abs)
