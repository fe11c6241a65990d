"""Parts of the IBIS file and the parts left out"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from essotables.characterise import BUSES, LIBRARIES, library_of
from essotables.engine.kit import ROOT, read_corners
from essotables.ibis.model import IbisFile, Model
from essotables.measure.devices import UNSEEN_BOUND_PCT
from essotables.playback.decks import SETUPS
from essotables.playback.figures import CROSSING_BOUND, EDGE_BOUND, PATTERN_BOUND
from essotables.proof import ibis as proof_ibis

# parts of one driver's models, as signoff/pending keys them
MODEL = "ibis_model"
POWER = "ibis_power"
GATE_MODEL = "gate_model"
PARTS = (MODEL, POWER, GATE_MODEL)
TITLES = {MODEL: "[Model]", POWER: "[ISSO PU], [ISSO PD] and [Composite Current]", GATE_MODEL: "gate-driven model"}
POWER_TABLES = ("ISSO PU", "ISSO PD")

# significant digits of every printed figure, which a pending row repeats
DIGITS = 4


class PartsError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """A figure of a part, as its bench prints it, and its bound"""
    figure: str
    part: str
    bound: float
    unit: str
    about: str


def _gates() -> tuple[Gate, ...]:
    found = [
        Gate("c_comp_split_pct", MODEL, proof_ibis.SPLIT_BOUND_PCT, "%", "C_comp split against C_comp"),
        Gate("end_voltage_pct", MODEL, proof_ibis.END_VOLTAGE_BOUND_PCT, "%", "waveform end against the I-V tables"),
        Gate("ramp_dv_pct", MODEL, proof_ibis.RAMP_BOUND_PCT, "%", "[Ramp] dV against the I-V load line"),
        Gate("interpolation_pct", MODEL, proof_ibis.INTERPOLATION_BOUND_PCT, "%", "I-V tables at unseen points"),
        Gate("waveform_pct", MODEL, proof_ibis.WAVEFORM_BOUND_PCT, "%", "V-t rows against a direct transient"),
        Gate("isso_pd_match_pct", POWER, proof_ibis.RULE_BOUND_PCT, "%", "[ISSO PD] at 0 against [Pulldown]"),
        Gate("isso_pd_zero_pct", POWER, proof_ibis.RULE_BOUND_PCT, "%", "[ISSO PD] at Vcc"),
        Gate("isso_pu_match_pct", POWER, proof_ibis.RULE_BOUND_PCT, "%", "[ISSO PU] at 0 against [Pullup]"),
        Gate("isso_pu_zero_pct", POWER, proof_ibis.RULE_BOUND_PCT, "%", "[ISSO PU] at Vcc"),
        Gate("isso_interpolation_pct", POWER, proof_ibis.INTERPOLATION_BOUND_PCT, "%", "ISSO tables at unseen points"),
        Gate("end_current_pct", POWER, proof_ibis.COMPOSITE_END_BOUND_PCT, "%", "[Composite Current] end"),
        Gate("time_points_ps", POWER, 0.0, "ps", "[Composite Current] rows against its waveform's"),
        Gate("composite_pct", POWER, proof_ibis.WAVEFORM_BOUND_PCT, "%", "I-t rows against a direct transient"),
    ]
    for setup in SETUPS:
        found += [
            Gate(f"ibis_{setup}_crossing_pct", MODEL, CROSSING_BOUND, "%", f"IBIS 5.0 crossing, {setup} setup"),
            Gate(f"table_{setup}_crossing_pct", MODEL, CROSSING_BOUND, "%", f"4-level crossing, {setup} setup"),
            Gate(f"ibis_{setup}_edge_pct", POWER, EDGE_BOUND, "%", f"IBIS 5.0 supply current per edge, {setup} setup"),
            Gate(f"ibis_{setup}_pattern_pct", POWER, PATTERN_BOUND, "%", f"IBIS 5.0 supply current, {setup} pattern"),
        ]
    found.append(Gate("gate_devices_pct", GATE_MODEL, UNSEEN_BOUND_PCT, "%", "device tables between their rows"))
    for setup in SETUPS:
        found += [
            Gate(f"gate_{setup}_crossing_pct", GATE_MODEL, CROSSING_BOUND, "%", f"gate-driven crossing, {setup} setup"),
            Gate(f"gate_{setup}_edge_pct", GATE_MODEL, EDGE_BOUND, "%",
                 f"gate-driven supply current per edge, {setup} setup"),
            Gate(f"gate_{setup}_pattern_pct", GATE_MODEL, PATTERN_BOUND, "%",
                 f"gate-driven supply current, {setup} pattern"),
        ]
    return tuple(found)


GATES = _gates()
GATE = {gate.figure: gate for gate in GATES}


def printed(value: float) -> str:
    """A figure as the benches print it"""
    return f"{value:.{DIGITS}g}"


def ratio(value: float, bound: float) -> float:
    """How far a magnitude stands from its bound; above 1 misses"""
    if bound > 0:
        return value / bound
    return 0.0 if value <= 0 else math.inf


@dataclass(frozen=True)
class Measured:
    """One figure of one bench at one corner, and what gave its worst value"""
    value: float
    detail: str

    def ratio(self, figure: str) -> float:
        return ratio(float(printed(self.value)), GATE[figure].bound)


def worst(measured: dict[str, Measured], part: str) -> str | None:
    """The figure of a part with the largest ratio to its bound, the earlier gate on a tie"""
    found = None
    for gate in GATES:
        if gate.part != part or gate.figure not in measured:
            continue
        if found is None or measured[gate.figure].ratio(gate.figure) > measured[found].ratio(found):
            found = gate.figure
    return found


# pending row of a part left out, as written and as read back
_REASON = re.compile(r"^left out: (?P<figure>[a-z0-9_]+) = (?P<value>\S+) (?P<unit>%|ps) at (?P<corner>[A-Za-z0-9_]+) "
                     r"\((?P<detail>.+); bound (?P<bound>\S+) (?P=unit)\)$")


@dataclass(frozen=True)
class LeftOut:
    driver: str
    part: str
    figure: str
    value: str
    corner: str
    detail: str
    line: int = 0

    @property
    def key(self) -> str:
        return f"{self.driver}:{self.part}"

    @property
    def reason(self) -> str:
        gate = GATE[self.figure]
        return (f"left out: {self.figure} = {self.value} {gate.unit} at {self.corner} ({self.detail}; "
                f"bound {gate.bound:g} {gate.unit})")


def drivers() -> list[str]:
    return [cell for cells in LIBRARIES.values() for cell in cells]


def left_out(rows: list) -> dict[tuple[str, str], LeftOut]:
    """Every part that signoff/pending leaves out, by driver and part

    A row keyed by a driver must name a known part and say, in the form that the benches check, which figure
    misses at which corner, so that a garbled row stops the build instead of writing a part by mistake.
    """
    found = {}
    for row in rows:
        driver, _, part = row.key.partition(":")
        if driver not in drivers():
            continue
        where = f"signoff/pending line {row.line} ({row.key})"
        if part not in PARTS:
            raise PartsError(f"{where}: a driver's row names one of the parts {', '.join(PARTS)}")
        match = _REASON.match(row.reason)
        if not match:
            raise PartsError(f"{where}: the reason must read 'left out: FIGURE = VALUE UNIT at CORNER (DETAIL; "
                               f"bound BOUND UNIT)', got {row.reason!r}")
        gate = GATE.get(match["figure"])
        if gate is None or gate.part != part:
            raise PartsError(f"{where}: {match['figure']} is no figure of the part {part}")
        if match["unit"] != gate.unit or match["bound"] != f"{gate.bound:g}":
            raise PartsError(f"{where}: {gate.figure} is held to {gate.bound:g} {gate.unit}, the row says "
                               f"{match['bound']} {match['unit']}")
        try:
            value = float(match["value"])
        except ValueError:
            raise PartsError(f"{where}: {match['value']!r} is not a number") from None
        if printed(value) != match["value"] or not ratio(value, gate.bound) > 1:
            raise PartsError(f"{where}: {match['value']} {gate.unit} is not a miss of {gate.figure}, printed to "
                               f"{DIGITS} significant digits")
        corners = [corner.name for corner in read_corners(library_of(driver))]
        if match["corner"] not in corners:
            raise PartsError(f"{where}: {match['corner']} is not a corner of {driver}; known: {', '.join(corners)}")
        if (driver, part) in found:
            raise PartsError(f"{where}: the part is listed twice")
        found[(driver, part)] = LeftOut(driver, part, gate.figure, match["value"], match["corner"], match["detail"],
                                        row.line)
    return found


def written(left: dict[tuple[str, str], LeftOut], driver: str, part: str) -> bool:
    """Whether a part is written: a part of the IBIS file goes with its [Model], the gate-driven model stands alone"""
    if part != GATE_MODEL and (driver, MODEL) in left:
        return False
    return (driver, part) not in left


def contradictions(row: LeftOut, corner: str, measured: dict[str, Measured]) -> list[tuple[float, str]]:
    """How far, in percent, and why a bench's figures at one corner contradict a row, or nothing

    The row holds only while its figure, printed, is the part's worst at its corner and no figure of the part is
    worse at another, so that a part that now passes or misses by another amount names its row. The departure is
    that of the measured value from the row's, or of a worse figure's ratio to its bound from the row's; a
    figure that could not be measured, or one that misses a bound of 0, departs by 100 %.
    """
    mine = {figure: item for figure, item in measured.items() if GATE[figure].part == row.part}
    if not mine:
        return [(100.0, f"the bench measured no figure of {row.part}")]
    found = []
    listed = float(row.value)
    limit = ratio(listed, GATE[row.figure].bound)
    if corner == row.corner:
        if row.figure not in mine:
            found.append((100.0, f"the bench printed no {row.figure}"))
        else:
            item = mine[row.figure]
            if printed(item.value) != row.value or item.detail != row.detail:
                departure = 100.0 * abs(float(printed(item.value)) - listed) / listed
                found.append((departure if printed(item.value) != row.value else 100.0,
                              f"{row.figure} = {printed(item.value)} ({item.detail}), the row says {row.value} "
                              f"({row.detail})"))
    for figure, item in mine.items():
        if item.ratio(figure) > limit:
            departure = 100.0 * (item.ratio(figure) / limit - 1) if math.isfinite(item.ratio(figure)) else 100.0
            found.append((departure, f"{figure} = {printed(item.value)} {GATE[figure].unit} at {corner} is worse "
                                     "than the row"))
    return found


def worst_corner(measured: dict[str, dict[str, Measured]], part: str) -> tuple[str, str] | None:
    """The corner and figure of a part with the largest ratio to its bound over every corner

    measured holds the figures of every corner, in the order of the corners; a tie goes to the earlier corner.
    """
    best = None
    for corner, figures in measured.items():
        figure = worst(figures, part)
        if figure is not None and (best is None or figures[figure].ratio(figure) > best[0]):
            best = (figures[figure].ratio(figure), corner, figure)
    return best[1:] if best else None


def rows_called_for(driver: str, measured: dict[str, dict[str, Measured]]) -> list[LeftOut]:
    """The left-out rows that a driver's figures at every corner call for, by part"""
    found = []
    for part in PARTS:
        best = worst_corner(measured, part)
        if best is None:
            continue
        corner, figure = best
        item = measured[corner][figure]
        if item.ratio(figure) > 1:
            found.append(LeftOut(driver, part, figure, printed(item.value), corner, item.detail))
    return found


