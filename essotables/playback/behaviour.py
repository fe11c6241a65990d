"""Behavioural driver from the written IBIS model"""

from dataclasses import dataclass, field

import numpy

from essotables.ibis.model import COLUMNS, Model, Waveform, WaveTable
from essotables.proof import ibis as proof_ibis

# playback variants: k from [ISSO PU] and [ISSO PD], and [Composite Current]
VARIANTS = {
    "table": dict(isso=False, composite=False),
    "isso": dict(isso=True, composite=False),
    "ibis": dict(isso=True, composite=True),
}
TITLES = {"table": "table-only", "isso": "with ISSO", "ibis": "IBIS 5.0"}

# fixtures of the two-waveform solution, by the IBIS reference of V_fixture
FIXTURES = ("pulldown_ref", "pullup_ref")

# gap before a truncating edge, so that every pwl time is strictly increasing
GAP = 1e-13

# move of Ku or Kd from its first row that starts an edge's switching
DEAD_TOLERANCE = 0.01

# start (in ns) of an edge that has not happened, long enough ago that its table has ended
IDLE = -1000.0


class BehaviourError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """A table of the written file, interpolated and extrapolated linearly as ngspice's pwl() does"""
    x: numpy.ndarray
    y: numpy.ndarray

    def __call__(self, value):
        value = numpy.asarray(value, dtype=float)
        inside = numpy.interp(value, self.x, self.y)
        low = self.y[0] + (value - self.x[0]) * (self.y[1] - self.y[0]) / (self.x[1] - self.x[0])
        high = self.y[-1] + (value - self.x[-1]) * (self.y[-1] - self.y[-2]) / (self.x[-1] - self.x[-2])
        return numpy.where(value < self.x[0], low, numpy.where(value > self.x[-1], high, inside))

    def expression(self, argument: str) -> str:
        pairs = ", ".join(f"{x:.6e}, {y:.6e}" for x, y in zip(self.x, self.y))
        return f"pwl({argument}, {pairs})"


@dataclass
class Switching:
    """Switching coefficients and extra supply currents of one edge, from the input's 50 % crossing"""
    kind: str
    time: numpy.ndarray
    ku: numpy.ndarray
    kd: numpy.ndarray
    vdd: numpy.ndarray
    residuals: dict[str, numpy.ndarray] = field(default_factory=dict)
    pads: dict[str, numpy.ndarray] = field(default_factory=dict)

    def dead_time(self, tolerance: float = DEAD_TOLERANCE) -> float:
        """Time until Ku or Kd first moves from its first row by more than a tolerance"""
        moved = numpy.flatnonzero((numpy.abs(self.ku - self.ku[0]) > tolerance)
                                  | (numpy.abs(self.kd - self.kd[0]) > tolerance))
        if moved.size == 0:
            raise BehaviourError(f"Ku and Kd of the {self.kind} edge never move")
        return float(self.time[max(int(moved[0]) - 1, 0)])

    def curve(self, name: str, fixture: str | None = None) -> Curve:
        """One column against the time since the edge's start, held flat for a second either side"""
        if fixture is None:
            values = getattr(self, name)
        elif name == "pad":
            values = self.pads[fixture]
        elif name == "vdd":
            values = self.residuals[fixture]
        else:
            raise BehaviourError(f"the {self.kind} edge has no {name} column by fixture")
        if not numpy.all(numpy.isfinite(values)):
            raise BehaviourError(f"the {self.kind} edge has no {name} column")
        return Curve(numpy.concatenate([[-1.0], self.time, [1.0]]),
                     numpy.concatenate([[values[0]], values, [values[-1]]]))


@dataclass
class Behaviour:
    name: str
    column: str
    vcc: float
    pullup: Curve
    pulldown: Curve
    gnd_clamp: Curve
    power_clamp: Curve
    isso_pu: Curve
    isso_pd: Curve
    c_pullup: float
    c_pulldown: float
    edges: dict[str, Switching]


