"""Kit sample measurement and library"""

from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from essotables.engine.kit import Corner
from essotables.liberty import sample as liberty_sample
from essotables.liberty import writer as liberty_writer
from essotables.measure import sample
from essotables.measure.sample import SampleError

CASES = Path(__file__).parent / "cases" / "sample"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def nand2() -> sample.Cell:
    return sample.read_cell("sky130_fd_sc_hd__nand2_1", CASES / "nand2_good.spice")


# cell kinds and ports

def test_kinds_of_the_sample():
    print("reading the kind of every sample cell")
    assert sample.kind_of("sky130_fd_sc_hd__inv_4").function == "!A"
    assert sample.kind_of("sky130_fd_sc_hd__ebufn_1").enable == "TE_B"
    with pytest.raises(SampleError, match="not a kit cell"):
        sample.kind_of("nokit__inv_1")
    with pytest.raises(SampleError, match="not a kit cell"):
        sample.kind_of("sky130_fd_sc_hd__dfxtp_1")


def test_side_states_that_sensitise_an_input():
    print("finding the one side state of each data arc")
    assert [(arc.pin, arc.side) for arc in nand2().arcs] == [("A", {"B": 1}), ("B", {"A": 1})]
    nor2 = sample.Cell("sky130_fd_sc_hd__nor2_1", sample.KINDS["nor2"], ())
    assert [arc.side for arc in nor2.arcs] == [{"B": 0}, {"A": 0}]
    ebufn = sample.Cell("sky130_fd_sc_hd__ebufn_1", sample.KINDS["ebufn"], ())
    assert [(arc.kind, arc.side) for arc in ebufn.arcs] == [
        ("data", {"TE_B": 0}), ("enable", {"A": 0}), ("enable", {"A": 1}), ("disable", {"A": 0}),
        ("disable", {"A": 1})]

    # an exclusive or lets A through in both states of B, so it has no single side state
    xor = sample.Kind(("A", "B"), "Y", "A^B", lambda s: s["A"] != s["B"])
    with pytest.raises(SampleError, match="2 states"):
        sample._sensitising(xor, "A")


def test_output_sense_of_each_arc():
    print("checking the output's sense of inverting and non-inverting arcs")
    inv = sample.Cell("sky130_fd_sc_hd__inv_1", sample.KINDS["inv"], ())
    buf = sample.Cell("sky130_fd_sc_hd__buf_2", sample.KINDS["buf"], ())
    assert inv.arcs[0].rising_output(inv, True) is False
    assert buf.arcs[0].rising_output(buf, True) is True
    ebufn = sample.Cell("sky130_fd_sc_hd__ebufn_1", sample.KINDS["ebufn"], ())
    assert [arc.rising_output(ebufn, False) for arc in ebufn.arcs[1:3]] == [False, True]


def test_ports_read_from_the_netlist(tmp_path):
    print("reading ports, through an include, and refusing a missing port or subcircuit")
    assert nand2().ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f"* the cells of a bench\n.include {CASES / 'nand2_good.spice'}\n")
    wrapped = sample.read_cell("sky130_fd_sc_hd__nand2_1", wrapper)
    assert wrapped.ports == nand2().ports
    with pytest.raises(SampleError, match="not A B"):
        sample.read_cell("sky130_fd_sc_hd__nand2_1", CASES / "nand2_missing_port.spice")
    with pytest.raises(SampleError, match="no subcircuit"):
        sample.read_cell("sky130_fd_sc_hd__nor2_1", CASES / "nand2_good.spice")
    with pytest.raises(SampleError, match="cannot read"):
        sample.read_cell("sky130_fd_sc_hd__nand2_1", CASES / "absent.spice")


def test_leakage_states_and_their_conditions():
    print("listing every input state with its Liberty condition")
    cell = nand2()
    assert [cell.when(state) for state in cell.states] == ["!A&!B", "!A&B", "A&!B", "A&B"]


# stimulus

def test_every_run_takes_the_same_largest_step():
    print("a slow run at a large load and a fast one at the least take the same 5 ps step")
    cell = nand2()
    for ramp, load, transition in ((2.5e-9, 0.14e-12, 1.5e-9), (16.7e-12, 0.5e-15, 20e-12)):
        timed = sample.Timed(cell.arcs[0], ramp, load, transition)
        point = sample.timing_point([cell], {cell.name: timed}, TT, timed.stop)
        words = point.analysis.split()
        assert float(words[1]) == float(words[4]) == 5e-12


