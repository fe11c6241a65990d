"""Written figures against hand calculations"""

import re

import numpy
import pytest

from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from essotables.characterise import LIBRARIES, SHAPE
from essotables.engine.decks import CELLS, group_deck, project_header, project_netlist
from essotables.engine.kit import ROOT, corner_by_name, find_kit, read_corners
from essotables.engine.pool import Job
from essotables.bench import MEASURED_FILE
from essotables.ibis.model import Model
from essotables.ibis.reader import read_ibs
from essotables.liberty import tables as liberty_tables
from essotables.liberty import writer as liberty_writer
from essotables.measure import edge, timing

# every part as measured, since the written file leaves out the 1.8 V drivers' models
MODELS = MEASURED_FILE

# gate oxide of the kit's 1.8 V pfet (toxe 4.23 nm) and an assumed |Vt| of the hvt pfet
OXIDE = 3.9 * 8.854e-12 / 4.23e-9
THRESHOLD = 0.6


def model(name: str) -> Model:
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing; run 'essotables build' first")
    return next(item for item in read_ibs(MODELS).models if item.name == name)


def test_rising_end_into_50_ohm_to_ground_from_the_pullup_rows():
    driver = model("esso_driver_1v8")
    vcc = driver.voltage_range[0]
    pullup = driver.tables["Pullup"]
    wave = next(item for item in driver.rising if item.v_fixture[0] == 0.0)

    # the pullup sources V / 50 at PAD voltage V, that is at table voltage u = Vcc - V; find the two rows
    # around that point, then solve the straight line between them
    rows = numpy.flatnonzero((pullup.voltage[:-1] >= 0) & (pullup.voltage[1:] <= vcc))
    for row in rows:
        u1, u2 = pullup.voltage[row], pullup.voltage[row + 1]
        i1, i2 = pullup.typ[row], pullup.typ[row + 1]
        if (-i1 - (vcc - u1) / 50) * (-i2 - (vcc - u2) / 50) <= 0:
            break
    else:
        pytest.fail("no pair of [Pullup] rows holds the operating point")
    slope = (i2 - i1) / (u2 - u1)
    # -(i1 + slope (Vcc - V - u1)) = V / 50
    hand = (-i1 - slope * (vcc - u1)) / (1 / 50 - slope)
    written = wave.table.typ[-1]
    swing = written - wave.table.typ[0]
    print(f"rows at {u1} V and {u2} V ({i1 * 1e3:.4f} and {i2 * 1e3:.4f} mA): {hand:.5f} V by hand, "
          f"{written:.5f} V written, {100 * abs(written - hand) / swing:.4f} % of the swing")
    assert abs(written - hand) <= 0.002 * swing


def test_open_load_rising_vdd_charge_from_c_comp_and_gate_charge(built_runs):
    cell = "esso_driver_1v8_lvt"
    corner = read_corners("esso_io_1v8")[0]
    driver = model(cell)
    text = (CELLS / f"{cell}.spice").read_text()

    def width(name: str) -> float:
        found = re.search(rf"^{name} .* w=(\S+) l=(\S+)(?: m=(\d+))?", text, re.MULTILINE)
        return float(found[1]) * int(found[3] or 1)

    # VDD supplies the charge of C_comp_pulldown over the swing, the inversion charge of the output pfet, and
    # the gate charge of the two pre-driver nodes that rise (pu1, pd1). Overlap and junction capacitance of
    # those nodes and the crowbar current are left out, so the estimate is a lower bound; they are taken to
    # add under half of it.
    pad = driver.c_comp_pulldown[0] * corner.vdd
    channel = OXIDE * width("xmp") * 1e-6 * 0.15e-6 * (corner.vdd - THRESHOLD)
    gates = OXIDE * 0.15e-6 * 1e-6 * sum(width(name) for name in ("xpi2p", "xpi2n", "xdi2p", "xdi2n")) * corner.vdd
    estimate = pad + channel + gates

    # read the edge as the build ran it
    cells = LIBRARIES["esso_io_1v8"]
    deck = group_deck("esso_io_1v8", corner, cells, project_header(find_kit(), corner), project_netlist(cells), SHAPE)
    point = edge.points(cells, corner, SHAPE)["edge.open.rising"]
    vectors = built_runs(Job("hand_charge", deck, {"edge.open.rising": point}))["edge.open.rising"]
    measured = edge.reduce(cell, corner, "open", "rising", vectors).charge("vdd")
    print(f"C_comp_pulldown x swing {pad * 1e15:.1f} fC, output pfet channel {channel * 1e15:.1f} fC, "
          f"pu1 and pd1 gates {gates * 1e15:.1f} fC: {estimate * 1e15:.1f} fC by hand, {measured * 1e15:.1f} fC "
          f"simulated ({100 * (measured / estimate - 1):+.1f} %)")
    assert estimate <= measured <= 1.5 * estimate


