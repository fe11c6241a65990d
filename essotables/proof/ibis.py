"""Checks on a written IBIS file"""

from dataclasses import dataclass

import numpy

from essotables.engine.decks import group_deck
from essotables.engine.kit import Corner
from essotables.engine.pool import Job
from essotables.ibis.model import COLUMNS, IbisError, IbisFile, IVTable, Model, Waveform, WaveTable
from essotables.measure import edge
from essotables.measure import dc
from essotables.measure.dc import State, current_into_pad
from essotables.measure.rows import relative_error

# bounds of the specification, in percent
RULE_BOUND_PCT = 0.1
INTERPOLATION_BOUND_PCT = 5.0
WAVEFORM_BOUND_PCT = 5.0
SPLIT_BOUND_PCT = 1.0

# bounds of the consistency checks, in percent, with their reasons in the user guide
END_VOLTAGE_BOUND_PCT = 0.2
COMPOSITE_END_BOUND_PCT = 0.1
RAMP_BOUND_PCT = 0.3

# fixtures of the written waveforms
WAVEFORM_LOADS = ("pullup_ref", "pulldown_ref")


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


def row_value(table: IVTable, column: str, voltage: float) -> float:
    """Current of the row at exactly this voltage"""
    values = getattr(table, column)
    if values is None:
        raise ProofError(f"the {column} column is missing")
    matches = numpy.flatnonzero(numpy.abs(table.voltage - voltage) < 1e-9)
    if matches.size != 1:
        raise ProofError(f"no row at {voltage} V; the rules need it on the grid")
    return float(values[matches[0]])


def voltages_by_column(model: Model) -> dict[str, float]:
    return dict(zip(COLUMNS, model.voltage_range))


def isso_rules(ibs: IbisFile) -> list[Rule]:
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


def interpolation_checks(model: Model, corner: Corner) -> list[Check]:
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


def direct_job(model: Model, corner: Corner, group: str, header: str, netlist: str,
               shape: edge.Shape) -> tuple[Job, dict]:
    """One deck of this model alone: an operating point for every unseen point, and the waveform edges"""
    checks = interpolation_checks(model, corner)
    states = sorted({state for check in checks for state in check.states},
                    key=lambda s: (s.vdd, s.vss, s.pad, s.a, s.en))
    points = {f"op.{number}": dc.operating_point([model.name], state) for number, state in enumerate(states)}
    edges = {name: point for name, point in edge.points([model.name], corner, shape).items()
             if name.split(".")[1] in WAVEFORM_LOADS}
    deck = group_deck(group, corner, [model.name], header, netlist, shape)
    job = Job(f"{group}.{corner.name}.{model.name}.direct", deck, {**points, **edges})
    return job, {"checks": checks, "states": states, "edges": list(edges)}


def reduce_direct(model: Model, corner: Corner, plan: dict, vectors: dict) -> dict:
    """Currents by state and edges by load and kind, from the vectors of a direct job"""
    currents = {state: float(current_into_pad(model.name, vectors[f"op.{number}"])[0])
                for number, state in enumerate(plan["states"])}
    reduced = {}
    for name in plan["edges"]:
        _, load, kind = name.split(".")
        reduced[(load, kind)] = edge.reduce(model.name, corner, load, kind, vectors[name])
    return {"checks": plan["checks"], "currents": currents, "edges": reduced}


def interpolation_misses(checks: list[Check], currents: dict[State, float]) -> list[Miss]:
    """Model tables against direct ngspice operating points at unseen points"""
    misses = []
    for check in checks:
        missing = [state for state in check.states if state not in currents]
        if missing:
            raise ProofError(f"no direct operating point for [{check.table}] at {check.voltage} V: {missing[0]}")
        direct = currents[check.states[0]]
        if len(check.states) == 2:
            direct -= currents[check.states[1]]
        error = float(relative_error(numpy.array([check.model_value]), numpy.array([direct]), check.scale)[0])
        misses.append(Miss(check.table, check.voltage, check.model_value, direct, error))
    return misses


def worst(misses: list[Miss]) -> Miss:
    if not misses:
        raise ProofError("no interpolation point was checked")
    return max(misses, key=lambda miss: miss.error)


# consistency of the time-domain tables with the I-V tables

