"""Liberty libraries of the drivers"""

from dataclasses import dataclass, field

import numpy

from essotables.engine.cache import Cache
from essotables.engine.decks import group_deck, project_header, project_netlist
from essotables.engine.kit import Corner, Kit
from essotables.engine.pool import Job, Stats, run_jobs
from essotables.liberty import writer as liberty_writer
from essotables.measure import timing
from essotables.measure.dc import MeasureError
from essotables.measure.offcap import Capacitance

# external loads on PAD; the table index adds PAD's own capacitance, as OpenSTA looks tables up
LOADS = (0.005e-12, 0.03e-12, 0.1e-12, 0.3e-12, 1e-12, 3e-12, 9.85e-12)

# A slew point added to the kit's seven. Between 0.65 and 1.5 ns the output's rise slew bends at small loads, and
# the kit's index alone left it 5.2 to 6.4 % off at the centre of that interval.
ADDED_SLEWS = (1.0e-9,)

# toggle interval of the power check, and the second interval reported beside it
INTERVAL = 1.25e-9
SECOND_INTERVAL = 5e-9

# slew and external load of the power check, both off the grid
POWER_SLEW = 0.1e-9
POWER_LOAD = 0.5e-12

# light point of the power check: a small load and a fast edge once every 5 ns, where the tail of each edge is the
# largest share of its energy
LIGHT_SLEW = 0.03e-9
LIGHT_LOAD = 0.05e-12
LIGHT_INTERVAL = 5e-9

# grid point at which the input pins' capacitance is taken: the kit's middle slew, the least load
CAPACITANCE_POINT = (3, 0)

# the drivers have no layout yet, so they carry no area
AREA = 0.0

# logic states of (A, EN) and their Liberty conditions
STATES = {(0, 0): "!A&!EN", (0, 1): "!A&EN", (1, 0): "A&!EN", (1, 1): "A&EN"}


class LibraryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan:
    """What a library is simulated at: its slews (s), external loads (F) and the kit's thresholds"""
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    header: liberty_writer.Header

    def ramp(self, slew: float) -> float:
        return timing.ramp_time(slew, self.header.slew_low, self.header.slew_high, self.header.slew_derate)

    @property
    def thresholds(self) -> tuple[float, float, float, float]:
        header = self.header
        return header.input_threshold, header.output_threshold, header.slew_low, header.slew_high

    def hidden_interval(self, slew: float) -> float:
        """The power check's interval, or twice the ramp where a slow ramp would not fit in it"""
        return max(INTERVAL, 2 * self.ramp(slew))


def plan(header: liberty_writer.Header) -> Plan:
    slews = sorted({value * 1e-9 for value in header.slew_index} | set(ADDED_SLEWS))
    return Plan(tuple(slews), LOADS, header)


def points(cells: list[str], corner: Corner, grid: Plan) -> dict[str, dict]:
    """Every timing point of a corner, in parts of about equal length"""
    data, enable, disable = {}, {}, {}
    for i, slew in enumerate(grid.slews):
        ramp = grid.ramp(slew)
        for j, load in enumerate(grid.loads):
            data[f"data.{i}.{j}"] = timing.DataRun(slew, load, ramp).point(cells, corner)
            for a in (0, 1):
                enable[f"enable{a}.{i}.{j}"] = timing.EnableRun(slew, load, ramp, a).point(cells, corner)
                disable[f"disable{a}.{i}.{j}"] = timing.DisableRun(slew, load, ramp, a).point(cells, corner)
        for a in (0, 1):
            data[f"quiet{a}.{i}"] = timing.QuietRun(slew, ramp, a).point(cells, corner)
        data[f"hidden.{i}"] = timing.HiddenRun(slew, ramp, grid.hidden_interval(slew)).point(cells, corner)
    ramp = grid.ramp(POWER_SLEW)
    data["hidden.check"] = timing.HiddenRun(POWER_SLEW, ramp, INTERVAL).point(cells, corner)
    data["hidden.second"] = timing.HiddenRun(POWER_SLEW, ramp, SECOND_INTERVAL).point(cells, corner)
    for (a, en) in STATES:
        data[f"leakage.{a}{en}"] = timing.leakage_point(cells, corner, a, en)
    return {"data": data, "enable": enable, "disable": disable}


