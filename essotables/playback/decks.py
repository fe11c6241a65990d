"""Playback decks: the four setups around transistor or behavioural drivers"""

import math
from dataclasses import dataclass
from pathlib import Path

from essotables.engine.decks import render
from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.playback import behaviour as model
from essotables.playback.pattern import Pattern, SEEDS

# the four setups of one transient, by the driver numbers that each holds
SETUPS = {"alone": (1,), "rpkg": (2,), "tristated": (3,), "two_patterns": (5, 6)}

# drivers held three-stated, and the pattern of each switching driver
TRISTATED = (4,)
PATTERN_OF = {1: 0, 2: 0, 3: 0, 5: 0, 6: 1}

# node at which each driver's output is timed
PINS = {number: f"pad{number}" for number in range(1, 7)}

# packages, by the number of their first driver
PACKAGES = (3, 5)

# time after the last bit, and the accepted time points of one run
TAIL = 1e-9
MAX_POINTS = 200000

# largest time step, from the convergence run (build/reports/playback.md)
MAX_STEP = 5e-12

# values per continuation line of a pwl
PER_LINE = 8


@dataclass(frozen=True)
class Circuit:
    """Loads, rails and package supply of the setups; none of them was used to make the tables

    The package holds the supply pins, each with its R, L and C, the two inductances coupled. The die side
    has a decoupling capacitor with its series resistance, because every die has some.
    """
    r_load: float = 50.0
    c_load: float = 2e-12
    r_rail: float = 5.0
    r_pin: float = 0.2
    l_pin: float = 1e-9
    c_pin: float = 0.5e-12
    coupling: float = 0.3
    c_decap: float = 20e-12
    r_decap: float = 1.0


CIRCUIT = Circuit()


def patterns() -> list[Pattern]:
    return [Pattern.of_seed(seed) for seed in SEEDS]


def stop_time(found: list[Pattern]) -> float:
    return round(max(pattern.stop for pattern in found) + TAIL, 12)


def analysis(stop: float, step: float = MAX_STEP) -> str:
    rounded = round(math.ceil(stop / 1e-11) * 1e-11, 15)
    return f"tran {step!r} {rounded!r} 0 {step!r}"


def drivers_of(setups: tuple[str, ...]) -> list[int]:
    """Numbers of every driver in some setups, switching or three-stated"""
    found = []
    for setup in setups:
        numbers = SETUPS[setup]
        found += list(range(numbers[0], numbers[0] + 2)) if setup in ("tristated", "two_patterns") else list(numbers)
    return sorted(found)


def vectors(setups: tuple[str, ...] = tuple(SETUPS)) -> tuple[str, ...]:
    names = ["time"]
    for number in drivers_of(setups):
        names += [f"v(pad{number})", f"v(dd{number})", f"v(ss{number})", f"vdd{number}#branch",
                  f"vss{number}#branch"]
    for number in PACKAGES:
        if number in drivers_of(setups):
            names += [f"lpkg{number}_vdd#branch", f"lpkg{number}_vss#branch"]
    return tuple(names)


def point(stop: float, step: float = MAX_STEP, setups: tuple[str, ...] = tuple(SETUPS)) -> Point:
    return Point((), analysis(stop, step), vectors(setups), MAX_POINTS)


def _render(cell, corner, title, header, netlist, found, instances, setups) -> str:
    unknown = [setup for setup in setups if setup not in SETUPS]
    if unknown or not setups:
        raise ValueError(f"setups must be some of {', '.join(SETUPS)}, got {setups}")
    return render("playback.spice", cell=cell, corner=corner, title=title, header=header, netlist=netlist,
                  patterns=_pattern_sources(found), setups=CIRCUIT, instances=instances, included=setups,
                  saves=" ".join(name for name in vectors(setups) if name != "time"))


def pwl_text(values: list[float], indent: str = "+ ") -> str:
    """Time-value pairs of a pwl, several to a continuation line"""
    pairs = [f"{values[index]:.12e} {values[index + 1]:.6e}" for index in range(0, len(values), 2)]
    lines = [" ".join(pairs[index:index + PER_LINE]) for index in range(0, len(pairs), PER_LINE)]
    return ("\n" + indent).join(lines)


def _pattern_sources(found: list[Pattern]) -> list[str]:
    return ["\n+ " + pwl_text([number for pair in pattern.pwl() for number in pair]) + "\n+ " for pattern in found]


def _instances(subcircuit: str, setups: tuple[str, ...]) -> list[str]:
    """Each driver of some setups as an instance of a subcircuit with the ports A EN PAD VDD VSS"""
    instances = []
    for number in range(1, 7):
        if number not in drivers_of(setups):
            instances.append("")
        elif number in TRISTATED:
            instances.append(f"x{number} ss{number} ss{number} pad{number} dd{number} ss{number} {subcircuit}")
        else:
            pattern = PATTERN_OF[number] + 1
            instances.append(f"ba{number} a{number} 0 v = v(ss{number}) + v(pattern{pattern}) * "
                             f"(v(dd{number}) - v(ss{number}))\n"
                             f"x{number} a{number} dd{number} pad{number} dd{number} ss{number} {subcircuit}")
    return instances


def transistor_deck(cell: str, corner: Corner, header: str, netlist: str, found: list[Pattern]) -> str:
    """Every setup with the driver's transistor netlist; the IBIS file plays no part in it"""
    return _render(cell, corner, "transistor netlist", header, netlist, found, _instances(cell, tuple(SETUPS)),
                   tuple(SETUPS))