def buffer_current(model: Model, column: str, kind: str, pad):
    """Current into PAD in the final state of an edge, from the I-V tables with the clamps"""
    vcc = voltages_by_column(model)[column]
    tables = model.tables
    for name in ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp"):
        if name not in tables:
            raise ProofError(f"{model.name} has no [{name}]")
    try:
        clamps = tables["GND Clamp"].column(column)(pad) + tables["POWER Clamp"].column(column)(vcc - pad)
        if kind == "rising":
            return tables["Pullup"].column(column)(vcc - pad) + clamps
        return tables["Pulldown"].column(column)(pad) + clamps
    except IbisError as error:
        raise ProofError(f"{model.name} {column}: {error}") from None


def supply_current(model: Model, column: str, kind: str, pad: float) -> float:
    """Current into the pullup reference in that state: the pullup's and the power clamp's"""
    vcc = voltages_by_column(model)[column]
    try:
        current = -model.tables["POWER Clamp"].column(column)(vcc - pad)
        if kind == "rising":
            current -= model.tables["Pullup"].column(column)(vcc - pad)
    except (KeyError, IbisError) as error:
        raise ProofError(f"{model.name} {column}: no usable pullup or power clamp column ({error})") from None
    return float(current)


def operating_point(model: Model, column: str, kind: str, resistance: float, reference: float) -> float:
    """PAD voltage at which the buffer's current equals the fixture's, by bisection on the table range"""
    for name in ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp"):
        if name not in model.tables:
            raise ProofError(f"{model.name} has no [{name}]")
    low, high = float(model.tables["Pulldown"].voltage[0]), float(model.tables["Pulldown"].voltage[-1])

    def balance(pad: float) -> float:
        return float(buffer_current(model, column, kind, pad)) - (reference - pad) / resistance

    if not balance(low) < 0 < balance(high):
        raise ProofError(f"{model.name} {kind} {column}: no operating point into {resistance} ohm to {reference} V "
                         f"within {low} V to {high} V")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class Consistency:
    model: str
    column: str
    check: str
    where: str
    value: float

    @property
    def percent(self) -> float:
        return 100.0 * self.value


def _waveforms(model: Model) -> list[tuple[str, Waveform]]:
    found = [("rising", wave) for wave in model.rising] + [("falling", wave) for wave in model.falling]
    if not found:
        raise ProofError(f"{model.name} has no [Rising Waveform] or [Falling Waveform]")
    return found


def _column(table: WaveTable, column: str, where: str) -> numpy.ndarray:
    values = getattr(table, column, None)
    if values is None:
        raise ProofError(f"{where}: the {column} column is NA")
    return values


def fixture_name(model: Model, wave: Waveform, column: str) -> str:
    """The load of a written waveform, from its fixture"""
    vcc = voltages_by_column(model)[column]
    reference = dict(zip(COLUMNS, wave.v_fixture))[column]
    for load in WAVEFORM_LOADS:
        resistance = edge.LOADS[load][0]
        if abs(wave.r_fixture - resistance) < 1e-9 and abs(reference - edge.reference(vcc, load)) < 1e-9:
            return load
    raise ProofError(f"{model.name}: no fixture of this kit has R_fixture {wave.r_fixture} and V_fixture {reference}")