def jobs(library: str, cells: list[str], kit: Kit, corners: list[Corner], grid: Plan, shape,
         header: str | None = None, netlist: str | None = None) -> list[Job]:
    found = []
    for corner in corners:
        for part, named in points(cells, corner, grid).items():
            deck = group_deck(library, corner, cells,
                              header if header is not None else project_header(kit, corner),
                              netlist if netlist is not None else project_netlist(cells), shape)
            found.append(Job(f"{library}.{corner.name}.{part}", deck, named))
    return found


@dataclass
class Tables:
    """One cell at one corner, in SI units"""
    cell: str
    corner: Corner
    pad: Capacitance
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    arrays: dict[str, numpy.ndarray] = field(default_factory=dict)
    scalars: dict[str, float] = field(default_factory=dict)
    leakage: dict[tuple[int, int], float] = field(default_factory=dict)
    settling: tuple[float, str] = (0.0, "")

    def settled(self, window: timing.Window, where: str) -> float:
        """The end of an energy window, keeping the largest share of its stretch that settling took"""
        if window.share > self.settling[0]:
            self.settling = (window.share, where)
        return window.end

    @property
    def index(self) -> tuple[float, ...]:
        """Total net capacitance at each grid load"""
        return tuple(load + self.pad.total for load in self.loads)


