"""Gate-driven behavioural model"""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from essotables.engine.files import write_atomic
from essotables.engine.kit import ROOT
from essotables.engine.pool import Job, run_jobs
from essotables.measure import devices, predriver
from essotables.measure.devices import DeviceTable
from essotables.measure.predriver import KINDS, REST_LEVEL, Predriver, moved
from essotables.measure.roles import ROLES, Roles, find_roles
from essotables.playback.tables import read_table2d, write_table2d

# timer of an edge: it counts 1 V per ns of nominal pre-driver time and saturates, so that it has an operating
# point; the time it stands for is -SATURATION ln(1 - v / SATURATION)
SATURATION = 20.0

# width of an input's threshold, in shares of the supply, and of the choice between two edges, in ns
THRESHOLD_WIDTH = 0.005
CHOICE_WIDTH = 1e-3

# A timer restarts only once its input is this far past its start level the other way. Until then its edge's
# tables are weighted out, so the restart does not sweep them back to their start while they still count.
RESTART = 0.05

# levels of an input, in shares of the supply, that start or restart an edge
LEVELS = (REST_LEVEL - RESTART, REST_LEVEL, 0.5 - RESTART, 0.5, 0.5 + RESTART, 1 - REST_LEVEL, 1 - REST_LEVEL + RESTART)

# conductance that restarts a timer, 1 ps on its 1 pF
RESTART_CONDUCTANCE = 1.0

# conductance that still pulls a held value towards the present one, so that it has an operating point
HOLD_LEAK = 1e-9

# values per continuation line
PER_LINE = 6

# replayed inputs, the edges that move each, and which of two edges sets the start: the pullup's input
# follows A and EN and so starts with the later of the two, the pulldown's follows A or not EN
EDGES = {
    ("pullup", "rise"): ("a_rise", "en_rise_high", "later"),
    ("pullup", "fall"): ("a_fall", "en_fall_high", "earlier"),
    ("pulldown", "rise"): ("a_rise", "en_fall_low", "earlier"),
    ("pulldown", "fall"): ("a_fall", "en_rise_low", "later"),
}

TABLES = ("current", "gate_charge", "drain_charge")


class GateError(ValueError):
    pass


def name_of(cell: str, corner: str) -> str:
    return f"{cell}__{corner}"


def _number(value: float) -> str:
    return f"{value:.8g}"


def pwl(argument: str, axis: numpy.ndarray, values: numpy.ndarray) -> str:
    """A pwl() that ends flat: pwl() extrapolates, so one more point repeats the last value"""
    axis, values = numpy.asarray(axis, dtype=float), numpy.asarray(values, dtype=float)
    if axis.size < 2 or numpy.any(numpy.diff(axis) <= 0) or axis.shape != values.shape:
        raise GateError("a pwl() needs two or more increasing points, each with a value")
    axis = numpy.append(axis, axis[-1] + max(1.0, abs(axis[-1])))
    values = numpy.append(values, values[-1])
    pairs = [f"{_number(x)}, {_number(y)}" for x, y in zip(axis, values)]
    lines = [", ".join(pairs[index:index + PER_LINE]) for index in range(0, len(pairs), PER_LINE)]
    return f"pwl({argument},\n+ " + ",\n+ ".join(lines) + ")"


def _power(exponent: float) -> str:
    """The die supply over nominal to a power, smooth, because a pwl() kink at nominal stalls Newton"""
    return f"exp({_number(exponent)} * ln(max(v(supply_ratio), 1e-3)))"


def _above(input_name: str, level: float) -> str:
    return f"0.5 * (1 + tanh((v(share_{input_name}) - {level!r}) / {THRESHOLD_WIDTH!r}))"


def _level(trigger: str, level: float) -> str:
    return f"{trigger}_above_{round(level * 100):02d}"


def _state(kind: str) -> str:
    """Weight of an edge of the rest of the pre-driver: its input past its start level, the other input's state"""
    trigger, sense, (_, a_after), (_, en_after) = KINDS[kind]
    after = {"a": a_after, "en": en_after}
    weights = []
    for name in ("a", "en"):
        if name == trigger:
            weights.append(f"v({_level(name, REST_LEVEL)})" if sense == "rise"
                           else f"(1 - v({_level(name, 1 - REST_LEVEL)}))")
        else:
            weights.append(f"v({_level(name, 0.5)})" if after[name] else f"(1 - v({_level(name, 0.5)}))")
    return " * ".join(weights)


