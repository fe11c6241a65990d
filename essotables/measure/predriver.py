"""Replayed inputs of the last inverters and the rest of the pre-driver"""

from dataclasses import dataclass

import lmfit
import numpy

from essotables.engine.decks import render
from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import Fixture, MeasureError
from essotables.measure.edge import Shape, integrate
from essotables.measure.roles import Roles, metered_netlist
from essotables.measure.rows import choose_times

# supply of the rate and current runs, in shares of nominal
SCALES = (0.9, 0.95, 1.0, 1.05, 1.1)

# input edges: the input that moves, its sense, and A and EN before and after
KINDS = {
    "a_rise": ("a", "rise", (0, 1), (1, 1)),
    "a_fall": ("a", "fall", (1, 0), (1, 1)),
    "a_rise_off": ("a", "rise", (0, 1), (0, 0)),
    "a_fall_off": ("a", "fall", (1, 0), (0, 0)),
    "en_rise_high": ("en", "rise", (1, 1), (0, 1)),
    "en_fall_high": ("en", "fall", (1, 1), (1, 0)),
    "en_rise_low": ("en", "rise", (0, 0), (0, 1)),
    "en_fall_low": ("en", "fall", (0, 0), (1, 0)),
}

# edges that switch the output, whose replayed inputs are recorded in both 50 ohm fixtures
BOTH_FIXTURES = ("a_rise", "a_fall", "en_rise_high", "en_fall_high", "en_rise_low", "en_fall_low")

# run length, time step and accepted points of one edge; at 2 ps the replayed inputs of esso_driver_1v8 at tt
# crossed within 0.4 ps of these and the rest currents' charges moved by under 0.5 %
STOP = 5e-9
STEP = 5e-12
MAX_POINTS = 20000

# share of its swing that an input has moved when the rest of the pre-driver starts its edge: its first gates
# draw current through their gate capacitance from the start of the input's ramp, well before its 50 % crossing
REST_LEVEL = 0.1

# levels whose crossings set the rate, and the tolerances at which a table ends
RATE_LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
WAVE_TOLERANCE = 1e-4
CURRENT_TOLERANCE = 1e-3
MAX_ROWS = 400

# the model terminals whose currents the rest of the pre-driver draws
TERMINALS = ("vdd", "vss")


def levels(a: int, en: int) -> dict[str, int]:
    """Logic level of each replayed input: the pullup's follows A and EN, the pulldown's A or not EN"""
    return {"pullup": a & en, "pulldown": a | (1 - en)}


def moved(kind: str) -> dict[str, bool]:
    """The replayed inputs that an edge moves, each with whether it rises"""
    _, _, (a0, a1), (en0, en1) = KINDS[kind]
    before, after = levels(a0, en0), levels(a1, en1)
    return {node: after[node] > before[node] for node in before if before[node] != after[node]}


def fixture(kind: str) -> str:
    """The 50 ohm fixture that the edge's output moves through, or the low one where PAD floats"""
    _, _, (_, a1), (_, en1) = KINDS[kind]
    return "pullup_ref" if en1 and not a1 else "pulldown_ref"


def deck(group: str, corner: Corner, header: str, netlists: dict[str, str], roles: dict[str, Roles],
         shape: Shape) -> str:
    cells = list(netlists)
    text = "\n".join(metered_netlist(netlists[cell], cell) for cell in cells)
    inputs = {cell: (roles[cell].pullup_input, roles[cell].pulldown_input) for cell in cells}
    return render("predriver.spice", group=group, corner=corner, header=header, netlists=text, cells=cells,
                  inputs=inputs, shape=shape)


def vectors(roles: dict[str, Roles]) -> tuple[str, ...]:
    names = ["time", "v(a)", "v(en)"]
    for cell, found in roles.items():
        names += [f"v(x{cell}.{found.pullup_input})".lower(), f"v(x{cell}.{found.pulldown_input})".lower(),
                  f"v{cell}_vddp#branch", f"v{cell}_vssp#branch"]
    return tuple(names)


def point_name(kind: str, scale: float, load: str) -> str:
    return f"predriver.{kind}.{load}.{scale:g}"


