"""OpenSTA power of the kit sample, against hand calculations"""

import numpy
import pytest

from essotables import cli
from essotables.engine.kit import ROOT
from essotables.liberty import sample as liberty_sample
from essotables.liberty import writer as liberty_writer
from essotables.measure.sample import SampleError
from essotables.proof.sta import Pins, StaError, check, parse_report, report_power

REPORTS = ROOT / "tests" / "cases" / "sta"
LIBRARY = ROOT / "build" / "lib" / "esso_hd_sample__tt_025C_1v80.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"
EBUFN = "sky130_fd_sc_hd__ebufn_1"

# the power check's point: ns, pF, V, and transitions per second
SLEW, LOAD, VOLTS, INTERVAL = 0.1, 0.01, 1.8, 1.25
DENSITY = 1e9 / INTERVAL

NAND2_PINS = Pins("A", (("B", 1),), "Y", False)
EBUFN_HIDDEN = Pins("A", (("TE_B", 1),), "Z", True)


def built():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; the sample library must be built first")
    return liberty_writer.read(LIBRARY)


def cell_group(library, name):
    groups = library.get_groups("cell", name)
    assert len(groups) == 1
    return groups[0]


def power_group(pin, related=None, when=None):
    found = [group for group in pin.get_groups("internal_power")
             if (liberty_writer.text(group.get("related_pin")) if group.get("related_pin") else None) == related
             and (liberty_writer.text(group.get("when")) if group.get("when") else None) == when]
    assert len(found) == 1
    return found[0]


def lookup(table, slew, load=None):
    """Linear along load, then along slew, inside the grid"""
    slews = numpy.asarray(table.get_array("index_1"), dtype=float).ravel()
    values = numpy.asarray(table.get_array("values"), dtype=float)
    assert slews[0] <= slew <= slews[-1]
    if load is None:
        return float(numpy.interp(slew, slews, values.ravel()))
    loads = numpy.asarray(table.get_array("index_2"), dtype=float).ravel()
    assert loads[0] <= load <= loads[-1]
    rows = [numpy.interp(load, loads, row) for row in values]
    return float(numpy.interp(slew, slews, rows))


def leakage(cell, when):
    found = [group for group in cell.get_groups("leakage_power") if liberty_writer.text(group.get("when")) == when]
    assert len(found) == 1
    return float(liberty_writer.text(found[0].get("value"))) * 1e-9


def assert_power(power, internal, switching, leak):
    print(f"  OpenSTA {power.internal:.6e} {power.switching:.6e} {power.leakage:.6e} W")
    print(f"  by hand {internal:.6e} {switching:.6e} {leak:.6e} W")
    assert power.internal == pytest.approx(internal, rel=1e-4)
    assert power.switching == pytest.approx(switching, rel=1e-4, abs=1e-15)
    assert power.leakage == pytest.approx(leak, rel=1e-4)
    assert power.total == pytest.approx(internal + switching + leak, rel=1e-4)


# power by hand from the written library

def test_nand2_by_hand():
    library = built()
    cell = cell_group(library, NAND2)
    pin = cell.get_groups("pin", "Y")[0]
    group = power_group(pin, related="A")
    rise = lookup(group.get_groups("rise_power")[0], SLEW, LOAD)
    fall = lookup(group.get_groups("fall_power")[0], SLEW, LOAD)
    print(f"  A to Y: rise_power {rise:.6g} pJ, fall_power {fall:.6g} pJ")

    # Y toggles with A, B held high, and A spends half its time high
    internal = 0.5 * (rise + fall) * 1e-12 * DENSITY
    switching = 0.5 * LOAD * 1e-12 * VOLTS ** 2 * DENSITY
    leak = 0.5 * (leakage(cell, "!A&B") + leakage(cell, "A&B"))
    power = report_power(LIBRARY, NAND2, LOAD, INTERVAL, SLEW, True, pins=NAND2_PINS)
    assert_power(power, internal, switching, leak)


