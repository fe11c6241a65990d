"""Transistor roles and the metered copy of a driver"""

import pytest

from essotables.engine.kit import ROOT, find_kit
from essotables.engine.pool import Point, batch_run
from essotables.measure.roles import ROLES, RoleError, find_roles, metered_netlist

CELLS = ("esso_driver_1v8", "esso_driver_1v8_lvt", "esso_driver_3v3")

# instance of each role in every committed driver
NAMES = {
    "pullup": "xmp",
    "pulldown": "xmn",
    "pullup_driver_p": "xpi2p",
    "pullup_driver_n": "xpi2n",
    "pulldown_driver_p": "xdi2p",
    "pulldown_driver_n": "xdi2n",
}

# rails of the metered copy's other devices
RAILS = {"VDD": "VDDP", "VSS": "VSSP"}

# a driver cut down to its roles and one inverter a gate, for the failing cases to break
SMALL = """* small driver
.subckt small_driver A EN PAD VDD VSS
xpi1p pu1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpi1n pu1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdi1p pd1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdi1n pd1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpi2p pug pu1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpi2n pug pu1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xdi2p pdg pd1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdi2n pdg pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xmp PAD pug VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=4
xmn PAD pdg VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2
.ends small_driver
"""

# broken drivers: what to replace in SMALL, with what, and what the error says
BROKEN = {
    "no pullup": ("xmp PAD", "* xmp PAD", "no pullups found"),
    "two pullups": ("xmn PAD", "xmp2 PAD pug VDD VDD sky130_fd_pr__pfet_01v8 w=7\nxmn PAD",
                    "2 pullups found.*xmp, xmp2"),
    "pullup driver missing": ("xpi2n pug", "* xpi2n pug", "pullup gate pug is driven by xpi2p,"),
    "drivers with different gates": ("xpi2n pug pu1", "xpi2n pug A", "different gates, pu1 at xpi2p and A at xpi2n"),
    "body off the rail": ("xdi2p pdg pd1 VDD VDD", "xdi2p pdg pd1 VDD VSS", "xdi2p has its body on VSS"),
    "wrong ports": ("A EN PAD VDD VSS", "A EN PAD VDD", "ports are A EN PAD VDD,"),
    "missing subckt": (".subckt small_driver", ".subckt other_driver", "has no .subckt small_driver"),
    "two subckts": (".ends small_driver\n", ".ends small_driver\n" + SMALL, "has 2 .subckt small_driver"),
    "too few nodes": ("xmn PAD pdg VSS VSS", "xmn PAD pdg VSS", "xmn gives PAD pdg VSS sky130_fd_pr__nfet_01v8 before"),
    "not a transistor": ("xmn PAD", "r1 PAD VSS 1e6\nxmn PAD", "'r1 PAD VSS 1e6' is not a transistor"),
    "model of no polarity": ("xpi1n pu1 A VSS VSS sky130_fd_pr__nfet_01v8", "xpi1n pu1 A VSS VSS inverter",
                             "the model inverter of xpi1n is neither"),
    "stray device on PAD": ("xmn PAD", "xesd PAD VSS VDD VSS sky130_fd_pr__nfet_01v8 w=1\nxmn PAD",
                            "PAD is on the channel of xesd besides"),
    "global ground": ("xdi1n pd1 EN VSS VSS", "xdi1n pd1 EN 0 VSS", "xdi1n is on the global ground 0"),
}


def netlist(cell: str) -> str:
    return (ROOT / "cells" / f"{cell}.spice").read_text()


def instances(text: str) -> dict[str, list[str]]:
    """Words of every one-line instance, by name"""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_drivers(cell):
    print(f"{cell}: six roles, their gates and inputs")
    roles = find_roles(netlist(cell), cell)
    assert roles.cell == cell
    assert {role: device.name for role, device in roles.devices.items()} == NAMES
    assert (roles.pullup_gate, roles.pulldown_gate, roles.pullup_input, roles.pulldown_input) == \
        ("pug", "pdg", "pu1", "pd1")
    for role in ROLES:
        device = roles.devices[role]
        rail = "VDD" if device.polarity == "p" else "VSS"
        assert (device.source, device.body) == (rail, rail), role
    assert len(roles.rest) == 14
    assert not {device.name for device in roles.rest} & set(NAMES.values())


def test_parameters_and_line():
    print("esso_driver_3v3: pullup model, parameters and a line on other nodes")
    pullup = find_roles(netlist("esso_driver_3v3"), "esso_driver_3v3").devices["pullup"]
    assert pullup.model == "sky130_fd_pr__pfet_g5v0d10v5"
    assert pullup.parameters == "w=10 l=0.5 m=36 ad=2.9 as=2.9 pd=20.58 ps=20.58"
    assert pullup.line("d", "g", "s", "b", name="xcopy") == \
        "xcopy d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=36 ad=2.9 as=2.9 pd=20.58 ps=20.58"


