"""Kit sample figures that signoff does not simulate, against hand-written ngspice decks"""

import math
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from essotables.engine.decks import project_header
from essotables.engine.kit import ROOT, find_kit, read_corners
from essotables.liberty import sample as liberty_sample
from essotables.liberty import writer as liberty_writer
from essotables.measure import sample

CELL = "sky130_fd_sc_hd__ebufn_1"
LIBRARY = ROOT / "build" / "lib" / f"{liberty_sample.LIBRARY}__tt_025C_1v80.lib"
NETLIST = liberty_sample.EXTRACTED / f"{CELL}.spice"

# index_1 position of the slew that the hand decks use: the kit's middle slew
SLEW_POINT = 3

# biases of the AC runs, as shares of Vcc, and their Simpson weights over the ramp from 0 to Vcc
BIASES = (0.0, 0.25, 0.5, 0.75, 1.0)
WEIGHTS = (1, 4, 2, 4, 1)


def corner():
    return next(item for item in read_corners(liberty_sample.LIBRARY) if item.process == "tt")


def built() -> tuple[Path, Path]:
    for path in (LIBRARY, NETLIST):
        assert path.is_file(), f"{path} is missing; run 'essotables build' first"
    return LIBRARY, NETLIST


def run_deck(text: str, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "hand.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in output.lower(), output[-2000:]
    return output


def printed(output: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, flags=re.MULTILINE)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    value = float(found[0])
    assert math.isfinite(value)
    return value


def disable_table(library, sense: str) -> tuple[float, float]:
    slews, loads, values = liberty_writer.delay_table(library, CELL, "Z", "TE_B", "three_state_disable", sense)
    return float(slews[SLEW_POINT]) * 1e-9, float(values[SLEW_POINT, 0]) * 1e-9


@pytest.mark.parametrize("a", [0, 1])
def test_disable_delay_against_a_measure_deck(a, tmp_path):
    """The output held just inside its rail by a stiff source, timed by .meas on its current"""
    path, netlist = built()
    library = liberty_writer.read(path)
    sense = "cell_fall" if a else "cell_rise"
    slew, written = disable_table(library, sense)
    tt = corner()
    vdd = tt.vdd
    header = liberty_writer.kit_header()
    ramp = slew / (header.slew_high - header.slew_low)
    held = (1 - sample.DISABLE_SHARE) * vdd if a else sample.DISABLE_SHARE * vdd
    start = 0.5e-9
    print(f"timing the {sense} disable of {CELL} with A={a} at a {slew * 1e12:.4g} ps slew by .meas")

    # the held output sources current into the holding source when high, and sinks it when low
    meter = "vz z zh 0" if a else "vz zh z 0"
    text = f"""* hand deck: disable of {CELL} with A={a}
{project_header(find_kit(), tt)}
.include {netlist}
vpwr vpwr 0 {vdd}
va a 0 {a * vdd}
vte te_b 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
{meter}
vhold zh 0 {held}
x1 a te_b 0 0 vpwr vpwr z {CELL}
.option method=gear
.control
tran 1p {start + ramp + 1e-9} 0 1p
meas tran driven find i(vz) at={start / 2}
let target = 0.1 * driven
meas tran crossing when v(te_b)={0.5 * vdd} rise=1
meas tran off when i(vz)=$&target fall=1
let delay = off - crossing
print delay
.endc
.end
"""
    output = run_deck(text, tmp_path)
    delay = printed(output, "delay")
    print(f"  table {written * 1e12:.3f} ps, hand deck {delay * 1e12:.3f} ps")
    assert abs(written - delay) <= max(0.03 * abs(delay), 1e-12)


def test_three_stated_capacitance_against_ac_runs(tmp_path):
    """Z's written capacitance against the mean of small-signal capacitances over the swing"""
    path, netlist = built()
    library = liberty_writer.read(path)
    written = float(liberty_writer.text(liberty_writer.output_pin(library, CELL, "Z").get("capacitance"))) * 1e-12
    tt = corner()
    vdd = tt.vdd
    frequency = 1e6
    print(f"measuring the three-stated Z of {CELL} by AC runs at {len(BIASES)} biases")

    lines = []
    for index, share in enumerate(BIASES):
        lines.append(f"alter vz dc = {share * vdd}")
        lines.append(f"ac lin 1 {frequency} {frequency}")
        lines.append(f"let c{index} = -imag(i(vz)) / (2 * 3.141592653589793 * {frequency})")
        lines.append(f"print c{index}")
    text = f"""* hand deck: three-stated Z of {CELL}
{project_header(find_kit(), tt)}
.include {netlist}
vpwr vpwr 0 {vdd}
va a 0 0
vte te_b 0 {vdd}
vz z 0 dc 0 ac 1
x1 a te_b 0 0 vpwr vpwr z {CELL}
.control
{chr(10).join(lines)}
.endc
.end
"""
    output = run_deck(text, tmp_path)
    values = numpy.array([printed(output, f"c{index}") for index in range(len(BIASES))])
    mean = float(numpy.dot(values, WEIGHTS) / sum(WEIGHTS))
    print(f"  written {written * 1e15:.4f} fF, AC {', '.join(f'{value * 1e15:.3f}' for value in values)} fF, "
          f"mean {mean * 1e15:.4f} fF")
    assert all(value > 0 for value in values)
    assert written == pytest.approx(mean, rel=0.05)
