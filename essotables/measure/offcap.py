"""Three-state PAD capacitance and its split"""

from dataclasses import dataclass

import numpy

from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import TIED, Fixture, MeasureError
from essotables.measure.edge import Shape, integrate, meters

MAX_POINTS = 20000

# bound on the split's sum against the whole, as a share of C_comp
SPLIT_BOUND = 0.01


def point(cells: list[str], corner: Corner, shape: Shape) -> Point:
    """EN low, A low, PAD tied to a reference ramped from 0 to Vcc and back"""
    fixture = Fixture(corner.vdd, 0.0, 0.0, TIED, 0, 0, 0, pad_ramp=corner.vdd)
    vectors = ["time"]
    for cell in cells:
        vectors.append(f"v({cell}_pad)")
        vectors += meters(cell).values()
    return Point(fixture.alters(cells), f"tran {shape.step!r} {shape.ramp_stop!r} 0 {shape.step!r}",
                 tuple(vectors), MAX_POINTS)


@dataclass(frozen=True)
class Capacitance:
    total: float
    pullup: float
    pulldown: float
    swing: float

    @property
    def split_error(self) -> float:
        """(C_comp_pullup + C_comp_pulldown - C_comp) / C_comp"""
        return (self.pullup + self.pulldown - self.total) / self.total


def reduce(cell: str, corner: Corner, shape: Shape, vectors: dict) -> Capacitance:
    """Charge over swing, averaged over the rising and the falling ramp"""
    names = {"pad": f"v({cell}_pad)", **meters(cell)}
    for name in ("time", *names.values()):
        if name not in vectors:
            raise MeasureError(f"the three-state run of {cell} at {corner.name} holds no {name}")
    time = vectors["time"]
    pad = vectors[names["pad"]]
    low = float(numpy.interp(shape.ramp_start, time, pad))
    high = float(numpy.interp(shape.ramp_fall, time, pad))
    end = float(numpy.interp(time[-1], time, pad))
    swing = high - low
    if swing < 0.9 * corner.vdd or abs(end - low) > 1e-3 * corner.vdd:
        raise MeasureError(f"{cell} at {corner.name}: PAD went from {low} V to {high} V and back to {end} V, "
                           f"not through the ramp of {corner.vdd} V")

    def capacitance(terminal: str) -> float:
        rising = integrate(time, vectors[names[terminal]], shape.ramp_start, shape.ramp_fall)
        falling = integrate(time, vectors[names[terminal]], shape.ramp_fall, float(time[-1]))
        return (rising - falling) / (2 * swing)

    # charge into PAD returns through VDD and VSS, so their parts carry the other sign
    total = capacitance("fixture")
    result = Capacitance(total, -capacitance("vdd"), -capacitance("vss"), swing)
    if not total > 0:
        raise MeasureError(f"{cell} at {corner.name}: three-state capacitance is {total} F")
    return result