def points(corner: Corner, roles: dict[str, Roles], shape: Shape) -> dict[str, Point]:
    """Every edge at every supply in its own fixture, and the edges of A also in the other 50 ohm fixture"""
    analysis = f"tran {STEP!r} {STOP!r} 0 {STEP!r}"
    ramp = (0.0, 0.0, shape.edge_start, 0.0, shape.edge_end, 1.0)
    found = {}
    runs = [(kind, scale, fixture(kind)) for kind in KINDS for scale in SCALES]
    runs += [(kind, 1.0, other) for kind in BOTH_FIXTURES for other in ("pulldown_ref", "pullup_ref")
             if other != fixture(kind)]
    for kind, scale, load in runs:
        _, _, (a0, a1), (en0, en1) = KINDS[kind]
        vdd = round(corner.vdd * scale, 9)
        setting = Fixture(vdd, 0.0, vdd if load == "pullup_ref" else 0.0, 50.0, a0, a1, en0, pulse=ramp,
                          gain_en=float(en1 - en0))
        found[point_name(kind, scale, load)] = Point(setting.alters(list(roles)), analysis, vectors(roles),
                                                     MAX_POINTS)
    return found


def crossing(time: numpy.ndarray, values: numpy.ndarray, level: float, rising: bool) -> float:
    """First crossing of a level in a sense, by linear interpolation"""
    relative = (values - level) if rising else (level - values)
    index = numpy.flatnonzero((relative[:-1] < 0) & (relative[1:] >= 0))
    if index.size == 0:
        raise MeasureError(f"the run never {'rises' if rising else 'falls'} through {level:.4g}")
    i = int(index[0])
    return float(time[i] + -relative[i] / (relative[i + 1] - relative[i]) * (time[i + 1] - time[i]))


@dataclass
class Run:
    """One edge of one cell at one supply: time from the input's 50 % crossing, inputs normalised, currents in

    The rest of the pre-driver is timed from the input's earlier crossing of REST_LEVEL, at time start.
    """
    kind: str
    scale: float
    load: str
    time: numpy.ndarray
    inputs: dict[str, numpy.ndarray]
    currents: dict[str, numpy.ndarray]
    start: float = 0.0


def run_of(cell: str, roles: Roles, corner: Corner, kind: str, scale: float, load: str, found: dict) -> Run:
    where = point_name(kind, scale, load)
    missing = [name for name in vectors({cell: roles}) if name not in found]
    if missing:
        raise MeasureError(f"{where} holds no {', '.join(missing)}")
    vdd = corner.vdd * scale
    time = numpy.asarray(found["time"], dtype=float)
    trigger, sense, _, _ = KINDS[kind]
    start = crossing(time, numpy.asarray(found[f"v({trigger})"], dtype=float) / vdd, 0.5, sense == "rise")
    inputs = {"pullup": numpy.asarray(found[f"v(x{cell}.{roles.pullup_input})".lower()], dtype=float) / vdd,
              "pulldown": numpy.asarray(found[f"v(x{cell}.{roles.pulldown_input})".lower()], dtype=float) / vdd}
    currents = {terminal: numpy.asarray(found[f"v{cell}_{terminal}p#branch"], dtype=float) for terminal in TERMINALS}
    level = REST_LEVEL if sense == "rise" else 1.0 - REST_LEVEL
    early = crossing(time, numpy.asarray(found[f"v({trigger})"], dtype=float) / vdd, level, sense == "rise")
    return Run(kind, scale, load, time - start, inputs, currents, early - start)


@dataclass
class Wave:
    """A replayed input from the input's crossing, 0 before the edge and 1 after it"""
    time: numpy.ndarray
    value: numpy.ndarray
    before: float
    spread_ps: float


def wave(runs: list[Run], node: str, rising: bool) -> Wave:
    """The share of its swing that a replayed input has moved, averaged over the fixtures given

    The movement before the input's crossing, a feed-through of the input edge, is taken off, so that the
    table starts at 0 where the model's edge starts.
    """
    time = runs[0].time
    shares = []
    for run in runs:
        value = numpy.interp(time, run.time, run.inputs[node])
        shares.append(value if rising else 1.0 - value)
    spread = 0.0
    if len(runs) > 1:
        crossings = [crossing(time, share, 0.5, True) for share in shares]
        spread = 1e12 * (max(crossings) - min(crossings))
    share = numpy.mean(shares, axis=0)
    after = time >= 0
    axis = numpy.concatenate([[0.0], time[after & (time > 0)]])
    values = numpy.interp(axis, time, share)
    before = float(values[0])
    values = (values - before) / (1.0 - before)
    if numpy.any(numpy.abs(values[-20:] - 1.0) > WAVE_TOLERANCE):
        raise MeasureError(f"the {node} input has not settled {axis[-1] * 1e9:.3g} ns after the edge")
    outside = numpy.flatnonzero(numpy.abs(values - 1.0) > WAVE_TOLERANCE)
    end = min(int(outside[-1]) + 2, axis.size) if outside.size else 2
    axis, values = axis[:end], values[:end].copy()
    values[-1] = 1.0
    rows = choose_times(axis, [values], [1.0], MAX_ROWS, WAVE_TOLERANCE)
    return Wave(axis[rows], values[rows], before, spread)


