"""Verilog models with Liberty delays"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from essotables.characterise import LIBRARIES
from essotables.engine.files import write_atomic
from essotables.engine.kit import ROOT, KitError, read_corners
from essotables.liberty import writer as liberty_writer
from essotables.liberty.writer import LibertyError, number

COMMAND = "essotables build"
SOURCES = ROOT / "cells"
OUT_DIR = ROOT / "build" / "verilog"
OUTPUT = "PAD"
TIME_UNIT = "1ns"
TIMESCALE = re.compile(r"`timescale\s+1\s*ns\s*/\s*1\s*ps\b")

# entry of every delay, counted from 0, in the middle of the kit's seven slews and at the third load
SLEW_POSITION = 3
LOAD_POSITION = 2

# relative difference within which two index values are the same point
SAME_POINT = 1e-6

# min:typ:max hold the fast, typical and slow corners, so that -Tmin gives the shortest delays as in SDF.
# This is the reverse of the IBIS columns, whose min is the slow corner.
PLACES = ("min", "typ", "max")
PROCESSES = ("ff", "tt", "ss")

# Liberty table of each delay of a path, in the order that Verilog takes them
PATHS = {
    "A": (("combinational", "cell_rise"), ("combinational", "cell_fall")),
    # 01 and 10 never follow from EN in a bufif1, so they repeat the enable delays z1 and z0
    "EN": (("three_state_enable", "cell_rise"), ("three_state_enable", "cell_fall"),
           ("three_state_disable", "cell_rise"), ("three_state_enable", "cell_rise"),
           ("three_state_disable", "cell_fall"), ("three_state_enable", "cell_fall")),
}
TRANSITIONS = {"A": ("01", "10"), "EN": ("01", "10", "0z", "z1", "1z", "z0")}


class VerilogError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    """One value of a delay table and the slew and load it sits at"""
    value: float
    slew: float
    load: float


@dataclass(frozen=True)
class Delay:
    """One delay of a path, as min, typ and max entries"""
    related_pin: str
    transition: str
    timing_type: str
    table: str
    entries: tuple[Entry, Entry, Entry]

    def text(self) -> str:
        return ":".join(number(entry.value) for entry in self.entries)


def read_library(path: Path):
    """A written library, parsed by liberty-parser"""
    try:
        library = liberty_writer.read(path)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    unit = liberty_writer.text(library.get("time_unit"))
    if unit != TIME_UNIT:
        raise VerilogError(f"{path} has time_unit {unit}, and the models are written in {TIME_UNIT}")
    return library


def table_entry(library, cell: str, related_pin: str, timing_type: str, table: str,
                slew_position: int = SLEW_POSITION, load_position: int = LOAD_POSITION) -> Entry:
    """The entry of one PAD delay table at the named slew and load positions"""
    where = f"{liberty_writer.library_name(library)} {cell} {related_pin} {timing_type} {table}"
    try:
        slews, loads, values = liberty_writer.delay_table(library, cell, OUTPUT, related_pin, timing_type, table)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    if not 0 <= slew_position < len(slews):
        raise VerilogError(f"{where}: no entry at index_1 position {slew_position}, the table has {len(slews)} slews")
    if not 0 <= load_position < len(loads):
        raise VerilogError(f"{where}: no entry at index_2 position {load_position}, the table has {len(loads)} loads")

    value = float(values[slew_position, load_position])
    if not math.isfinite(value) or value < 0:
        raise VerilogError(f"{where}: entry {value} cannot be a Verilog path delay")
    return Entry(value, float(slews[slew_position]), float(loads[load_position]))


def cell_delays(libraries: tuple, cell: str, slew_position: int = SLEW_POSITION,
                load_position: int = LOAD_POSITION) -> dict[str, list[Delay]]:
    """Every delay of both paths, from the min, typ and max libraries in that order"""
    if len(libraries) != len(PLACES):
        raise VerilogError(f"{len(libraries)} libraries given, one is needed for each of {', '.join(PLACES)}")
    paths, first, loads = {}, None, {}
    for related_pin, tables in PATHS.items():
        delays = []
        for transition, (timing_type, table) in zip(TRANSITIONS[related_pin], tables):
            entries = tuple(table_entry(library, cell, related_pin, timing_type, table, slew_position,
                                        load_position) for library in libraries)

            # require one slew everywhere, and one load within each corner; the load index holds each
            # corner's own PAD capacitance, so it may differ between corners
            first = first or (entries[0], liberty_writer.library_name(libraries[0]),
                              f"{related_pin} {timing_type} {table}")
            for place, (library, entry) in enumerate(zip(libraries, entries)):
                loads.setdefault(place, (entry, f"{related_pin} {timing_type} {table}"))
                if not (math.isclose(entry.slew, first[0].slew, rel_tol=SAME_POINT)
                        and math.isclose(entry.load, loads[place][0].load, rel_tol=SAME_POINT)):
                    raise VerilogError(
                        f"{cell}: {liberty_writer.library_name(library)} {related_pin} {timing_type} {table} "
                        f"has its entry at slew {entry.slew} and load {entry.load}, and {first[1]} {first[2]} at slew "
                        f"{first[0].slew}, with load {loads[place][0].load} in {loads[place][1]}")
            delays.append(Delay(related_pin, transition, timing_type, table, entries))
        paths[related_pin] = delays
    return paths


def specify_block(paths: dict[str, list[Delay]]) -> str:
    """The specify block of a driver, one parallel path for A and one for EN"""
    lines = ["  specify"]
    for related_pin in PATHS:
        delays = paths.get(related_pin)
        if not delays or [delay.transition for delay in delays] != list(TRANSITIONS[related_pin]):
            raise VerilogError(f"the {related_pin} path needs the delays {', '.join(TRANSITIONS[related_pin])}")
        lines.append(f"    ({related_pin} => {OUTPUT}) = ({', '.join(delay.text() for delay in delays)});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def model(source: str, cell: str, specify: str, header: list[str]) -> str:
    """The source model with a header and the specify block placed before endmodule"""
    if len(re.findall(rf"^\s*module\s+{re.escape(cell)}\b", source, flags=re.MULTILINE)) != 1:
        raise VerilogError(f"the source of {cell} does not hold exactly one module {cell}")
    if len(re.findall(r"^\s*endmodule\b", source, flags=re.MULTILINE)) != 1:
        raise VerilogError(f"the source of {cell} does not hold exactly one endmodule")
    if re.search(r"\bspecify\b", source):
        raise VerilogError(f"the source of {cell} already has a specify block")
    if not TIMESCALE.search(source):
        raise VerilogError(f"the source of {cell} has no `timescale 1ns / 1ps, and the delays are in ns")

    # drop the source's title, which the header replaces
    lines = source.splitlines()
    while lines and (not lines[0].strip() or lines[0].lstrip().startswith("//")):
        lines.pop(0)
    body = "\n".join(lines) + "\n"
    end = re.search(r"^\s*endmodule\b", body, flags=re.MULTILINE)
    body = body[:end.start()] + "\n" + specify + body[end.start():]
    return "\n".join(f"// {line}" for line in header) + "\n\n" + body


def corner_libraries(libraries: dict[str, Path], cells: list[str]) -> tuple[tuple[str, Path], ...]:
    """The corner name and library path for each place of min:typ:max"""
    owners = {library for library, members in LIBRARIES.items() for cell in cells if cell in members}
    unknown = [cell for cell in cells if not any(cell in members for members in LIBRARIES.values())]
    if unknown or len(owners) != 1:
        raise VerilogError(f"cells {', '.join(cells)} are not all cells of one library of {', '.join(LIBRARIES)}")
    owner = owners.pop()
    try:
        corners = {corner.name: corner for corner in read_corners(owner)}
    except KitError as error:
        raise VerilogError(str(error)) from error

    # map each process to one corner of the cells' own library
    by_process = {}
    for name, path in libraries.items():
        if name not in corners:
            raise VerilogError(f"{name} is not a corner of {owner}; its corners are {', '.join(corners)}")
        process = corners[name].process
        if process in by_process:
            raise VerilogError(f"corners {by_process[process][0]} and {name} are both {process}")
        by_process[process] = (name, Path(path))
    for process in PROCESSES:
        if process not in by_process:
            raise VerilogError(f"no {process} library was given for {owner}; "
                               f"min:typ:max needs {', '.join(PROCESSES)}")
    return tuple(by_process[process] for process in PROCESSES)


def write_models(libraries: dict[str, Path], cells: list[str], out_dir: Path = OUT_DIR,
                 sources: Path = SOURCES, slew_position: int = SLEW_POSITION,
                 load_position: int = LOAD_POSITION) -> list[Path]:
    """Write out_dir/{cell}.v for each cell, from sources/{cell}.v and the delays of the written libraries"""
    places = corner_libraries(libraries, cells)
    parsed = []
    for name, path in places:
        library = read_library(path)
        conditions = liberty_writer.text(library.get("default_operating_conditions"))
        if conditions != name:
            raise VerilogError(f"{path} is given as corner {name}, and its operating conditions are {conditions}")
        parsed.append(library)
    parsed = tuple(parsed)

    # build every model before the first is written, so that a refusal leaves no partial set
    texts = {}
    for cell in cells:
        source_path = Path(sources) / f"{cell}.v"
        try:
            source = source_path.read_text()
        except OSError as error:
            raise VerilogError(f"cannot read the Verilog source of {cell}: {error}") from error
        paths = cell_delays(parsed, cell, slew_position, load_position)
        entry = paths["A"][0].entries[0]
        names = [name for name, _ in places]
        header = [
            f"{cell}, generated by '{COMMAND}'. Edit {_shown(source_path)}, not this file.",
            f"The specify delays are min:typ:max, taken in that order from the Liberty tables of {names[0]},",
            f"{names[1]} and {names[2]}. Each is the entry at input slew {number(entry.slew)} ns, point "
            f"{slew_position + 1} of index_1,",
            f"and point {load_position + 1} of index_2, which is {number(entry.load)} pF in {names[0]}.",
            "(EN => PAD) takes 0z and 1z from three_state_disable and the other four from three_state_enable.",
        ]
        texts[cell] = model(source, cell, specify_block(paths), header)
    return [write_atomic(Path(out_dir) / f"{cell}.v", text) for cell, text in texts.items()]


def _shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
