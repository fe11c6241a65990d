"""Charge split of the edges"""

from dataclasses import dataclass

import numpy

from essotables.measure.dc import MeasureError
from essotables.measure.edge import TERMINALS, Edge, internal_charge


@dataclass(frozen=True)
class ChargeSplit:
    """One edge into one load: terminal charges into the cell, its split, closure and VSS departure

    The departures take Q_VSS and I_VSS out of the cell through VSS, so that a VSS current equal to the VDD
    current gives zero and a positive figure means more charge leaves through VSS than enters through VDD.
    """
    cell: str
    corner: str
    load: str
    edge: str
    q_vdd: float
    q_vss: float
    q_fixture: float
    q_a: float
    q_en: float
    load_part: float
    internal: float
    closure: float
    charge_departure: float
    peak_departure: float

    @property
    def closure_share(self) -> float:
        """|closure| over the internal charge"""
        return abs(self.closure) / self.internal


def where(item: Edge) -> str:
    return f"{item.cell} {item.load} {item.edge} at {item.corner}"


def check_edge(item: Edge) -> None:
    """Fail on a missing terminal, an empty window or samples that cannot be integrated"""
    missing = [terminal for terminal in TERMINALS if terminal not in item.currents]
    if missing:
        raise MeasureError(f"{where(item)} holds no {', '.join(missing)} current")

    # check the time axis and the window
    time = numpy.asarray(item.time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.diff(time) > 0):
        raise MeasureError(f"{where(item)}: the time points are not a finite, rising axis of two points or more")
    window = float(item.window)
    if not (numpy.isfinite(window) and time[0] <= 0.0 < window <= time[-1]):
        raise MeasureError(f"{where(item)}: the window from 0 to {window} s is empty or outside the run from "
                           f"{time[0]} to {time[-1]} s")

    # check every waveform on that axis
    for name, values in (("PAD", item.pad), *((f"{terminal} current", item.currents[terminal])
                                              for terminal in TERMINALS)):
        values = numpy.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{where(item)}: the {name} has {values.size} samples on {time.size} time points")
        if not numpy.all(numpy.isfinite(values)):
            raise MeasureError(f"{where(item)}: the {name} is not finite")


def in_window(item: Edge, terminal: str) -> numpy.ndarray:
    """Samples of a current from 0 to the end of the window, both ends interpolated"""
    inside = (item.time > 0.0) & (item.time < item.window)
    values = item.currents[terminal]
    return numpy.concatenate([[numpy.interp(0.0, item.time, values)], values[inside],
                              [numpy.interp(item.window, item.time, values)]])


def peak_departure(item: Edge) -> float:
    """Peak of |I_VSS - I_VDD| over the peak of |I_VDD| in the window, with I_VSS out of the cell"""
    check_edge(item)
    vdd = in_window(item, "vdd")
    vss = -in_window(item, "vss")
    peak = float(numpy.max(numpy.abs(vdd)))
    if peak == 0.0:
        raise MeasureError(f"{where(item)}: the VDD current is zero over the window, so the departure has no scale")
    return float(numpy.max(numpy.abs(vss - vdd))) / peak


def split_edge(item: Edge, pullup: float, pulldown: float) -> ChargeSplit:
    """Load, internal, closure and VSS departure of one edge, from the cell's C_comp_pullup and C_comp_pulldown"""
    check_edge(item)
    for name, value in (("C_comp_pullup", pullup), ("C_comp_pulldown", pulldown)):
        if not (numpy.isfinite(value) and value >= 0.0):
            raise MeasureError(f"{where(item)}: {name} is {value} F")

    # integrate each terminal on its own
    charges = {terminal: item.charge(terminal) for terminal in TERMINALS}

    # internal_charge fails unless the internal part is positive, so Q_VDD is positive below
    internal = internal_charge(item, pullup, pulldown)
    q_vdd = charges["vdd"]
    return ChargeSplit(
        cell=item.cell,
        corner=item.corner,
        load=item.load,
        edge=item.edge,
        q_vdd=q_vdd,
        q_vss=charges["vss"],
        q_fixture=charges["fixture"],
        q_a=charges["a"],
        q_en=charges["en"],
        load_part=q_vdd - internal,
        internal=internal,
        closure=sum(charges.values()),
        charge_departure=(-charges["vss"] - q_vdd) / q_vdd,
        peak_departure=peak_departure(item),
    )


def measured_splits(measured: dict) -> list[ChargeSplit]:
    """Every edge of every cell and corner of a characterisation"""
    return [split_edge(item, value.capacitance.pullup, value.capacitance.pulldown)
            for value in measured.values() for item in value.edges.values()]
