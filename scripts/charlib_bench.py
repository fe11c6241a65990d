"""CharLib against the project on one cell"""

import argparse
import os
import re
import sys
import time
import traceback
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

import numpy

from essotables.engine.kit import ROOT, corner_by_name, find_kit
from essotables.liberty import writer
from essotables.measure.timing import ramp_time
from essotables.table import Table, TableError

CELL = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
LIBRARY = "esso_hd_sample"
INPUTS = ("A", "B")
OUTPUT = "Y"
FUNCTION = "Y=!(A&B)"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KEYS = tuple(f"{pin}:{table}" for pin in INPUTS for table in TABLES)
FOLDER = ROOT / "build" / "charlib_bench"

# relative rounding allowed where a grid value meets the end of a kit index
ROUNDING = 1e-9

# body pins and the supply each is tied to
BODY_TIES = {"VPB": "VPWR", "VNB": "VGND"}


class BenchError(RuntimeError):
    pass


@dataclass
class Outcome:
    """One tool's figures on the grid, or why it stopped"""
    name: str
    wall: float | None = None
    runs: int | None = None
    loads_count: int | None = None
    tables: dict | None = None
    stopped: str = ""


# kit tables

def kit_tables(path: Path, cell: str = CELL) -> dict[str, Table]:
    """The kit's delay and slew tables of a cell, in seconds over seconds and farads"""
    try:
        library = writer.read(path)
    except writer.LibertyError as error:
        raise BenchError(f"kit library: {error}") from error
    tables = {}
    for key in KEYS:
        pin, name = key.split(":")
        try:
            slews, loads, values = writer.delay_table(library, cell, OUTPUT, pin, "combinational", name)
            tables[key] = Table([slews / writer.SECONDS, loads / writer.FARADS], values / writer.SECONDS,
                                names=["slew", "load"], extrapolate=True)
        except (writer.LibertyError, TableError) as error:
            raise BenchError(f"kit table {key} of {cell} in {path}: {error}") from error
    return tables


def beyond(table: Table, slews, loads) -> list[str]:
    """Grid values outside a kit table's index, where its last interval is extended"""
    notes = []
    for axis, points, unit, scale in ((table.axes[0], slews, "ns", 1e9), (table.axes[1], loads, "pF", 1e12)):
        for point in points:
            if not axis[0] * (1 - ROUNDING) <= point <= axis[-1] * (1 + ROUNDING):
                notes.append(f"{point * scale:.6g} {unit} is outside {axis[0] * scale:.6g} to {axis[-1] * scale:.6g}")
    return notes


# errors against the kit

def checked(name: str, tables, slews, loads) -> dict[str, numpy.ndarray]:
    """A tool's tables as arrays of the grid's shape, every value finite"""
    if not isinstance(tables, dict):
        raise BenchError(f"{name} gave {type(tables).__name__} in place of a dict of tables")
    shape = (len(slews), len(loads))
    found = {}
    for key in KEYS:
        if key not in tables:
            raise BenchError(f"{name} gave no {key} table")
        try:
            values = numpy.asarray(tables[key], dtype=float)
        except (TypeError, ValueError) as error:
            raise BenchError(f"{name} {key} is not numeric: {error}") from error
        if values.shape != shape:
            raise BenchError(f"{name} {key} has shape {values.shape}, the grid {shape}")
        if not numpy.isfinite(values).all():
            raise BenchError(f"{name} {key} holds a value that is not finite")
        found[key] = values
    return found


def percent_errors(values, kit) -> numpy.ndarray:
    values = numpy.asarray(values, dtype=float)
    kit = numpy.asarray(kit, dtype=float)
    if values.shape != kit.shape or values.size == 0:
        raise BenchError(f"{values.shape} values against {kit.shape} kit values")
    if not (numpy.isfinite(values).all() and numpy.isfinite(kit).all()):
        raise BenchError("a value or a kit value is not finite")
    if (kit == 0).any():
        raise BenchError("a kit value is zero, so its error in percent has no value")
    return 100.0 * (values - kit) / kit


def median_error(values, kit) -> float:
    """Median of the absolute errors in percent"""
    return float(numpy.median(numpy.abs(percent_errors(values, kit))))


def errors(tables: dict[str, numpy.ndarray], kit: dict[str, Table], slews, loads) -> dict[str, float]:
    """Median error of each table, and of the delays and the slews taken together"""
    grid = numpy.meshgrid(numpy.asarray(slews, dtype=float), numpy.asarray(loads, dtype=float), indexing="ij")
    each = {key: percent_errors(tables[key], kit[key](*grid)).ravel() for key in KEYS}
    found = {key: float(numpy.median(numpy.abs(values))) for key, values in each.items()}
    for group, names in (("delays", ("cell_rise", "cell_fall")), ("slews", ("rise_transition", "fall_transition"))):
        pooled = numpy.concatenate([values for key, values in each.items() if key.split(":")[1] in names])
        found[group] = float(numpy.median(numpy.abs(pooled)))
    return found


# project half