def reduce(cell: str, corner: Corner, grid: Plan, pad: Capacitance, found: dict) -> Tables:
    """Delay, slew and energy tables, pin capacitance and leakage of one cell from its runs"""
    tables = Tables(cell, corner, pad, grid.slews, grid.loads)
    shape = (len(grid.slews), len(grid.loads))
    names = ["delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall",
             "enable_rise", "enable_fall", "enable_slew_rise", "enable_slew_fall", "disable_rise", "disable_fall",
             "enable_energy_rise", "enable_energy_fall"]
    arrays = {name: numpy.full(shape, numpy.nan) for name in names}
    for name in ("quiet_energy_rise", "quiet_energy_fall", "hidden_rise", "hidden_fall"):
        arrays[name] = numpy.full(len(grid.slews), numpy.nan)
    vdd = corner.vdd

    # leakage of each state, every source into the cell
    for (a, en) in STATES:
        tables.leakage[(a, en)] = timing.leakage(cell, corner, _run(found, f"leakage.{a}{en}"), a, en)
    leak = tables.leakage

    for i, slew in enumerate(grid.slews):
        ramp = grid.ramp(slew)
        for j, load in enumerate(grid.loads):
            # A to PAD with EN high
            data = timing.DataRun(slew, load, ramp)
            run = timing.Run.of(cell, corner, _run(found, f"data.{i}.{j}"))
            first, second = data.edges
            where = f"A edges at {slew * 1e9:.4g} ns and {load * 1e12:.4g} pF"
            rise_end = tables.settled(timing.energy_window(run, "a", first, second, ramp), f"{where}, rising")
            fall_end = tables.settled(timing.energy_window(run, "a", second, data.stop, ramp), f"{where}, falling")
            rise = timing.output_edge(run, "a", first, rise_end, True, True, grid.thresholds)
            fall = timing.output_edge(run, "a", second, fall_end, False, False, grid.thresholds)
            arrays["delay_rise"][i, j], arrays["slew_rise"][i, j] = rise.delay, rise.slew / grid.header.slew_derate
            arrays["delay_fall"][i, j], arrays["slew_fall"][i, j] = fall.delay, fall.slew / grid.header.slew_derate
            arrays["energy_rise"][i, j] = timing.internal_energy(rise, True, vdd, pad.pullup, pad.pulldown,
                                                                 leak[(0, 1)], leak[(1, 1)])
            arrays["energy_fall"][i, j] = timing.internal_energy(fall, False, vdd, pad.pullup, pad.pulldown,
                                                                 leak[(1, 1)], leak[(0, 1)])
            if (i, j) == CAPACITANCE_POINT:
                tables.scalars["a_rise"] = rise.input_charge / vdd
                tables.scalars["a_fall"] = -fall.input_charge / vdd

            # EN enables into PAD held at the other rail, and disables into a pull to it
            for a in (0, 1):
                enable = timing.EnableRun(slew, load, ramp, a)
                run = timing.Run.of(cell, corner, _run(found, f"enable{a}.{i}.{j}"))
                end = tables.settled(timing.energy_window(run, "en", enable.edges[0], enable.stop, ramp),
                                     f"enable with A={a} at {slew * 1e9:.4g} ns and {load * 1e12:.4g} pF")
                edge = timing.output_edge(run, "en", enable.edges[0], end, True, bool(a), grid.thresholds)
                sense = "rise" if a else "fall"
                arrays[f"enable_{sense}"][i, j] = edge.delay
                arrays[f"enable_slew_{sense}"][i, j] = edge.slew / grid.header.slew_derate
                arrays[f"enable_energy_{sense}"][i, j] = timing.internal_energy(
                    edge, bool(a), vdd, pad.pullup, pad.pulldown, leak[(a, 0)], leak[(a, 1)])
                # a high PAD that is let go falls towards the pull, so its disable is cell_fall
                disable = timing.DisableRun(slew, load, ramp, a)
                run = timing.Run.of(cell, corner, _run(found, f"disable{a}.{i}.{j}"))
                arrays["disable_fall" if a else "disable_rise"][i, j] = timing.disable_delay(
                    run, disable.edges[1], disable.stop, a, grid.header.input_threshold)
                if a and (i, j) == CAPACITANCE_POINT:
                    tables.scalars["en_rise"] = edge.input_charge / vdd

        # EN disables with no pull, so PAD holds and only the cell's own charge is drawn
        for a in (0, 1):
            quiet = timing.QuietRun(slew, ramp, a)
            run = timing.Run.of(cell, corner, _run(found, f"quiet{a}.{i}"))
            on, off = quiet.edges
            where = f"quiet EN edges with A={a} at {slew * 1e9:.4g} ns"
            tables.settled(timing.energy_window(run, "en", on, off, ramp), f"{where}, rising")
            end = tables.settled(timing.energy_window(run, "en", off, quiet.stop, ramp), f"{where}, falling")
            energy = timing.quiet_energy(run, off, end, vdd, leak[(a, 1)], leak[(a, 0)], grid.header.input_threshold)
            arrays["quiet_energy_fall" if a else "quiet_energy_rise"][i] = energy
            if a and i == CAPACITANCE_POINT[0]:
                tables.scalars["en_fall"] = -run.charge("en", off, end) / vdd

        # A toggles with EN low; every edge takes an equal share of the burst, because OpenSTA reads only the
        # mean of rise and fall
        hidden = timing.HiddenRun(slew, grid.ramp(slew), grid.hidden_interval(slew))
        charge = timing.burst_charge(timing.Run.of(cell, corner, _run(found, f"hidden.{i}")), hidden)
        count = len(hidden.edges)
        arrays["hidden_rise"][i] = arrays["hidden_fall"][i] = (
            (vdd * charge - 0.5 * (leak[(0, 0)] + leak[(1, 0)]) * count * hidden.interval) / count)

    for name, values in arrays.items():
        if not numpy.all(numpy.isfinite(values)):
            raise MeasureError(f"{cell} at {corner.name}: the {name} table has entries that were not measured")
    tables.arrays = arrays

    # VDD charge per edge of a burst at the power check's interval and at the second one
    for name in ("check", "second"):
        interval = INTERVAL if name == "check" else SECOND_INTERVAL
        hidden = timing.HiddenRun(POWER_SLEW, grid.ramp(POWER_SLEW), interval)
        run = timing.Run.of(cell, corner, _run(found, f"hidden.{name}"))
        charge = timing.burst_charge(run, hidden)
        tables.scalars[f"hidden_{name}_charge"] = charge / len(hidden.edges)
        tables.scalars[f"hidden_{name}_late"] = timing.period_charge(run, hidden.edges, interval)
    return tables