def test_stop_lies_off_the_grid_of_steps():
    print("placing every stop time off the 5 ps grid")
    for stop in (2.33e-9, 6.0e-9, 1.2345e-9):
        rounded = float(sample.analysis(stop).split()[2])
        assert rounded >= stop
        assert abs(rounded / 5e-12 - round(rounded / 5e-12)) > 0.1


def test_pulse_toggles_from_its_start_level():
    print("writing a pulse of two edges from each start level")
    assert sample.pulse(0, [1e-10, 5e-10], 2e-11, 1.8) == (0.0, 0.0, 1e-10, 0.0, 1.2e-10, 1.8, 5e-10, 1.8, 5.2e-10, 0.0)
    assert sample.pulse(1, [1e-10], 2e-11, 1.6)[1::2] == (1.6, 1.6, 0.0)
    with pytest.raises(SampleError, match="do not rise"):
        sample.pulse(0, [1e-10, 1e-10], 2e-11, 1.8)


def test_data_edges_share_one_second_edge():
    print("moving each cell's second data edge to the latest of the point")
    arc = nand2().arcs[0]
    early = sample.Timed(arc, 20e-12, 1e-15, 30e-12)
    assert early.edges[1] == pytest.approx(sample.START + sample.settle(20e-12, 30e-12))
    later = sample.Timed(arc, 20e-12, 1e-15, 30e-12, second=2e-9)
    assert later.edges == [sample.START, 2e-9]
    assert later.stop > early.stop


# reductions on made-up vectors

@dataclass
class Waves:
    time: numpy.ndarray
    out: numpy.ndarray
    pin: numpy.ndarray
    vpwr: numpy.ndarray
    fixture: numpy.ndarray


def made_run(cell: sample.Cell, waves: Waves, pin: str = "A") -> sample.Run:
    currents = {"vpwr": waves.vpwr, "vgnd": -waves.vpwr, "out": waves.fixture}
    inputs = {name: numpy.zeros_like(waves.time) for name in cell.kind.inputs}
    inputs[pin] = waves.pin
    currents.update({name: numpy.zeros_like(waves.time) for name in cell.kind.inputs})
    return sample.Run(cell, TT, waves.time, waves.out, inputs, currents)


def ramps(time, start, length, rising=True):
    share = numpy.clip((time - start) / length, 0.0, 1.0)
    return 1.8 * (share if rising else 1 - share)


def test_output_edge_times_delay_and_slew():
    print("timing a falling output 30 ps after a rising input")
    cell = nand2()
    time = numpy.linspace(0, 2e-9, 20001)
    waves = Waves(time, ramps(time, 130e-12, 100e-12, rising=False), ramps(time, 100e-12, 40e-12),
                  numpy.zeros_like(time), numpy.zeros_like(time))
    edge = sample.output_edge(made_run(cell, waves), "A", 0.0, 2e-9, True, False, (0.5, 0.5, 0.2, 0.8))
    assert edge.delay == pytest.approx(60e-12, abs=0.2e-12)
    assert edge.slew == pytest.approx(60e-12, abs=0.2e-12)
    with pytest.raises(SampleError, match="never crosses"):
        sample.output_edge(made_run(cell, waves), "A", 0.0, 2e-9, True, True, (0.5, 0.5, 0.2, 0.8))


def test_output_edge_refuses_an_output_off_its_rail():
    print("refusing an output that ends 5 % short of its rail")
    cell = nand2()
    time = numpy.linspace(0, 2e-9, 20001)
    waves = Waves(time, 0.05 * 1.8 + 0.95 * ramps(time, 130e-12, 100e-12, rising=False),
                  ramps(time, 100e-12, 40e-12), numpy.zeros_like(time), numpy.zeros_like(time))
    with pytest.raises(SampleError, match="not at its rail"):
        sample.output_edge(made_run(cell, waves), "A", 0.0, 2e-9, True, False, (0.5, 0.5, 0.2, 0.8))


