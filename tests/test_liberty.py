"""Liberty writer tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from essotables.engine.kit import ROOT, read_corners
from essotables.liberty import writer as liberty_writer

CASES = Path(__file__).parent / "cases" / "liberty"
BUILT = ROOT / "build" / "lib"
CELLS = {"esso_io_1v8": ["esso_driver_1v8", "esso_driver_1v8_lvt"], "esso_io_3v3": ["esso_driver_3v3"]}
LEAKAGE_STATES = ("!A&!EN", "!A&EN", "A&!EN", "A&EN")
MESSAGE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)

# a tool run is stopped after this long, as a guard against a hung tool only
TIMEOUT = 120

# loads of the test tables (pF)
LOADS = (0.005, 0.02, 0.05, 0.1, 0.2, 0.5)

# Every delay entry differs from every other. Each arc and edge has its own whole number and each corner
# its own tenth, and each slew step adds 0.01 and each load step 0.001.
ARC_BASES = {
    ("A", "combinational"): (1.0, 2.0),
    ("EN", "three_state_enable"): (3.0, 4.0),
    ("EN", "three_state_disable"): (5.0, 6.0),
}
OFFSETS = {"ff": 0.1, "tt": 0.2, "ss": 0.3}


def grid(base: float, slews, loads) -> numpy.ndarray:
    return base + 0.01 * numpy.arange(len(slews))[:, None] + 0.001 * numpy.arange(len(loads))[None, :]


def delay_value(related_pin: str, timing_type: str, table: str, offset: float, slew: int, load: int) -> float:
    """The value that grid() puts at one entry of a delay table"""
    base = ARC_BASES[(related_pin, timing_type)][0 if table == "cell_rise" else 1]
    return base + offset + 0.01 * slew + 0.001 * load


def driver_cell(header: liberty_writer.Header, cell: str, offset: float, loads=LOADS) -> liberty_writer.Cell:
    """A driver with every group that the real ones carry"""
    slews = header.slew_index

    def table(base):
        return liberty_writer.Table(grid(base, slews, loads), slews, loads)

    # PAD arcs from A and EN
    timing = []
    for (related_pin, timing_type), (rise, fall) in ARC_BASES.items():
        tables = {"cell_rise": table(rise + offset), "cell_fall": table(fall + offset)}
        if timing_type == "three_state_disable":
            tables.update(rise_transition=liberty_writer.Table(0.05), fall_transition=liberty_writer.Table(0.06))
        else:
            tables.update(rise_transition=table(0.2 + offset), fall_transition=table(0.3 + offset))
        sense = "negative_unate" if timing_type == "three_state_disable" else "positive_unate"
        timing.append(liberty_writer.Timing(related_pin, timing_type, sense, tables))

    # internal energy
    energy = liberty_writer.Table(grid(2.0, slews, loads), slews, loads)
    pad_power = [liberty_writer.Power(energy, energy, "A", "EN"), liberty_writer.Power(energy, energy, "EN", "A"),
                 liberty_writer.Power(energy, energy, "EN", "!A")]
    input_energy = liberty_writer.Table(0.001 + 0.0001 * numpy.arange(len(slews)), slews)

    pad = liberty_writer.Pin("PAD", "output", 0.3, function="A", three_state="!EN", max_capacitance=loads[-1],
                             max_transition=1.5, timing=timing, power=pad_power)
    a = liberty_writer.Pin("A", "input", 0.002, rise_capacitance=0.0021, fall_capacitance=0.0019,
                           power=[liberty_writer.Power(input_energy, input_energy, "", "!EN")])
    en = liberty_writer.Pin("EN", "input", 0.003)
    leakage = [(state, 1.0 + position) for position, state in enumerate(LEAKAGE_STATES)]
    return liberty_writer.Cell(cell, 25.0, [a, en, pad], leakage)


def driver_library(header: liberty_writer.Header, library: str, process: str, offset: float | None = None,
                   loads=LOADS) -> liberty_writer.Library:
    corner = next(corner for corner in read_corners(library) if corner.process == process)
    offset = OFFSETS[process] if offset is None else offset
    cells = [driver_cell(header, cell, offset, loads) for cell in CELLS[library]]
    return liberty_writer.Library(f"{library}__{corner.name}", header, 1.0, corner.vdd, corner.temp, cells,
                                  ["Test library with made-up numbers"])


def write_library(folder: Path, library: liberty_writer.Library) -> Path:
    path = Path(folder) / f"{library.name}.lib"
    path.write_text(liberty_writer.write(library))
    return path


def run_tool(command: list[str], folder: Path) -> tuple[int, list[str]]:
    """Exit code and every line that a tool printed; a missing tool or a hung run fails the test"""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not finish within {TIMEOUT} s")
    return done.returncode, (done.stdout + done.stderr).splitlines()


def messages(lines: list[str]) -> list[str]:
    return [line for line in lines if MESSAGE.search(line)]


def opensta_read(path: Path, cells: list[str]) -> tuple[int, list[str]]:
    """OpenSTA reads a library and lists each cell's pins and arcs"""
    library = parse_liberty(path.read_text()).args[0].value
    script = [f"read_liberty {path.name}"]
    script += [f"report_lib_cell {library}/{cell}" for cell in cells]
    (path.parent / "read.tcl").write_text("\n".join(script) + "\n")
    return run_tool(["sta", "-no_init", "-exit", "read.tcl"], path.parent)