def _run(found: dict, name: str) -> dict:
    if name not in found:
        raise MeasureError(f"no {name} run was simulated")
    return found[name]


def characterise(libraries: dict[str, list[str]], kit: Kit, corners: dict[str, list[Corner]], pads: dict,
                 shapes: dict, header: liberty_writer.Header, workers: int | None = None, cache: Cache | None = None,
                 progress=None) -> tuple[dict[tuple[str, str], Tables], Stats]:
    """Tables of every cell at every corner of each library, simulated in one pool"""
    grid = plan(header)
    named = {library: jobs(library, cells, kit, corners[library], grid, shapes[library])
             for library, cells in libraries.items()}
    results, stats = run_jobs([job for group in named.values() for job in group], workers=workers, cache=cache,
                              kit_version=kit.version, progress=progress)
    tables = {}
    for library, cells in libraries.items():
        for corner in corners[library]:
            found = {}
            for job in named[library]:
                if job.name.startswith(f"{library}.{corner.name}."):
                    found.update(results[job.name])
            for cell in cells:
                tables[(cell, corner.name)] = reduce(cell, corner, grid, pads[(cell, corner.name)], found)
    return tables, stats


def library_group(library: str, corner: Corner, cells: list[str], tables: dict, header: liberty_writer.Header,
                  comments: list[str]) -> liberty_writer.Library:
    return liberty_writer.Library(f"{library}__{corner.name}", header, 1.0, corner.vdd, corner.temp,
                                  [cell_group(tables[(cell, corner.name)], AREA) for cell in cells], comments)


# Liberty groups

def _table(values: numpy.ndarray, tables: Tables, scale: float) -> liberty_writer.Table:
    return liberty_writer.Table(values * scale, tuple(slew * liberty_writer.SECONDS for slew in tables.slews),
                                tuple(index * liberty_writer.FARADS for index in tables.index))


def _slew_table(values: numpy.ndarray, tables: Tables, scale: float) -> liberty_writer.Table:
    return liberty_writer.Table(values * scale, tuple(slew * liberty_writer.SECONDS for slew in tables.slews))