def gate_deck(cell: str, corner: Corner, model: Path, subcircuit: str, found: list[Pattern],
              setups: tuple[str, ...]) -> str:
    """Some setups with the written gate-driven model, included as a user includes it"""
    return _render(cell, corner, "gate-driven model", "", f".include {model}", found, _instances(subcircuit, setups),
                   setups)


def subcircuit(driver: model.Behaviour, variant: str) -> str:
    """The behavioural driver and its three-stated copy

    The switching one draws the I-V tables scaled by k and weighted by Ku and Kd, the clamps, C_comp and the
    extra supply current of its variant. Its tables run on the time since the latest rising or falling
    edge's start, which the ports rising and falling carry (in ns), and rise and extra (1 for a rising edge)
    pick the tables of Ku and Kd and of the extra currents, so that only the edges are pwl breakpoints.
    """
    flags = model.VARIANTS[variant]
    name = f"{driver.name}_{variant}"
    if flags["isso"]:
        offset = f"({driver.vcc!r} - (v(vdd) - v(vss)))"
        k_up = f"{driver.isso_pu.expression(offset)} / {float(driver.isso_pu(0.0))!r}"
        k_down = f"{driver.isso_pd.expression(offset)} / {float(driver.isso_pd(0.0))!r}"
    else:
        k_up = k_down = "1"
    def by_edge(column: str) -> str:
        rising = driver.edges["rising"].curve(column).expression("time - 1e-9 * v(rising)")
        falling = driver.edges["falling"].curve(column).expression("time - 1e-9 * v(falling)")
        return f"v(rise) * {rising} + (1 - v(rise)) * {falling}"

    def by_load(column: str) -> str:
        """An extra current, weighted between the two fixtures by where PAD lies between their waveforms"""
        terms = []
        for kind, selector in (("rising", "v(extra)"), ("falling", "(1 - v(extra))")):
            edge = driver.edges[kind]
            elapsed = f"time - 1e-9 * v({kind})"
            low, high = (edge.curve(column, name).expression(elapsed) for name in model.FIXTURES)
            pad_low, pad_high = (edge.curve("pad", name).expression(elapsed) for name in model.FIXTURES)
            weight = f"max(0, min(1, (v(pad) - v(vss) - {pad_low}) / ({pad_high} - {pad_low})))"
            terms.append(f"{selector} * ({low} + {weight} * ({high} - {low}))")
        return " + ".join(terms)

    clamps = [
        f"bgndclamp pad vss i = {driver.gnd_clamp.expression('v(pad) - v(vss)')}",
        f"bpowerclamp pad vdd i = {driver.power_clamp.expression('v(vdd) - v(pad)')}",
        f"ccomppullup pad vdd {driver.c_pullup!r}",
        f"ccomppulldown pad vss {driver.c_pulldown!r}",
    ]
    lines = [
        f".subckt {name} pad vdd vss rising falling rise extra",
        f"bku ku 0 v = {by_edge('ku')}",
        f"bkd kd 0 v = {by_edge('kd')}",
        f"bpullup vdd pad i = -v(ku) * ({k_up}) * {driver.pullup.expression('v(vdd) - v(pad)')}",
        f"bpulldown pad vss i = v(kd) * ({k_down}) * {driver.pulldown.expression('v(pad) - v(vss)')}",
        *clamps,
    ]
    # IBIS 5.0 has no VSS edge current, so the VDD composite part returns through VSS
    if flags["composite"]:
        lines.append(f"bextra vdd vss i = {by_load('vdd')}")
    lines += [f".ends {name}", "", f".subckt {name}_off pad vdd vss", *clamps, f".ends {name}_off"]
    return "\n".join(_wrap(line) for line in lines)


def _wrap(line: str, width: int = 200) -> str:
    """A long line on continuation lines, broken at commas"""
    if len(line) <= width:
        return line
    parts, current = [], ""
    for piece in line.split(", "):
        if current and len(current) + len(piece) + 2 > width:
            parts.append(current + ",")
            current = piece
        else:
            current = f"{current}, {piece}" if current else piece
    parts.append(current)
    return "\n+ ".join(parts)


def behavioural_deck(driver: model.Behaviour, corner: Corner, variant: str, found: list[Pattern],
                     setups: tuple[str, ...] = tuple(SETUPS)) -> str:
    """Some setups with the behavioural driver; no kit device and no model library"""
    stop = stop_time(found)
    name = f"{driver.name}_{variant}"
    instances = []
    for number in range(1, 7):
        if number not in drivers_of(setups):
            instances.append("")
            continue
        if number in TRISTATED:
            instances.append(f"xb{number} pad{number} dd{number} ss{number} {name}_off")
            continue
        placed = [model.Placed(edge.time, edge.kind) for edge in found[PATTERN_OF[number]].edges()]
        series = model.staircase(placed, stop, {kind: edge.dead_time() for kind, edge in driver.edges.items()})
        instances.append("\n".join([
            f"vrising{number} rising{number} 0 pwl(\n+ {pwl_text(series['rising'])}\n+ )",
            f"vfalling{number} falling{number} 0 pwl(\n+ {pwl_text(series['falling'])}\n+ )",
            f"vrise{number} rise{number} 0 pwl(\n+ {pwl_text(series['rise'])}\n+ )",
            f"vextra{number} extra{number} 0 pwl(\n+ {pwl_text(series['extra'])}\n+ )",
            f"xb{number} pad{number} dd{number} ss{number} rising{number} falling{number} rise{number} extra{number} "
            f"{name}",
        ]))
    return _render(driver.name, corner, f"{model.TITLES[variant]} model", "", subcircuit(driver, variant), found,
                   instances, setups)
