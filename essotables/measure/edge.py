"""Output edges into the three loads of the summit slides"""

from dataclasses import dataclass

import numpy

from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import Fixture, MeasureError

# loads: fixture resistance and the rail its reference sits at
LOADS = {
    "pullup_ref": (50.0, "vdd"),
    "pulldown_ref": (50.0, "vss"),
    "open": (1e9, "vss"),
}

# edges of A: level before and after
EDGES = {"rising": (0, 1), "falling": (1, 0)}

# recorded terminals, each through its own meter
TERMINALS = ("vdd", "vss", "fixture", "a", "en")

# terminals whose settling ends the window
SETTLING = ("vdd", "vss", "fixture", "a")

# share of its own peak within which every current must stay of its final value: half of the 0.1 % to which
# end values are held, so that the other half is left for the I-V tables they are checked against
WINDOW_TOLERANCE = 5e-4

# accepted time points of one edge run
MAX_POINTS = 20000


@dataclass(frozen=True)
class Shape:
    """Stimulus times of a cell group, in seconds"""
    edge_start: float
    edge_end: float
    edge_stop: float
    step: float
    ramp_start: float
    ramp_top: float
    ramp_fall: float
    ramp_end: float
    ramp_stop: float


def meters(cell: str) -> dict[str, str]:
    return {
        "vdd": f"v{cell}_vdd#branch",
        "vss": f"v{cell}_vss#branch",
        "fixture": f"v{cell}_pad#branch",
        "a": f"v{cell}_a#branch",
        "en": f"v{cell}_en#branch",
    }


def transient_vectors(cells: list[str]) -> tuple[str, ...]:
    names = ["time", "v(a)"]
    for cell in cells:
        names.append(f"v({cell}_pad)")
        names += meters(cell).values()
    return tuple(names)


def reference(vcc: float, load: str) -> float:
    """Voltage of a load's fixture reference at a supply of vcc"""
    if load not in LOADS:
        raise MeasureError(f"unknown load {load!r}; loads: {', '.join(LOADS)}")
    return vcc if LOADS[load][1] == "vdd" else 0.0


def fixture(corner: Corner, load: str, edge: str) -> Fixture:
    if load not in LOADS or edge not in EDGES:
        raise MeasureError(f"unknown load {load!r} or edge {edge!r}; loads: {', '.join(LOADS)}")
    before, after = EDGES[edge]
    return Fixture(corner.vdd, 0.0, reference(corner.vdd, load), LOADS[load][0], before, after, 1)


def points(cells: list[str], corner: Corner, shape: Shape) -> dict[str, Point]:
    analysis = f"tran {shape.step!r} {shape.edge_stop!r} 0 {shape.step!r}"
    return {
        f"edge.{load}.{edge}": Point(fixture(corner, load, edge).alters(cells), analysis,
                                     transient_vectors(cells), MAX_POINTS)
        for load in LOADS for edge in EDGES
    }


@dataclass
class Edge:
    """One edge of one cell: time from the input's 50 % crossing, PAD voltage and terminal currents"""
    cell: str
    corner: str
    load: str
    edge: str
    time: numpy.ndarray
    pad: numpy.ndarray
    currents: dict[str, numpy.ndarray]
    window: float

    def charge(self, terminal: str) -> float:
        return integrate(self.time, self.currents[terminal], 0.0, self.window)

    def at_end(self, values: numpy.ndarray) -> float:
        return float(numpy.interp(self.window, self.time, values))

    @property
    def start_voltage(self) -> float:
        return float(self.pad[0])

    @property
    def end_voltage(self) -> float:
        return self.at_end(self.pad)

    @property
    def closure(self) -> float:
        """Sum of the charges into every terminal, which Kirchhoff's law makes zero"""
        return sum(self.charge(terminal) for terminal in TERMINALS)


def crossing(time: numpy.ndarray, values: numpy.ndarray, level: float, after: float = -numpy.inf) -> float:
    """First time after a given time at which a waveform crosses a level, by linear interpolation"""
    above = values >= level
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        low, high = values[index], values[index + 1]
        found = float(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))
        if found > after:
            return found
    raise MeasureError(f"the waveform never crosses {level} V after {after} s")