@dataclass
class RateFit:
    """Rate of an input's edges against supply, as measured at each scale and as fitted, r = scale ** exponent"""
    scales: tuple[float, ...]
    rates: tuple[float, ...]
    exponent: float
    residual_pct: float

    def __call__(self, scale):
        return numpy.asarray(scale, dtype=float) ** self.exponent


def rate_at(nominal: list[tuple[numpy.ndarray, numpy.ndarray]], scaled: list[tuple[numpy.ndarray, numpy.ndarray]]) -> float:
    """The factor r that maps the crossing times of the scaled runs onto the nominal ones, t_nominal = r t

    Each entry is a time axis from the input's crossing and the share of the swing moved.
    """
    nominal_times, scaled_times = [], []
    for (time, share), (time_scaled, share_scaled) in zip(nominal, scaled, strict=True):
        for level in RATE_LEVELS:
            nominal_times.append(crossing(time, share, level, True))
            scaled_times.append(crossing(time_scaled, share_scaled, level, True))
    nominal_times, scaled_times = numpy.array(nominal_times), numpy.array(scaled_times)
    if numpy.any(scaled_times <= 0) or numpy.any(nominal_times <= 0):
        raise MeasureError("a replayed input crosses a rate level before the input does")
    return float(numpy.sum(nominal_times * scaled_times) / numpy.sum(scaled_times ** 2))


def fit_rate(scales: tuple[float, ...], rates: tuple[float, ...]) -> RateFit:
    """r = scale ** exponent through the measured rates, fitted with lmfit"""
    if len(scales) != len(rates) or len(scales) < 2 or not numpy.all(numpy.isfinite(rates)):
        raise MeasureError(f"a rate fit needs a finite rate at two or more supplies, got {rates}")
    scale_array, rate_array = numpy.array(scales), numpy.array(rates)
    parameters = lmfit.Parameters()
    parameters.add("exponent", value=1.0, min=-10.0, max=10.0)
    result = lmfit.minimize(lambda found: scale_array ** found["exponent"].value - rate_array, parameters)
    if not result.success:
        raise MeasureError(f"the rate fit did not converge: {result.message}")
    exponent = float(result.params["exponent"].value)
    residual = float(numpy.max(numpy.abs(scale_array ** exponent - rate_array) / rate_array))
    return RateFit(tuple(scales), tuple(float(value) for value in rates), exponent, 100.0 * residual)


@dataclass
class RestCurrent:
    """The current of one terminal of the rest of the pre-driver over an edge, less its final value"""
    time: numpy.ndarray
    current: numpy.ndarray
    final: float
    exponent: float
    residual_pct: float
    charge_pct: float
    before_pct: float


def _dynamic(run: Run, terminal: str) -> tuple[numpy.ndarray, numpy.ndarray, float]:
    """Time from the input's REST_LEVEL crossing, and the current less its final value"""
    current = run.currents[terminal]
    final = float(current[-1])
    return run.time - run.start, current - final, final


