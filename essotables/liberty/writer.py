"""Liberty writer"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# library attributes taken from the kit's header, with the unit each must have for the writer's scaling
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "default_max_transition", "nom_process",
)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW", "current_unit": "1mA"}
CAPACITIVE_UNIT = (1.0, "pf")

# scale of each quantity from SI to the library's units
SECONDS = 1e9
FARADS = 1e12
JOULES = 1e12
WATTS = 1e9


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    """What a library takes from the kit's own Liberty header"""
    attributes: dict
    slew_index: tuple[float, ...]
    tree_type: str

    @property
    def slew_low(self) -> float:
        return self._share("slew_lower_threshold_pct")

    @property
    def slew_high(self) -> float:
        return self._share("slew_upper_threshold_pct")

    @property
    def input_threshold(self) -> float:
        return self._share("input_threshold_pct")

    @property
    def output_threshold(self) -> float:
        return self._share("output_threshold_pct")

    @property
    def slew_derate(self) -> float:
        return float(self.attributes["slew_derate_from_library"])

    def _share(self, name: str) -> float:
        rise, fall = float(self.attributes[f"{name}_rise"]), float(self.attributes[f"{name}_fall"])
        if rise != fall:
            raise LibertyError(f"{name}_rise {rise} and {name}_fall {fall} differ; the writer takes one threshold")
        return rise / 100.0


def kit_header(path: Path | None = None) -> Header:
    """Units, thresholds, slew index and operating-condition style of the kit's own library"""
    from liberty.parser import parse_liberty

    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LibertyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
        path = Path(root) / "sky130A" / KIT_LIBRARY
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the kit's Liberty header: {error}") from error

    # parse the library group up to its first cell, closed where the cell would start
    start = re.search(r"^\s*cell\s*\(", text, flags=re.MULTILINE)
    if start is None:
        raise LibertyError(f"{path} holds no cell group, so its header cannot be told from its cells")
    try:
        group = parse_liberty(text[:start.start()] + "}\n")
    except Exception as error:
        raise LibertyError(f"liberty-parser cannot read the header of {path}: {error}") from error

    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = group.get(name)
        if value is None:
            raise LibertyError(f"the kit's header {path} has no {name}")
        attributes[name] = _plain(value)
    for name, unit in UNITS.items():
        if attributes[name] != unit:
            raise LibertyError(f"the kit's {name} is {attributes[name]}, and the writer scales to {unit}")
    capacitive = group.get("capacitive_load_unit")
    if capacitive is None or (float(capacitive[0]), str(_plain(capacitive[1]))) != CAPACITIVE_UNIT:
        raise LibertyError(f"the kit's capacitive_load_unit is {capacitive}, and the writer scales to 1 pf")

    # Take the slew index from the first cell_rise table and never from a template, because the kit's
    # templates hold placeholders (1, 2, 3 and on) in place of slews.
    slew_index = _first_delay_index(text[start.start():])
    if not slew_index:
        raise LibertyError(f"the cells of {path} have no cell_rise table with an index_1, so no slew index")
    conditions = group.get_groups("operating_conditions")
    if not conditions:
        raise LibertyError(f"the kit's header {path} has no operating_conditions")
    tree_type = str(_plain(conditions[0].get("tree_type")))
    return Header(attributes, slew_index, tree_type)


def _first_delay_index(text: str) -> tuple[float, ...] | None:
    """index_1 of the first cell_rise table, the slew points that the kit's cells use"""
    found = re.search(r'cell_rise\s*\(\s*"[^"]*"\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)', text)
    if not found:
        return None
    return tuple(float(value) for value in found.group(1).split(","))


def _plain(value):
    """A parsed value as a plain string or number"""
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    text = str(value)
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    try:
        return float(text)
    except ValueError:
        return text


