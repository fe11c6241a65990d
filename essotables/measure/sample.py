"""Kit sample cells and their timing runs"""

import math
import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable

import numpy

from essotables.engine.decks import DeckError, expand_includes
from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import MeasureError
from essotables.measure.edge import crossing, integrate
from essotables.measure.timing import Arc, edge_times

PREFIX = "sky130_fd_sc_hd__"

# conductance of the output's pull (S): off, and a tie that holds the output
OPEN = 0.0
TIE = 1.0

# A disable is timed with the output held by a stiff source this share of Vcc inside its driven rail, and it ends
# when the output's current has fallen to this share of its enabled value, so the load does not enter it.
DISABLE_SHARE = 0.1

# first edge of every run, and the settling after an edge: a fixed part and multiples of the output's transition
START = 0.1e-9
SETTLE = 0.3e-9
SETTLE_TRANSITIONS = 4

# the output's tie before an enable: on from the start until this long before the edge
PRECHARGE_GAP = 0.1e-9

# Accepted time points of one run, and its largest step. ngspice takes the largest step through an edge: against
# 1 ps steps, 5 ps moved delays and 20-80 % times by at most 0.71 ps and 20 ps by up to 5.4 ps (doc/results.md,
# Between grid points). ngspice 45 can fail on a step of 1e-24 s where a source's breakpoint meets a step that is
# not a round figure.
MAX_POINTS = 60000
MAX_STEP = 5e-12
STOP_GRID = 10e-12
STOP_OFFSET = 1.234e-12

# edges of A in a hidden-power burst with the output three-stated, from a settled state
TOGGLE_EDGES = 8


@dataclass(frozen=True)
class Kind:
    """Logic of a cell kind: its inputs, output, Liberty function and an active-low enable"""
    inputs: tuple[str, ...]
    output: str
    function: str
    logic: Callable[[dict], int] = field(compare=False)
    enable: str = ""

    def value(self, state: dict[str, int]) -> int | None:
        """Output level of an input state, None where the output floats"""
        if self.enable and state[self.enable]:
            return None
        return int(self.logic(state))


KINDS = {
    "inv": Kind(("A",), "Y", "!A", lambda s: not s["A"]),
    "buf": Kind(("A",), "X", "A", lambda s: s["A"]),
    "nand2": Kind(("A", "B"), "Y", "!(A&B)", lambda s: not (s["A"] and s["B"])),
    "nor2": Kind(("A", "B"), "Y", "!(A|B)", lambda s: not (s["A"] or s["B"])),
    "ebufn": Kind(("A", "TE_B"), "Z", "A", lambda s: s["A"], enable="TE_B"),
}

# supply and body ports, and the fixture node each one is tied to
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class SampleError(MeasureError):
    pass


@dataclass(frozen=True)
class Cell:
    """A kit cell as its extracted netlist gives it"""
    name: str
    kind: Kind
    ports: tuple[str, ...]

    @property
    def short(self) -> str:
        return self.name.removeprefix(PREFIX)

    @property
    def states(self) -> list[dict[str, int]]:
        """Every input state, first input slowest"""
        return [dict(zip(self.kind.inputs, values)) for values in product((0, 1), repeat=len(self.kind.inputs))]

    def when(self, state: dict[str, int]) -> str:
        return "&".join(pin if state[pin] else f"!{pin}" for pin in self.kind.inputs)

    @property
    def arcs(self) -> list["Stimulus"]:
        """Every run a grid point needs, in the order that the lockstep slots take them"""
        kind = self.kind
        found = []
        for pin in kind.inputs:
            if pin == kind.enable:
                continue
            side = _sensitising(kind, pin)
            found.append(Stimulus("data", pin, side))
        if kind.enable:
            for a in (0, 1):
                found.append(Stimulus("enable", kind.enable, {"A": a}))
            for a in (0, 1):
                found.append(Stimulus("disable", kind.enable, {"A": a}))
        return found