def run_project() -> tuple[Outcome, tuple, tuple, Path]:
    try:
        from essotables.liberty.sample import bench_cell
    except ImportError as error:
        raise BenchError(f"the project half needs essotables.liberty.sample.bench_cell: {error}") from error

    result = bench_cell(CELL, CORNER)
    outcome = Outcome("project", float(result.wall), int(result.runs), int(result.loads_count), result.tables)
    return outcome, tuple(result.slews), tuple(result.loads), Path(result.netlist)


# CharLib half

class Tally:
    """Decks that CharLib hands to ngspice, and the model-library loads in them"""

    def __init__(self, model_library: Path):
        self.model_library = Path(model_library).resolve()
        self.runs = 0
        self.loads = 0

    def hand(self, deck: str) -> None:
        self.runs += 1
        for line in deck.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() in (".lib", ".include", ".inc"):
                if Path(words[1].strip("'\"")).resolve() == self.model_library:
                    self.loads += 1


class Handed:
    """A CharLib simulator whose analyses are counted as they start"""

    def __init__(self, simulator, tally: Tally):
        self._simulator = simulator
        self._tally = tally

    def __getattr__(self, name):
        return getattr(self._simulator, name)

    def __str__(self) -> str:
        return str(self._simulator)

    def transient(self, *args, **kwargs):
        self._tally.hand(str(self._simulator))
        return self._simulator.transient(*args, **kwargs)

    def ac(self, *args, **kwargs):
        self._tally.hand(str(self._simulator))
        return self._simulator.ac(*args, **kwargs)


def tied_netlist(netlist: Path, cell: str = CELL) -> str:
    """A wrapper subcircuit with the body pins tied to the rails"""
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", Path(netlist).read_text(),
                      flags=re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise BenchError(f"{netlist} defines no subcircuit {cell}")
    ports = found.group(1).split()
    missing = [pin for pin in (*BODY_TIES, *BODY_TIES.values(), *INPUTS, OUTPUT) if pin not in ports]
    if missing:
        raise BenchError(f"subcircuit {cell} in {netlist} has no port {', '.join(missing)}")

    # Put the wrapper first, because CharLib takes the first line that holds both the cell name and SUBCKT as the
    # cell's definition.
    outer = [port for port in ports if port not in BODY_TIES]
    inner = [BODY_TIES.get(port, port) for port in ports]
    return "\n".join([f".subckt {cell}_tied {' '.join(outer)}", f"xcell {' '.join(inner)} {cell}",
                      f".ends {cell}_tied", f".include {Path(netlist).resolve()}", ""])


def stop_reason(error: BaseException) -> str:
    where = traceback.extract_tb(error.__traceback__)[-1] if error.__traceback__ else None
    place = f" at {where.filename}:{where.lineno} ({where.name})" if where else ""
    return f"{type(error).__name__}: {error}{place}"


def run_charlib(netlist: Path, slews, loads, folder: Path) -> Outcome:
    try:
        version = metadata.version("charlib")
    except metadata.PackageNotFoundError:
        return Outcome("CharLib", stopped="charlib is not installed; install it with 'pip install --no-deps charlib==1.0.0', since its own pins of numpy and liberty-parser conflict with the project's")
    name = f"CharLib {version}"
    try:
        from charlib.characterizer import TestManager as managers
        from charlib.characterizer.Characterizer import Characterizer
    except ImportError as error:
        reason = stop_reason(error)
        if getattr(error, "name", "") == "PySpice":
            reason += ("; CharLib imports PySpice without declaring it, and its README installs a modified PySpice "
                       "from git, a fork that PyPI does not carry")
        return Outcome(name, stopped=f"cannot import CharLib: {reason}")

    kit = find_kit()
    corner = corner_by_name(CORNER, LIBRARY)
    header = writer.kit_header()
    if header.input_threshold != header.output_threshold:
        return Outcome(name, stopped=f"the kit's input threshold {header.input_threshold} differs from its output "
                                     f"threshold {header.output_threshold}, and CharLib takes one for both")
    derate = header.slew_derate
    ramps = [ramp_time(slew, header.slew_low, header.slew_high, derate) * 1e9 for slew in slews]

    # write the tied wrapper and the one-thread setting
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{CELL}_tied.spice"
    wrapper.write_text(tied_netlist(netlist))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # CharLib's ramp runs from rail to rail in the slew it is given, so it is given the full-swing time of a ramp
    # whose 20 to 80 % time is the grid's slew.
    settings = {
        "lib_name": "charlib_bench",
        "simulator": "ngspice-shared",
        "multithreaded": False,
        "results_dir": str(folder / "results"),
        "debug_dir": str(folder / "debug"),
        "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
        "named_nodes": {"vdd": {"name": "VPWR", "voltage": corner.vdd}, "vss": {"name": "VGND", "voltage": 0.0}},
        "logic_thresholds": {"low": header.slew_low, "high": header.slew_high,
                             "low_to_high": header.input_threshold, "high_to_low": header.input_threshold},
        "temperature": corner.temp,
        "nom_voltage": corner.vdd,
        "nom_temperature": corner.temp,
    }
    cell_settings = {
        "netlist": str(wrapper),
        "models": [f"{kit.model_library} {corner.process}"],
        "slews": ramps,
        "loads": [load * 1e12 for load in loads],
        "plots": "none",
    }

    # run CharLib from its folder with its simulators counted
    tally = Tally(kit.model_library)
    original = managers.Circuit

    class Counted(original):
        def simulator(self, *args, **kwargs):
            return Handed(super().simulator(*args, **kwargs), tally)

    before = os.getcwd()
    managers.Circuit = Counted
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ.setdefault("MPLBACKEND", "Agg")
    start = time.monotonic()
    try:
        os.chdir(folder)
        characterizer = Characterizer(**settings)
        characterizer.add_cell(CELL, list(INPUTS), [OUTPUT], FUNCTION, **cell_settings)
        library = characterizer.characterize()
        wall = time.monotonic() - start
        tables = charlib_tables(library, ramps)
    except Exception as error:
        (folder / "charlib_traceback.txt").write_text(traceback.format_exc())
        return Outcome(name, runs=tally.runs, loads_count=tally.loads,
                       stopped=f"{stop_reason(error)}; after {tally.runs} ngspice runs, full traceback in "
                               f"{folder / 'charlib_traceback.txt'}")
    finally:
        managers.Circuit = original
        os.chdir(before)
    return Outcome(name, wall, tally.runs, tally.loads, tables)