def table_paths(folder: Path, role: str) -> dict[str, Path]:
    return {table: folder / f"{role}.{table}.tbl" for table in TABLES}


def write_tables(folder: Path, tables: dict[str, DeviceTable], title: str) -> None:
    """Current in A and charges in pC, on the grid of the device sweep"""
    folder.mkdir(parents=True, exist_ok=True)
    for role, table in tables.items():
        paths = table_paths(folder, role)
        comments = [f"{title}, {role} ({table.instance} of the netlist)",
                    "x: Vgs, y: Vds, both in V in the frame of an n device (Vsg and Vsd of a p device)"]
        write_table2d(paths["current"], table.gate, table.drain, table.current, comments + ["drain current in A"])
        write_table2d(paths["gate_charge"], table.gate, table.drain, table.gate_charge * 1e12,
                      comments + ["gate charge in pC"])
        write_table2d(paths["drain_charge"], table.gate, table.drain, table.drain_charge * 1e12,
                      comments + ["drain charge in pC"])


def _device(role: str, polarity: str, drain: str, gate: str, source: str, table: DeviceTable,
            folder: Path) -> list[str]:
    """One device: its drain current from a table, and its gate and drain charges through a 1 pF mirror

    A B source with ddt() stops with 'timestep too small', so each charge drives a 1 pF capacitor as a voltage
    in pC, and a current-controlled source mirrors that capacitor's current into the terminal.
    """
    sense = 1 if polarity == "n" else -1
    paths = table_paths(folder, role)
    if sense == 1:
        vgs, vds, channel = f"%vd({gate} {source})", f"%vd({drain} {source})", f"%id({drain} {source})"
    else:
        vgs, vds, channel = f"%vd({source} {gate})", f"%vd({source} {drain})", f"%id({source} {drain})"
    lines = [
        f"* {role}: {table.instance} of the netlist; outside its tables each input is held at their edge",
        f"a{role}_current {vgs} {vds} {channel} {role}_current",
        f'.model {role}_current table2d (offset=0 gain=1 order=2 file="{paths["current"]}")',
    ]
    for terminal, node in (("gate", gate), ("drain", drain)):
        table_name = f"{terminal}_charge"
        lines += [
            f"a{role}_{terminal} {vgs} {vds} %v({role}_{terminal}_charge) {role}_{table_name}",
            f'.model {role}_{table_name} table2d (offset=0 gain=1 order=2 file="{paths[table_name]}")',
            f"v{role}_{terminal}_meter {role}_{terminal}_charge {role}_{terminal}_mirror 0",
            f"c{role}_{terminal} {role}_{terminal}_mirror 0 1p",
            f"f{role}_{terminal} {node} {source} v{role}_{terminal}_meter {sense}",
        ]
    return lines


@dataclass(frozen=True)
class Model:
    """What the model file is written from, and how its device tables stand between their rows"""
    cell: str
    corner: str
    vcc: float
    roles: Roles
    devices: dict[str, DeviceTable]
    predriver: Predriver
    unseen: tuple = ()


