"""Delay, slew, energy, pin capacitance and leakage for Liberty"""

import math
from dataclasses import dataclass

import numpy

from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import Fixture, MeasureError
from essotables.measure.edge import WINDOW_TOLERANCE, crossing, integrate, meters, settling_end

# resistance that holds PAD when the driver is meant to leave it alone
OPEN = 1e15

# disable fixture: a pull to the opposite rail, and the move of PAD from its rail that ends the delay
PULL = 1e3
DISABLE_SHARE = 0.1

# PAD's own capacitance allowed for in the length of a disable run, at least that of any driver here
PAD_ALLOWANCE = 0.35e-12

# pull that holds PAD at the other rail before an enable, too weak to load the driver
WEAK = 1e5

# settling after an edge: a fixed part and a multiple of an output resistance times the load
SETTLE = 1.0e-9
SETTLE_OHMS = 8 * 60.0

# fixed part of the stretch after an edge whose energy is taken. The slowest edge, an EN edge of esso_driver_3v3 at
# ss, settles 2.6 ns after its ramp, and its window must then be seen to stay settled as long again.
ENERGY_SETTLE = 6.0e-9

# currents whose settling ends an energy window, besides that of the switching input
WINDOW_CURRENTS = ("vdd", "vss", "fixture")

# first edge of every run
START = 0.1e-9

# accepted time points of one run, and the largest step
MAX_POINTS = 40000
MAX_STEP = 5e-12
STOP_GRID = 10e-12

# edges of A in a toggle run, from a settled state
TOGGLE_EDGES = 8


@dataclass(frozen=True)
class Grid:
    """Slew points (input 20 % to 80 %, s) and external loads on PAD (F), as a library's thresholds read them"""
    slews: tuple[float, ...]
    loads: tuple[float, ...]


def ramp_time(slew: float, low: float, high: float, derate: float = 1.0) -> float:
    """Full-swing time of a straight ramp whose low-to-high threshold time, derated, is the slew"""
    if not 0 <= low < high <= 1:
        raise MeasureError(f"slew thresholds {low} and {high} are not a rising pair of shares")
    if not (slew > 0 and derate > 0):
        raise MeasureError(f"a slew of {slew} s with a derate of {derate} gives no ramp")
    return slew * derate / (high - low)


def settle(load: float, ramp: float) -> float:
    return ramp + SETTLE + SETTLE_OHMS * load


def energy_settle(load: float, ramp: float) -> float:
    return ramp + ENERGY_SETTLE + SETTLE_OHMS * load


def vectors(cells: list[str]) -> tuple[str, ...]:
    names = ["time", "v(a)", "v(en)"]
    for cell in cells:
        names.append(f"v({cell}_pad)")
        names += meters(cell).values()
    return tuple(names)


def _analysis(stop: float) -> str:
    # ngspice 45 can end a run on a step of 1e-24 s when the stop time is not a round figure
    rounded = round(math.ceil(stop / STOP_GRID) * STOP_GRID, 15)
    return f"tran {MAX_STEP!r} {rounded!r} 0 {MAX_STEP!r}"


def _rounded(points: tuple[float, ...]) -> tuple[float, ...]:
    """pwl times to a tenth of a picosecond, values as they are"""
    rounded = tuple(round(value, 13) if index % 2 == 0 else value for index, value in enumerate(points))
    times = rounded[0::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"pwl times {times} do not rise once rounded to 0.1 ps")
    return rounded


def _pulse(edges: list[float], ramp: float) -> tuple[float, ...]:
    """pwl of a pulse train from 0 that toggles at each edge start"""
    points = [0.0, 0.0]
    level = 0.0
    for start in edges:
        points += [start, level, start + ramp, 1.0 - level]
        level = 1.0 - level
    return _rounded(tuple(points))


@dataclass(frozen=True)
class DataRun:
    """EN high, A rises then falls: the A to PAD arcs and their energy"""
    slew: float
    load: float
    ramp: float

    @property
    def edges(self) -> tuple[float, float]:
        return START, START + energy_settle(self.load, self.ramp)

    @property
    def stop(self) -> float:
        return self.edges[1] + energy_settle(self.load, self.ramp)

    def point(self, cells: list[str], corner: Corner) -> Point:
        fixture = Fixture(corner.vdd, 0.0, 0.0, OPEN, 0, 0, 1, load=self.load,
                          pulse=_pulse(list(self.edges), self.ramp), gain_a=1.0)
        return Point(fixture.alters(cells), _analysis(self.stop), vectors(cells), MAX_POINTS)