def cell_group(tables: Tables, area: float) -> liberty_writer.Cell:
    arrays = tables.arrays
    seconds, joules = liberty_writer.SECONDS, liberty_writer.JOULES
    delay = {name: _table(arrays[name], tables, seconds)
             for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "enable_rise", "enable_fall",
                          "enable_slew_rise", "enable_slew_fall", "disable_rise", "disable_fall")}
    energy = {name: _table(arrays[name], tables, joules)
              for name in ("energy_rise", "energy_fall", "enable_energy_rise", "enable_energy_fall")}
    quiet = {name: _slew_table(arrays[name], tables, joules) for name in ("quiet_energy_rise", "quiet_energy_fall")}
    hidden = {name: _slew_table(arrays[name], tables, joules) for name in ("hidden_rise", "hidden_fall")}
    farads = liberty_writer.FARADS
    scalars = tables.scalars

    pad = liberty_writer.Pin(
        "PAD", "output", tables.pad.total * farads, function="A", three_state="!EN",
        max_capacitance=tables.index[-1] * farads,
        timing=[
            liberty_writer.Timing("A", "combinational", "positive_unate", {
                "cell_rise": delay["delay_rise"], "rise_transition": delay["slew_rise"],
                "cell_fall": delay["delay_fall"], "fall_transition": delay["slew_fall"]}),
            liberty_writer.Timing("EN", "three_state_enable", "positive_unate", {
                "cell_rise": delay["enable_rise"], "rise_transition": delay["enable_slew_rise"],
                "cell_fall": delay["enable_fall"], "fall_transition": delay["enable_slew_fall"]}),
            liberty_writer.Timing("EN", "three_state_disable", "negative_unate", {
                "cell_rise": delay["disable_rise"], "rise_transition": liberty_writer.Table(0.0),
                "cell_fall": delay["disable_fall"], "fall_transition": liberty_writer.Table(0.0)}),
        ],
        power=[
            liberty_writer.Power(energy["energy_rise"], energy["energy_fall"], "A", "EN"),
            liberty_writer.Power(energy["enable_energy_rise"], quiet["quiet_energy_fall"], "EN", "A"),
            liberty_writer.Power(quiet["quiet_energy_rise"], energy["enable_energy_fall"], "EN", "!A"),
        ],
    )
    a = liberty_writer.Pin("A", "input", 0.5 * (scalars["a_rise"] + scalars["a_fall"]) * farads,
                           rise_capacitance=scalars["a_rise"] * farads, fall_capacitance=scalars["a_fall"] * farads,
                           power=[liberty_writer.Power(hidden["hidden_rise"], hidden["hidden_fall"], "", "!EN")])
    en = liberty_writer.Pin("EN", "input", 0.5 * (scalars["en_rise"] + scalars["en_fall"]) * farads,
                            rise_capacitance=scalars["en_rise"] * farads, fall_capacitance=scalars["en_fall"] * farads)
    leakage = [(STATES[state], value * liberty_writer.WATTS) for state, value in sorted(tables.leakage.items())]
    return liberty_writer.Cell(tables.cell, area, [a, en, pad], leakage)


# power check against OpenSTA

@dataclass(frozen=True)
class PowerCheck:
    """Supply power of one cell in ngspice and in OpenSTA, in W"""
    ngspice: float
    sta: float

    @property
    def percent(self) -> float:
        return 100 * abs(self.sta - self.ngspice) / self.ngspice


def power_runs(cell: str, library: str, corner: Corner, kit: Kit, header: liberty_writer.Header, shape,
               deck_header: str, deck_netlist: str) -> dict[str, float]:
    """ngspice supply power of the power check's toggles, on one deck of this cell alone"""
    grid = plan(header)
    ramp = grid.ramp(POWER_SLEW)
    toggle = timing.ToggleRun(POWER_SLEW, POWER_LOAD, ramp, INTERVAL)
    light = timing.ToggleRun(LIGHT_SLEW, LIGHT_LOAD, grid.ramp(LIGHT_SLEW), LIGHT_INTERVAL)
    hidden = {"check": timing.HiddenRun(POWER_SLEW, ramp, INTERVAL),
              "second": timing.HiddenRun(POWER_SLEW, ramp, SECOND_INTERVAL)}
    deck = group_deck(library, corner, [cell], deck_header, deck_netlist, shape)
    job = Job(f"{library}.{corner.name}.power", deck,
              {"toggle.check": toggle.point([cell], corner), "toggle.light": light.point([cell], corner),
               **{f"hidden.{name}": run.point([cell], corner) for name, run in hidden.items()}})
    results, _ = run_jobs([job], workers=1, cache=None, kit_version=kit.version)
    found = results[job.name]
    powers = {"enabled": timing.toggle_power(timing.Run.of(cell, corner, _run(found, "toggle.check")), toggle),
              "light": timing.toggle_power(timing.Run.of(cell, corner, _run(found, "toggle.light")), light)}
    for name, run in hidden.items():
        charge = timing.burst_charge(timing.Run.of(cell, corner, _run(found, f"hidden.{name}")), run)
        powers[f"hidden_{name}"] = corner.vdd * charge / (len(run.edges) * run.interval)
    return powers