def test_ebufn_hidden_by_hand():
    library = built()
    cell = cell_group(library, EBUFN)
    group = power_group(cell.get_groups("pin", "A")[0], when="TE_B")
    rise = lookup(group.get_groups("rise_power")[0], SLEW)
    fall = lookup(group.get_groups("fall_power")[0], SLEW)
    print(f"  A with TE_B high: rise_power {rise:.6g} pJ, fall_power {fall:.6g} pJ")

    # Z's activity is zeroed, so only A's own group and the TE_B-high leakage remain
    internal = 0.5 * (rise + fall) * 1e-12 * DENSITY
    leak = 0.5 * (leakage(cell, "!A&TE_B") + leakage(cell, "A&TE_B"))
    power = report_power(LIBRARY, EBUFN, LOAD, INTERVAL, SLEW, False, pins=EBUFN_HIDDEN)
    assert_power(power, internal, 0.0, leak)
    assert power.zeroed("Z")


def test_one_input_cell():
    built()
    pins = Pins("A", (), "Y", False)
    power = report_power(LIBRARY, "sky130_fd_sc_hd__inv_1", LOAD, INTERVAL, SLEW, True, pins=pins)
    print(f"  inv_1 total {power.total:.6e} W")
    assert power.activities["Y"].density == pytest.approx(DENSITY, rel=1e-5)


def test_enabled_disagrees_with_pins():
    with pytest.raises(StaError, match="must zero it"):
        report_power(LIBRARY, NAND2, LOAD, INTERVAL, SLEW, False, pins=NAND2_PINS)


# report parsing

def recorded(name):
    return (REPORTS / f"{name}.out").read_text()


@pytest.mark.parametrize("name, pins", [("nand2", NAND2_PINS), ("ebufn_hidden", EBUFN_HIDDEN)])
def test_recorded_report(name, pins):
    power = parse_report(recorded(name), pins.names)
    check(power, INTERVAL, not pins.zeroed, pins)
    print(f"  {name}: total {power.total:.6e} W")


@pytest.mark.parametrize("old, new", [
    ("esso_power activity B 0.00000e+00 1.000 propagated\n", ""),
    ("activity B", "activity EN"),
    ("activity Y 8.00000e+08", "activity Y 8.0000x0e+08"),
    ("internal_w 3.023571253e-06", "internal_w inf"),
    ("esso_power slew_ns 0.1\n", ""),
    ("esso_power end\n", ""),
    ("esso_power end\n", "esso_power end\nesso_power activity B 0.00000e+00 1.000 propagated\n"),
])
def test_garbled_report(old, new):
    text = recorded("nand2")
    assert old in text
    with pytest.raises(StaError) as error:
        parse_report(text.replace(old, new, 1), NAND2_PINS.names)
    print(f"  {error.value}")


def test_driver_pins_refused():
    with pytest.raises(StaError, match="cannot be parsed"):
        parse_report(recorded("nand2"))


@pytest.mark.parametrize("pins, match", [
    (Pins("A", (("B", 0),), "Y", False), "duty"),
    (Pins("B", (("A", 1),), "Y", False), "on B"),
    (Pins("A", (("B", 1),), "Y", True), "on Y"),
])
def test_activity_disagrees(pins, match):
    power = parse_report(recorded("nand2"), NAND2_PINS.names)
    with pytest.raises(StaError, match=match) as error:
        check(power, INTERVAL, not pins.zeroed, pins)
    print(f"  {error.value}")


def test_hidden_checked_as_enabled():
    power = parse_report(recorded("ebufn_hidden"), EBUFN_HIDDEN.names)
    with pytest.raises(StaError, match="on Z"):
        check(power, INTERVAL, True, Pins("A", (("TE_B", 1),), "Z", False))


# output swing of the toggle run

# the limits are 0.18 V and 1.62 V at 1.8 V
@pytest.mark.parametrize("low, high", [(0.179, 1.8), (0.0, 1.621)])
def test_swing(low, high):
    liberty_sample.check_swing(numpy.array([high, low, high]), VOLTS, "swing")


@pytest.mark.parametrize("low, high", [(0.181, 1.8), (0.0, 1.619)])
def test_swing_short(low, high):
    with pytest.raises(SampleError, match="moved only") as error:
        liberty_sample.check_swing(numpy.array([high, low, high]), VOLTS, "swing")
    print(f"  {error.value}")


def test_swing_empty():
    with pytest.raises(SampleError, match="no time points"):
        liberty_sample.check_swing(numpy.array([]), VOLTS, "swing")


# the bench with its library missing

def test_missing_corner_library(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "LIBERTY_DIR", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    assert cli.main(["bench", "power", "--cell", NAND2]) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}")
    assert "esso_hd_sample__tt_025C_1v80.lib is missing" in message
