"""OpenSTA power of one driver, against hand calculations"""

import stat
from pathlib import Path

import pytest

from essotables.proof.sta import StaError, check, parse_report, report_power

CASES = Path(__file__).parent / "cases"
LIBRARIES = CASES / "liberty"
REPORTS = CASES / "sta"

# values written into the test libraries (pJ, pF, nW)
BASE = {"input": (0.004, 0.006), "output": (0.9, 1.1), "pad": 0.25,
        "leakage": {"!A&!EN": 2.0, "!A&EN": 3.0, "A&!EN": 5.0, "A&EN": 7.0}}
HIGH = {"input": (0.03, 0.05), "output": (4.0, 6.0), "pad": 0.6,
        "leakage": {"!A&!EN": 11.0, "!A&EN": 13.0, "A&!EN": 17.0, "A&EN": 19.0}}


def rate(interval_ns):
    return 1e9 / interval_ns


def mean(pair):
    return (pair[0] + pair[1]) / 2


def enabled_power(cell, load_pf, volts, interval_ns):
    internal = mean(cell["output"]) * 1e-12 * rate(interval_ns)
    switching = 0.5 * (load_pf + cell["pad"]) * 1e-12 * volts ** 2 * rate(interval_ns)
    # A spends half its time high, EN all of it
    leakage = 0.5 * (cell["leakage"]["!A&EN"] + cell["leakage"]["A&EN"]) * 1e-9
    return internal, switching, leakage


def hidden_power(cell, interval_ns):
    internal = mean(cell["input"]) * 1e-12 * rate(interval_ns)
    leakage = 0.5 * (cell["leakage"]["!A&!EN"] + cell["leakage"]["A&!EN"]) * 1e-9
    return internal, 0.0, leakage


def assert_power(power, internal, switching, leakage):
    print(f"  OpenSTA {power.internal:.6e} {power.switching:.6e} {power.leakage:.6e} W")
    print(f"  by hand {internal:.6e} {switching:.6e} {leakage:.6e} W")
    assert power.internal == pytest.approx(internal, rel=1e-6)
    assert power.switching == pytest.approx(switching, rel=1e-6, abs=1e-15)
    assert power.leakage == pytest.approx(leakage, rel=1e-6)
    assert power.total == pytest.approx(internal + switching + leakage, rel=1e-6)


# power by hand

def test_enabled():
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)
    assert_power(power, *enabled_power(BASE, 0.5, 1.8, 1.25))
    assert power.activities["A"].density == pytest.approx(8e8, rel=1e-5)
    assert power.activities["PAD"].density == pytest.approx(8e8, rel=1e-5)
    assert not power.notes


def test_hidden():
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, False)
    assert_power(power, *hidden_power(BASE, 1.25))
    assert power.pad_zeroed
    assert power.activities["PAD"].origin == "user"
    assert any("three_state" in note for note in power.notes)


@pytest.mark.parametrize("enabled", [True, False])
def test_3v3(enabled):
    power = report_power(LIBRARIES / "sta_io_3v3.lib", "esso_driver_3v3", 1.5, 5.0, 0.2, enabled)
    expected = enabled_power(HIGH, 1.5, 3.3, 5.0) if enabled else hidden_power(HIGH, 5.0)
    assert_power(power, *expected)


def test_hidden_interval():
    fast = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, False)
    slow = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 5.0, 0.1, False)
    print(f"  internal {fast.internal:.6e} W at 1.25 ns, {slow.internal:.6e} W at 5 ns")
    assert fast.internal == pytest.approx(4 * slow.internal, rel=1e-6)
    assert fast.leakage == pytest.approx(slow.leakage, rel=1e-6)


@pytest.mark.parametrize("order", [("esso_driver_1v8", "esso_driver_1v8_lvt"),
                                   ("esso_driver_1v8_lvt", "esso_driver_1v8")])
def test_cells_told_apart(order):
    # the lvt tables rise along slew and load, and are read at index points
    slew, load = 0.122474, 0.6
    lvt = {"input": (0.04, 0.06), "output": (3.3, 3.5), "pad": 0.4,
           "leakage": {"!A&!EN": 20.0, "!A&EN": 30.0, "A&!EN": 50.0, "A&EN": 70.0}}
    for cell in order:
        values = lvt if cell.endswith("lvt") else BASE
        print(f"  {cell}")
        power = report_power(LIBRARIES / "sta_io_1v8.lib", cell, load, 1.25, slew, True)
        assert_power(power, *enabled_power(values, load, 1.8, 1.25))
        power = report_power(LIBRARIES / "sta_io_1v8.lib", cell, load, 1.25, slew, False)
        assert_power(power, *hidden_power(values, 1.25))


# OpenSTA semantics the check relies on