# written Liberty and IBIS of the same build
LIBERTY = ROOT / "build" / "lib" / "esso_io_1v8__tt_025C_1v80.lib"
BUILT_MODELS = MEASURED_FILE

# bound of the energy check against the written tables
ENERGY_BOUND = 0.01

# Subthreshold estimate of an off nfet_01v8, from the kit's tt bin at 5 um by 0.15 um: toxe 4.148 nm, and
# vth0 with its length, width and area terms (0.45 V). The slope factor and the mobility are assumed, and
# DIBL is left out, so the estimate holds to about a decade.
NFET_OXIDE = 3.9 * 8.854e-12 / 4.148e-9
NFET_THRESHOLD = 0.45
SLOPE = 1.5
MOBILITY = 0.03
LEAKAGE_FACTOR = 10.0


def written_cell(cell: str):
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run 'essotables build' first")
    return select_cell(parse_liberty(LIBERTY.read_text()), cell)


def named(group, attribute: str) -> str:
    return str(group[attribute]).strip('"')


def written_leakage(cell_group) -> dict[str, float]:
    """Leakage of each state, in W"""
    return {named(group, "when"): float(group["value"]) * 1e-9 for group in cell_group.get_groups("leakage_power")}


def library_run(built_runs, library: str, corner, name: str, point) -> dict:
    """One point on the build's deck of a library, as the build ran it"""
    cells = LIBRARIES[library]
    deck = group_deck(library, corner, cells, project_header(find_kit(), corner), project_netlist(cells), SHAPE)
    return built_runs(Job(name, deck, {name: point}))[name]


def test_rise_plus_fall_internal_energy_from_the_vdd_charge(built_runs):
    cell, library = "esso_driver_1v8", "esso_io_1v8"
    corner = corner_by_name("tt", library)
    vcc = corner.vdd
    i, j = 2, 2
    grid = liberty_tables.plan(liberty_writer.kit_header())
    slew, load = grid.slews[i], grid.loads[j]
    assert (slew, load) == (pytest.approx(0.0531329e-9), pytest.approx(0.1e-12))

    # written PAD capacitance, index, energy and leakage
    cell_group = written_cell(cell)
    pad = select_pin(cell_group, "PAD")
    c_pad = float(pad["capacitance"]) * 1e-12
    power = next(group for group in pad.get_groups("internal_power") if named(group, "related_pin") == "A")
    assert named(power, "when") == "EN"
    rise_table, fall_table = power.get_group("rise_power"), power.get_group("fall_power")
    assert float(rise_table.get_array("index_1")[0, i]) == pytest.approx(slew * 1e9, rel=1e-7)
    index = float(rise_table.get_array("index_2")[0, j]) * 1e-12
    written_rise = float(rise_table.get_array("values")[i, j]) * 1e-12
    written_fall = float(fall_table.get_array("values")[i, j]) * 1e-12
    leakage = written_leakage(cell_group)

    # split of C_PAD between the rails, from the IBIS file of the same build
    if not BUILT_MODELS.is_file():
        pytest.fail(f"{BUILT_MODELS} is missing; run 'essotables build' first")
    driver = next(item for item in read_ibs(BUILT_MODELS).models if item.name == cell)
    pullup, pulldown = driver.c_comp_pullup[0], driver.c_comp_pulldown[0]

    # read the build's data run: A rises at the first edge and falls at the second
    data = timing.DataRun(slew, load, grid.ramp(slew))
    vectors = library_run(built_runs, library, corner, "hand_energy", data.point(LIBRARIES[library], corner))
    time = numpy.real(vectors["time"])
    current = numpy.real(vectors[f"v{cell}_vdd#branch"])

    def charge(start: float, end: float) -> float:
        inside = (time > start) & (time < end)
        axis = numpy.concatenate([[start], time[inside], [end]])
        samples = numpy.concatenate([[numpy.interp(start, time, current)], current[inside],
                                     [numpy.interp(end, time, current)]])
        return float(numpy.sum(numpy.diff(axis) * (samples[1:] + samples[:-1]) / 2))

    first, second = data.edges
    rise_charge, fall_charge = charge(first, second), charge(second, data.stop)
    leak = (leakage["A&EN"] + leakage["!A&EN"]) / 2
    leaked_rise, leaked_fall = leak * (second - first), leak * (data.stop - second)

    # over the cycle, OpenSTA books (C_load + C_PAD) Vcc^2 as switching energy
    hand = vcc * (rise_charge + fall_charge) - index * vcc ** 2 - leaked_rise - leaked_fall
    written = written_rise + written_fall
    error = written / hand - 1
    print(f"VDD charge {rise_charge * 1e12:.5f} pC rising, {fall_charge * 1e12:.5f} pC falling; index "
          f"{index * 1e12:.6f} pF = {load * 1e12:.3f} pF + C_PAD {c_pad * 1e12:.6f} pF; leakage "
          f"{(leaked_rise + leaked_fall) * 1e15:.2e} fJ")
    print(f"rise + fall: {hand * 1e12:.6f} pJ by hand, {written * 1e12:.6f} pJ written ({100 * error:+.4f} %)")
    assert index == pytest.approx(load + c_pad, rel=1e-7)
    assert abs(error) <= ENERGY_BOUND

    # each edge, with the load's part split as the design states it
    hand_rise = vcc * rise_charge - (load + pulldown) * vcc ** 2 - leaked_rise
    hand_fall = vcc * fall_charge - pullup * vcc ** 2 - leaked_fall
    print(f"C_comp_pullup {pullup * 1e15:.3f} fF, C_comp_pulldown {pulldown * 1e15:.3f} fF "
          f"(sum {100 * ((pullup + pulldown) / c_pad - 1):+.3f} % of C_PAD)")
    print(f"rise: {hand_rise * 1e12:.6f} pJ by hand, {written_rise * 1e12:.6f} pJ written "
          f"({100 * (written_rise / hand_rise - 1):+.4f} %)")
    print(f"fall: {hand_fall * 1e12:.6f} pJ by hand, {written_fall * 1e12:.6f} pJ written "
          f"({100 * (written_fall / hand_fall - 1):+.4f} %)")
    assert abs(written_rise / hand_rise - 1) <= ENERGY_BOUND
    assert abs(written_fall / hand_fall - 1) <= ENERGY_BOUND

    # what the mistakes this check is meant to catch would give
    slips = {
        "switching share of 0.5 (C_load + C_PAD) Vcc^2 a cycle": (written, hand + 0.5 * index * vcc ** 2),
        "switching share of 2 (C_load + C_PAD) Vcc^2 a cycle": (written, hand - index * vcc ** 2),
        "internal energy doubled": (written, 2 * hand),
        "internal energy halved": (written, hand / 2),
        "rise written as fall": (written_rise, hand_fall),
        "fall written as rise": (written_fall, hand_rise),
    }
    for name, (value, slipped) in slips.items():
        print(f"  {name}: {slipped * 1e12:.6f} pJ by hand against {value * 1e12:.6f} pJ "
              f"({100 * (value / slipped - 1):+.2f} %)")
        assert abs(value / slipped - 1) > ENERGY_BOUND