def yosys_read(path: Path) -> tuple[int, list[str]]:
    return run_tool(["yosys", "-p", f"read_liberty -lib {path.name}"], path.parent)


@pytest.fixture(scope="session")
def header():
    return liberty_writer.kit_header()


@pytest.fixture
def written(header, tmp_path):
    library = driver_library(header, "esso_io_1v8", "tt")
    return library, write_library(tmp_path, library)


# kit header

def test_kit_header_units_and_thresholds(header):
    print("kit header: units, thresholds, slews and tree type of the sky130_fd_sc_hd tt library")
    for name, unit in liberty_writer.UNITS.items():
        assert header.attributes[name] == unit
    assert header.attributes["delay_model"] == "table_lookup"
    assert (header.input_threshold, header.output_threshold) == (0.5, 0.5)
    assert (header.slew_low, header.slew_high, header.slew_derate) == (0.2, 0.8, 1.0)
    assert header.slew_index == (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
    assert header.tree_type == "balanced_tree"


def test_small_header_is_read_not_defaulted():
    print("small header: values unlike the kit's come back as written")
    header = liberty_writer.kit_header(CASES / "header.lib")
    assert (header.input_threshold, header.output_threshold) == (0.45, 0.55)
    assert (header.slew_low, header.slew_high, header.slew_derate) == (0.3, 0.7, 0.5)
    assert header.attributes["default_max_transition"] == 2.5
    assert header.slew_index == (0.02, 0.1, 0.4)
    assert header.tree_type == "worst_case_tree"


def test_missing_header_file():
    print("kit header: a missing file is refused")
    with pytest.raises(liberty_writer.LibertyError, match="cannot read"):
        liberty_writer.kit_header(CASES / "absent.lib")


def test_missing_kit_root(monkeypatch):
    print("kit header: no PDK_ROOT is refused")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(liberty_writer.LibertyError, match="PDK_ROOT"):
        liberty_writer.kit_header()


def test_header_with_another_time_unit():
    print("kit header: time_unit 1ps is refused")
    with pytest.raises(liberty_writer.LibertyError, match="time_unit is 1ps"):
        liberty_writer.kit_header(CASES / "header_time_ps.lib")


def test_header_with_another_load_unit():
    print("kit header: capacitive_load_unit in ff is refused")
    with pytest.raises(liberty_writer.LibertyError, match="capacitive_load_unit"):
        liberty_writer.kit_header(CASES / "header_load_ff.lib")


def test_header_with_no_cell():
    print("kit header: a file with no cell group is refused")
    with pytest.raises(liberty_writer.LibertyError, match="no cell group"):
        liberty_writer.kit_header(CASES / "header_no_cell.lib")


def test_header_with_no_delay_table():
    print("kit header: a cell with no cell_rise table leaves no slew index, since the template's is a placeholder")
    with pytest.raises(liberty_writer.LibertyError, match="slew index"):
        liberty_writer.kit_header(CASES / "header_no_cell_rise.lib")


def test_header_with_split_threshold():
    print("kit header: rise and fall input thresholds that differ are refused when used")
    header = liberty_writer.kit_header(CASES / "header_split_threshold.lib")
    assert header.output_threshold == 0.55
    with pytest.raises(liberty_writer.LibertyError, match="input_threshold_pct"):
        header.input_threshold


def test_written_library_as_header(written):
    print("kit header: a library from the writer, with spaces before its brackets, gives back its own slews")
    library, path = written
    assert liberty_writer.kit_header(path).slew_index == library.header.slew_index


def test_garbled_header(tmp_path):
    print("kit header: an unclosed group is refused")
    text = (CASES / "header.lib").read_text().replace('tree_type : "worst_case_tree";\n    }', "")
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty_writer.LibertyError, match="cannot read the header"):
        liberty_writer.kit_header(path)