def rest_current(runs: dict[float, Run], terminal: str, rate: RateFit) -> RestCurrent:
    """The nominal current as a table, and its supply scaling I_s(t) = s ** exponent I(r_s t) fitted with lmfit

    The residual is the RMS of the misfit over all supplies, in percent of the nominal peak, and the charge
    figure the worst error of the fitted charge of one edge. The charge that flows before the input's crossing
    is left out of the table, where the model's edge starts, and reported. Times run from the input's
    REST_LEVEL crossing.
    """
    time, dynamic, final = _dynamic(runs[1.0], terminal)
    peak = float(numpy.max(numpy.abs(dynamic)))
    if peak == 0.0:
        raise MeasureError(f"the {terminal} current of the rest of the pre-driver never moves")
    after = time >= 0
    axis = numpy.concatenate([[0.0], time[after & (time > 0)]])
    values = numpy.interp(axis, time, dynamic)
    outside = numpy.flatnonzero(numpy.abs(values) > CURRENT_TOLERANCE * peak)
    end = min(int(outside[-1]) + 2, axis.size) if outside.size else 2
    table_time, table = axis[:end], values[:end].copy()
    table[-1] = 0.0

    def misfit(found: lmfit.Parameters) -> numpy.ndarray:
        parts = []
        for scale, run in runs.items():
            run_time, run_dynamic, _ = _dynamic(run, terminal)
            inside = run_time >= 0
            model = scale ** found["exponent"].value * numpy.interp(run_time[inside] * rate(scale), table_time, table,
                                                                    right=0.0)
            parts.append((run_dynamic[inside] - model) / peak)
        return numpy.concatenate(parts)

    parameters = lmfit.Parameters()
    parameters.add("exponent", value=1.0, min=-10.0, max=10.0)
    result = lmfit.minimize(misfit, parameters)
    if not result.success:
        raise MeasureError(f"the {terminal} current fit did not converge: {result.message}")
    exponent = float(result.params["exponent"].value)
    residual = float(numpy.sqrt(numpy.mean(result.residual ** 2)))

    # charge of each supply's edge against the fitted model
    charges = []
    for scale, run in runs.items():
        run_time, run_dynamic, _ = _dynamic(run, terminal)
        measured = integrate(run_time, run_dynamic, 0.0, float(run_time[-1]))
        fitted = scale ** exponent * integrate(table_time, table, 0.0, float(table_time[-1])) / float(rate(scale))
        if measured != 0.0:
            charges.append(abs(fitted - measured) / abs(measured))
    whole = integrate(time, dynamic, float(time[0]), float(time[-1]))
    before = integrate(time, dynamic, float(time[0]), 0.0) if time[0] < 0 else 0.0
    rows = choose_times(table_time, [table], [peak], MAX_ROWS, CURRENT_TOLERANCE)
    return RestCurrent(table_time[rows], table[rows], final, exponent, 100.0 * residual,
                       100.0 * max(charges, default=0.0), 100.0 * abs(before) / abs(whole) if whole else 0.0)


@dataclass
class Predriver:
    """Everything the gate-driven model takes from the pre-driver of one cell at one corner"""
    cell: str
    corner: str
    waves: dict[tuple[str, str], Wave]
    rates: dict[tuple[str, str], RateFit]
    rest: dict[tuple[str, str], RestCurrent]
    static: dict[tuple[int, int], dict[str, float]]


def reduce(cell: str, roles: Roles, corner: Corner, results: dict) -> Predriver:
    """Waves, rates and currents of one cell from the runs of its group's pre-driver deck"""
    def get(kind: str, scale: float, load: str) -> Run:
        name = point_name(kind, scale, load)
        if name not in results:
            raise MeasureError(f"the pre-driver run holds no {name}")
        return run_of(cell, roles, corner, kind, scale, load, results[name])

    runs = {kind: {scale: get(kind, scale, fixture(kind)) for scale in SCALES} for kind in KINDS}

    # replayed inputs at nominal supply
    waves = {}
    for kind in KINDS:
        for node, rising in moved(kind).items():
            found = [runs[kind][1.0]]
            if kind in BOTH_FIXTURES:
                found += [get(kind, 1.0, load) for load in ("pulldown_ref", "pullup_ref") if load != fixture(kind)]
            waves[(kind, node)] = wave(found, node, rising)

    # one rate for each input and sense, from every replayed input it moves
    rates = {}
    for trigger, sense in {(value[0], value[1]) for value in KINDS.values()}:
        kinds = [kind for kind, value in KINDS.items() if value[:2] == (trigger, sense) and moved(kind)]
        if not kinds:
            raise MeasureError(f"no edge of {trigger} {sense} moves a replayed input")
        found = []
        for scale in SCALES:
            nominal, scaled = [], []
            for kind in kinds:
                for node, rising in moved(kind).items():
                    for target, run in ((nominal, runs[kind][1.0]), (scaled, runs[kind][scale])):
                        share = run.inputs[node] if rising else 1.0 - run.inputs[node]
                        target.append((run.time, share))
            found.append(rate_at(nominal, scaled))
        rates[(trigger, sense)] = fit_rate(SCALES, tuple(found))

    # the rest of the pre-driver, every edge
    rest = {(kind, terminal): rest_current(runs[kind], terminal, rates[KINDS[kind][:2]])
            for kind in KINDS for terminal in TERMINALS}

    # leakage of each state of A and EN, from the ends of the edges that reach it
    static = {}
    for kind, (_, _, (_, a1), (_, en1)) in KINDS.items():
        entry = static.setdefault((a1, en1), {terminal: [] for terminal in TERMINALS})
        for terminal in TERMINALS:
            entry[terminal].append(rest[(kind, terminal)].final)
    static = {state: {terminal: float(numpy.mean(values)) for terminal, values in entry.items()}
              for state, entry in static.items()}
    if len(static) != 4:
        raise MeasureError(f"the edges reach {len(static)} of the four states of A and EN")
    return Predriver(cell, corner.name, waves, rates, rest, static)