def test_leakage_with_a_and_en_high_from_an_operating_point(built_runs):
    cell, library = "esso_driver_1v8", "esso_io_1v8"
    corner = corner_by_name("tt", library)
    vcc = corner.vdd
    written = written_leakage(written_cell(cell))["A&EN"]

    # read the build's operating point with A and EN high
    vectors = library_run(built_runs, library, corner, "hand_leakage",
                          timing.leakage_point(LIBRARIES[library], corner, 1, 1))
    currents = {terminal: float(numpy.real(vectors[f"v{cell}_{terminal}#branch"][0]))
                for terminal in ("vdd", "a", "en")}
    hand = vcc * currents["vdd"] + vcc * (currents["a"] + currents["en"])
    print(f"VDD {currents['vdd'] * 1e9:.6f} nA, A {currents['a']:.3e} A, EN {currents['en']:.3e} A at {vcc} V: "
          f"{hand * 1e9:.6f} nW by hand, {written * 1e9:.6f} nW written")
    print(f"  the same power written in W would read {hand:.3e} in the library's nW")
    assert hand > 0
    assert written == pytest.approx(hand, rel=1e-3)

    # PAD is high, so the output nfet and the two first-stage nfets whose outputs are high hold Vcc off
    text = (CELLS / f"{cell}.spice").read_text()
    width = 0.0
    for name in ("xmn", "xpi1n", "xdi1n"):
        found = re.search(rf"^{name} \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8 w=(\S+) l=0.15(?: m=(\d+))?", text,
                          re.MULTILINE)
        assert found, f"{name} is not a 0.15 um nfet_01v8 in {cell}"
        width += float(found[1]) * int(found[2] or 1) * 1e-6
    thermal = 1.380649e-23 * (corner.temp + 273.15) / 1.602176634e-19
    off = (MOBILITY * NFET_OXIDE * width / 0.15e-6 * (SLOPE - 1) * thermal ** 2
           * numpy.exp(-NFET_THRESHOLD / (SLOPE * thermal)) * (1 - numpy.exp(-vcc / thermal)))
    estimate = vcc * off
    print(f"off nfets {width * 1e6:.1f} um at Vds {vcc} V: {off * 1e9:.4f} nA, {estimate * 1e9:.4f} nW estimated, "
          f"and the written figure is {written / estimate:.3g} times that")
    assert estimate / LEAKAGE_FACTOR <= written <= estimate * LEAKAGE_FACTOR