def test_disable_ends_when_the_current_falls_to_its_share():
    print("timing a disable from the enable's crossing to a tenth of the held current")
    cell = sample.Cell("sky130_fd_sc_hd__ebufn_1", sample.KINDS["ebufn"], ())
    time = numpy.linspace(0, 1e-9, 10001)
    current = 1e-4 * numpy.clip(1 - (time - 200e-12) / 100e-12, 0.0, 1.0)
    waves = Waves(time, numpy.full_like(time, 1.62), ramps(time, 100e-12, 100e-12), numpy.zeros_like(time), current)
    delay = sample.disable_delay(made_run(cell, waves, "TE_B"), "TE_B", 0.0, 1e-9, 0.5)
    assert delay == pytest.approx(290e-12 - 150e-12, abs=0.2e-12)

    # no current to start from, and a current that never falls, must both fail
    for held in (numpy.zeros_like(time), numpy.full_like(time, 1e-4)):
        waves.fixture = held
        with pytest.raises(SampleError):
            sample.disable_delay(made_run(cell, waves, "TE_B"), "TE_B", 0.0, 1e-9, 0.5)


def test_leakage_adds_the_inputs_that_are_high():
    print("adding VPWR and every high input's current")
    cell = nand2()
    names = sample.meters(cell)
    found = {names["vpwr"]: [1e-12], names["vgnd"]: [-1e-12], names["out"]: [0.0], names["A"]: [2e-12],
             names["B"]: [4e-12]}
    assert sample.leakage(cell, TT, found, {"A": 1, "B": 0}) == pytest.approx(1.8 * 3e-12)
    assert sample.leakage(cell, TT, found, {"A": 0, "B": 1}) == pytest.approx(1.8 * 5e-12)
    del found[names["B"]]
    with pytest.raises(SampleError, match="holds no"):
        sample.leakage(cell, TT, found, {"A": 0, "B": 1})


# grid and files

def test_load_index_runs_from_the_first_load_to_the_largest():
    print("spacing thirteen loads geometrically")
    loads = liberty_sample.load_index(70e-15)
    assert len(loads) == 13 and loads[0] == pytest.approx(0.5e-15) and loads[-1] == pytest.approx(70e-15)
    ratios = numpy.diff(numpy.log(loads))
    assert numpy.allclose(ratios, ratios[0], rtol=1e-3)
    with pytest.raises(SampleError, match="not above"):
        liberty_sample.load_index(0.5e-15)


def test_probe_finds_the_load_of_the_largest_transition():
    print("extending the probe's line to 1.5 ns")
    probe = liberty_sample.Probe(20e-12, 1e4)
    assert probe.largest_load(1.5e-9) == pytest.approx(148e-15)
    assert probe.transition(0.0) == pytest.approx(20e-12)
    assert liberty_sample.Probe(-50e-12, 1e4).transition(1e-15) == liberty_sample.LEAST_TRANSITION


def test_area_from_a_lef_macro():
    print("reading a macro's size, and refusing one without a SIZE")
    assert liberty_sample.area("sky130_fd_sc_hd__inv_1", CASES / "small.lef") == pytest.approx(1.38 * 2.72)
    with pytest.raises(SampleError, match="no SIZE"):
        liberty_sample.area("sky130_fd_sc_hd__buf_2", CASES / "small.lef")
    with pytest.raises(SampleError, match="cannot read"):
        liberty_sample.area("sky130_fd_sc_hd__inv_1", CASES / "absent.lef")


@dataclass
class PendingRow:
    line: int
    key: str
    reason: str


def test_parts_left_out_by_the_pending_list():
    print("reading the corners and cells that signoff/pending leaves out")
    rows = [PendingRow(1, "esso_hd_sample__ss_100C_1v60:library", "left out: kit median 16 %"),
            PendingRow(2, "esso_hd_sample__tt_025C_1v80:sky130_fd_sc_hd__inv_1", "left out: 9 %"),
            PendingRow(3, "esso_hd_sample:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay", "tool: something"),
            PendingRow(4, "esso_hd_sample:liberty:ff_n40C_1v95/present", "left out: signoff's own form")]
    corners, cells = liberty_sample.left_out(rows)
    assert corners == {"ss_100C_1v60"}
    assert cells == {("sky130_fd_sc_hd__inv_1", "tt_025C_1v80")}
    for bad in (PendingRow(5, "esso_hd_sample__ss_100C_1v60:library", "too slow"),
                PendingRow(6, "esso_hd_sample__nokit_corner:library", "left out: 1 %"),
                PendingRow(7, "esso_hd_sample__tt_025C_1v80:sky130_fd_sc_hd__dfxtp_1", "left out")):
        with pytest.raises(SampleError):
            liberty_sample.left_out([bad])