def consistency(model: Model, column: str) -> list[Consistency]:
    """End values, time points and ramp of the written file against its own I-V tables"""
    results = []
    for kind, wave in _waveforms(model):
        load = fixture_name(model, wave, column)
        where = f"{kind} into {load}"
        voltage = _column(wave.table, column, f"{model.name} {where}")
        reference = dict(zip(COLUMNS, wave.v_fixture))[column]
        pad = operating_point(model, column, kind, wave.r_fixture, reference)
        swing = abs(voltage[-1] - voltage[0])
        if swing == 0:
            raise ProofError(f"{model.name} {where} {column}: the waveform does not move")
        results.append(Consistency(model.name, column, "end voltage", where, abs(voltage[-1] - pad) / swing))

        # composite current: end value and time points
        if wave.composite is None:
            raise ProofError(f"{model.name} {where}: no [Composite Current]")
        current = _column(wave.composite, column, f"{model.name} {where} [Composite Current]")
        peak = float(numpy.max(numpy.abs(current)))
        if peak == 0:
            raise ProofError(f"{model.name} {where} {column}: [Composite Current] is zero")
        expected = supply_current(model, column, kind, pad)
        results.append(Consistency(model.name, column, "composite end", where, abs(current[-1] - expected) / peak))
        if wave.composite.time.size != wave.table.time.size:
            raise ProofError(f"{model.name} {where}: [Composite Current] has {wave.composite.time.size} rows, "
                             f"its waveform {wave.table.time.size}")
        results.append(Consistency(model.name, column, "composite time", where,
                                   float(numpy.max(numpy.abs(wave.composite.time - wave.table.time)))))

    # ramp against the load line of the I-V tables
    if model.ramp is None:
        raise ProofError(f"{model.name} has no [Ramp]")
    for kind, (swings, _) in (("rising", model.ramp.rising), ("falling", model.ramp.falling)):
        written = dict(zip(COLUMNS, swings))[column]
        if written is None:
            raise ProofError(f"{model.name} [Ramp] {kind}: the {column} column is NA")
        load = "pulldown_ref" if kind == "rising" else "pullup_ref"
        vcc = voltages_by_column(model)[column]
        reference = edge.reference(vcc, load)
        start = operating_point(model, column, "falling" if kind == "rising" else "rising", model.ramp.r_load,
                                reference)
        end = operating_point(model, column, kind, model.ramp.r_load, reference)
        expected = 0.6 * abs(end - start)
        results.append(Consistency(model.name, column, "ramp dV", f"{kind} into {load}",
                                   abs(written - expected) / expected))
    return results


def split_error(model: Model, column: str) -> float:
    """(C_comp_pullup + C_comp_pulldown - C_comp) / C_comp of one column"""
    values = {}
    for name in ("c_comp", "c_comp_pullup", "c_comp_pulldown"):
        triple = getattr(model, name)
        if triple is None or dict(zip(COLUMNS, triple))[column] is None:
            raise ProofError(f"{model.name} has no {name} in the {column} column")
        values[name] = dict(zip(COLUMNS, triple))[column]
    if not values["c_comp"] > 0:
        raise ProofError(f"{model.name} C_comp {column} is {values['c_comp']}")
    return (values["c_comp_pullup"] + values["c_comp_pulldown"] - values["c_comp"]) / values["c_comp"]


@dataclass
class WaveMiss:
    table: str
    where: str
    time: float
    model_value: float
    direct: float
    error: float

    @property
    def percent(self) -> float:
        return 100.0 * self.error


def waveform_misses(model: Model, column: str, edges: dict[tuple[str, str], edge.Edge]) -> list[WaveMiss]:
    """V-t and I-t tables against a direct transient at the midpoint of every pair of rows"""
    misses = []
    for kind, wave in _waveforms(model):
        load = fixture_name(model, wave, column)
        direct = edges.get((load, kind))
        if direct is None:
            raise ProofError(f"no direct run of the {kind} edge into {load}")
        for table, name, values in (("V-t", "pad", wave.table), ("I-t", "vdd", wave.composite)):
            if values is None:
                raise ProofError(f"{model.name} {kind} into {load} has no {table} table")
            written = _column(values, column, f"{model.name} {kind} into {load} {table}")
            scale = abs(written[-1] - written[0]) if table == "V-t" else float(numpy.max(numpy.abs(written)))
            middle = 0.5 * (values.time[:-1] + values.time[1:])
            if middle[-1] > direct.time[-1] or middle[0] < direct.time[0]:
                raise ProofError(f"the direct {kind} run into {load} does not cover the table")
            table_values = 0.5 * (written[:-1] + written[1:])
            direct_values = numpy.interp(middle, direct.time, direct.pad if name == "pad" else direct.currents[name])
            errors = numpy.abs(table_values - direct_values) / scale
            index = int(numpy.argmax(errors))
            misses.append(WaveMiss(table, f"{kind} into {load}", float(middle[index]), float(table_values[index]),
                                   float(direct_values[index]), float(errors[index])))
    return misses


def worst_check(results: list[Consistency], check: str) -> Consistency:
    """The worst result of one consistency check"""
    found = [result for result in results if result.check == check]
    if not found:
        raise ProofError(f"no {check} was checked")
    return max(found, key=lambda result: result.value)