def subcircuit(model: Model, folder: Path, comments: list[str]) -> str:
    """The model as an event-driven subcircuit with ports A EN PAD VDD VSS, its device tables in a folder"""
    roles, driven, vcc = model.roles, model.predriver, model.vcc
    name = name_of(model.cell, model.corner)
    lines = [f"* {name}: gate-driven behavioural model of {model.cell} at {model.corner}"]
    lines += [f"* {line}" for line in comments]
    lines += [f".subckt {name} A EN PAD VDD VSS", "",
              "* die supply, and where each input stands against the levels that start and restart its edges",
              "bsupply supply 0 v = max(v(vdd) - v(vss), 1e-3)",
              f"bsupply_ratio supply_ratio 0 v = max(v(supply), 1e-3) / {_number(vcc)}"]
    for trigger in ("a", "en"):
        lines.append(f"bshare_{trigger} share_{trigger} 0 v = (v({trigger}) - v(vss)) / max(v(supply), 1e-3)")
        for level in LEVELS:
            lines.append(f"b{_level(trigger, level)} {_level(trigger, level)} 0 v = {_above(trigger, level)}")
    lines.append("")

    # timers of the four input edges, for the replayed inputs and for the rest of the pre-driver
    lines.append("* time since each input edge, at the pre-driver's rate for the die supply")
    for (trigger, sense), rate in sorted(driven.rates.items()):
        for timer, start in ((f"{trigger}_{sense}", 0.5), (f"rest_{trigger}_{sense}", REST_LEVEL)):
            node = f"timer_{timer}"
            if sense == "rise":
                on = f"v({_level(trigger, start)})"
                restart = f"(1 - v({_level(trigger, start - RESTART)}))"
            else:
                on = f"(1 - v({_level(trigger, 1 - start)}))"
                restart = f"v({_level(trigger, 1 - start + RESTART)})"
            lines += [
                f"b{node} 0 {node} i = 1e-3 * {on} * {_power(rate.exponent)} * (1 - v({node}) / {SATURATION!r})"
                f" - {RESTART_CONDUCTANCE!r} * {restart} * v({node})",
                f"c{node} {node} 0 1p",
                f"belapsed_{timer} elapsed_{timer} 0 v = -{SATURATION!r} * ln(max(1 - v({node}) / {SATURATION!r}, "
                "1e-12))",
            ]
    lines.append("")

    # replayed inputs of the last inverters
    lines += ["* replayed inputs of the last inverters, each edge from its own input, an interrupted edge",
              "* starting from the present level",
              f"bpullup_on pullup_on 0 v = v({_level('a', 0.5)}) * v({_level('en', 0.5)})",
              f"bpulldown_on pulldown_on 0 v = 1 - (1 - v({_level('a', 0.5)})) * v({_level('en', 0.5)})"]
    for (node, sense), (by_a, by_en, choice) in EDGES.items():
        a_time = f"v(elapsed_a_{KINDS[by_a][1]})"
        en_time = f"v(elapsed_en_{KINDS[by_en][1]})"
        for kind in (by_a, by_en):
            if node not in moved(kind):
                raise GateError(f"the {kind} edge does not move the {node} input")
        # 1 where the edge of EN sets the start
        later = (a_time, en_time) if choice == "later" else (en_time, a_time)
        chosen = f"0.5 * (1 + tanh(({later[0]} - {later[1]}) / {CHOICE_WIDTH!r}))"
        # each table on a node of its own, so that no B source carries a derivative of a pwl() in several inputs
        for kind, elapsed in ((by_a, a_time), (by_en, en_time)):
            found = driven.waves[(kind, node)]
            lines.append(f"bwave_{kind}_{node} wave_{kind}_{node} 0 v = {pwl(elapsed, found.time * 1e9, found.value)}")
        lines.append(f"b{node}_{sense} {node}_{sense} 0 v = {chosen} * v(wave_{by_en}_{node}) + (1 - {chosen}) * "
                     f"v(wave_{by_a}_{node})")
    for node in ("pullup", "pulldown"):
        lines += [
            f"bhold_{node}_rise 0 hold_{node}_rise i = (1 - v({node}_on) + {HOLD_LEAK!r}) * "
            f"(v({node}_share) - v(hold_{node}_rise))",
            f"chold_{node}_rise hold_{node}_rise 0 1p",
            f"bhold_{node}_fall 0 hold_{node}_fall i = (v({node}_on) + {HOLD_LEAK!r}) * "
            f"(v({node}_share) - v(hold_{node}_fall))",
            f"chold_{node}_fall hold_{node}_fall 0 1p",
            f"b{node}_share {node}_share 0 v = v({node}_on) * (v(hold_{node}_rise) + (1 - v(hold_{node}_rise)) * "
            f"v({node}_rise)) + (1 - v({node}_on)) * v(hold_{node}_fall) * (1 - v({node}_fall))",
        ]
    lines += [f"b{roles.pullup_input} {roles.pullup_input} 0 v = v(vss) + v(pullup_share) * v(supply)",
              f"b{roles.pulldown_input} {roles.pulldown_input} 0 v = v(vss) + v(pulldown_share) * v(supply)", ""]

    # the rest of the pre-driver
    lines.append("* current of the rest of the pre-driver: each edge's, scaled with the die supply, and leakage")
    for kind in KINDS:
        lines.append(f"bweight_{kind} weight_{kind} 0 v = {_state(kind)}")
    for (a, en) in sorted(driven.static):
        high_a, high_en = f"v({_level('a', 0.5)})", f"v({_level('en', 0.5)})"
        lines.append(f"bstate_{a}{en} state_{a}{en} 0 v = {high_a if a else f'(1 - {high_a})'} * "
                     f"{high_en if en else f'(1 - {high_en})'}")
    for terminal in ("vdd", "vss"):
        terms = []
        for kind, (trigger, sense, _, _) in KINDS.items():
            rest = driven.rest[(kind, terminal)]
            table = f"rest_{kind}_{terminal}"
            # in mA, so that the node's value stands well above ngspice's voltage tolerance; each product on a
            # node of its own, because ngspice evaluates a B source's derivative in every node that it reads
            lines += [f"b{table} {table} 0 v = "
                      f"{pwl(f'v(elapsed_rest_{trigger}_{sense})', rest.time * 1e9, rest.current * 1e3)}",
                      f"bterm_{kind}_{terminal} term_{kind}_{terminal} 0 v = v(weight_{kind}) * "
                      f"{_power(rest.exponent)} * v({table})"]
            terms.append(f"v(term_{kind}_{terminal})")
        terms = [f"1e-3 * ({' + '.join(terms)})"]
        for (a, en), values in sorted(driven.static.items()):
            terms.append(f"v(state_{a}{en}) * {_number(values[terminal])}")
        lines.append(f"brest_{terminal} {terminal} 0 i =\n+ " + "\n+ + ".join(terms))
    lines.append("")

    # the six devices
    nodes = {
        "pullup": ("PAD", roles.pullup_gate, "VDD"),
        "pulldown": ("PAD", roles.pulldown_gate, "VSS"),
        "pullup_driver_p": (roles.pullup_gate, roles.pullup_input, "VDD"),
        "pullup_driver_n": (roles.pullup_gate, roles.pullup_input, "VSS"),
        "pulldown_driver_p": (roles.pulldown_gate, roles.pulldown_input, "VDD"),
        "pulldown_driver_n": (roles.pulldown_gate, roles.pulldown_input, "VSS"),
    }
    for role in ROLES:
        drain, gate, source = nodes[role]
        lines += _device(role, roles.devices[role].polarity, drain, gate, source, model.devices[role], folder)
        lines.append("")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(model: Model, spice: Path, comments: list[str]) -> Path:
    """The model file and, in a folder of the same name beside it, its device tables"""
    folder = tables_folder(spice)
    write_tables(folder, model.devices, f"{model.cell} at {model.corner}")
    return write_atomic(spice, subcircuit(model, folder.resolve(), comments))


