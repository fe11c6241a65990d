"""Written libraries of the build"""

import pytest
from liberty.parser import parse_liberty

from essotables.characterise import LIBRARIES
from essotables.engine.kit import ROOT, read_corners
from essotables.liberty import tables as liberty_tables
from essotables.liberty import writer as liberty_writer

BUILT = ROOT / "build" / "lib"
LIBRARY_FILES = [(library, corner.name) for library in LIBRARIES for corner in read_corners(library)]


def read(library: str, corner: str):
    path = BUILT / f"{library}__{corner}.lib"
    assert path.is_file(), f"{path} is missing; run 'essotables build' first"
    return parse_liberty(path.read_text())


def pin(cell, name: str):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


def pad_tables(cell):
    pad = pin(cell, "PAD")
    for timing in pad.get_groups("timing"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for table in timing.get_groups(name):
                if table.args[0] != "scalar":
                    yield f"{timing['related_pin']} {timing['timing_type']} {name}", table
    for power in pad.get_groups("internal_power"):
        for name in ("rise_power", "fall_power"):
            for table in power.get_groups(name):
                if len(table.get_array("index_1")) and table.get("index_2") is not None:
                    yield f"{power['related_pin']} {power.get('when')} {name}", table


@pytest.mark.parametrize("library, corner", LIBRARY_FILES)
def test_load_axis_runs_from_the_pad_to_ten_picofarads(library, corner):
    found = read(library, corner)
    for cell in found.get_groups("cell"):
        pad = pin(cell, "PAD")
        own = float(pad["capacitance"])
        last = float(pad["max_capacitance"])
        for name, table in pad_tables(cell):
            index = [float(value) for value in table.get_array("index_2")[0]]
            external = [value - own for value in index]
            print(f"{cell.args[0]} {corner} {name}: {index[0]:.5f} to {index[-1]:.4f} pF, PAD {own:.5f} pF")
            assert len(index) >= 7
            assert external == pytest.approx([load * 1e12 for load in liberty_tables.LOADS], rel=1e-6, abs=1e-7)
            assert own < index[0] < own + 0.01
            assert 9.9 < index[-1] < 10.2
            assert index[-1] == pytest.approx(last, rel=1e-7)


@pytest.mark.parametrize("library, corner", LIBRARY_FILES)
def test_slew_axis_is_the_kits_with_the_added_points(library, corner):
    slews = sorted(set(liberty_writer.kit_header().slew_index) | {value * 1e9 for value in liberty_tables.ADDED_SLEWS})
    assert len(slews) == 8
    for cell in read(library, corner).get_groups("cell"):
        for name, table in pad_tables(cell):
            assert [float(value) for value in table.get_array("index_1")[0]] == pytest.approx(slews, rel=1e-7), name


@pytest.mark.parametrize("library, corner", LIBRARY_FILES)
def test_every_signal_pin_names_its_supplies(library, corner):
    for cell in read(library, corner).get_groups("cell"):
        kinds = {group.args[0]: group["pg_type"] for group in cell.get_groups("pg_pin")}
        assert kinds == {"VDD": "primary_power", "VSS": "primary_ground"}
        for group in cell.get_groups("pin"):
            assert (group["related_power_pin"], group["related_ground_pin"]) == ("VDD", "VSS"), group.args[0]
        assert pin(cell, "PAD")["three_state"] == "!EN"
        states = sorted(str(group["when"]).strip('"') for group in cell.get_groups("leakage_power"))
        assert states == sorted(liberty_tables.STATES.values())


@pytest.mark.parametrize("library, corner", LIBRARY_FILES)
def test_hidden_energy_is_shared_by_both_edges(library, corner):
    for cell in read(library, corner).get_groups("cell"):
        hidden, = pin(cell, "A").get_groups("internal_power")
        assert hidden["when"] == "!EN"
        rise = hidden.get_groups("rise_power")[0].get_array("values")
        fall = hidden.get_groups("fall_power")[0].get_array("values")
        print(f"{cell.args[0]} {corner}: hidden energy per edge {rise.ravel()} pJ")
        assert (rise == fall).all()
