"""Hand-run decks in ngspice -b against the written tables"""

import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from essotables import cli
from essotables.engine.kit import ROOT, corner_by_name
from essotables.liberty import tables as liberty_tables

CELL = "esso_driver_1v8"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"esso_io_1v8__{CORNER}.lib"
SPLIT = ROOT / "build" / "reports" / "charge_split.md"


def run_deck(template: str, folder, capsys) -> dict[str, float]:
    """Render a deck with the CLI, run it in ngspice -b and read its measures"""
    assert cli.main(["deck", template, "--cell", CELL, "--corner", CORNER]) == 0
    deck = folder / f"{template}.spice"
    deck.write_text(capsys.readouterr().out)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)}
    print(f"ngspice -b {template}: {found}")
    return found


def table_entry(cell, timing_type: str, name: str, slew_position: int, load_position: int) -> float:
    pad = next(group for group in cell.get_groups("pin") if group.args[0] == "PAD")
    arc = next(group for group in pad.get_groups("timing") if group["timing_type"] == timing_type)
    return float(arc.get_groups(name)[0].get_array("values")[slew_position][load_position])


def test_timing_deck_measures_the_table_entry(tmp_path, capsys):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run 'essotables build' first"
    found = run_deck("timing", tmp_path, capsys)
    cell = next(group for group in parse_liberty(LIBRARY.read_text()).get_groups("cell") if group.args[0] == CELL)
    load_position = liberty_tables.LOADS.index(1e-12)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        written = table_entry(cell, "combinational", name, 3, load_position) * 1e-9
        print(f"  {name}: .meas {found[name] * 1e12:.3f} ps, table {written * 1e12:.3f} ps")
        assert found[name] == pytest.approx(written, rel=2e-3, abs=0)


def test_hidden_deck_integrates_the_reported_charge(tmp_path, capsys):
    assert SPLIT.is_file(), f"{SPLIT} is missing; run 'essotables build' first"
    found = run_deck("hidden", tmp_path, capsys)
    section = SPLIT.read_text().split("## Hidden charge")[1].split(f"### {CELL}\n")[1]
    reported = float(re.search(rf"^\| {CORNER} \| rising \| (\S+) \|", section, re.MULTILINE)[1])
    per_edge = found["burst_charge"] / 8
    print(f"  .meas integ over the burst / 8: {per_edge:.4e} C, report {reported:.4e} C")
    # The build's deck holds both 1.8 V drivers and this one only one, so the time points differ, and the burst's
    # net charge is a few times smaller than the charge each edge moves and returns.
    assert per_edge == pytest.approx(reported, rel=1e-2, abs=0)