def _curve(model: Model, keyword: str, column: str) -> Curve:
    if keyword not in model.tables:
        raise BehaviourError(f"[Model] {model.name} has no [{keyword}]")
    table = model.tables[keyword]
    values = getattr(table, column)
    if values is None:
        raise BehaviourError(f"[Model] {model.name} [{keyword}] has no {column} column")
    return Curve(numpy.array(table.voltage, dtype=float), numpy.array(values, dtype=float))


# column of C_comp that goes with each I-V column, as a simulator pairs them for its slow-weak and fast-strong
# cases: the min and max columns of C_comp hold the smallest and largest value, not the slow and fast corners'
CAPACITANCE_COLUMN = {"typ": "typ", "min": "max", "max": "min"}


def _capacitance(model: Model, name: str, column: str) -> float:
    values = model.capacitances().get(name)
    if values is None:
        raise BehaviourError(f"[Model] {model.name} has no {name}")
    return float(values[COLUMNS.index(CAPACITANCE_COLUMN[column])])


def _waveforms(model: Model, kind: str, column: str) -> dict[str, Waveform]:
    """The two 50 ohm fixtures of an edge, by the reference that V_fixture sits at

    The fixture is named as the file's own checks name it, from R_fixture and V_fixture together.
    """
    found = {}
    for wave in model.rising if kind == "rising" else model.falling:
        try:
            name = proof_ibis.fixture_name(model, wave, column)
        except proof_ibis.ProofError:
            continue
        if name in FIXTURES:
            found.setdefault(name, wave)
    missing = [name for name in FIXTURES if name not in found]
    if missing:
        raise BehaviourError(f"[Model] {model.name} has no {kind} waveform into {', '.join(missing)}")
    for name, wave in found.items():
        if wave.composite is None:
            raise BehaviourError(f"[Model] {model.name} {kind} waveform into {name} has no [Composite Current]")
    return found


def _column(table: WaveTable, column: str, where: str) -> numpy.ndarray:
    values = getattr(table, column)
    if values is None:
        raise BehaviourError(f"{where} has no {column} column")
    return numpy.array(values, dtype=float)


def solve(model: Model, column: str, kind: str) -> Switching:
    """Ku(t) and Kd(t) from the two fixtures' waveforms, and the VDD current that the tables leave out

    The residual of each fixture is [Composite Current] less the pullup, POWER clamp and C_comp_pullup currents
    that the model itself draws from VDD there, so that C_comp_pullup's charge is not counted twice (DR19).
    """
    behaviour = _static(model, column)
    vcc = behaviour.vcc
    waves = _waveforms(model, kind, column)
    time = numpy.unique(numpy.concatenate([wave.table.time for wave in waves.values()]))
    c_total = behaviour.c_pullup + behaviour.c_pulldown

    # pad voltage, its slope and the fixture current of each fixture on the shared time axis
    pads, slopes, rhs = {}, {}, {}
    for name, wave in waves.items():
        where = f"[Model] {model.name} {kind} waveform into {name}"
        pad = numpy.interp(time, wave.table.time, _column(wave.table, column, where))
        slope = numpy.gradient(pad, time)
        reference = wave.v_fixture[COLUMNS.index(column)]
        into_pin = (reference - pad) / wave.r_fixture
        pads[name], slopes[name] = pad, slope
        rhs[name] = (into_pin - behaviour.gnd_clamp(pad) - behaviour.power_clamp(vcc - pad) - c_total * slope)

    # two equations in Ku and Kd at every time point
    first, second = FIXTURES
    a11, a12 = behaviour.pullup(vcc - pads[first]), behaviour.pulldown(pads[first])
    a21, a22 = behaviour.pullup(vcc - pads[second]), behaviour.pulldown(pads[second])
    determinant = a11 * a22 - a12 * a21
    scale = numpy.abs(a11 * a22) + numpy.abs(a12 * a21)
    if numpy.any(numpy.abs(determinant) < 1e-6 * scale):
        index = int(numpy.argmin(numpy.abs(determinant) / scale))
        raise BehaviourError(f"[Model] {model.name} {kind} {column}: the two waveforms give no solution at "
                             f"{time[index] * 1e12:.2f} ps")
    ku = (rhs[first] * a22 - a12 * rhs[second]) / determinant
    kd = (a11 * rhs[second] - a21 * rhs[first]) / determinant

    # VDD current of the model in each fixture, and what the written current adds to it
    residuals = {}
    for name, wave in waves.items():
        where = f"[Model] {model.name} {kind} [Composite Current] into {name}"
        composite = numpy.interp(time, wave.composite.time, _column(wave.composite, column, where))
        own = (-ku * behaviour.pullup(vcc - pads[name]) - behaviour.power_clamp(vcc - pads[name])
               - behaviour.c_pullup * slopes[name])
        residuals[name] = composite - own
    vdd = numpy.mean(list(residuals.values()), axis=0)
    return Switching(kind, time, ku, kd, vdd, residuals, pads)