def _sensitising(kind: Kind, pin: str) -> dict[str, int]:
    """The one state of the other inputs through which the pin moves the output"""
    others = [name for name in kind.inputs if name != pin]
    found = []
    for values in product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = kind.value({**side, pin: 0}), kind.value({**side, pin: 1})
        if low is not None and high is not None and low != high:
            found.append(side)
    if len(found) != 1:
        raise SampleError(f"{kind.function}: {len(found)} states of the other inputs let {pin} through, not one")
    return found[0]


def kind_of(name: str) -> Kind:
    match = re.fullmatch(rf"{re.escape(PREFIX)}([a-z0-9]+?)_(\d+)", name)
    if not match or match.group(1) not in KINDS:
        raise SampleError(f"{name} is not a kit cell of a known kind ({', '.join(KINDS)})")
    return KINDS[match.group(1)]


def read_cell(name: str, netlist: Path) -> Cell:
    """A cell's kind and the port order of its subcircuit"""
    kind = kind_of(name)
    try:
        text = expand_includes(Path(netlist).read_text())
    except (OSError, DeckError) as error:
        raise SampleError(f"cannot read the netlist of {name}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SampleError(f"{netlist} holds no subcircuit {name}")
    ports = tuple(match.group(1).split())
    expected = set(kind.inputs) | {kind.output} | set(SUPPLIES)
    if set(ports) != expected or len(ports) != len(expected):
        raise SampleError(f"{name} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return Cell(name, kind, ports)


@dataclass(frozen=True)
class Stimulus:
    """What one slot does to a cell: a data pin that toggles, or the enable that enables or disables"""
    kind: str
    pin: str
    side: dict

    def rising_output(self, cell: Cell, rising_input: bool) -> bool:
        state = {**self.side, self.pin: int(rising_input)}
        if self.kind == "data":
            return bool(cell.kind.value(state))
        return bool(self.side["A"])


# fixture names of a cell

def node(cell: Cell, name: str) -> str:
    return f"{cell.short}_{name.lower()}"


def meters(cell: Cell) -> dict[str, str]:
    """Branch of each port's meter, positive into the cell"""
    found = {"vpwr": f"v{cell.short}_vpwr#branch", "vgnd": f"v{cell.short}_vgnd#branch",
             "out": f"v{cell.short}_out#branch"}
    for pin in cell.kind.inputs:
        found[pin] = f"v{node(cell, pin)}#branch"
    return found


def vectors(cells: list[Cell]) -> tuple[str, ...]:
    names = ["time"]
    for cell in cells:
        names.append(f"v({node(cell, 'out')})")
        names += [f"v({node(cell, pin)})" for pin in cell.kind.inputs]
        names += meters(cell).values()
    return tuple(names)


def _rounded(points: list[float]) -> tuple[float, ...]:
    """pwl times to a tenth of a picosecond, values as they are"""
    rounded = tuple(round(value, 13) if index % 2 == 0 else value for index, value in enumerate(points))
    times = rounded[0::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SampleError(f"pwl times {times} do not rise once rounded to 0.1 ps")
    return rounded


def level(value: float) -> tuple[float, ...]:
    return (0.0, float(value), 1.0, float(value))


def pulse(start_level: int, edges: list[float], ramp: float, vdd: float) -> tuple[float, ...]:
    """pwl from a level that toggles at each edge start"""
    points = [0.0, start_level * vdd]
    value = start_level
    for start in edges:
        points += [start, value * vdd, start + ramp, (1 - value) * vdd]
        value = 1 - value
    return _rounded(points)


def analysis(stop: float, step: float = MAX_STEP) -> str:
    # ngspice 45 can end a run on a step of 1e-24 s when its stop time lies a whole number of steps after a
    # breakpoint, so the stop sits off the grid of steps and of pwl times
    rounded = round(math.ceil(stop / STOP_GRID) * STOP_GRID + STOP_OFFSET, 15)
    return f"tran {step!r} {rounded!r} 0 {step!r}"


@dataclass(frozen=True)
class Setting:
    """One cell's inputs, load and pull in one run"""
    inputs: dict[str, tuple[float, ...]]
    load: float = 0.0
    conductance: tuple[float, ...] = level(OPEN)
    reference: tuple[float, ...] = level(0.0)

    def alters(self, cell: Cell) -> list[tuple[str, object]]:
        found = [(f"v{node(cell, pin)}s", self.inputs[pin]) for pin in cell.kind.inputs]
        found += [(f"c{cell.short}_load", self.load), (f"v{cell.short}_g", self.conductance),
                  (f"v{cell.short}_ref", self.reference)]
        return found


def held(cell: Cell, state: dict[str, int], vdd: float) -> dict[str, tuple[float, ...]]:
    return {pin: level(state.get(pin, 0) * vdd) for pin in cell.kind.inputs}


def settle(ramp: float, transition: float) -> float:
    return ramp + SETTLE + SETTLE_TRANSITIONS * transition


@dataclass(frozen=True)
class Timed:
    """A slot's run of one cell at a slew and load: its edges, stop time and fixture setting"""
    stimulus: Stimulus
    ramp: float
    load: float
    transition: float
    second: float = 0.0

    @property
    def edges(self) -> list[float]:
        if self.stimulus.kind == "enable":
            return [START + 2 * PRECHARGE_GAP]
        if self.stimulus.kind == "disable":
            return [START]
        return [START, max(self.second, START + settle(self.ramp, self.transition))]

    @property
    def stop(self) -> float:
        last = self.edges[-1]
        return last + settle(self.ramp, self.transition)

    def setting(self, cell: Cell, vdd: float) -> Setting:
        stimulus = self.stimulus
        inputs = held(cell, stimulus.side, vdd)
        if stimulus.kind == "data":
            inputs[stimulus.pin] = pulse(0, self.edges, self.ramp, vdd)
            return Setting(inputs, self.load)
        other = (1 - stimulus.side["A"]) * vdd
        if stimulus.kind == "enable":
            # tie the floating output to the other rail, then let it go before the enable
            inputs[stimulus.pin] = pulse(1, self.edges, self.ramp, vdd)
            release = self.edges[0] - PRECHARGE_GAP
            return Setting(inputs, self.load, _rounded([0.0, TIE, release, TIE, release + 1e-11, OPEN]),
                           level(other))

        # enabled, then disabled while the output is held just inside its driven rail
        inputs[stimulus.pin] = pulse(0, self.edges, self.ramp, vdd)
        held_at = (1 - DISABLE_SHARE) * vdd if stimulus.side["A"] else DISABLE_SHARE * vdd
        return Setting(inputs, self.load, level(TIE), level(held_at))


def timing_point(cells: list[Cell], runs: dict[str, "Timed | Setting"], corner: Corner, stop: float) -> Point:
    alters = []
    for cell in cells:
        run = runs[cell.name]
        setting = run.setting(cell, corner.vdd) if isinstance(run, Timed) else run
        alters += setting.alters(cell)
    return Point(tuple(alters), analysis(stop), vectors(cells), MAX_POINTS)


def leakage_point(cells: list[Cell], states: dict[str, dict[str, int]], corner: Corner) -> Point:
    alters = []
    names = []
    for cell in cells:
        alters += Setting(held(cell, states[cell.name], corner.vdd)).alters(cell)
        names += meters(cell).values()
    return Point(tuple(alters), "op", tuple(names), 1)


def leakage(cell: Cell, corner: Corner, found: dict, state: dict[str, int]) -> float:
    """Power of every source into the cell, in W"""
    names = meters(cell)
    missing = [name for name in names.values() if name not in found]
    if missing:
        raise SampleError(f"the leakage run of {cell.name} at {corner.name} holds no {', '.join(missing)}")
    current = {terminal: float(numpy.real(numpy.asarray(found[name]).ravel()[0])) for terminal, name in names.items()}
    power = corner.vdd * (current["vpwr"] + sum(state[pin] * current[pin] for pin in cell.kind.inputs))
    if not numpy.isfinite(power):
        raise SampleError(f"the leakage of {cell.name} at {corner.name} is not finite")
    return power


@dataclass
class Run:
    """One cell's vectors of one run"""
    cell: Cell
    corner: Corner
    time: numpy.ndarray
    out: numpy.ndarray
    inputs: dict[str, numpy.ndarray]
    currents: dict[str, numpy.ndarray]

    @classmethod
    def of(cls, cell: Cell, corner: Corner, found: dict) -> "Run":
        names = {"time": "time", "out": f"v({node(cell, 'out')})",
                 **{pin: f"v({node(cell, pin)})" for pin in cell.kind.inputs}}
        missing = [name for name in (*names.values(), *meters(cell).values()) if name not in found]
        if missing:
            raise SampleError(f"a run of {cell.name} at {corner.name} holds no {', '.join(missing)}")
        values = {key: numpy.real(numpy.asarray(found[name], dtype=complex)) for key, name in names.items()}
        currents = {terminal: numpy.real(numpy.asarray(found[name], dtype=complex))
                    for terminal, name in meters(cell).items()}
        for key, array in {**values, **currents}.items():
            if not numpy.all(numpy.isfinite(array)):
                raise SampleError(f"a run of {cell.name} at {corner.name} has a value of {key} that is not finite")
        return cls(cell, corner, values["time"], values["out"],
                   {pin: values[pin] for pin in cell.kind.inputs}, currents)

    def charge(self, terminal: str, start: float, end: float) -> float:
        return integrate(self.time, self.currents[terminal], start, end)


def output_edge(run: Run, pin: str, start: float, end: float, rising_input: bool, rising_output: bool,
                thresholds: tuple[float, float, float, float]) -> Arc:
    """An edge from the input's crossing to the output's, its slew, and the charges of its window"""
    vdd = run.corner.vdd
    where = (f"{run.cell.name} at {run.corner.name}, {pin} {'rising' if rising_input else 'falling'} "
             f"at {start * 1e9:.4g} ns")
    inside = (run.time >= start) & (run.time <= end)
    if inside.sum() < 3:
        raise SampleError(f"{where}: the window holds no time points")
    out = run.out[inside]
    try:
        at_input, at_output, at_first, at_second = edge_times(run.time[inside], run.inputs[pin][inside], out, vdd,
                                                              rising_output, thresholds)
    except MeasureError as error:
        raise SampleError(f"{where}: {error}") from None
    if numpy.sign(out[-1] - out[0]) != (1 if rising_output else -1):
        raise SampleError(f"{where}: the output moves the wrong way")
    if abs(out[-1] - (vdd if rising_output else 0.0)) > 0.02 * vdd:
        raise SampleError(f"{where}: the output ends at {out[-1]:.4g} V, not at its rail")
    return Arc(
        delay=at_output - at_input,
        slew=at_second - at_first,
        vdd_charge=run.charge("vpwr", start, end),
        fixture_charge=run.charge("out", start, end),
        input_charge=run.charge(pin, start, end),
        swing=abs(float(numpy.interp(end, run.time, run.out)) - float(numpy.interp(start, run.time, run.out))),
        start=start,
        crossing=at_input,
        end=end,
    )


def disable_delay(run: Run, pin: str, start: float, end: float, threshold: float) -> float:
    """From the enable's crossing until the held output's current has fallen to the disable share of its own"""
    vdd = run.corner.vdd
    inside = (run.time >= start) & (run.time <= end)
    time, current = run.time[inside], numpy.abs(run.currents["out"][inside])
    if time.size < 3:
        raise SampleError(f"{run.cell.name} at {run.corner.name}: the disable window holds no time points")
    at_input = crossing(time, run.inputs[pin][inside], threshold * vdd)
    driven = float(current[0])
    if not driven > 0:
        raise SampleError(f"{run.cell.name} at {run.corner.name}: the enabled output drives no current into its "
                          "holding source")
    try:
        return crossing(time, current, DISABLE_SHARE * driven, time[0]) - at_input
    except MeasureError as error:
        raise SampleError(f"{run.cell.name} at {run.corner.name}: the output's current never falls to "
                          f"{DISABLE_SHARE:g} of {driven:.4g} A: {error}") from None