# tables

def test_table_shapes_are_accepted():
    print("table: scalar, one axis and two axes")
    assert liberty_writer.Table(0.1).values.shape == (1,)
    assert liberty_writer.Table([1.0, 2.0, 3.0], (0.1, 0.2, 0.3)).values.shape == (3,)
    assert liberty_writer.Table(numpy.ones((3, 2)), (0.1, 0.2, 0.3), (1.0, 2.0)).values.shape == (3, 2)


def test_table_shape_mismatch():
    print("table: values that do not fit the indexes are refused")
    with pytest.raises(liberty_writer.LibertyError, match="indexes"):
        liberty_writer.Table(numpy.ones((2, 3)), (0.1, 0.2, 0.3), (1.0, 2.0))
    with pytest.raises(liberty_writer.LibertyError, match="indexes"):
        liberty_writer.Table(numpy.ones(4), (0.1, 0.2, 0.3))
    with pytest.raises(liberty_writer.LibertyError, match="indexes"):
        liberty_writer.Table([1.0, 2.0])


def test_table_with_load_index_alone():
    print("table: an index_2 with no index_1 is refused")
    with pytest.raises(liberty_writer.LibertyError, match="index_2"):
        liberty_writer.Table([1.0, 2.0], (), (1.0, 2.0))


def test_table_falling_index():
    print("table: a falling or repeated index is refused, in either axis")
    with pytest.raises(liberty_writer.LibertyError, match="does not rise"):
        liberty_writer.Table([1.0, 2.0, 3.0], (0.1, 0.3, 0.2))
    with pytest.raises(liberty_writer.LibertyError, match="does not rise"):
        liberty_writer.Table([1.0, 2.0, 3.0], (0.1, 0.2, 0.2))
    with pytest.raises(liberty_writer.LibertyError, match="does not rise"):
        liberty_writer.Table(numpy.ones((2, 2)), (0.1, 0.2), (2.0, 1.0))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_table_non_finite_value(bad):
    print(f"table: a value of {bad} is refused in a grid and as a scalar")
    values = numpy.ones((2, 2))
    values[1, 0] = bad
    with pytest.raises(liberty_writer.LibertyError, match="not finite"):
        liberty_writer.Table(values, (0.1, 0.2), (1.0, 2.0))
    with pytest.raises(liberty_writer.LibertyError, match="not finite"):
        liberty_writer.Table(bad)


def test_table_non_finite_index():
    print("table: an index point of nan or inf is refused")
    with pytest.raises(liberty_writer.LibertyError, match="not finite"):
        liberty_writer.Table([1.0, 2.0], (math.nan, 0.2))
    with pytest.raises(liberty_writer.LibertyError, match="not finite"):
        liberty_writer.Table([1.0, 2.0], (0.1, math.inf))


# numbers

@pytest.mark.parametrize("value, text", [
    (1, "1.0"), (0.1, "0.1"), (-2.5, "-2.5"), (0.0, "0.0"), (1.23456789012, "1.2345679"),
    (123456789.0, "1.2345679e+08"), (1e-05, "1e-05"), (numpy.float64(0.3), "0.3"), (25, "25.0"),
])
def test_number(value, text):
    print(f"number: {value!r} is written {text}")
    assert liberty_writer.number(value) == text
    assert float(text) == pytest.approx(float(value), rel=1e-8)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_number_refuses_non_finite(bad):
    print(f"number: {bad} is refused")
    with pytest.raises(liberty_writer.LibertyError):
        liberty_writer.number(bad)


def test_cell_with_no_leakage(header):
    print("write: a cell with no leakage state is refused")
    library = driver_library(header, "esso_io_1v8", "tt")
    library.cells[0].leakage = []
    with pytest.raises(liberty_writer.LibertyError, match="leakage"):
        liberty_writer.write(library)


# written library