@dataclass(frozen=True)
class EnableRun:
    """A held and PAD held weakly at the other rail: EN enables"""
    slew: float
    load: float
    ramp: float
    a: int

    @property
    def edges(self) -> tuple[float]:
        return (START,)

    @property
    def stop(self) -> float:
        return START + energy_settle(self.load, self.ramp)

    def point(self, cells: list[str], corner: Corner) -> Point:
        return _en_point(self, cells, corner, WEAK)


@dataclass(frozen=True)
class DisableRun:
    """A held and PAD pulled to the other rail: EN enables, then disables into the pull"""
    slew: float
    load: float
    ramp: float
    a: int

    @property
    def edges(self) -> tuple[float, float]:
        return START, START + settle(self.load, self.ramp)

    @property
    def stop(self) -> float:
        return self.edges[1] + self.ramp + SETTLE + 0.5 * PULL * (self.load + PAD_ALLOWANCE)

    def point(self, cells: list[str], corner: Corner) -> Point:
        return _en_point(self, cells, corner, PULL)


def _en_point(run, cells: list[str], corner: Corner, resistance: float) -> Point:
    """A held, EN pulsed, and PAD tied through the resistance to the rail A does not drive"""
    other = 0.0 if run.a else corner.vdd
    fixture = Fixture(corner.vdd, 0.0, other, resistance, run.a, run.a, 0, load=run.load,
                      pulse=_pulse(list(run.edges), run.ramp), gain_en=1.0)
    return Point(fixture.alters(cells), _analysis(run.stop), vectors(cells), MAX_POINTS)


@dataclass(frozen=True)
class QuietRun:
    """A held, no load and no pull: EN enables, then disables while PAD holds its level"""
    slew: float
    ramp: float
    a: int

    @property
    def edges(self) -> tuple[float, float]:
        return START, START + energy_settle(0.0, self.ramp)

    @property
    def stop(self) -> float:
        return self.edges[1] + energy_settle(0.0, self.ramp)

    def point(self, cells: list[str], corner: Corner) -> Point:
        fixture = Fixture(corner.vdd, 0.0, 0.0, OPEN, self.a, self.a, 0, pulse=_pulse(list(self.edges), self.ramp),
                          gain_en=1.0)
        return Point(fixture.alters(cells), _analysis(self.stop), vectors(cells), MAX_POINTS)


@dataclass(frozen=True)
class ToggleRun:
    """A toggles once every interval into an external load, with EN held"""
    slew: float
    load: float
    ramp: float
    interval: float
    en: int = 1

    @property
    def edges(self) -> list[float]:
        return [START + index * self.interval for index in range(TOGGLE_EDGES)]

    @property
    def stop(self) -> float:
        return self.edges[-1] + self.interval + self.ramp

    def point(self, cells: list[str], corner: Corner) -> Point:
        if self.ramp >= self.interval:
            raise MeasureError(f"a {self.ramp * 1e9:.4g} ns ramp does not fit a {self.interval * 1e9:.4g} ns interval")
        fixture = Fixture(corner.vdd, 0.0, 0.0, OPEN, 0, 0, self.en, load=self.load,
                          pulse=_pulse(self.edges, self.ramp), gain_a=1.0)
        return Point(fixture.alters(cells), _analysis(self.stop), vectors(cells), MAX_POINTS)


class HiddenRun(ToggleRun):
    """EN low and no load, A toggles once every interval"""

    def __init__(self, slew: float, ramp: float, interval: float):
        super().__init__(slew, 0.0, ramp, interval, 0)


def leakage_point(cells: list[str], corner: Corner, a: int, en: int) -> Point:
    fixture = Fixture(corner.vdd, 0.0, 0.0, OPEN, a, a, en)
    names = []
    for cell in cells:
        names += [meters(cell)[terminal] for terminal in ("vdd", "a", "en")]
    return Point(fixture.alters(cells), "op", tuple(names), 1)


def leakage(cell: str, corner: Corner, vectors: dict, a: int, en: int) -> float:
    """Power of every source into the cell, in W"""
    names = meters(cell)
    for terminal in ("vdd", "a", "en"):
        if names[terminal] not in vectors:
            raise MeasureError(f"the leakage run of {cell} at {corner.name} holds no {names[terminal]}")
    current = {terminal: float(numpy.real(numpy.asarray(vectors[names[terminal]]).ravel()[0]))
               for terminal in ("vdd", "a", "en")}
    power = corner.vdd * (current["vdd"] + a * current["a"] + en * current["en"])
    if not numpy.isfinite(power):
        raise MeasureError(f"the leakage of {cell} at {corner.name} is not finite")
    return power


