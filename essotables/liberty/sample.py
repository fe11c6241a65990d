"""Liberty library of the kit sample"""

import re
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from essotables.engine.cache import Cache
from essotables.engine.decks import project_header, render
from essotables.engine.kit import ROOT, Corner, Kit, find_kit, read_corners
from essotables.engine.pool import Job, Point, Stats, run_jobs
from essotables.liberty import tables as liberty_tables
from essotables.liberty import writer as liberty_writer
from essotables.measure import sample
from essotables.measure.edge import integrate
from essotables.measure.offcap import Capacitance
from essotables.measure.sample import Cell, SampleError, Setting, Timed
from essotables.measure.timing import internal_energy, ramp_time

LIBRARY = "esso_hd_sample"
CELLS = tuple(f"{sample.PREFIX}{name}" for name in
              ("inv_1", "inv_4", "buf_2", "nand2_1", "nor2_1", "ebufn_1", "ebufn_4"))
CONFIG = ROOT / "signoff" / f"{LIBRARY}.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# Load index: thirteen points, geometric from the first external load to the cell's largest. The kit's seven are
# too far apart for linear interpolation where the fall delay of inv_1 and inv_4 bends with load at slews of 1 ns
# and more. Every lookup between grid points stays within 5 % or 2 ps only with more points, and in the lockstep
# runs every cell's index costs as much as the longest, so all cells take the same count.
LOAD_POINTS = 13
FIRST_LOAD = 0.5e-15

# Slew points added to the kit's seven, each in an interval where a lookup between grid points missed or came
# within 1 % of the bound: 0.2 ns between 0.12 and 0.28 ns, 0.43 ns between 0.28 and 0.65 ns, where the fall delay
# of inv_4 at its least loads turns over, and 1.0 and 1.25 ns between 0.65 and 1.5 ns, where the delay of a fast
# cell at a small load passes through zero.
ADDED_SLEWS = (0.2e-9, 0.43e-9, 1.0e-9, 1.25e-9)

# loads of the probe run whose output transitions set each cell's largest load, and the settling it allows
PROBE_LOADS = (0.02e-12, 0.08e-12)
PROBE_TRANSITION = 3.0e-9

# least output transition that a run's settling allows for
LEAST_TRANSITION = 20e-12

# grid point at which the input pins' capacitance is taken: the kit's middle slew, the least load
CAPACITANCE_POINT = (3, 0)

# lockstep slots of the first of a corner's two jobs; the second takes the rest
DATA_SLOTS = 2

# toggle interval of a hidden-power burst, and of the power check
INTERVAL = liberty_tables.INTERVAL

# three-stated output ramp for its capacitance: start, top, fall, end and stop
RAMP = (0.1e-9, 1.1e-9, 3.1e-9, 4.1e-9, 6.1e-9)
RAMP_STEP = 5e-12


@dataclass(frozen=True)
class Probe:
    """Output transition against load of a cell's slower edge at the least slew: a + b C"""
    intercept: float
    slope: float

    def transition(self, load: float) -> float:
        return max(LEAST_TRANSITION, self.intercept + self.slope * load)

    def largest_load(self, transition: float) -> float:
        return (transition - self.intercept) / self.slope


@dataclass(frozen=True)
class Plan(liberty_tables.Plan):
    """The drivers' plan with each cell's own external loads (F), and the probes that set them"""
    loads: dict[str, tuple[float, ...]]
    probes: dict[str, Probe] = field(default_factory=dict)


def load_index(largest: float, count: int = LOAD_POINTS, first: float = FIRST_LOAD) -> tuple[float, ...]:
    """Geometric loads from the first to the largest, to four significant digits"""
    if not largest > first:
        raise SampleError(f"a largest load of {largest:.4g} F is not above the first, {first:.4g} F")
    ratio = (largest / first) ** (1 / (count - 1))
    return tuple(float(f"{first * ratio ** step:.4g}") for step in range(count))


# netlists

def extract(names: list[str], folder: Path = EXTRACTED, config: Path = CONFIG) -> dict[str, Path]:
    """The kit layout's C-only extraction of each cell, written by signoff as its own checks simulate it"""
    command = ["signoff", "extract", str(config.relative_to(ROOT)), "--to", str(folder), "--out",
               str(folder / "log"), *names]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SampleError(f"cannot run {' '.join(command)}: {error}") from error
    if done.returncode != 0:
        raise SampleError(f"{' '.join(command)} failed:\n{(done.stdout + done.stderr).strip()}")
    found = {}
    for name in names:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise SampleError(f"signoff extract wrote no {path}")
        found[name] = path
    return found