def test_pad_when_not_honoured():
    # PAD's function holds A, so OpenSTA weights every A-related group equally whatever its when
    power = report_power(LIBRARIES / "sta_when.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)
    internal = (mean((0.9, 1.1)) + mean((2.9, 3.1))) / 2 * 1e-12 * rate(1.25)
    _, switching, leakage = enabled_power(BASE, 0.5, 1.8, 1.25)
    assert_power(power, internal, switching, leakage)


def test_cell_leakage_fills_missing_states():
    # the states listed cover half the time with EN low, and cell_leakage_power (7 nW) the rest
    power = report_power(LIBRARIES / "sta_leakage.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, False)
    assert_power(power, hidden_power(BASE, 1.25)[0], 0.0, (0.5 * 11.0 + 0.5 * 7.0) * 1e-9)
    power = report_power(LIBRARIES / "sta_leakage.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)
    assert power.leakage == pytest.approx((0.5 * 3.0 + 0.5 * 7.0) * 1e-9, rel=1e-6)


# density caps and settings

def test_pad_density_below_cap():
    # PAD's transition is 0.3 ns, so its density is capped at 1/0.3 ns
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 0.31, 0.1, True)
    assert power.activities["PAD"].density == pytest.approx(1e9 / 0.31, rel=1e-5)


def test_pad_density_past_cap():
    with pytest.raises(StaError, match="on PAD"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 0.29, 0.1, True)


def test_input_density_below_cap():
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 0.51, 0.5, False)
    assert power.activities["A"].density == pytest.approx(1e9 / 0.51, rel=1e-5)


def test_input_density_past_cap():
    with pytest.raises(StaError, match="on A"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 0.49, 0.5, False)


def test_zero_load():
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.0, 1.25, 0.1, True)
    assert_power(power, *enabled_power(BASE, 0.0, 1.8, 1.25))


def test_negative_load():
    with pytest.raises(StaError, match="LOAD_PF"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", -0.001, 1.25, 0.1, True)


# inputs that must fail

def test_missing_library():
    with pytest.raises(StaError, match="does not exist"):
        report_power(LIBRARIES / "sta_missing.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)


def test_garbled_library():
    with pytest.raises(StaError, match="syntax error") as error:
        report_power(LIBRARIES / "sta_garbled.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)
    print(f"  {error.value}")


def test_library_warning():
    with pytest.raises(StaError, match="Warning") as error:
        report_power(LIBRARIES / "sta_warning.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True)
    print(f"  {error.value}")


def test_unknown_cell():
    with pytest.raises(StaError, match="esso_driver_9 is not in") as error:
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_9", 0.5, 1.25, 0.1, True)
    print(f"  {error.value}")


def test_missing_tool():
    with pytest.raises(StaError, match="not on PATH"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable="nosta")


def test_tool_failure(tmp_path):
    tool = fake_tool(tmp_path, "exit 3")
    with pytest.raises(StaError, match="exited with 3"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable=tool)


def test_tool_hangs(tmp_path):
    tool = fake_tool(tmp_path, "exec sleep 20")
    with pytest.raises(StaError, match="did not finish"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable=tool,
                     timeout=0.5)


def test_tool_prints_nothing(tmp_path):
    tool = fake_tool(tmp_path, "exit 0")
    with pytest.raises(StaError, match="has no"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable=tool)


def test_tool_prints_a_report(tmp_path):
    tool = fake_tool(tmp_path, f"cat {REPORTS / 'enabled.out'}")
    power = report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable=tool)
    assert power.total == pytest.approx(1.772004995e-03, rel=1e-9)


def test_tool_writes_stderr(tmp_path):
    tool = fake_tool(tmp_path, f"cat {REPORTS / 'enabled.out'}\necho 'Segmentation fault' >&2")
    with pytest.raises(StaError, match="stderr"):
        report_power(LIBRARIES / "sta_io_1v8.lib", "esso_driver_1v8", 0.5, 1.25, 0.1, True, executable=tool)


def fake_tool(folder, body):
    path = folder / "sta"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# report parsing

def recorded(name):
    return (REPORTS / f"{name}.out").read_text()


@pytest.mark.parametrize("name, enabled", [("enabled", True), ("hidden", False)])
def test_recorded_report(name, enabled):
    power = parse_report(recorded(name))
    check(power, 1.25, enabled)
    print(f"  {name}: total {power.total:.6e} W")


@pytest.mark.parametrize("old, new", [
    ("internal_w 7.999999798e-04", "internal_w 7.999999798e-04x"),
    ("internal_w 7.999999798e-04", "internal_w nan"),
    ("internal_w 7.999999798e-04", "internal_w"),
    ("activity PAD 8.00000e+08 0.500 propagated", "activity PAD 8.00000e+08 0.500"),
    ("activity PAD", "activity PIN"),
    ("esso_power cell", "esso_powr cell"),
    ("esso_power end", "esso_power end now"),
    ("esso_power total_w 1.772004995e-03\n", ""),
    ("esso_power end\n", ""),
    ("esso_power end\n", "esso_power end\nPower report done\n"),
    ("esso_power end\n", "esso_power leakage_w 5.0e-09\nesso_power end\n"),
])
def test_garbled_report(old, new):
    text = recorded("enabled")
    assert old in text
    with pytest.raises(StaError) as error:
        parse_report(text.replace(old, new, 1))
    print(f"  {error.value}")


def test_total_disagrees():
    power = parse_report(recorded("enabled").replace("total_w 1.772004995e-03", "total_w 1.8e-03"))
    with pytest.raises(StaError, match="add to"):
        check(power, 1.25, True)


def test_enable_disagrees():
    power = parse_report(recorded("enabled"))
    with pytest.raises(StaError):
        check(power, 1.25, False)
