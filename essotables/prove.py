"""Checks on a written IBIS file"""

from dataclasses import dataclass

import numpy

from essotables import ibis
from essotables.ibis import COLUMNS
from essotables.decks import group_deck
from essotables.engine import Job, run_jobs
from essotables.kit import Corner, Kit
from essotables.measure.dc import State, current_into_pad, operating_point
from essotables.measure.rows import relative_error

# bounds of the specification, in percent
RULE_BOUND_PCT = 0.1
INTERPOLATION_BOUND_PCT = 5.0


class ProofError(RuntimeError):
    pass


@dataclass
class Rule:
    model: str
    table: str
    column: str
    rule: str
    value: float

    @property
    def percent(self) -> float:
        return 100.0 * self.value


def row_value(table: ibis.IVTable, column: str, voltage: float) -> float:
    """Current of the row at exactly this voltage"""
    values = getattr(table, column)
    if values is None:
        raise ProofError(f"the {column} column is missing")
    matches = numpy.flatnonzero(numpy.abs(table.voltage - voltage) < 1e-9)
    if matches.size != 1:
        raise ProofError(f"no row at {voltage} V; the rules need it on the grid")
    return float(values[matches[0]])


def voltages_by_column(model: ibis.Model) -> dict[str, float]:
    return dict(zip(COLUMNS, model.voltage_range))


def isso_rules(ibs: ibis.IbisFile) -> list[Rule]:
    """Isso(0) = I(Vcc) and Isso(Vcc) = 0, for every model, table and column"""
    rules = []
    for model in ibs.models:
        vcc = voltages_by_column(model)
        for isso_name, iv_name in (("ISSO PD", "Pulldown"), ("ISSO PU", "Pullup")):
            for name in (isso_name, iv_name):
                if name not in model.tables:
                    raise ProofError(f"model {model.name} has no [{name}]")
            for column in COLUMNS:
                try:
                    at_zero = row_value(model.tables[isso_name], column, 0.0)
                    at_vcc = row_value(model.tables[isso_name], column, vcc[column])
                    iv_at_vcc = row_value(model.tables[iv_name], column, vcc[column])
                except ProofError as error:
                    raise ProofError(f"{model.name} [{isso_name}] {column}: {error}") from error
                if iv_at_vcc == 0.0 or at_zero == 0.0:
                    raise ProofError(f"{model.name} [{isso_name}] {column}: zero current gives no relative error")
                rules.append(Rule(model.name, isso_name, column, "Isso(0) = I(Vcc)", (at_zero - iv_at_vcc) / iv_at_vcc))
                rules.append(Rule(model.name, isso_name, column, "Isso(Vcc) = 0", at_vcc / at_zero))
    return rules


def check_voltages(voltage: numpy.ndarray) -> numpy.ndarray:
    """Points no row holds: every midpoint, and a quarter into the last interval"""
    middle = 0.5 * (voltage[:-1] + voltage[1:])
    last = voltage[-2] + 0.25 * (voltage[-1] - voltage[-2])
    return numpy.append(middle, last)


@dataclass
class Check:
    table: str
    voltage: float
    states: tuple[State, ...]
    model_value: float
    scale: float


def interpolation_checks(model: ibis.Model, corner: Corner) -> list[Check]:
    """The model's values at unseen points, with the fixture states that give them directly"""
    vcc = voltages_by_column(model)[corner.column]
    if abs(vcc - corner.vdd) > 1e-9:
        raise ProofError(f"{model.name} {corner.column} column is at {vcc} V, corner {corner.name} at {corner.vdd} V")
    tables = model.tables
    lookup = {name: table.column(corner.column) for name, table in tables.items()}

    def largest(*names):
        return max(float(numpy.max(numpy.abs(getattr(tables[name], corner.column)))) for name in names)

    checks = []
    for v in check_voltages(tables["Pulldown"].voltage):
        checks.append(Check("Pulldown", v, (State(vcc, 0, v, 0, 1), State(vcc, 0, v, 0, 0)),
                            float(lookup["Pulldown"](v)), largest("Pulldown")))
    for v in check_voltages(tables["Pullup"].voltage):
        pad = vcc - v
        checks.append(Check("Pullup", v, (State(vcc, 0, pad, 1, 1), State(vcc, 0, pad, 1, 0)),
                            float(lookup["Pullup"](v)), largest("Pullup")))

    # check the clamp pair where both tables hold the pad voltage
    gnd, power = tables["GND Clamp"].voltage, tables["POWER Clamp"].voltage
    low = max(gnd[0], vcc - power[-1])
    high = min(gnd[-1], vcc - power[0])
    pads = numpy.concatenate([check_voltages(gnd), vcc - check_voltages(power)])
    for pad in sorted(pad for pad in pads if low <= pad <= high):
        value = float(lookup["GND Clamp"](pad) + lookup["POWER Clamp"](vcc - pad))
        checks.append(Check("GND Clamp + POWER Clamp", pad, (State(vcc, 0, pad, 0, 0),),
                            value, largest("GND Clamp", "POWER Clamp")))

    for x in check_voltages(tables["ISSO PD"].voltage):
        checks.append(Check("ISSO PD", x, (State(vcc, x, vcc, 0, 1), State(vcc, x, vcc, 0, 0)),
                            float(lookup["ISSO PD"](x)), largest("ISSO PD")))
    for x in check_voltages(tables["ISSO PU"].voltage):
        checks.append(Check("ISSO PU", x, (State(vcc - x, 0, 0, 1, 1), State(vcc - x, 0, 0, 1, 0)),
                            float(lookup["ISSO PU"](x)), largest("ISSO PU")))
    return checks


@dataclass
class Miss:
    table: str
    voltage: float
    model_value: float
    direct: float
    error: float

    @property
    def percent(self) -> float:
        return 100.0 * self.error


def interpolation(model: ibis.Model, corner: Corner, kit: Kit, group: str, header: str, netlist: str,
                  workers: int | None = 1) -> list[Miss]:
    """Model tables against direct ngspice operating points at unseen points"""
    checks = interpolation_checks(model, corner)
    states = sorted({state for check in checks for state in check.states}, key=lambda s: (s.vdd, s.vss, s.pad, s.a, s.en))
    index = {state: position for position, state in enumerate(states)}
    deck = group_deck(group, corner, [model.name], header, netlist)
    job = Job(f"{group}.{corner.name}.interpolation", deck, [operating_point(model.name, state) for state in states])
    results, _ = run_jobs([job], workers=workers, cache=None, kit_version=kit.version)
    currents = [float(current_into_pad(model.name, vectors)[0]) for vectors in results[job.name]]

    misses = []
    for check in checks:
        direct = currents[index[check.states[0]]]
        if len(check.states) == 2:
            direct -= currents[index[check.states[1]]]
        error = float(relative_error(numpy.array([check.model_value]), numpy.array([direct]), check.scale)[0])
        misses.append(Miss(check.table, check.voltage, check.model_value, direct, error))
    return misses


def worst(misses: list[Miss]) -> Miss:
    if not misses:
        raise ProofError("no interpolation point was checked")
    return max(misses, key=lambda miss: miss.error)
