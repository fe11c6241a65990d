"""CharLib benchmark's measurement code"""

import importlib.util

import numpy
import pytest

from essotables.engine.kit import ROOT

_spec = importlib.util.spec_from_file_location("charlib_bench", ROOT / "scripts" / "charlib_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# 3 x 3 kit table in ns over ns and pF, corners 1, 4, 6 and 13
SLEWS = [0.1, 0.2, 0.5]
LOADS = [0.001, 0.004, 0.01]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 7.0, 5.0],
    [6.0, 8.0, 13.0],
]

HEADER = """library ("kit") {
    lu_table_template ("del_3_3") {
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
"""


def table(name: str, scale: float, values=None) -> str:
    rows = values if values is not None else [", ".join(f"{value * scale:g}" for value in row) for row in VALUES]
    quoted = ", ".join(f'"{row}"' for row in rows)
    return (f'{name} ("del_3_3") {{ index_1 ("{", ".join(map(str, SLEWS))}"); '
            f'index_2 ("{", ".join(map(str, LOADS))}"); values ({quoted}); }}\n')


def scale_of(key: str) -> float:
    return 1.0 + bench.KEYS.index(key)


def write_kit(path, cell=bench.CELL, leave_out=(), garble=()):
    """A kit library with every table of the cell, each table VALUES times its own scale"""
    timings = []
    for pin in bench.INPUTS:
        tables = ""
        for name in bench.TABLES:
            key = f"{pin}:{name}"
            if key in leave_out:
                continue
            tables += table(name, scale_of(key), ["0.1, 0.2", "0.3, zz", "1, 2"] if key in garble else None)
        timings.append(f'timing () {{ related_pin : "{pin}"; timing_type : "combinational"; {tables} }}\n')
    path.write_text(HEADER + f'cell ("{cell}") {{ pin ("Y") {{ direction : "output"; {"".join(timings)} }} }}\n}}\n')
    return path


def test_median_error_takes_the_middle_value_in_either_order():
    print("median: odd and even counts, in two unsorted orders")
    # errors of 3, 10 and 1 %, the middle one of the list differing from the median in both orders
    kit = [100.0, 100.0, 100.0]
    assert bench.median_error([97.0, 110.0, 101.0], kit) == pytest.approx(3.0)
    assert bench.median_error([110.0, 101.0, 97.0], kit) == pytest.approx(3.0)

    # errors of 1, 8, 2 and 4 %, median 3, the middle pair averaging 5 in both orders
    assert bench.median_error([101.0, 54.0, 204.0, 104.0], [100.0, 50.0, 200.0, 100.0]) == pytest.approx(3.0)
    assert bench.median_error([104.0, 204.0, 54.0, 101.0], [100.0, 200.0, 50.0, 100.0]) == pytest.approx(3.0)


def test_kit_table_is_exact_on_the_grid(tmp_path):
    print("kit table: a grid point, and each arc's own table")
    kit = bench.kit_tables(write_kit(tmp_path / "kit.lib"))
    assert kit["A:cell_rise"](0.2e-9, 0.004e-12) == pytest.approx(7e-9, rel=1e-12)
    assert kit["B:fall_transition"](0.5e-9, 0.01e-12) == pytest.approx(13e-9 * scale_of("B:fall_transition"),
                                                                         rel=1e-12)


def test_kit_table_is_bilinear_off_the_grid(tmp_path):
    print("kit table: off the grid in both axes, first and last intervals")
    kit = bench.kit_tables(write_kit(tmp_path / "kit.lib"))["A:cell_rise"]

    # first interval, fractions 1/4 along the slew and 1/3 along the load
    expected = 0.75 * (2 / 3) * 1 + 0.75 * (1 / 3) * 2 + 0.25 * (2 / 3) * 3 + 0.25 * (1 / 3) * 7
    assert kit(0.125e-9, 0.002e-12) == pytest.approx(expected * 1e-9, rel=1e-12)

    # last interval, fractions 2/3 along both
    expected = (1 / 9) * 7 + (2 / 9) * 5 + (2 / 9) * 8 + (4 / 9) * 13
    assert kit(0.4e-9, 0.008e-12) == pytest.approx(expected * 1e-9, rel=1e-12)


def test_errors_against_the_kit(tmp_path):
    print("errors: a tool 10 % above the kit on a 2 x 2 grid")
    kit = bench.kit_tables(write_kit(tmp_path / "kit.lib"))
    slews, loads = (0.1e-9, 0.3e-9), (0.002e-12, 0.01e-12)
    grid = numpy.meshgrid(slews, loads, indexing="ij")
    tables = {key: 1.1 * kit[key](*grid) for key in bench.KEYS}
    found = bench.errors(bench.checked("tool", tables, slews, loads), kit, slews, loads)
    assert set(found) == {*bench.KEYS, "delays", "slews"}
    assert all(value == pytest.approx(10.0) for value in found.values())


@pytest.mark.parametrize("change, message", [
    ({"leave_out": ("B:rise_transition",)}, "B:rise_transition"),
    ({"garble": ("A:cell_fall",)}, "A:cell_fall"),
    ({"cell": "sky130_fd_sc_hd__nor2_1"}, "0 cells named"),
])
def test_missing_or_garbled_kit_table_fails(tmp_path, change, message):
    print(f"kit table: {message}")
    with pytest.raises(bench.BenchError, match=message):
        bench.kit_tables(write_kit(tmp_path / "kit.lib", **change))


def test_missing_kit_library_fails(tmp_path):
    print("kit table: no file")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.kit_tables(tmp_path / "absent.lib")


def test_zero_kit_value_fails():
    print("errors: a zero in the kit")
    with pytest.raises(bench.BenchError, match="zero"):
        bench.median_error([1.0, 2.0], [1.0, 0.0])


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("B:cell_rise"), "gave no B:cell_rise"),
    (lambda tables: tables.update({"A:cell_fall": numpy.ones((2, 3))}), "shape"),
    (lambda tables: tables.update({"A:fall_transition": [[1.0, numpy.nan], [1.0, 1.0]]}), "not finite"),
    (lambda tables: tables.update({"B:rise_transition": [["1", "x"], ["1", "1"]]}), "not numeric"),
])
def test_missing_or_garbled_tool_output_fails(change, message):
    print(f"tool output: {message}")
    tables = {key: numpy.ones((2, 2)) for key in bench.KEYS}
    change(tables)
    with pytest.raises(bench.BenchError, match=message):
        bench.checked("tool", tables, (1e-10, 2e-10), (1e-15, 2e-15))


def test_tied_wrapper_and_tally(tmp_path):
    print("CharLib set-up: the tied wrapper and the deck count")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {bench.CELL} A B VGND VNB VPB VPWR Y\n.ends\n")
    lines = bench.tied_netlist(netlist).splitlines()
    assert lines[0] == f".subckt {bench.CELL}_tied A B VGND VPWR Y"
    assert lines[1] == f"xcell A B VGND VGND VPWR VPWR Y {bench.CELL}"

    library = tmp_path / "models.spice"
    tally = bench.Tally(library)
    tally.hand(f"title\n.lib {library} tt\n.include {netlist}\n")
    tally.hand(f"title\n.include {netlist}\n")
    assert (tally.runs, tally.loads) == (2, 1)

    netlist.write_text(f".subckt {bench.CELL} A B VGND VPWR Y\n.ends\n")
    with pytest.raises(bench.BenchError, match="VPB"):
        bench.tied_netlist(netlist)
