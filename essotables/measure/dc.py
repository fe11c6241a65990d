"""Fixture settings, DC sweeps and operating points"""

from dataclasses import dataclass

import numpy

from essotables.engine.pool import Point

# sweep step of every DC table, in volts
STEP = 0.005

# fixture resistance that ties PAD to the fixture reference
TIED = 1e-6

# pwl of the timing pulse when no timing point uses it
NO_PULSE = (0.0, 0.0, 1.0, 0.0)


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    """DC fixture of a group: rails, PAD tied to a reference, and the two logic inputs"""
    vdd: float
    vss: float
    pad: float
    a: int
    en: int

    def fixture(self) -> "Fixture":
        return Fixture(self.vdd, self.vss, self.pad, TIED, self.a, self.a, self.en)


@dataclass(frozen=True)
class Fixture:
    """Every shared source of the universal fixture deck, and the fixture resistor of each cell"""
    vdd: float
    vss: float
    reference: float
    resistance: float
    a: int
    a_end: int
    en: int
    pad_ramp: float = 0.0
    load: float = 0.0
    pulse: tuple[float, ...] = NO_PULSE
    gain_a: float = 0.0
    gain_en: float = 0.0

    def alters(self, cells: list[str]) -> tuple[tuple[str, float | tuple[float, ...]], ...]:
        shared = (
            ("vvdd", self.vdd),
            ("vvss", self.vss),
            ("vfixdc", self.reference),
            ("vfixramp", self.pad_ramp),
            ("vsela0", float(self.a)),
            ("vsela1", float(self.a_end)),
            ("vselen", float(self.en)),
            ("vpulse", tuple(float(value) for value in self.pulse)),
            ("vgaina", float(self.gain_a)),
            ("vgainen", float(self.gain_en)),
        )
        return (shared + tuple((f"r{cell}_fix", self.resistance) for cell in cells)
                + tuple((f"c{cell}_load", self.load) for cell in cells))


def grid(start: float, stop: float, step: float = STEP) -> numpy.ndarray:
    count = int(round((stop - start) / step)) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9:
        raise MeasureError(f"{start} to {stop} is not a whole number of {step} V steps")
    return numpy.round(start + step * numpy.arange(count), 9)


def pad_current(cell: str) -> str:
    return f"v{cell}_pad#branch"


# swept source of each kind of sweep
SWEPT = {"pad": "vfixdc", "vdd": "vvdd", "vss": "vvss"}


def sweep(cells: list[str], state: State, source: str, voltages: numpy.ndarray) -> Point:
    """A DC sweep of one shared source over an even grid, every cell in lockstep"""
    step = round(float(voltages[1] - voltages[0]), 9)
    return Point(
        alters=state.fixture().alters(cells),
        analysis=f"dc {SWEPT[source]} {float(voltages[0])!r} {float(voltages[-1])!r} {step!r}",
        vectors=("v-sweep", *(pad_current(cell) for cell in cells)),
        max_points=len(voltages),
    )


def operating_point(cells: list[str], state: State) -> Point:
    return Point(alters=state.fixture().alters(cells), analysis="op",
                 vectors=tuple(pad_current(cell) for cell in cells), max_points=1)


def current_into_pad(cell: str, vectors: dict, voltages: numpy.ndarray | None = None) -> numpy.ndarray:
    """Current into PAD, positive into the component as IBIS counts it"""
    if voltages is not None:
        swept = vectors["v-sweep"]
        if swept.shape != voltages.shape or numpy.max(numpy.abs(swept - voltages)) > 1e-9:
            raise MeasureError(
                f"sweep of {cell} gave {swept.size} points from {swept[0]} to {swept[-1]}, "
                f"expected {voltages.size} from {voltages[0]} to {voltages[-1]}"
            )
    if pad_current(cell) not in vectors:
        raise MeasureError(f"the run holds no PAD current of {cell}")
    current = vectors[pad_current(cell)]
    if not numpy.all(numpy.isfinite(current)):
        raise MeasureError(f"current into PAD of {cell} is not finite")
    return current


def index_of(voltages: numpy.ndarray, value: float) -> int:
    index = int(round((value - voltages[0]) / (voltages[1] - voltages[0])))
    if index < 0 or index >= voltages.size or abs(voltages[index] - value) > 1e-9:
        raise MeasureError(f"{value} V is not on the sweep grid {voltages[0]} to {voltages[-1]}")
    return index