# configuration rows that follow the list
def consistency(rows: list, folder: Path = ROOT / "signoff") -> list[str]:
    """How the configurations' rows disagree with the parts written, or nothing

    A written part has a row for every one of its figures, at its bound; a part left out has none, and its row
    on the list has a row of its own that holds the list true.
    """
    left = left_out(rows)
    problems = []
    for library, cells in LIBRARIES.items():
        path = folder / f"{library}.toml"
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            return [f"cannot read {path}: {error}"]
        benches = {bench.get("cell"): bench["name"] for bench in data.get("bench", [])
                   if " bench ibis " in f" {bench.get('command', '')} "}
        specs = {row.get("figure"): row for row in data.get("spec", [])}
        for driver in cells:
            bench = benches.get(driver)
            if bench is None:
                problems.append(f"{path.name} has no 'bench ibis' bench of {driver}")
                continue
            for gate in GATES:
                row = specs.get(f"{bench}.{gate.figure}")
                if written(left, driver, gate.part):
                    if row is None:
                        problems.append(f"{path.name} holds no row of {bench}.{gate.figure}, a figure of the written "
                                        f"{driver}:{gate.part}")
                    elif row.get("max") != gate.bound or row.get("stretch"):
                        problems.append(f"{path.name} holds {bench}.{gate.figure} to {row.get('max')}, the bound is "
                                        f"{gate.bound:g}")
                elif row is not None:
                    problems.append(f"{path.name} still holds {row.get('name')} of {driver}:{gate.part}, which is "
                                    "left out")
            for part in PARTS:
                row = specs.get(f"{bench}.left_out_{part}_pct")
                if (driver, part) in left and (row is None or row.get("max") != 0):
                    problems.append(f"{path.name} holds no row of {bench}.left_out_{part}_pct at most 0, which "
                                    f"keeps the row {driver}:{part} true")
                if (driver, part) not in left and row is not None:
                    problems.append(f"{path.name} holds {row.get('name')}, but {driver}:{part} is not left out")
    return problems