SPICE = ROOT / "build" / "spice"
MEASURED_SPICE = SPICE / "measured"


def written_path(cell: str, corner: str) -> Path:
    return SPICE / f"{name_of(cell, corner)}.gate.sp"


def measured_path(cell: str, corner: str) -> Path:
    return MEASURED_SPICE / f"{name_of(cell, corner)}.gate.sp"


def tables_folder(spice: Path) -> Path:
    return spice.with_suffix("").with_suffix("")


_FILE = re.compile(r'file="[^"]*/([^"/]+)"')


def same_model(written: Path, measured: Path) -> None:
    """Raise unless two model files differ only in the folders of their tables, and their tables are equal

    A copy of the project, as signoff makes for a planted fault, keeps the absolute paths of the build it was
    copied from, so the folders are not compared, only the tables in them.
    """
    texts = []
    for path in (written, measured):
        try:
            texts.append(_FILE.sub(r'file="\1"', path.read_text()))
        except OSError as error:
            raise GateError(f"cannot read {path}: {error}") from error
    if texts[0] != texts[1]:
        raise GateError("the subcircuits differ")
    mine, theirs = tables_of(written), tables_of(measured)
    if set(mine) != set(theirs):
        raise GateError("they name different tables")
    for name, path in mine.items():
        try:
            if path.read_bytes() != theirs[name].read_bytes():
                raise GateError(f"the table {name} differs")
        except OSError as error:
            raise GateError(f"cannot read a table: {error}") from error


_TABLE_FILE = re.compile(r'^\.model\s+(\S+)\s+table2d\s*\(.*\bfile="([^"]+)"', re.IGNORECASE)