def test_written_groups(written):
    print("written library: every group that a driver needs, read back by liberty-parser")
    library, path = written
    parsed = parse_liberty(path.read_text())
    assert parsed.args[0].value == library.name
    for cell in CELLS["esso_io_1v8"]:
        group = parsed.get_group("cell", cell)

        # supply pins and their use on every signal pin
        kinds = {group.args[0].value: group["pg_type"].value for group in group.get_groups("pg_pin")}
        assert kinds == {"VDD": "primary_power", "VSS": "primary_ground"}
        pins = {pin.args[0].value: pin for pin in group.get_groups("pin")}
        assert set(pins) == {"A", "EN", "PAD"}
        for pin in pins.values():
            assert (pin["related_power_pin"].value, pin["related_ground_pin"].value) == ("VDD", "VSS")

        # three-state PAD and its arcs
        pad = pins["PAD"]
        assert (pad["direction"].value, pad["function"].value, pad["three_state"].value) == ("output", "A", "!EN")
        arcs = {(arc["related_pin"].value, arc["timing_type"].value): arc for arc in pad.get_groups("timing")}
        assert set(arcs) == set(ARC_BASES)
        for arc in arcs.values():
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert len(arc.get_groups(name)) == 1, name
        disable = arcs[("EN", "three_state_disable")]
        assert disable["timing_sense"].value == "negative_unate"
        for name in ("rise_transition", "fall_transition"):
            assert disable.get_group(name).args[0].value == "scalar"
            assert disable.get_group(name).get_array("values").size == 1

        # internal energy and leakage
        pad_power = {(power["related_pin"].value, power["when"].value) for power in pad.get_groups("internal_power")}
        assert pad_power == {("A", "EN"), ("EN", "A"), ("EN", "!A")}
        a_power = pins["A"].get_groups("internal_power")
        assert [power["when"].value for power in a_power] == ["!EN"]
        assert "related_pin" not in a_power[0]
        states = {leakage["when"].value for leakage in group.get_groups("leakage_power")}
        assert states == set(LEAKAGE_STATES)


def test_written_value_reads_back(written):
    print("written library: one delay entry read back by liberty-parser equals the table it came from")
    library, path = written
    table = library.cells[0].pins[2].timing[1].tables["cell_fall"]
    parsed = parse_liberty(path.read_text())
    pad = parsed.get_group("cell", "esso_driver_1v8").get_group("pin", "PAD")
    arc = next(arc for arc in pad.get_groups("timing") if arc["timing_type"].value == "three_state_enable")
    found = arc.get_group("cell_fall")

    # eight significant digits are written
    assert found.get_array("values")[5, 4] == pytest.approx(table.values[5, 4], rel=1e-8)
    assert table.values[5, 4] == pytest.approx(delay_value("EN", "three_state_enable", "cell_fall", 0.2, 5, 4))
    assert tuple(found.get_array("index_1").ravel()) == library.header.slew_index
    assert tuple(found.get_array("index_2").ravel()) == LOADS


def test_opensta_reads_written_library(written):
    print("written library: OpenSTA reads it with no warning and sees the three-state arcs")
    library, path = written
    code, lines = opensta_read(path, CELLS["esso_io_1v8"])
    print("\n".join(lines))
    assert messages(lines) == []
    assert code == 0
    text = "\n".join(lines)
    assert text.count("PAD tristate enable=EN function=A") == 2
    assert text.count("tristate enable") == 4 and text.count("tristate disable") == 2
    for edge in ("^ -> Z1", "^ -> Z0", "v -> 0Z", "v -> 1Z"):
        assert text.count(edge) == 2, edge


def test_yosys_reads_written_library(written):
    print("written library: Yosys reads it as cells with no warning")
    library, path = written
    code, lines = yosys_read(path)
    print("\n".join(lines[-6:]))
    assert messages(lines) == []
    assert code == 0
    assert "Imported 2 cell types from liberty file." in lines


def test_opensta_warning_is_caught(header, tmp_path):
    print("detector: an arc from a pin the cell lacks makes OpenSTA warn, and the warning is found")
    library = driver_library(header, "esso_io_1v8", "tt")
    library.cells[0].pins[2].timing[0].related_pin = "B"
    code, lines = opensta_read(write_library(tmp_path, library), CELLS["esso_io_1v8"])
    print("\n".join(messages(lines)))
    assert any("port B not found" in line for line in messages(lines))


def test_yosys_error_is_caught(header, tmp_path):
    print("detector: a pin of no known direction makes Yosys stop, and the error is found")
    library = driver_library(header, "esso_io_1v8", "tt")
    library.cells[0].pins[1].direction = "sideways"
    code, lines = yosys_read(write_library(tmp_path, library))
    print("\n".join(messages(lines)))
    assert code != 0
    assert any("direction for pin EN" in line for line in messages(lines))


def test_built_libraries_read_by_yosys():
    print(f"built libraries: Yosys reads every {BUILT}/*.lib")
    paths = sorted(BUILT.glob("*.lib"))
    assert paths, f"{BUILT} holds no library"
    for path in paths:
        code, lines = yosys_read(path)
        print(f"  {path.name}: exit {code}, {len(messages(lines))} messages")
        assert messages(lines) == [], path.name
        assert code == 0, path.name