def test_writer_omits_a_missing_capacitance_and_writes_bias_pins():
    print("writing a pin without capacitance, the bias pins and the voltage map")
    header = liberty_writer.Header({name: "x" for name in liberty_writer.HEADER_ATTRIBUTES}, (0.1,), "balanced_tree")
    header.attributes.update({"default_max_transition": 1.5, "slew_derate_from_library": 1.0})
    for name in liberty_writer.HEADER_ATTRIBUTES:
        if name.endswith(("_pct_rise", "_pct_fall")):
            header.attributes[name] = 50.0
    pin = liberty_writer.Pin("Y", "output", None, function="!A")
    cell = liberty_writer.Cell("sky130_fd_sc_hd__inv_1", 3.75, [pin], [("!A", 1.0)], "VPWR", "VGND",
                               liberty_sample.BIAS_PINS)
    text = liberty_writer.write(liberty_writer.Library("x__tt", header, 1.0, 1.8, 25.0, [cell],
                                                       voltages=(("VPWR", 1.8), ("VGND", 0.0))))
    pin_text = text[text.index('pin ("Y")'):]
    assert "capacitance" not in pin_text.split("}")[0]
    assert 'pg_type : "nwell"' in text and 'pg_type : "pwell"' in text
    assert 'voltage_map ("VPWR", 1.8);' in text and 'voltage_map ("VDD"' not in text


# lockstep points

def made_plan(cells: list[sample.Cell]) -> liberty_sample.Plan:
    header = liberty_writer.Header({"default_max_transition": 1.5, "slew_derate_from_library": 1.0,
                                    **{f"{name}_{edge}": value for name, value in
                                       (("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0),
                                        ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0))
                                       for edge in ("rise", "fall")}}, (0.01, 0.1, 1.5), "balanced_tree")
    probes = {cell.name: liberty_sample.Probe(20e-12, 1e4) for cell in cells}
    return liberty_sample.plan(cells, header, probes)


def test_points_of_a_corner_in_lockstep():
    print("laying out the slots, the disable runs at one load, and the enable's extra runs")
    ebufn = sample.Cell("sky130_fd_sc_hd__ebufn_1", sample.KINDS["ebufn"], ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR",
                                                                            "Z"))
    cells = [nand2(), ebufn]
    grid = made_plan(cells)
    assert grid.slews == pytest.approx((0.01e-9, 0.1e-9, 0.2e-9, 0.43e-9, 1.0e-9, 1.25e-9, 1.5e-9))
    parts = liberty_sample.timing_points(cells, TT, grid)
    slews, loads = len(grid.slews), liberty_sample.LOAD_POINTS
    data = [name for name in parts["data"] if name.startswith("t")]
    enable = [name for name in parts["enable"] if name.startswith("t")]
    assert len(data) == 2 * slews * loads
    assert len(enable) == slews * loads + 2 * slews
    assert sum(name.startswith(("quiet", "hidden")) for name in parts["enable"]) == 3 * slews
    assert "offcap" in parts["data"] and sum(name.startswith("leakage") for name in parts["data"]) == 4

    # the data edges of both cells share their times
    runs = liberty_sample.slot_runs(cells, 0, 1, 3, grid, TT.vdd)
    assert runs[nand2().name].edges == runs[ebufn.name].edges

    # with no enable in the group, nothing is run for it
    alone = liberty_sample.timing_points([nand2()], TT, made_plan([nand2()]))
    assert not alone["enable"]


def test_probe_refuses_a_transition_that_does_not_grow():
    print("refusing a probe whose output transition falls as the load grows")
    cell = nand2()
    header = made_plan([cell]).header
    found = {}
    for index, load in enumerate(liberty_sample.PROBE_LOADS):
        slew = header.slew_index[0] * 1e-9
        ramp = slew / 0.6
        timed = sample.Timed(cell.arcs[0], ramp, load, liberty_sample.PROBE_TRANSITION)
        first, second = timed.edges
        time = numpy.linspace(0, timed.stop, 40001)
        length = (200e-12 if index == 0 else 100e-12) / 0.6
        out = numpy.where(time < second, ramps(time, first + ramp / 2, length, rising=False),
                          ramps(time, second + ramp / 2, length))
        pin = numpy.where(time < second, ramps(time, first, ramp), ramps(time, second, ramp, rising=False))
        names = sample.meters(cell)
        found[f"probe.{index}"] = {"time": time, "v(nand2_1_out)": out, "v(nand2_1_a)": pin,
                                   "v(nand2_1_b)": numpy.full_like(time, 1.8),
                                   **{name: numpy.zeros_like(time) for name in names.values()}}
    with pytest.raises(SampleError, match="does not grow"):
        liberty_sample.reduce_probe(cell, TT, header, found)