def tables_of(spice: Path) -> dict[str, Path]:
    """The table files that a written model names, by model name"""
    try:
        text = spice.read_text()
    except OSError as error:
        raise GateError(f"cannot read {spice}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = _TABLE_FILE.match(line.strip())
        if match:
            found[match.group(1).lower()] = Path(match.group(2))
    if not found:
        raise GateError(f"{spice} names no device table")
    return found


def read_device(spice: Path, role: str) -> dict[str, tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]]:
    """The three tables of one device as a written model names them, read back from their files"""
    files = tables_of(spice)
    found = {}
    for table in TABLES:
        key = f"{role}_{table}"
        if key not in files:
            raise GateError(f"{spice} names no table {key}")
        found[table] = read_table2d(files[key])
    return found


# characterisation of every driver and corner
@dataclass(frozen=True)
class Target:
    library: str
    cell: str
    corner: object
    netlist: str


def device_job(target: Target, roles: Roles, header: str, grid) -> Job:
    deck = devices.deck(target.cell, target.corner, header, roles)
    return Job(f"devices.{target.cell}.{target.corner.name}", deck, devices.points(roles, grid))


def predriver_job(library: str, corner, header: str, netlists: dict[str, str], roles: dict[str, Roles],
                  shape) -> Job:
    deck = predriver.deck(library, corner, header, netlists, roles, shape)
    return Job(f"predriver.{library}.{corner.name}", deck, predriver.points(corner, roles, shape))


def characterise(targets: list[Target], header_of, shapes: dict, spans: dict, workers: int | None = None,
                 cache=None, kit_version: str = "", progress=None) -> tuple[dict[tuple[str, str], Model], object]:
    """Device and pre-driver runs of every driver and corner in one pool, reduced to models"""
    roles = {target.cell: find_roles(target.netlist, target.cell) for target in targets}
    grids = {library: devices.Grid.of(spans[library], devices.STEPS[library]) for library in spans}
    jobs = [device_job(target, roles[target.cell], header_of(target.corner), grids[target.library])
            for target in targets]
    groups = {}
    for target in targets:
        groups.setdefault((target.library, target.corner.name), []).append(target)
    for (library, _), members in groups.items():
        corner = members[0].corner
        jobs.append(predriver_job(library, corner, header_of(corner),
                                  {member.cell: member.netlist for member in members},
                                  {member.cell: roles[member.cell] for member in members}, shapes[library]))
    results, stats = run_jobs(jobs, workers=workers, cache=cache, kit_version=kit_version, progress=progress)
    models = {}
    for target in targets:
        grid = grids[target.library]
        swept = results[f"devices.{target.cell}.{target.corner.name}"]
        tables = devices.reduce(roles[target.cell], grid, swept)
        between = devices.unseen({role: devices.table_set(table) for role, table in tables.items()}, grid.centres,
                                 devices.direct(roles[target.cell], grid, swept))
        driven = predriver.reduce(target.cell, roles[target.cell], target.corner,
                                  results[f"predriver.{target.library}.{target.corner.name}"])
        models[(target.cell, target.corner.name)] = Model(target.cell, target.corner.name, target.corner.vdd,
                                                          roles[target.cell], tables, driven, tuple(between))
    return models, stats


def write_all(models: dict[tuple[str, str], Model], left_out: set[str], comments: list[str]) -> list[Path]:
    """Every model as measured, and the written copy of every driver whose model is not left out"""
    written = []
    for (cell, corner), model in models.items():
        folder_note = "Its device tables are named by absolute path; keep them beside it or build again."
        write(model, measured_path(cell, corner), comments + [folder_note])
        path = written_path(cell, corner)
        if cell in left_out:
            path.unlink(missing_ok=True)
            shutil.rmtree(tables_folder(path), ignore_errors=True)
            continue
        written.append(write(model, path, comments + [folder_note]))
    return written