def test_drain_and_source_swapped():
    print("esso_driver_1v8: pullup and pulldown driver written source first")
    text = netlist("esso_driver_1v8").replace("xmp PAD pug VDD VDD", "xmp VDD pug PAD VDD")
    text = text.replace("xdi2n pdg pd1 VSS VSS", "xdi2n VSS pd1 pdg VSS")
    roles = find_roles(text, "esso_driver_1v8")
    assert {role: device.name for role, device in roles.devices.items()} == NAMES
    assert (roles.devices["pullup"].drain, roles.devices["pullup"].source) == ("PAD", "VDD")
    assert (roles.devices["pulldown_driver_n"].drain, roles.devices["pulldown_driver_n"].source) == ("pdg", "VSS")


def test_continuation_lines_and_case():
    print("small driver: continued lines, spaced parameters and upper case")
    text = SMALL.replace("A EN PAD VDD VSS", "A EN\n+ PAD VDD VSS")
    text = text.replace("xmp PAD pug VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=4",
                        "xmp PAD pug\n* gate of the pullup\n+ VDD VDD sky130_fd_pr__pfet_01v8\n+ w = 7 l=0.15 m=4")
    roles = find_roles(text, "small_driver")
    pullup = roles.devices["pullup"]
    assert (pullup.name, pullup.drain, pullup.gate, pullup.source, pullup.body) == ("xmp", "PAD", "pug", "VDD", "VDD")
    assert pullup.parameters == "w=7 l=0.15 m=4"
    upper = find_roles(SMALL.upper(), "small_driver")
    assert upper.devices["pullup_driver_n"].name == "XPI2N"
    assert upper.pulldown_input == "PD1"


@pytest.mark.parametrize("case", BROKEN)
def test_broken_driver(case):
    old, new, message = BROKEN[case]
    print(f"small driver, {case}: {message}")
    assert old in SMALL
    with pytest.raises(RoleError, match=f"^small_driver: .*{message}"):
        find_roles(SMALL.replace(old, new, 1), "small_driver")


@pytest.mark.parametrize("cell", CELLS)
def test_metered_rails(cell):
    print(f"{cell}: metered copy, the rest on VDDP and VSSP, the six unchanged")
    text = netlist(cell)
    metered = metered_netlist(text, cell)
    lines = metered.splitlines()
    assert lines[0] == f".subckt {cell}_metered A EN PAD VDD VSS VDDP VSSP"
    assert lines[-1] == f".ends {cell}_metered"
    assert metered.lower().count(".subckt") == 1
    before, after = instances(text), instances(metered)
    assert before.keys() == after.keys()
    for name, words in after.items():
        if name in NAMES.values():
            assert words == before[name]
            continue
        drain, gate, source, body = before[name][1:5]
        assert words[1:5] == [RAILS.get(drain, drain), gate, RAILS.get(source, source), RAILS.get(body, body)], name
        assert words[5:] == before[name][5:]


def test_metered_keeps_continued_roles_and_only_the_cell():
    print("small driver: a continued role line kept, a continued rest line moved, other subcircuits left out")
    text = SMALL.replace("xmn PAD pdg VSS VSS", "xmn PAD pdg\n+ VSS VSS")
    text = text.replace("xpi1n pu1 A VSS VSS", "xpi1n pu1 A\n+ VSS VSS")
    text = ".subckt other_driver A B\nxo A B VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends other_driver\n" + text
    metered = metered_netlist(text, "small_driver")
    assert "xmn PAD pdg\n+ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n" in metered
    assert "xpi1n pu1 A VSSP VSSP sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" in metered
    assert "other_driver" not in metered


def test_metered_port_already_taken():
    print("small driver: a node named VDDP is refused")
    with pytest.raises(RoleError, match="^small_driver: xpi1p is on node vddp"):
        metered_netlist(SMALL.replace("xpi1p pu1", "xpi1p vddp"), "small_driver")


def test_metered_driver_in_ngspice(tmp_path):
    print("esso_driver_1v8: metered copy at an operating point in ngspice -b, A and EN high")
    cell = "esso_driver_1v8"
    deck = "\n".join([
        f"* metered {cell} driving PAD high",
        f".lib {find_kit().model_library} tt",
        metered_netlist(netlist(cell), cell),
        "vvdd vdd 0 1.8",
        "vvss vss 0 0",
        "vvddp vdd vddp 0",
        "vvssp vssp vss 0",
        "va a 0 1.8",
        "ven en 0 1.8",
        f"xcell a en pad vdd vss vddp vssp {cell}_metered",
        ".end",
    ])
    found = batch_run(deck, Point((), "op", ("v(pad)", "vvddp#branch", "v(xcell.pu1)"), 1), tmp_path)
    pad, current, pullup_input = (float(found[name][0]) for name in ("v(pad)", "vvddp#branch", "v(xcell.pu1)"))
    print(f"  PAD {pad:.4f} V, pu1 {pullup_input:.4f} V, VDDP current {current:.3e} A")
    assert pad > 1.7
    assert abs(current) < 1e-6
