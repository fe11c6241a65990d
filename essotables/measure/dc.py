"""DC fixture states and sweeps"""

from dataclasses import dataclass

import numpy

from essotables.engine import Point

# sweep step of every DC table, in volts
STEP = 0.005


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    """Fixture sources of one cell: rails, PAD and the two logic inputs"""
    vdd: float
    vss: float
    pad: float
    a: int
    en: int


def grid(start: float, stop: float, step: float = STEP) -> numpy.ndarray:
    count = int(round((stop - start) / step)) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9:
        raise MeasureError(f"{start} to {stop} is not a whole number of {step} V steps")
    return numpy.round(start + step * numpy.arange(count), 9)


def alters(cell: str, state: State) -> tuple[tuple[str, float], ...]:
    return (
        (f"v{cell}_vdd", state.vdd),
        (f"v{cell}_vss", state.vss),
        (f"v{cell}_pad", state.pad),
        (f"v{cell}_sela", float(state.a)),
        (f"v{cell}_selen", float(state.en)),
    )


def pad_current(cell: str) -> str:
    return f"v{cell}_pad#branch"


def sweep(cell: str, state: State, source: str, voltages: numpy.ndarray) -> Point:
    """A DC sweep of one fixture source over an even grid"""
    step = round(float(voltages[1] - voltages[0]), 9)
    return Point(
        alters=alters(cell, state),
        analysis=f"dc v{cell}_{source} {float(voltages[0])!r} {float(voltages[-1])!r} {step!r}",
        vectors=("v-sweep", pad_current(cell)),
        max_points=len(voltages),
    )


def operating_point(cell: str, state: State) -> Point:
    return Point(alters=alters(cell, state), analysis="op", vectors=(pad_current(cell),), max_points=1)


def current_into_pad(cell: str, vectors: dict, voltages: numpy.ndarray | None = None) -> numpy.ndarray:
    """Current into PAD, positive into the component as IBIS counts it"""
    if voltages is not None:
        swept = vectors["v-sweep"]
        if swept.shape != voltages.shape or numpy.max(numpy.abs(swept - voltages)) > 1e-9:
            raise MeasureError(
                f"sweep of {cell} gave {swept.size} points from {swept[0]} to {swept[-1]}, "
                f"expected {voltages.size} from {voltages[0]} to {voltages[-1]}"
            )
    current = -vectors[pad_current(cell)]
    if not numpy.all(numpy.isfinite(current)):
        raise MeasureError(f"current into PAD of {cell} is not finite")
    return current


def index_of(voltages: numpy.ndarray, value: float) -> int:
    index = int(round((value - voltages[0]) / (voltages[1] - voltages[0])))
    if index < 0 or index >= voltages.size or abs(voltages[index] - value) > 1e-9:
        raise MeasureError(f"{value} V is not on the sweep grid {voltages[0]} to {voltages[-1]}")
    return index