def report(models: dict[tuple[str, str], Model], run_name: str) -> str:
    """How each constant of the gate-driven models was measured, and how well each fits"""
    first = next(iter(models.values()))
    lines = [
        "# Gate-driven models",
        "",
        f"Generated by '{run_name}'. Each model replaces the last inverters and the output stage of its driver with "
        "tables of the same six devices, swept in ngspice from the same instance lines, and drives them with the "
        "inputs of the last inverters as recorded in the 50 ohm fixtures. The rest of the pre-driver is a current "
        "per input edge. Every figure below is the build's own, from the runs that made the tables.",
        "",
        "## Device tables",
        "",
        "Each table is checked at the centre of every cell of its grid, off the grid in both axes and in the last "
        "interval of each, against direct operating points of the same instance line. Errors are in percent of the "
        "table's largest current or of the range of its charge.",
        "",
        "| cell | corner | grid | worst current | worst gate charge | worst drain charge |",
        "|---|---|---|---|---|---|",
    ]
    for (cell, corner), model in models.items():
        table = next(iter(model.devices.values()))
        step = float(table.gate[1] - table.gate[0])
        grid = (f"{table.gate.size} x {table.drain.size}, {step * 1e3:.0f} mV, Vgs {table.gate[0]:g} to "
                f"{table.gate[-1]:g} V, Vds {table.drain[0]:g} to {table.drain[-1]:g} V")
        cells = []
        for name in TABLES:
            worst = max((miss for miss in model.unseen if miss.table == name), key=lambda miss: miss.percent)
            cells.append(f"{worst.percent:.3f} % ({worst.role})")
        lines.append(f"| {cell} | {corner} | {grid} | " + " | ".join(cells) + " |")

    lines += ["", "## Replayed inputs", "",
              "The input of each last inverter, as a share of the die supply, from the input's 50 % crossing. The "
              "edges that switch the output are recorded in both 50 ohm fixtures and averaged; the spread is the "
              "distance between their 50 % crossings. The movement before the input's crossing, a feed-through of "
              "the input edge, is taken off the table.", "",
              "| cell | corner | edge | input | rows | fixture spread (ps) | moved before the crossing |",
              "|---|---|---|---|---|---|---|"]
    for (cell, corner), model in models.items():
        for (kind, node), found in model.predriver.waves.items():
            lines.append(f"| {cell} | {corner} | {kind} | {node} | {found.time.size} | {found.spread_ps:.3f} | "
                         f"{100 * found.before:.3f} % |")

    lines += ["", "## Rate against supply", "",
              f"Edges at {', '.join(f'{scale:g}' for scale in predriver.SCALES)} of nominal supply. At each supply "
              "the rate maps the crossings of 10 to 90 % of every replayed input that the edge moves onto the "
              "nominal ones; lmfit fits rate = (supply / nominal) ** exponent, and the residual is the worst "
              "departure of the fit from a measured rate.", "",
              "| cell | corner | input edge | measured rates | exponent | residual |", "|---|---|---|---|---|---|"]
    for (cell, corner), model in models.items():
        for (trigger, sense), rate in sorted(model.predriver.rates.items()):
            measured = ", ".join(f"{value:.4f}" for value in rate.rates)
            lines.append(f"| {cell} | {corner} | {trigger} {sense} | {measured} | {rate.exponent:.4f} | "
                         f"{rate.residual_pct:.3f} % |")

    lines += ["", "## Rest of the pre-driver", "",
              "The current that the pre-driver draws apart from the last inverters, per edge and terminal, less its "
              "value 5 ns after the edge, which is kept as the leakage of the state. lmfit fits "
              "I(t) = (supply / nominal) ** exponent I_nominal(rate t) over every supply; the residual is the RMS "
              "misfit in percent of the nominal peak, and the charge error the worst over the supplies. The charge "
              "that flows before the input's crossing is not in the table.", "",
              "| cell | corner | edge | terminal | exponent | residual | charge error | before the crossing |",
              "|---|---|---|---|---|---|---|---|"]
    for (cell, corner), model in models.items():
        for (kind, terminal), rest in model.predriver.rest.items():
            lines.append(f"| {cell} | {corner} | {kind} | {terminal.upper()} | {rest.exponent:.4f} | "
                         f"{rest.residual_pct:.3f} % | {rest.charge_pct:.3f} % | {rest.before_pct:.2f} % |")
    lines += ["", f"The models are in build/spice, with one folder of device tables beside each; "
              f"build/spice/measured holds every model, those that signoff/pending leaves out included. "
              f"The first is {name_of(first.cell, first.corner)}.", ""]
    return "\n".join(lines)