# the file that a user receives, from the one that holds every part
WIDTH = 76


def wrap(text: str) -> list[str]:
    """Lines of at most WIDTH characters, none starting with '[', which IBIS reads as a keyword"""
    lines = []
    for word in text.split():
        if lines and len(lines[-1]) + 1 + len(word) <= WIDTH:
            lines[-1] += f" {word}"
        elif word.startswith("[") and lines and " " in lines[-1]:
            head, carried = lines[-1].rsplit(" ", 1)
            lines[-1:] = [head, f"{carried} {word}"]
        else:
            lines.append(word)
    return lines


def power_notes(row: LeftOut) -> list[str]:
    """Notes of a [Model] whose power-aware keywords are left out"""
    text = (f"{TITLES[POWER]} are left out, so this is an IBIS 4-level model. Played back against the transistor "
            f"netlist, the IBIS 5.0 model misses: {row.figure} = {row.value} {GATE[row.figure].unit} at {row.corner} "
            f"({row.detail}; bound {GATE[row.figure].bound:g} {GATE[row.figure].unit}).")
    return wrap(text)


def file_notes(left: dict[tuple[str, str], LeftOut]) -> list[str]:
    """Notes of the file on every [Model] left out"""
    lines = []
    for (driver, part), row in left.items():
        if part != MODEL:
            continue
        text = (f"The [Model] {driver} is left out: played back against its transistor netlist it misses "
                f"{row.figure} = {row.value} {GATE[row.figure].unit} at {row.corner} ({row.detail}; bound "
                f"{GATE[row.figure].bound:g} {GATE[row.figure].unit}).")
        lines += wrap(text)
    return lines


