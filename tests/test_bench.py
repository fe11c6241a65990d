"""IBIS bench: the written file against the measured one, its figures and what it prints"""

import shutil

import pytest

from essotables import bench, parts
from essotables.parts import POWER, LeftOut, Measured
from essotables.pending import Row
from essotables.proof.ibis import Miss

@pytest.fixture
def files(tmp_path, monkeypatch):
    """Copies of the built files, which a case may change"""
    if not bench.MEASURED_FILE.is_file() or not bench.IBIS_FILE.is_file():
        pytest.fail(f"{bench.MEASURED_FILE} or {bench.IBIS_FILE} is missing; run 'essotables build' first")
    measured = tmp_path / "measured" / "esso_drivers.ibs"
    measured.parent.mkdir()
    shutil.copy(bench.MEASURED_FILE, measured)
    written = tmp_path / "esso_drivers.ibs"
    shutil.copy(bench.IBIS_FILE, written)
    monkeypatch.setattr(bench, "MEASURED_FILE", measured)
    monkeypatch.setattr(bench, "IBIS_FILE", written)
    return measured, written


def test_written_file_is_the_measured_less_the_parts_left_out(files):
    left = bench.left_out()
    print("left out:", sorted(left))
    assert bench.measured_file(left).models


@pytest.mark.parametrize("change", ["number", "note", "absent"])
def test_written_file_that_is_not_fails(files, change):
    _, written = files
    text = written.read_text()
    if change == "number":
        line = next(line for line in text.splitlines() if line.startswith("C_comp "))
        text = text.replace(line, line.replace("e-13", "e-12", 1))
    elif change == "note":
        text = text.replace("IBIS 4-level model", "IBIS 4-level model too")
    if change == "absent":
        written.unlink()
    else:
        written.write_text(text)
    with pytest.raises(bench.BenchError, match="is not .* less the parts|is missing"):
        bench.measured_file(bench.left_out())


def test_a_part_that_the_list_no_longer_leaves_out_fails(files):
    left = bench.left_out()
    assert ("esso_driver_3v3", POWER) in left
    del left[("esso_driver_3v3", POWER)]
    with pytest.raises(bench.BenchError, match="less the parts"):
        bench.measured_file(left)


def test_a_written_file_when_every_model_is_left_out_fails(files):
    reason = "left out: table_rpkg_crossing_pct = 5.8 % at {} (crossing at Vcc/2 in the rpkg setup; bound 5 %)"
    rows = [Row(1, "esso_driver_1v8:ibis_model", reason.format("ff_n40C_1v95")),
            Row(2, "esso_driver_1v8_lvt:ibis_model", reason.format("ff_n40C_1v95")),
            Row(3, "esso_driver_3v3:ibis_model", reason.format("ff_n40C_3v60"))]
    with pytest.raises(bench.BenchError, match="leaves every \\[Model\\] out"):
        bench.measured_file(parts.left_out(rows))


@pytest.mark.parametrize("isso, pulldown", [(0.3, 0.2), (0.2, 0.3)])
def test_interpolation_is_split_by_part_in_both_orders(monkeypatch, isso, pulldown):
    misses = [Miss("ISSO PD", 0.5, 1.0, 1.0, isso / 100), Miss("Pulldown", 0.9, 1.0, 1.0, pulldown / 100),
              Miss("ISSO PU", 0.4, 1.0, 1.0, 0.1 / 100), Miss("GND Clamp + POWER Clamp", 2.0, 1.0, 1.0, 0.05 / 100)]
    monkeypatch.setattr(bench.proof_ibis, "interpolation_misses", lambda checks, currents: misses)
    monkeypatch.setattr(bench.proof_ibis, "waveform_misses", lambda model, column, edges: [
        bench.proof_ibis.WaveMiss("V-t", "rising into pulldown_ref", 1e-11, 1.0, 1.0, 0.001),
        bench.proof_ibis.WaveMiss("I-t", "rising into pulldown_ref", 1e-11, 1.0, 1.0, 0.002)])

    class Column:
        column = "typ"

    found, unseen = bench.direct_figures(None, Column(), {"checks": [], "currents": {}, "edges": {}})
    print(found)
    assert unseen == misses
    assert found["isso_interpolation_pct"].value == pytest.approx(isso)
    assert found["interpolation_pct"].value == pytest.approx(pulldown)
    assert found["interpolation_pct"].detail.startswith("[Pulldown]")
    assert found["waveform_pct"].value == pytest.approx(0.1) and found["composite_pct"].value == pytest.approx(0.2)


def test_without_a_table_checked_the_bench_fails(monkeypatch):
    monkeypatch.setattr(bench.proof_ibis, "interpolation_misses", lambda checks, currents: [
        Miss("Pulldown", 0.9, 1.0, 1.0, 0.001)])
    with pytest.raises(bench.proof_ibis.ProofError, match="no interpolation point"):
        bench.direct_figures(None, None, {"checks": [], "currents": {}, "edges": {}})


def test_lines_print_every_figure_and_the_truth_of_each_row():
    row = LeftOut("esso_driver_3v3", POWER, "ibis_two_patterns_edge_pct", "8.221", "ff_n40C_3v60",
                  "VDD peak per edge in the two_patterns setup", 9)
    measured = bench.Figures("esso_driver_3v3", "ff_n40C_3v60")
    measured.gated = {"ibis_two_patterns_edge_pct": Measured(8.2214, "VDD peak per edge in the two_patterns setup"),
                      "table_alone_crossing_pct": Measured(0.3369, "crossing at Vcc/2 in the alone setup")}
    measured.reported = {"isso_alone_edge_pct": Measured(15.74, "VDD charge per edge in the alone setup")}
    text = bench.lines(measured, {(row.driver, row.part): row})
    print("\n".join(text))
    assert "ibis_two_patterns_edge_pct = 8.221" in text and "table_alone_crossing_pct = 0.3369" in text
    assert "left_out_ibis_power_pct = 0" in text
    assert not any(line.startswith("isso_") for line in text)

    # a figure that moved names the row and how far
    measured.gated["ibis_two_patterns_edge_pct"] = Measured(9.0, "VDD peak per edge in the two_patterns setup")
    text = bench.lines(measured, {(row.driver, row.part): row})
    print("\n".join(text))
    assert any("esso_driver_3v3:ibis_power on line 9" in line for line in text)
    departure = float(next(line for line in text if line.startswith("left_out_ibis_power_pct")).split(" = ")[1])
    assert departure == pytest.approx(100 * (9.0 / 8.221 - 1), rel=1e-3)