@dataclass
class Run:
    """One cell's vectors of one timing run"""
    cell: str
    corner: Corner
    time: numpy.ndarray
    a: numpy.ndarray
    en: numpy.ndarray
    pad: numpy.ndarray
    currents: dict[str, numpy.ndarray]

    @classmethod
    def of(cls, cell: str, corner: Corner, found: dict) -> "Run":
        names = {"time": "time", "a": "v(a)", "en": "v(en)", "pad": f"v({cell}_pad)"}
        missing = [name for name in (*names.values(), *meters(cell).values()) if name not in found]
        if missing:
            raise MeasureError(f"a timing run of {cell} at {corner.name} holds no {', '.join(missing)}")
        values = {key: numpy.real(numpy.asarray(found[name], dtype=complex)) for key, name in names.items()}
        currents = {terminal: numpy.real(numpy.asarray(found[name], dtype=complex))
                    for terminal, name in meters(cell).items()}
        for key, array in {**values, **currents}.items():
            if not numpy.all(numpy.isfinite(array)):
                raise MeasureError(f"a timing run of {cell} at {corner.name} has a value of {key} that is not finite")
        return cls(cell, corner, values["time"], values["a"], values["en"], values["pad"], currents)

    def charge(self, terminal: str, start: float, end: float) -> float:
        return integrate(self.time, self.currents[terminal], start, end)


@dataclass(frozen=True)
class Arc:
    """One edge of an output: delay, slew, VDD charge and the charge into the load over its window"""
    delay: float
    slew: float
    vdd_charge: float
    fixture_charge: float
    input_charge: float
    swing: float
    start: float
    crossing: float
    end: float


def edge_times(time: numpy.ndarray, wave: numpy.ndarray, output: numpy.ndarray, vdd: float, rising_output: bool,
               thresholds: tuple[float, float, float, float]) -> tuple[float, float, float, float]:
    """The input's crossing, the output's, and the output's first and second slew crossings in one window"""
    input_threshold, output_threshold, low, high = thresholds
    at_input = crossing(time, wave, input_threshold * vdd)
    at_output = crossing(time, output, output_threshold * vdd, at_input - 1e-9)
    first, second = (low, high) if rising_output else (high, low)
    at_first = crossing(time, output, first * vdd)
    return at_input, at_output, at_first, crossing(time, output, second * vdd, at_first)


def output_edge(run: Run, pin: str, start: float, end: float, rising_input: bool, rising_output: bool,
                thresholds: tuple[float, float, float, float]) -> Arc:
    """An edge from the input's crossing to the output's, its slew, and the charges of its window"""
    vdd = run.corner.vdd
    wave = run.a if pin == "a" else run.en
    where = f"{run.cell} at {run.corner.name}, {pin} {'rising' if rising_input else 'falling'} at {start * 1e9:.4g} ns"
    inside = (run.time >= start) & (run.time <= end)
    if inside.sum() < 3:
        raise MeasureError(f"{where}: the window holds no time points")
    try:
        at_input, at_output, at_first, at_second = edge_times(run.time[inside], wave[inside], run.pad[inside], vdd,
                                                              rising_output, thresholds)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    sense = numpy.sign(run.pad[inside][-1] - run.pad[inside][0])
    if sense != (1 if rising_output else -1):
        raise MeasureError(f"{where}: PAD moves the wrong way")
    return Arc(
        delay=at_output - at_input,
        slew=at_second - at_first,
        vdd_charge=run.charge("vdd", start, end),
        fixture_charge=run.charge("fixture", start, end),
        input_charge=run.charge(pin, start, end),
        swing=abs(float(numpy.interp(end, run.time, run.pad)) - float(numpy.interp(start, run.time, run.pad))),
        start=start,
        crossing=at_input,
        end=end,
    )


@dataclass(frozen=True)
class Window:
    """End of an edge's energy window, and the share of the stretch after the input's ramp that settling took"""
    end: float
    share: float