def netlist_lines(paths: dict[str, Path]) -> str:
    return "\n".join(f".include {path}" for path in paths.values())


def read_cells(paths: dict[str, Path]) -> list[Cell]:
    return [sample.read_cell(name, path) for name, path in paths.items()]


def area(name: str, path: Path) -> float:
    """Area of the cell's macro in a LEF file, in square microns"""
    try:
        text = path.read_text()
    except OSError as error:
        raise SampleError(f"cannot read the LEF for the area of {name}: {error}") from error
    block = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text,
                      flags=re.MULTILINE | re.DOTALL)
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), flags=re.MULTILINE) if block else None
    if not match:
        raise SampleError(f"the LEF {path} has no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def deck(cells: list[Cell], corner: Corner, header: str, netlist: str) -> str:
    ports = {}
    for cell in cells:
        named = {pin: sample.node(cell, pin) for pin in cell.kind.inputs}
        named[cell.kind.output] = sample.node(cell, "out")
        named.update({port: sample.node(cell, tied) for port, tied in sample.SUPPLIES.items()})
        ports[cell.name] = " ".join(named[port] for port in cell.ports)
    return render("sample.spice", corner=corner, cells=cells, header=header, netlist=netlist, ports=ports)


# probe of each cell's drive

def probe_points(cells: list[Cell], corner: Corner, header: liberty_writer.Header) -> dict[str, Point]:
    slew = header.slew_index[0] * 1e-9
    ramp = ramp_time(slew, header.slew_low, header.slew_high, header.slew_derate)
    found = {}
    for index, load in enumerate(PROBE_LOADS):
        runs = {cell.name: Timed(cell.arcs[0], ramp, load, PROBE_TRANSITION) for cell in cells}
        stop = max(run.stop for run in runs.values())
        found[f"probe.{index}"] = sample.timing_point(cells, runs, corner, stop)
    return found


def reduce_probe(cell: Cell, corner: Corner, header: liberty_writer.Header, found: dict) -> Probe:
    """The slower output edge's transition against load, from the two probe loads"""
    slew = header.slew_index[0] * 1e-9
    ramp = ramp_time(slew, header.slew_low, header.slew_high, header.slew_derate)
    thresholds = (header.input_threshold, header.output_threshold, header.slew_low, header.slew_high)
    stimulus = cell.arcs[0]
    transitions = []
    for index, load in enumerate(PROBE_LOADS):
        run = sample.Run.of(cell, corner, _run(found, f"probe.{index}"))
        timed = Timed(stimulus, ramp, load, PROBE_TRANSITION)
        first, second = timed.edges
        edges = [sample.output_edge(run, stimulus.pin, first, second, True, stimulus.rising_output(cell, True),
                                    thresholds),
                 sample.output_edge(run, stimulus.pin, second, timed.stop, False,
                                    stimulus.rising_output(cell, False), thresholds)]
        transitions.append([edge.slew / header.slew_derate for edge in edges])
    probes = []
    for edge in (0, 1):
        low, high = transitions[0][edge], transitions[1][edge]
        slope = (high - low) / (PROBE_LOADS[1] - PROBE_LOADS[0])
        if not slope > 0:
            raise SampleError(f"{cell.name} at {corner.name}: the output transition does not grow with load "
                              f"({low * 1e12:.4g} ps at {PROBE_LOADS[0] * 1e15:g} fF, {high * 1e12:.4g} ps at "
                              f"{PROBE_LOADS[1] * 1e15:g} fF)")
        probes.append(Probe(low - slope * PROBE_LOADS[0], slope))
    return max(probes, key=lambda probe: probe.transition(PROBE_LOADS[1]))


def plan(cells: list[Cell], header: liberty_writer.Header, probes: dict[str, Probe]) -> Plan:
    """Kit slews, and loads up to where the slower edge reaches the library's largest transition"""
    largest_transition = float(header.attributes["default_max_transition"]) * 1e-9
    loads = {}
    for cell in cells:
        largest = float(f"{probes[cell.name].largest_load(largest_transition):.3g}")
        loads[cell.name] = load_index(largest)
    slews = tuple(sorted({value * 1e-9 for value in header.slew_index} | set(ADDED_SLEWS)))
    return Plan(slews, loads, header, probes)


# timing, power, capacitance and leakage runs

def _slot_count(cells: list[Cell]) -> int:
    return max(len(cell.arcs) for cell in cells)


def _idle(cell: Cell, vdd: float) -> Setting:
    return Setting(sample.held(cell, {}, vdd))


def slot_runs(cells: list[Cell], slot: int, i: int, j: int, grid: Plan, vdd: float) -> dict[str, Timed | Setting]:
    """Every cell's run of one slot at one grid point; the data edges of all cells share their times"""
    ramp = grid.ramp(grid.slews[i])
    runs = {}
    for cell in cells:
        if slot < len(cell.arcs) and j < len(grid.loads[cell.name]):
            load = grid.loads[cell.name][j]
            runs[cell.name] = Timed(cell.arcs[slot], ramp, load, grid.probes[cell.name].transition(load))
        else:
            runs[cell.name] = _idle(cell, vdd)
    second = max((run.edges[-1] for run in runs.values() if isinstance(run, Timed) and run.stimulus.kind == "data"),
                 default=0.0)
    return {name: replace(run, second=second) if isinstance(run, Timed) else run for name, run in runs.items()}


def part_cells(cells: list[Cell], part: str) -> list[Cell]:
    """The cells of a corner's job: every cell for the data arcs, those with an enable for the enable's"""
    return cells if part == "data" else [cell for cell in cells if cell.kind.enable]


def part_of(slot: int) -> str:
    return "data" if slot < DATA_SLOTS else "enable"


def timing_points(cells: list[Cell], corner: Corner, grid: Plan) -> dict[str, dict[str, Point]]:
    """Every run of a corner, in two parts of about equal length"""
    parts = {"data": {}, "enable": {}}
    vdd = corner.vdd
    for slot in range(_slot_count(cells)):
        part = part_of(slot)
        group = part_cells(cells, part)

        # a held output takes no load, so a disable is run at the first load only
        disable = all(cell.arcs[slot].kind == "disable" for cell in group if slot < len(cell.arcs))
        for i in range(len(grid.slews)):
            for j in range(1 if disable else max(len(loads) for loads in grid.loads.values())):
                runs = slot_runs(group, slot, i, j, grid, vdd)
                timed = [run for run in runs.values() if isinstance(run, Timed)]
                if timed:
                    parts[part][f"t{slot}.{i}.{j}"] = sample.timing_point(group, runs, corner,
                                                                          max(run.stop for run in timed))

    # enable edges with no load and no pull, and the hidden burst of A with the output three-stated
    enabled = part_cells(cells, "enable")
    for i, slew in enumerate(grid.slews if enabled else ()):
        ramp = grid.ramp(slew)
        for a in (0, 1):
            runs = {cell.name: _quiet(cell, a, ramp, vdd) for cell in enabled}
            parts["enable"][f"quiet{a}.{i}"] = sample.timing_point(enabled, runs, corner, _quiet_stop(ramp))
        interval = grid.hidden_interval(slew)
        runs = {cell.name: _hidden(cell, ramp, interval, vdd) for cell in enabled}
        parts["enable"][f"hidden.{i}"] = sample.timing_point(enabled, runs, corner, _hidden_stop(interval, ramp))

    # three-stated output ramp, and every input state held
    parts["data"]["offcap"] = _offcap_point(cells, corner)
    for k in range(max(len(cell.states) for cell in cells)):
        states = {cell.name: cell.states[min(k, len(cell.states) - 1)] for cell in cells}
        parts["data"][f"leakage.{k}"] = sample.leakage_point(cells, states, corner)
    return parts


def _quiet_edges(ramp: float) -> list[float]:
    return [sample.START, sample.START + sample.settle(ramp, LEAST_TRANSITION)]


def _quiet_stop(ramp: float) -> float:
    return _quiet_edges(ramp)[-1] + sample.settle(ramp, LEAST_TRANSITION)


def _quiet(cell: Cell, a: int, ramp: float, vdd: float) -> Setting:
    """The enable falls and rises again with no load and no pull, so the output holds its level"""
    inputs = sample.held(cell, {"A": a}, vdd)
    inputs[cell.kind.enable] = sample.pulse(1, _quiet_edges(ramp), ramp, vdd)
    return Setting(inputs)


def _hidden_edges(interval: float) -> list[float]:
    return [sample.START + index * interval for index in range(sample.TOGGLE_EDGES)]


def _hidden_stop(interval: float, ramp: float) -> float:
    return _hidden_edges(interval)[-1] + interval + ramp


def _hidden(cell: Cell, ramp: float, interval: float, vdd: float) -> Setting:
    inputs = sample.held(cell, {cell.kind.enable: 1}, vdd)
    inputs["A"] = sample.pulse(0, _hidden_edges(interval), ramp, vdd)
    return Setting(inputs)


def _offcap_point(cells: list[Cell], corner: Corner) -> Point:
    start, top, fall, end, stop = RAMP
    ramp = sample._rounded([0.0, 0.0, start, 0.0, top, corner.vdd, fall, corner.vdd, end, 0.0])
    alters = []
    for cell in cells:
        if cell.kind.enable:
            setting = Setting(sample.held(cell, {cell.kind.enable: 1}, corner.vdd), 0.0, sample.level(sample.TIE),
                              ramp)
        else:
            setting = _idle(cell, corner.vdd)
        alters += setting.alters(cell)
    return Point(tuple(alters), f"tran {RAMP_STEP!r} {stop!r} 0 {RAMP_STEP!r}", sample.vectors(cells),
                 sample.MAX_POINTS)


def offcap(cell: Cell, corner: Corner, found: dict) -> Capacitance:
    """Charge over swing of the three-stated output, averaged over both ramps, with its return through each rail"""
    run = sample.Run.of(cell, corner, found)
    start, top, fall, end, stop = RAMP
    low = float(numpy.interp(start, run.time, run.out))
    high = float(numpy.interp(fall, run.time, run.out))
    swing = high - low
    if swing < 0.9 * corner.vdd:
        raise SampleError(f"{cell.name} at {corner.name}: the three-stated output swung {swing:.4g} V, "
                          f"not through the ramp of {corner.vdd} V")

    def capacitance(terminal: str) -> float:
        rising = integrate(run.time, run.currents[terminal], start, fall)
        falling = integrate(run.time, run.currents[terminal], fall, float(run.time[-1]))
        return (rising - falling) / (2 * swing)

    total = capacitance("out")
    if not total > 0:
        raise SampleError(f"{cell.name} at {corner.name}: the three-stated output's capacitance is {total} F")
    return Capacitance(total, -capacitance("vpwr"), -capacitance("vgnd"), swing)


def jobs(cells: list[Cell], corner: Corner, grid: Plan, header: str, netlist: str) -> list[Job]:
    """A corner's two jobs; the enable's deck holds only the cells that have an enable, so no idle cell slows it"""
    return [Job(f"{LIBRARY}.{corner.name}.{part}", deck(part_cells(cells, part), corner, header, netlist), points)
            for part, points in timing_points(cells, corner, grid).items() if points]


# reduction

@dataclass
class Tables:
    """One cell at one corner, in SI units"""
    cell: Cell
    corner: Corner
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    own: Capacitance | None
    arrays: dict[tuple[str, str, str], numpy.ndarray] = field(default_factory=dict)
    energy: dict[tuple[str, str, str], numpy.ndarray] = field(default_factory=dict)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    hidden: numpy.ndarray | None = None
    quiet: dict[int, numpy.ndarray] = field(default_factory=dict)
    leakage: list[tuple[dict, float]] = field(default_factory=list)

    @property
    def index(self) -> tuple[float, ...]:
        """Total net capacitance at each grid load, the output's own three-state capacitance included"""
        own = self.own.total if self.own else 0.0
        return tuple(load + own for load in self.loads)


def _run(found: dict, name: str) -> dict:
    if name not in found or found[name] is None:
        raise SampleError(f"no {name} run was simulated")
    return found[name]


def reduce(cell: Cell, cells: list[Cell], corner: Corner, grid: Plan, found: dict) -> Tables:
    """Delay, slew and energy tables, pin capacitance and leakage of one cell from its runs"""
    vdd = corner.vdd
    own = offcap(cell, corner, _run(found, "offcap")) if cell.kind.enable else None
    pullup, pulldown = (own.pullup, own.pulldown) if own else (0.0, 0.0)
    loads = grid.loads[cell.name]
    tables = Tables(cell, corner, grid.slews, loads, own)
    shape = (len(grid.slews), len(loads))

    # leakage of each state, every source into the cell
    for k, state in enumerate(cell.states):
        tables.leakage.append((state, sample.leakage(cell, corner, _run(found, f"leakage.{k}"), state)))
    leak = {tuple(sorted(state.items())): value for state, value in tables.leakage}

    def leaking(state: dict) -> float:
        return leak[tuple(sorted(state.items()))]

    for slot, stimulus in enumerate(cell.arcs):
        for i in range(len(grid.slews)):
            for j in range(1 if stimulus.kind == "disable" else len(loads)):
                timed = slot_runs(part_cells(cells, part_of(slot)), slot, i, j, grid, vdd)[cell.name]
                run = sample.Run.of(cell, corner, _run(found, f"t{slot}.{i}.{j}"))
                _reduce_point(tables, stimulus, timed, run, (i, j), shape, grid, leaking, pullup, pulldown)

    # enable quiet edges, hidden burst and the enable pin's capacitance
    if cell.kind.enable:
        enable = cell.kind.enable
        for a in (0, 1):
            tables.quiet[a] = numpy.full(len(grid.slews), numpy.nan)
        tables.hidden = numpy.full(len(grid.slews), numpy.nan)
        for i, slew in enumerate(grid.slews):
            ramp = grid.ramp(slew)
            for a in (0, 1):
                run = sample.Run.of(cell, corner, _run(found, f"quiet{a}.{i}"))
                on, off = _quiet_edges(ramp)
                stop = _quiet_stop(ramp)
                at_input = sample.crossing(run.time, run.inputs[enable], grid.header.input_threshold * vdd, off)
                leaked = (leaking({"A": a, enable: 0}) * (at_input - off)
                          + leaking({"A": a, enable: 1}) * (stop - at_input))
                tables.quiet[a][i] = vdd * run.charge("vpwr", off, stop) - leaked
                if a and i == CAPACITANCE_POINT[0]:
                    rise = run.charge(enable, off, stop) / vdd
                    fall = -run.charge(enable, on, off) / vdd
                    tables.capacitance[enable] = (rise, fall)

            # every edge takes an equal share of the burst, because OpenSTA reads only the mean of rise and fall
            interval = grid.hidden_interval(slew)
            run = sample.Run.of(cell, corner, _run(found, f"hidden.{i}"))
            edges = _hidden_edges(interval)
            burst = run.charge("vpwr", edges[0], edges[0] + len(edges) * interval)
            mean_leak = 0.5 * (leaking({"A": 0, enable: 1}) + leaking({"A": 1, enable: 1}))
            tables.hidden[i] = (vdd * burst - mean_leak * len(edges) * interval) / len(edges)

    for key, values in {**tables.arrays, **tables.energy}.items():
        if not numpy.all(numpy.isfinite(values)):
            raise SampleError(f"{cell.name} at {corner.name}: the {' '.join(key)} table has entries that were "
                              "not measured")
    missing = [pin for pin in cell.kind.inputs if pin not in tables.capacitance]
    if missing:
        raise SampleError(f"{cell.name} at {corner.name}: no capacitance was measured for {', '.join(missing)}")
    return tables


def _reduce_point(tables: Tables, stimulus: sample.Stimulus, timed: Timed, run: sample.Run, at: tuple[int, int],
                  shape: tuple[int, int], grid: Plan, leaking, pullup: float, pulldown: float) -> None:
    cell, vdd = tables.cell, tables.corner.vdd
    derate = grid.header.slew_derate

    def put(store: dict, key: tuple, value: float) -> None:
        store.setdefault(key, numpy.full(shape, numpy.nan))[at] = value

    if stimulus.kind == "data":
        first, second = timed.edges
        for rising_input, start, end in ((True, first, second), (False, second, timed.stop)):
            rising = stimulus.rising_output(cell, rising_input)
            edge = sample.output_edge(run, stimulus.pin, start, end, rising_input, rising, grid.thresholds)
            sense = "rise" if rising else "fall"
            before = {**stimulus.side, stimulus.pin: int(not rising_input)}
            after = {**stimulus.side, stimulus.pin: int(rising_input)}
            put(tables.arrays, (stimulus.pin, "combinational", f"cell_{sense}"), edge.delay)
            put(tables.arrays, (stimulus.pin, "combinational", f"{sense}_transition"), edge.slew / derate)
            put(tables.energy, (stimulus.pin, "combinational", f"{sense}_power"),
                internal_energy(edge, rising, vdd, pullup, pulldown, leaking(before), leaking(after)))
            if at == CAPACITANCE_POINT:
                charge = edge.input_charge / vdd
                rise, fall = tables.capacitance.get(stimulus.pin, (None, None))
                tables.capacitance[stimulus.pin] = (charge, fall) if rising_input else (rise, -charge)
        return

    enable, a = stimulus.pin, stimulus.side["A"]
    if stimulus.kind == "enable":
        rising = bool(a)
        edge = sample.output_edge(run, enable, timed.edges[0], timed.stop, False, rising, grid.thresholds)
        sense = "rise" if rising else "fall"
        put(tables.arrays, (enable, "three_state_enable", f"cell_{sense}"), edge.delay)
        put(tables.arrays, (enable, "three_state_enable", f"{sense}_transition"), edge.slew / derate)
        put(tables.energy, (enable, "three_state_enable", f"{sense}_power"),
            internal_energy(edge, rising, vdd, pullup, pulldown, leaking({"A": a, enable: 1}),
                            leaking({"A": a, enable: 0})))
        return

    # a high output that is let go is a fall to Z, so its disable is cell_fall
    delay = sample.disable_delay(run, enable, timed.edges[0], timed.stop, grid.header.input_threshold)
    key = (enable, "three_state_disable", "cell_fall" if a else "cell_rise")
    put(tables.arrays, key, delay)
    tables.arrays[key][at[0], :] = delay


def characterise(kit: Kit, corners: list[Corner], header: liberty_writer.Header, paths: dict[str, Path],
                 workers: int | None = None, cache: Cache | None = None, progress=None,
                 deck_header=None, netlist: str | None = None) -> tuple[dict, dict, Stats]:
    """Tables of every sample cell at every corner: probe runs first, then the grids that they set"""
    cells = read_cells(paths)
    netlist = netlist if netlist is not None else netlist_lines(paths)
    headers = {corner.name: deck_header(corner) if deck_header else project_header(kit, corner) for corner in corners}

    # probe each cell's drive at every corner
    probe_jobs = [Job(f"{LIBRARY}.{corner.name}.probe", deck(cells, corner, headers[corner.name], netlist),
                      probe_points(cells, corner, header)) for corner in corners]
    found, stats = run_jobs(probe_jobs, workers=workers, cache=cache, kit_version=kit.version, progress=progress)
    plans = {}
    for corner, job in zip(corners, probe_jobs):
        probes = {cell.name: reduce_probe(cell, corner, header, found[job.name]) for cell in cells}
        plans[corner.name] = plan(cells, header, probes)

    # every grid point
    named = {corner.name: jobs(cells, corner, plans[corner.name], headers[corner.name], netlist) for corner in corners}
    results, more = run_jobs([job for group in named.values() for job in group], workers=workers, cache=cache,
                             kit_version=kit.version, progress=progress)
    stats = _added(stats, more)
    tables = {}
    for corner in corners:
        merged = {}
        for job in named[corner.name]:
            merged.update(results[job.name])
        for cell in cells:
            tables[(cell.name, corner.name)] = reduce(cell, cells, corner, plans[corner.name], merged)
    return tables, plans, stats


def _added(first: Stats, second: Stats) -> Stats:
    return Stats(first.loads + second.loads, first.runs + second.runs, first.hits + second.hits,
                 first.folders | second.folders, {**first.seconds, **second.seconds})


# Liberty groups

SCALE = {"delay": liberty_writer.SECONDS, "energy": liberty_writer.JOULES}
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
BIAS_PINS = (("VPB", "nwell"), ("VNB", "pwell"))
VOLTAGES = (("VPWR", "vdd"), ("VGND", 0.0), ("VPB", "vdd"), ("VNB", 0.0))


def _table(values: numpy.ndarray, tables: Tables, scale: float) -> liberty_writer.Table:
    return liberty_writer.Table(values * scale, tuple(slew * liberty_writer.SECONDS for slew in tables.slews),
                                tuple(index * liberty_writer.FARADS for index in tables.index))


def _slew_table(values: numpy.ndarray, tables: Tables, scale: float) -> liberty_writer.Table:
    return liberty_writer.Table(values * scale, tuple(slew * liberty_writer.SECONDS for slew in tables.slews))


def _sense(cell: Cell, pin: str) -> str:
    stimulus = next(item for item in cell.arcs if item.kind == "data" and item.pin == pin)
    return "positive_unate" if stimulus.rising_output(cell, True) else "negative_unate"


def cell_group(tables: Tables, cell_area: float) -> liberty_writer.Cell:
    cell, kind = tables.cell, tables.cell.kind
    seconds, joules, farads = liberty_writer.SECONDS, liberty_writer.JOULES, liberty_writer.FARADS
    arrays, energy = tables.arrays, tables.energy
    timing, power = [], []
    for pin in kind.inputs:
        if pin == kind.enable:
            continue
        found = {name: _table(arrays[(pin, "combinational", name)], tables, seconds) for name in TABLE_ORDER}
        timing.append(liberty_writer.Timing(pin, "combinational", _sense(cell, pin), found))
        power.append(liberty_writer.Power(_table(energy[(pin, "combinational", "rise_power")], tables, joules),
                                          _table(energy[(pin, "combinational", "fall_power")], tables, joules),
                                          pin, f"!{kind.enable}" if kind.enable else ""))
    if kind.enable:
        enable = kind.enable
        found = {name: _table(arrays[(enable, "three_state_enable", name)], tables, seconds) for name in TABLE_ORDER}
        timing.append(liberty_writer.Timing(enable, "three_state_enable", "negative_unate", found))
        timing.append(liberty_writer.Timing(enable, "three_state_disable", "positive_unate", {
            "cell_rise": _table(arrays[(enable, "three_state_disable", "cell_rise")], tables, seconds),
            "rise_transition": liberty_writer.Table(0.0),
            "cell_fall": _table(arrays[(enable, "three_state_disable", "cell_fall")], tables, seconds),
            "fall_transition": liberty_writer.Table(0.0)}))
        quiet = {a: _slew_table(tables.quiet[a], tables, joules) for a in (0, 1)}
        power.append(liberty_writer.Power(_table(energy[(enable, "three_state_enable", "rise_power")], tables, joules),
                                          quiet[1], enable, "A"))
        power.append(liberty_writer.Power(quiet[0],
                                          _table(energy[(enable, "three_state_enable", "fall_power")], tables, joules),
                                          enable, "!A"))

    output = liberty_writer.Pin(kind.output, "output", tables.own.total * farads if tables.own else None,
                                function=kind.function, three_state=kind.enable,
                                max_capacitance=tables.index[-1] * farads, timing=timing, power=power)
    pins = []
    for pin in kind.inputs:
        rise, fall = tables.capacitance[pin]
        hidden = []
        if pin == "A" and kind.enable:
            values = _slew_table(tables.hidden, tables, joules)
            hidden.append(liberty_writer.Power(values, values, "", kind.enable))
        pins.append(liberty_writer.Pin(pin, "input", 0.5 * (rise + fall) * farads, rise_capacitance=rise * farads,
                                       fall_capacitance=fall * farads, power=hidden))
    leakage = [(cell.when(state), value * liberty_writer.WATTS) for state, value in tables.leakage]
    return liberty_writer.Cell(cell.name, cell_area, pins + [output], leakage, power_pin="VPWR", ground_pin="VGND",
                               bias_pins=BIAS_PINS)


def library_group(corner: Corner, tables: dict, header: liberty_writer.Header, kit: Kit,
                  comments: list[str]) -> liberty_writer.Library:
    cells = [tables[(name, corner.name)] for name in CELLS if (name, corner.name) in tables]
    voltages = tuple((name, corner.vdd if value == "vdd" else value) for name, value in VOLTAGES)
    return liberty_writer.Library(f"{LIBRARY}__{corner.name}", header, 1.0, corner.vdd, corner.temp,
                                  [cell_group(item, area(item.cell.name, kit.root / KIT_LEF)) for item in cells], comments,
                                  voltages=voltages)


# one cell by itself, for the benchmark against another characteriser

@dataclass
class BenchResult:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    tables: dict[str, numpy.ndarray]
    wall: float
    runs: int
    loads_count: int
    netlist: Path


def bench_cell(cell: str, corner: str, workers: int = 1) -> BenchResult:
    """One cell's delay and slew tables at one corner, simulated afresh with no cache"""
    start = time.monotonic()
    kit = find_kit()
    chosen = next(item for item in read_corners(LIBRARY) if corner in (item.name, item.process))
    paths = extract([cell])
    tables, plans, stats = characterise(kit, [chosen], liberty_writer.kit_header(), paths, workers=workers)
    found = tables[(cell, chosen.name)]
    named = {f"{pin}:{table}": values for (pin, kind, table), values in found.arrays.items() if kind == "combinational"}
    return BenchResult(found.slews, found.index, named, time.monotonic() - start, stats.runs, stats.loads, paths[cell])


# parts left out by signoff/pending

MEASURED = ROOT / "build" / "lib" / "measured"
# A row keyed LIBRARY__CORNER:library leaves a corner out, and LIBRARY__CORNER:CELL a cell at a corner. These are
# the project's own keys, because signoff takes a corner with no lib as judged once any [[spec]] row exists, and
# then refuses its own row NAME:liberty:CORNER/present as one under which nothing fails.
_LEFT_OUT = re.compile(rf"^{LIBRARY}__(?P<corner>[A-Za-z0-9_]+?):(?:library|(?P<cell>{re.escape(sample.PREFIX)}\w+))$")


def left_out(rows) -> tuple[set[str], set[tuple[str, str]]]:
    """Corners, and cells at a corner, that signoff/pending leaves out of the written libraries"""
    corners, cells = set(), set()
    known = {corner.name for corner in read_corners(LIBRARY)}
    for row in rows:
        found = _LEFT_OUT.match(row.key)
        if not found:
            continue
        if not row.reason.startswith("left out"):
            raise SampleError(f"signoff/pending line {row.line}: {row.key} leaves a part out, so its reason must "
                              "begin with 'left out' and give the measured error")
        if found["corner"] not in known:
            raise SampleError(f"signoff/pending line {row.line}: {found['corner']} is no corner of {LIBRARY}")
        if found["cell"] is None:
            corners.add(found["corner"])
        elif found["cell"] not in CELLS:
            raise SampleError(f"signoff/pending line {row.line}: {found['cell']} is no cell of {LIBRARY}")
        else:
            cells.add((found["cell"], found["corner"]))
    return corners, cells


def write_all(tables: dict, corners: list[Corner], header: liberty_writer.Header, kit: Kit, rows, command: str,
              write) -> dict[str, list[Path]]:
    """Every library as measured in build/lib/measured, and in build/lib those that signoff/pending keeps"""
    left_corners, left_cells = left_out(rows)
    written = {"measured": [], "written": []}
    for corner in corners:
        comments = [f"Generated by '{command}' from the sky130A device models in ngspice, on the C-only extraction "
                    "of the kit's layout that 'signoff extract' writes.",
                    "index_2 of every table is the total net capacitance on the output, the three-state output's own "
                    "capacitance included, as OpenSTA looks tables up.",
                    f"models/{LIBRARY}__tt_025C_1v80.lib is a copy of build/lib/{LIBRARY}__tt_025C_1v80.lib."]
        name = f"{LIBRARY}__{corner.name}.lib"
        text = liberty_writer.write(library_group(corner, tables, header, kit, comments))
        written["measured"].append(write(MEASURED / name, text))
        if corner.name in left_corners:
            (LIBERTY / name).unlink(missing_ok=True)
            continue
        kept = {key: value for key, value in tables.items() if (key[0], key[1]) not in left_cells}
        text = liberty_writer.write(library_group(corner, kept, header, kit, comments))
        written["written"].append(write(LIBERTY / name, text))
    return written


# power check against OpenSTA

# slew and external load of the power check, both off the grid
POWER_SLEW = 0.1e-9
POWER_LOAD = 10e-15


def _toggle(cell: Cell, ramp: float, vdd: float) -> Setting:
    """A toggles once every interval into the check's load, with the other inputs letting it through"""
    stimulus = next(item for item in cell.arcs if item.kind == "data" and item.pin == "A")
    inputs = sample.held(cell, stimulus.side, vdd)
    inputs["A"] = sample.pulse(0, _hidden_edges(INTERVAL), ramp, vdd)
    return Setting(inputs, POWER_LOAD)


def check_swing(out: numpy.ndarray, vdd: float, where: str) -> None:
    """Raise unless the output reaches within a tenth of Vcc of both rails"""
    if not numpy.size(out):
        raise SampleError(f"{where}: the power check's last period holds no time points")
    low, high = float(numpy.min(out)), float(numpy.max(out))
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise SampleError(f"{where}: the output moved only from {low:.4g} to {high:.4g} V in the power check's "
                          "last period")


def power_runs(cell: Cell, corner: Corner, kit: Kit, header: liberty_writer.Header, deck_header: str,
               netlist: str) -> dict[str, float]:
    """ngspice supply power of the power check's toggles, on one deck of this cell alone, in W"""
    vdd = corner.vdd
    ramp = ramp_time(POWER_SLEW, header.slew_low, header.slew_high, header.slew_derate)
    edges = _hidden_edges(INTERVAL)
    stop = _hidden_stop(INTERVAL, ramp)

    settings = {"toggle": _toggle(cell, ramp, vdd)}
    if cell.kind.enable:
        settings["hidden"] = _hidden(cell, ramp, INTERVAL, vdd)
    points = {name: sample.timing_point([cell], {cell.name: setting}, corner, stop)
              for name, setting in settings.items()}
    job = Job(f"{LIBRARY}.{corner.name}.power", deck([cell], corner, deck_header, netlist), points)
    results, _ = run_jobs([job], workers=1, cache=None, kit_version=kit.version)
    found = results[job.name]

    # take the last whole period, from the start of A's last rise
    run = sample.Run.of(cell, corner, _run(found, "toggle"))
    start, end = edges[-2], edges[-2] + 2 * INTERVAL
    check_swing(run.out[(run.time >= start) & (run.time <= end)], vdd, f"{cell.name} at {corner.name}")
    powers = {"enabled": vdd * run.charge("vpwr", start, end) / (end - start)}

    # take the whole burst from the settled state, as the hidden table does
    if cell.kind.enable:
        run = sample.Run.of(cell, corner, _run(found, "hidden"))
        span = len(edges) * INTERVAL
        powers["hidden"] = vdd * run.charge("vpwr", edges[0], edges[0] + span) / span
    return powers