def charlib_tables(library, ramps) -> dict[str, numpy.ndarray]:
    """CharLib's tables in seconds, rows in the order of the ramps it was given"""
    cell = library.cells[CELL.upper()]
    timings = {timing.related_pin: timing for timing in cell[OUTPUT].timings}
    tables = {}
    for key in KEYS:
        pin, name = key.split(":")
        if pin not in timings:
            raise BenchError(f"CharLib gave no timing from {pin} to {OUTPUT}")
        table = timings[pin][name]
        if not numpy.allclose([float(value) for value in table.index_1], ramps, rtol=1e-9):
            raise BenchError(f"CharLib's {key} index_1 {table.index_1} is not the ramps it was given")
        tables[key] = numpy.asarray(table.data(), dtype=float) / writer.SECONDS
    return tables


# report

def report(outcomes: list[Outcome], kit: dict[str, Table], slews, loads) -> bool:
    print()
    print("| tool | wall time (s) | ngspice runs | model-library loads |")
    print("|---|---|---|---|")
    for outcome in outcomes:
        if outcome.stopped:
            print(f"| {outcome.name} | did not finish | {outcome.runs if outcome.runs is not None else '-'} | "
                  f"{outcome.loads_count if outcome.loads_count is not None else '-'} |")
        else:
            print(f"| {outcome.name} | {outcome.wall:.1f} | {outcome.runs} | {outcome.loads_count} |")
    for outcome in outcomes:
        if outcome.stopped:
            print(f"{outcome.name} stopped: {outcome.stopped}")

    # ratios of the two tools
    project, other = outcomes
    if project.stopped or other.stopped:
        print(f"no ratio of {other.name} to the project, since one of them did not finish")
    else:
        print(f"{other.name} against the project: wall time {other.wall / project.wall:.2f}x, "
              f"ngspice runs {other.runs / project.runs:.2f}x")

    # errors against the kit
    for note in sorted({note for table in kit.values() for note in beyond(table, slews, loads)}):
        print(f"kit table extended past its index: {note}")
    finished = [outcome for outcome in outcomes if not outcome.stopped]
    found = {outcome.name: errors(checked(outcome.name, outcome.tables, slews, loads), kit, slews, loads)
             for outcome in finished}
    print()
    print("| table | " + " | ".join(f"{outcome.name} median error (%)" for outcome in finished) + " |")
    print("|---|" + "---|" * len(finished))
    for key in (*KEYS, "delays", "slews"):
        print(f"| {key} | " + " | ".join(f"{found[outcome.name][key]:.2f}" for outcome in finished) + " |")
    return len(finished) == len(outcomes)


def main() -> int:
    parser = argparse.ArgumentParser(description=f"characterise {CELL} at {CORNER} with the project and CharLib")
    parser.add_argument("--work", type=Path, default=FOLDER, help="folder for CharLib's decks and results")
    arguments = parser.parse_args()

    # read the kit's tables before any simulation
    path = find_kit().root / writer.KIT_LIBRARY
    kit = kit_tables(path)
    print(f"read the kit's {len(kit)} tables of {CELL} from {path}", flush=True)

    print(f"project: characterising {CELL} at {CORNER}", flush=True)
    project, slews, loads, netlist = run_project()
    print(f"project: {project.runs} ngspice runs in {project.wall:.1f} s on {len(slews)} slews x {len(loads)} "
          f"loads, netlist {netlist}", flush=True)

    print(f"CharLib: characterising {CELL} on the project's grid", flush=True)
    charlib = run_charlib(netlist, slews, loads, arguments.work)
    print(f"CharLib: {'stopped' if charlib.stopped else 'finished'}", flush=True)

    complete = report([project, charlib], kit, slews, loads)
    return 0 if complete else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"charlib_bench: {error}")