@dataclass
class Table:
    """A lookup table in library units: scalar, or indexed by slew and, for a two-axis table, by load"""
    values: numpy.ndarray
    index_1: tuple[float, ...] = ()
    index_2: tuple[float, ...] = ()

    def __post_init__(self):
        self.values = numpy.atleast_1d(numpy.asarray(self.values, dtype=float))
        if not numpy.all(numpy.isfinite(self.values)):
            raise LibertyError("a table holds a value that is not finite")
        if self.index_2 and not self.index_1:
            raise LibertyError(f"a table has index_2 {self.index_2} and no index_1")
        shape = tuple(len(index) for index in (self.index_1, self.index_2) if index)
        if self.values.size == 1 and not shape:
            return
        if self.values.shape != shape:
            raise LibertyError(f"a table of {self.values.shape} values has indexes of {shape}")
        for index in (self.index_1, self.index_2):
            if not all(math.isfinite(value) for value in index):
                raise LibertyError(f"index {index} holds a point that is not finite")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"index {index} does not rise")


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table]
    when: str = ""


@dataclass
class Power:
    rise: Table
    fall: Table
    related_pin: str = ""
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str = ""
    three_state: str = ""
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[Timing] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    leakage: list[tuple[str, float]]
    power_pin: str = "VDD"
    ground_pin: str = "VSS"
    bias_pins: tuple[tuple[str, str], ...] = ()


@dataclass
class Library:
    name: str
    header: Header
    process: float
    voltage: float
    temperature: float
    cells: list[Cell]
    comments: list[str] = field(default_factory=list)
    voltages: tuple[tuple[str, float], ...] = ()


def number(value: float) -> str:
    """A value to eight significant digits, as the kit prints its own"""
    if not math.isfinite(value):
        raise LibertyError(f"{value} cannot be written")
    text = f"{value:.8g}"
    if "e" not in text and "." not in text:
        text += ".0"
    return text


def _index(values: tuple[float, ...]) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def _template_name(variables: tuple[str, ...], sizes: tuple[int, ...]) -> str:
    kind = "power" if variables[0] == "input_transition_time" else "delay"
    return f"{kind}_" + "x".join(str(size) for size in sizes)


def _template_key(table: Table, power: bool) -> tuple | None:
    if not table.index_1:
        return None
    first = "input_transition_time" if power else "input_net_transition"
    variables = (first, "total_output_net_capacitance") if table.index_2 else (first,)
    sizes = tuple(len(index) for index in (table.index_1, table.index_2) if index)
    return variables, sizes