def _static(model: Model, column: str) -> Behaviour:
    if column not in COLUMNS:
        raise BehaviourError(f"column must be typ, min or max, got {column!r}")
    vcc = model.voltage_range[COLUMNS.index(column)]
    return Behaviour(
        name=model.name, column=column, vcc=float(vcc),
        pullup=_curve(model, "Pullup", column), pulldown=_curve(model, "Pulldown", column),
        gnd_clamp=_curve(model, "GND Clamp", column), power_clamp=_curve(model, "POWER Clamp", column),
        isso_pu=_curve(model, "ISSO PU", column), isso_pd=_curve(model, "ISSO PD", column),
        c_pullup=_capacitance(model, "C_comp_pullup", column),
        c_pulldown=_capacitance(model, "C_comp_pulldown", column),
        edges={},
    )


def behaviour(model: Model, column: str) -> Behaviour:
    """Tables, capacitances and both edges of one model column"""
    result = _static(model, column)
    for name, curve in (("ISSO PU", result.isso_pu), ("ISSO PD", result.isso_pd)):
        if float(curve(0.0)) == 0.0:
            raise BehaviourError(f"[Model] {model.name} [{name}] {column} is 0 at 0 V, so k has no scale")
    result.edges = {kind: solve(model, column, kind) for kind in ("rising", "falling")}
    return result


@dataclass(frozen=True)
class Placed:
    """An edge of a pattern: the input's 50 % crossing and its sense"""
    time: float
    kind: str


def staircase(edges: list[Placed], stop: float, dead: dict[str, float]) -> dict[str, list[float]]:
    """Start times (in ns) of the latest rising and falling edge, and which edge's tables are in force

    An edge that starts before the previous one has finished truncates it, as an IBIS simulator does, but not
    before its own Ku and Kd leave their first row: until then the output stage still follows the previous
    edge, whose table goes on running. Its extra supply currents, the pre-driver's, start with it. 'rise'
    picks the Ku and Kd table and 'extra' the extra currents' (1 rising). A new edge's start moves first,
    while a selector still picks the other table, and each selector then changes between two rows that hold
    the same state, so no table is read at a time it never had.
    """
    if not edges:
        raise BehaviourError("a pattern with no edge needs no layout")
    starts = [edge.time for edge in edges]
    ends = starts[1:] + [stop]
    for edge, start, end in zip(edges, starts, ends):
        if not start + dead[edge.kind] + 3 * GAP < end:
            raise BehaviourError(f"the {edge.kind} edge at {start * 1e9:.4f} ns ends before its switching starts, "
                                 f"{dead[edge.kind] * 1e12:.1f} ps after its start")
    if starts[0] <= 3 * GAP:
        raise BehaviourError("the first edge must start after the run does")
    initial = 1.0 if edges[0].kind == "falling" else 0.0
    series = {"rising": [0.0, IDLE], "falling": [0.0, IDLE], "rise": [0.0, initial], "extra": [0.0, initial]}
    for edge, time in zip(edges, starts):
        clock = series[edge.kind]
        clock += [time - 2 * GAP, clock[-1], time - GAP, time * 1e9]
        sense = 1.0 if edge.kind == "rising" else 0.0
        series["extra"] += [time - GAP, series["extra"][-1], time, sense]
        switch = time + dead[edge.kind]
        series["rise"] += [switch - GAP, series["rise"][-1], switch, sense]
    return series