def settling_end(time: numpy.ndarray, values: numpy.ndarray, tolerance: float = WINDOW_TOLERANCE,
                 peak: float | None = None) -> float:
    """Time after which a current stays within tolerance of its own peak, or of a given peak, of its final value"""
    peak = float(numpy.max(numpy.abs(values))) if peak is None else peak
    if peak == 0.0:
        return float(time[0])
    outside = numpy.flatnonzero(numpy.abs(values - values[-1]) > tolerance * peak)
    if outside.size == 0:
        return float(time[0])
    # a current that enters its band only at the last sample is still moving
    last = int(outside[-1])
    if last + 2 >= time.size:
        raise MeasureError("the current is still moving at the last time point")
    return float(time[last + 1])


def reduce(cell: str, corner: Corner, load: str, edge: str, vectors: dict) -> Edge:
    """An edge from its run: the window from the input's 50 % crossing until every current settles"""
    for name in ("time", "v(a)", f"v({cell}_pad)", *meters(cell).values()):
        if name not in vectors:
            raise MeasureError(f"the {load} {edge} run of {cell} at {corner.name} holds no {name}")
    time = vectors["time"]
    start = crossing(time, vectors["v(a)"], corner.vdd / 2)
    after = time >= start

    # keep the run from the crossing on, with the crossing as time zero
    shifted = numpy.concatenate([[0.0], time[after] - start])
    pad = numpy.concatenate([[numpy.interp(start, time, vectors[f"v({cell}_pad)"])], vectors[f"v({cell}_pad)"][after]])
    currents = {}
    for terminal, name in meters(cell).items():
        values = vectors[name]
        currents[terminal] = numpy.concatenate([[numpy.interp(start, time, values)], values[after]])
    keep = numpy.concatenate([[True], numpy.diff(shifted) > 0])
    shifted, pad = shifted[keep], pad[keep]
    currents = {terminal: values[keep] for terminal, values in currents.items()}

    # end the window when every current has settled, in the first half of the run at most
    where = f"{cell} {load} {edge} at {corner.name}"
    try:
        window = max(settling_end(shifted, currents[terminal]) for terminal in SETTLING)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    if window > shifted[-1] / 2:
        raise MeasureError(f"{where}: the currents settle only {window * 1e9:.3f} ns after the input's crossing, "
                           f"past half of the {shifted[-1] * 1e9:.3f} ns run")
    return Edge(cell, corner.name, load, edge, shifted, pad, currents, window)


def integrate(time: numpy.ndarray, values: numpy.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral over [start, end], with both ends interpolated"""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"cannot integrate over {start} to {end} s on a run from {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < end)
    axis = numpy.concatenate([[start], time[inside], [end]])
    samples = numpy.concatenate([[numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]])
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(axis)))


def transition_time(edge: Edge, low: float = 0.2, high: float = 0.8) -> tuple[float, float]:
    """Times at which PAD passes 20 % and 80 % of its swing in the window"""
    first, last = edge.start_voltage, edge.end_voltage
    swing = last - first
    if swing == 0.0:
        raise MeasureError(f"{edge.cell} {edge.load} {edge.edge} at {edge.corner} does not move PAD")
    at_low = crossing(edge.time, edge.pad, first + low * swing)
    at_high = crossing(edge.time, edge.pad, first + high * swing, at_low)
    return at_low, at_high


def internal_charge(item: Edge, pullup: float, pulldown: float) -> float:
    """VDD charge less the load part that VDD supplied: pre-driver and crowbar

    VDD supplies the charge of C_comp_pulldown over the swing on a rising edge and that of C_comp_pullup on a
    falling one, because the other part's plate on the rail gives its charge back. Every charge that leaves PAD
    into the fixture is counted as VDD's. That is exact on a rising edge and an upper bound on a falling edge
    into the pulldown reference, where the pullup feeds the fixture only until it turns off, so the internal
    charge is never overstated.
    """
    swing = abs(item.end_voltage - item.start_voltage)
    load = max(0.0, -item.charge("fixture")) + (pulldown if item.edge == "rising" else pullup) * swing
    internal = item.charge("vdd") - load
    if not internal > 0:
        raise MeasureError(f"{item.cell} {item.load} {item.edge} at {item.corner}: the internal charge is "
                           f"{internal} C, so the closure has no scale")
    return internal