def energy_window(run: Run, pin: str, start: float, end: float, ramp: float) -> Window:
    """The time after which the supply, fixture and input currents of an edge each stay within the window tolerance
    of the largest of their peaks of their value at the end of the stretch

    A common peak keeps a current that barely moves, such as that of an open PAD, from holding the window open on
    its own noise. The currents must settle within the first half of the stretch after the input's ramp, so that
    they are seen to stay settled at least as long as they took.
    """
    where = f"{run.cell} at {run.corner.name}, {pin} edge at {start * 1e9:.4g} ns"
    quiet = start + ramp
    if end <= quiet:
        raise MeasureError(f"{where}: the stretch ends before the input's ramp")
    inside = (run.time >= start) & (run.time <= end)
    if inside.sum() < 3:
        raise MeasureError(f"{where}: the stretch holds no time points")
    currents = [run.currents[terminal][inside] for terminal in (*WINDOW_CURRENTS, pin)]
    peak = max(float(numpy.max(numpy.abs(values))) for values in currents)
    if peak == 0.0:
        raise MeasureError(f"{where}: no current flows")
    try:
        settled = max(settling_end(run.time[inside], values, WINDOW_TOLERANCE, peak) for values in currents)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    share = max(0.0, settled - quiet) / (end - quiet)
    if share > 0.5:
        raise MeasureError(f"{where}: the currents settle {(settled - quiet) * 1e9:.3f} ns after the input's ramp, "
                           f"past half of the {(end - quiet) * 1e9:.3f} ns that the stretch leaves")
    return Window(max(settled, quiet), share)


def disable_delay(run: Run, start: float, end: float, a: int, threshold: float) -> float:
    """From EN's falling crossing until PAD has left its rail by the disable share of Vcc"""
    vdd = run.corner.vdd
    inside = (run.time >= start) & (run.time <= end)
    time, pad = run.time[inside], run.pad[inside]
    if time.size < 3:
        raise MeasureError(f"{run.cell} at {run.corner.name}: the disable window holds no time points")
    at_input = crossing(time, run.en[inside], threshold * vdd)
    level = (1 - DISABLE_SHARE) * vdd if a else DISABLE_SHARE * vdd

    # PAD must start on its driven side of the level and leave it towards the pull
    driven = float(numpy.interp(at_input, time, pad))
    if (driven - level) * (1 if a else -1) <= 0:
        raise MeasureError(f"{run.cell} at {run.corner.name}: PAD is at {driven:.4g} V when EN falls, not on the "
                           f"{'high' if a else 'low'} side of {level:.4g} V")
    return crossing(time, pad, level, at_input) - at_input


def internal_energy(arc: Arc, rising_output: bool, vdd: float, pullup: float, pulldown: float,
                    leak_before: float, leak_after: float) -> float:
    """Supply energy of an edge less the load's part that VDD supplied and less leakage, in J

    The load's part is the charge that left PAD into the fixture on a rising edge, and C_comp_pulldown over the
    swing (rising) or C_comp_pullup over the swing (falling). Over a cycle the two edges then leave exactly
    (C_load + C_PAD) Vcc^2 to switching energy, as OpenSTA books it.
    """
    load = (max(0.0, -arc.fixture_charge) if rising_output else 0.0) + (pulldown if rising_output else pullup) * arc.swing
    leaked = leak_before * (arc.crossing - arc.start) + leak_after * (arc.end - arc.crossing)
    return vdd * (arc.vdd_charge - load) - leaked


def quiet_energy(run: Run, start: float, end: float, vdd: float, leak_before: float, leak_after: float,
                 threshold: float) -> float:
    """VDD energy of an EN edge that moves no load, less leakage, in J"""
    inside = (run.time >= start) & (run.time <= end)
    at_input = crossing(run.time[inside], run.en[inside], threshold * vdd)
    leaked = leak_before * (at_input - start) + leak_after * (end - at_input)
    return vdd * run.charge("vdd", start, end) - leaked


def _crossings(run: Run, wave: numpy.ndarray, edges: list[float], level: float) -> list[float]:
    return [crossing(run.time, wave, level, start) for start in edges]


def period_charge(run: Run, edges: list[float], interval: float) -> float:
    """VDD charge over the last whole period, from the start of the last rising edge of A"""
    if len(edges) < 2 or len(edges) % 2:
        raise MeasureError(f"{len(edges)} edges hold no whole last period")
    return run.charge("vdd", edges[-2], edges[-2] + 2 * interval)


def burst_charge(run: Run, hidden: HiddenRun) -> float:
    """VDD charge of the whole burst of edges, from the start of the first

    With EN low the first period draws nearly all of it, because the stack nodes that sat at their DC levels
    are charged by the first edges. Later periods move about 1e-3 of the charge that each edge moves and returns,
    which is below the resolution of the run, so the burst is the figure that a table and a check can share.
    """
    return run.charge("vdd", hidden.edges[0], hidden.edges[0] + len(hidden.edges) * hidden.interval)


def toggle_power(run: Run, toggle: ToggleRun) -> float:
    """Mean VDD power over the last whole period"""
    return run.corner.vdd * period_charge(run, toggle.edges, toggle.interval) / (2 * toggle.interval)