def write(library: Library) -> str:
    """The text of a library"""
    templates = {}
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timing:
                for table in timing.tables.values():
                    key = _template_key(table, False)
                    if key:
                        templates[key] = _template_name(*key)
            for power in pin.power:
                for table in (power.rise, power.fall):
                    key = _template_key(table, True)
                    if key:
                        templates[key] = _template_name(*key)

    header = library.header.attributes
    lines = [f"/* {comment} */" for comment in library.comments]
    lines.append(f'library ("{library.name}") {{')
    lines.append('    technology ("cmos");')
    lines.append(f'    delay_model : "{header["delay_model"]}";')
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'    {name} : "{header[name]}";')
    lines.append(f'    capacitive_load_unit ({number(CAPACITIVE_UNIT[0])}, "{CAPACITIVE_UNIT[1]}");')
    lines.append(f"    default_max_transition : {number(float(header['default_max_transition']))};")
    for name in HEADER_ATTRIBUTES:
        if name.endswith("_pct_rise") or name.endswith("_pct_fall") or name == "slew_derate_from_library":
            lines.append(f"    {name} : {number(float(header[name]))};")
    lines.append(f"    nom_process : {number(library.process)};")
    lines.append(f"    nom_temperature : {number(library.temperature)};")
    lines.append(f"    nom_voltage : {number(library.voltage)};")
    lines.append(f'    default_operating_conditions : "{library.name.split("__")[-1]}";')
    lines.append(f'    operating_conditions ("{library.name.split("__")[-1]}") {{')
    lines.append(f"        process : {number(library.process)};")
    lines.append(f"        temperature : {number(library.temperature)};")
    lines.append(f"        voltage : {number(library.voltage)};")
    lines.append(f'        tree_type : "{library.header.tree_type}";')
    lines.append("    }")
    for name, value in library.voltages or (("VDD", library.voltage), ("VSS", 0.0)):
        lines.append(f'    voltage_map ("{name}", {number(value)});')

    # templates of every table shape in use
    for (variables, sizes), name in sorted(templates.items(), key=lambda item: item[1]):
        kind = "power_lut_template" if variables[0] == "input_transition_time" else "lu_table_template"
        lines.append(f'    {kind} ("{name}") {{')
        for position, (variable, size) in enumerate(zip(variables, sizes), start=1):
            lines.append(f'        variable_{position} : "{variable}";')
        for position, size in enumerate(sizes, start=1):
            lines.append(f"        index_{position} ({_index(tuple(float(value) for value in range(1, size + 1)))});")
        lines.append("    }")

    for cell in library.cells:
        lines += _cell(cell, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(cell: Cell, templates: dict) -> list[str]:
    if not cell.leakage:
        raise LibertyError(f"cell {cell.name} has no leakage state")
    lines = [f'    cell ("{cell.name}") {{']
    lines.append(f"        area : {number(cell.area)};")
    for when, value in cell.leakage:
        lines += ["        leakage_power () {", f"            value : {number(value)};",
                  f'            when : "{when}";', "        }"]
    lines.append(f"        cell_leakage_power : {number(sum(value for _, value in cell.leakage) / len(cell.leakage))};")
    for name, kind in ((cell.power_pin, "primary_power"), (cell.ground_pin, "primary_ground"), *cell.bias_pins):
        lines += [f'        pg_pin ("{name}") {{', f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";', "        }"]
    for pin in cell.pins:
        lines += _pin(pin, cell, templates)
    lines.append("    }")
    return lines


def _pin(pin: Pin, cell: Cell, templates: dict) -> list[str]:
    indent = " " * 12
    lines = [f'        pin ("{pin.name}") {{', f'{indent}direction : "{pin.direction}";']
    if pin.capacitance is not None:
        lines.append(f"{indent}capacitance : {number(pin.capacitance)};")
    if pin.rise_capacitance is not None:
        lines.append(f"{indent}rise_capacitance : {number(pin.rise_capacitance)};")
    if pin.fall_capacitance is not None:
        lines.append(f"{indent}fall_capacitance : {number(pin.fall_capacitance)};")
    if pin.function:
        lines.append(f'{indent}function : "{pin.function}";')
    if pin.three_state:
        lines.append(f'{indent}three_state : "{pin.three_state}";')
    if pin.max_capacitance is not None:
        lines.append(f"{indent}max_capacitance : {number(pin.max_capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"{indent}max_transition : {number(pin.max_transition)};")
    lines.append(f'{indent}related_power_pin : "{cell.power_pin}";')
    lines.append(f'{indent}related_ground_pin : "{cell.ground_pin}";')
    for power in pin.power:
        lines.append(f"{indent}internal_power () {{")
        if power.related_pin:
            lines.append(f'{indent}    related_pin : "{power.related_pin}";')
        if power.when:
            lines.append(f'{indent}    when : "{power.when}";')
        lines += _table("rise_power", power.rise, templates, True, indent + "    ")
        lines += _table("fall_power", power.fall, templates, True, indent + "    ")
        lines.append(f"{indent}}}")
    for timing in pin.timing:
        lines.append(f"{indent}timing () {{")
        lines.append(f'{indent}    related_pin : "{timing.related_pin}";')
        lines.append(f'{indent}    timing_type : "{timing.timing_type}";')
        lines.append(f'{indent}    timing_sense : "{timing.timing_sense}";')
        if timing.when:
            lines.append(f'{indent}    when : "{timing.when}";')
        for name, table in timing.tables.items():
            lines += _table(name, table, templates, False, indent + "    ")
        lines.append(f"{indent}}}")
    lines.append("        }")
    return lines


def _table(name: str, table: Table, templates: dict, power: bool, indent: str) -> list[str]:
    key = _template_key(table, power)
    if key is None:
        return [f'{indent}{name} ("scalar") {{', f'{indent}    values ("{number(float(table.values[0]))}");',
                f"{indent}}}"]
    lines = [f'{indent}{name} ("{templates[key]}") {{', f"{indent}    index_1 ({_index(table.index_1)});"]
    if table.index_2:
        lines.append(f"{indent}    index_2 ({_index(table.index_2)});")
        rows = [", ".join(number(value) for value in row) for row in table.values]
        body = f", \\\n{indent}        ".join(f'"{row}"' for row in rows)
        lines.append(f"{indent}    values ({body});")
    else:
        lines.append(f'{indent}    values ("{", ".join(number(value) for value in table.values)}");')
    lines.append(f"{indent}}}")
    return lines


# reading written libraries back

DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")


def read(path: Path):
    """A library parsed by liberty-parser"""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the library {path}: {error}") from error
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"liberty-parser cannot read {path}: {error}") from error


def text(value) -> str:
    """A parsed attribute as plain text, without its quotes"""
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    return str(getattr(value, "value", value)).strip('"')


def library_name(library) -> str:
    return text(library.args[0]) if library.args else "library"


def output_pin(library, cell: str, pin: str):
    """The one pin group of a cell"""
    name = library_name(library)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{name} holds {len(cells)} cells named {cell}")
    pins = cells[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{name} {cell} holds {len(pins)} pins named {pin}")
    return pins[0]


def delay_table(library, cell: str, pin: str, related_pin: str, timing_type: str,
                table: str) -> tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]:
    """index_1 (slew), index_2 (load) and values of one delay or slew table, in library units"""
    name = library_name(library)
    where = f"{name} {cell} {related_pin} {timing_type} {table}"
    arcs = [group for group in output_pin(library, cell, pin).get_groups("timing")
            if text(group.get("related_pin")) == related_pin and text(group.get("timing_type")) == timing_type]
    if len(arcs) != 1:
        raise LibertyError(f"{name} {cell} has {len(arcs)} {timing_type} arcs from {related_pin} to {pin}")
    groups = arcs[0].get_groups(table)
    if len(groups) != 1:
        raise LibertyError(f"{where}: the arc holds {len(groups)} such tables")
    found = groups[0]

    # check the template's axes, since a position or a lookup names a slew and a load
    template = text(found.args[0]) if found.args else ""
    templates = library.get_groups("lu_table_template", template)
    if len(templates) != 1:
        raise LibertyError(f"{where}: template {template!r} is not a single lu_table_template, "
                           "so the table has no slew and load axes")
    axes = (text(templates[0].get("variable_1")), text(templates[0].get("variable_2")))
    if axes != DELAY_AXES:
        raise LibertyError(f"{where}: template {template} has axes {axes}, not {DELAY_AXES}")

    # take the table's own indexes, because the template's are placeholders
    if "index_1" not in found or "index_2" not in found or "values" not in found:
        raise LibertyError(f"{where}: the table lacks its own index_1, index_2 or values")
    try:
        slews = numpy.asarray(found.get_array("index_1"), dtype=float).ravel()
        loads = numpy.asarray(found.get_array("index_2"), dtype=float).ravel()
        values = numpy.asarray(found.get_array("values"), dtype=float)
    except Exception as error:
        raise LibertyError(f"{where}: the table cannot be read as numbers: {error}") from error
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: {values.shape} values for {len(slews)} slews and {len(loads)} loads")
    return slews, loads, values