def without_power(model: Model, notes: list[str]) -> Model:
    """A [Model] less [ISSO PU], [ISSO PD] and every [Composite Current]"""
    return replace(
        model,
        tables={keyword: table for keyword, table in model.tables.items() if keyword not in POWER_TABLES},
        notes=[*model.notes, *notes],
        rising=[replace(wave, composite=None) for wave in model.rising],
        falling=[replace(wave, composite=None) for wave in model.falling],
    )


def written_file(measured: IbisFile, left: dict[tuple[str, str], LeftOut], companion_notes: list[str],
                 header_comment: list[str]) -> IbisFile | None:
    """The measured file less every part left out, or None when no [Model] is left

    The pins of a [Model] left out go with it, and so do the supply pins of a domain with no [Model] left. The
    companion's notes are added when some [Model] keeps its power-aware part, whose VSS edge currents it holds.
    """
    models = []
    for model in measured.models:
        if not written(left, model.name, MODEL):
            continue
        if not written(left, model.name, POWER):
            model = without_power(model, power_notes(left[(model.name, POWER)]))
        models.append(model)
    if not models:
        return None
    names = {model.name for model in models}
    buses = {bus for library, cells in LIBRARIES.items() if names & set(cells) for bus in BUSES[library]}
    pins = [pin for pin in measured.pins if pin.model in names or pin.signal in buses]
    kept = {pin.name for pin in pins}
    companion = companion_notes if any(written(left, name, POWER) for name in names) else []
    return replace(measured, notes=[*measured.notes, *companion, *file_notes(left)], pins=pins, models=models,
                   header_comment=header_comment,
                   pin_mapping=[row for row in measured.pin_mapping if row.pin in kept])


def main(argv: list[str] | None = None) -> int:
    from essotables import pending

    path = Path(argv[0]) if argv else pending.PENDING
    try:
        rows = pending.read(path)
        left = left_out(rows)
        problems = consistency(rows, path.parent)
    except (pending.PendingError, PartsError) as error:
        print(f"parts: {error}", file=sys.stderr)
        return 2
    for (driver, part), row in left.items():
        print(f"  {driver} {TITLES[part]}: {row.reason}")
    print(f"{len(left)} parts left out of build/ibis/esso_drivers.ibs, each with its worst figure")
    for problem in problems:
        print(f"parts: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
