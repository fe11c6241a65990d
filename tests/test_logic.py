"""Each driver against its Verilog model"""

import re

import pytest

from essotables.characterise import LIBRARIES, SHAPES
from essotables.engine.decks import CELLS, group_deck, project_header, project_netlist
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.pool import Job, run_jobs
from essotables.measure.dc import State, current_into_pad, operating_point

DRIVERS = [(library, cell) for library, cells in LIBRARIES.items() for cell in cells]


def bufif1(data: int, enable: int) -> str:
    return ("1" if data else "0") if enable else "z"


@pytest.mark.parametrize("library, cell", DRIVERS)
def test_verilog_is_a_bufif1(library, cell):
    text = (CELLS / f"{cell}.v").read_text()
    assert re.search(rf"\bmodule\s+{cell}\s*\(", text)
    assert re.search(r"\bbufif1\s+\w+\s*\(\s*PAD\s*,\s*A\s*,\s*EN\s*\)", text)


@pytest.mark.parametrize("library", sorted(LIBRARIES))
def test_netlist_does_what_the_verilog_says(library):
    kit = find_kit()
    corner = read_corners(library)[0]
    cells = LIBRARIES[library]
    deck = group_deck(library, corner, cells, project_header(kit, corner), project_netlist(cells), SHAPES[library])
    inputs = [(a, en) for en in (0, 1) for a in (0, 1)]
    half = corner.vdd / 2
    points = {f"A={a} EN={en}": operating_point(cells, State(corner.vdd, 0.0, half, a, en)) for a, en in inputs}
    results, _ = run_jobs([Job("logic", deck, points)], workers=1, cache=None)

    # PAD held at Vcc/2: a driven level pulls at least 10 mA, a floating PAD draws under 1 uA
    for cell in cells:
        for (a, en), name in zip(inputs, points):
            current = float(current_into_pad(cell, results["logic"][name])[0])
            seen = "0" if current > 10e-3 else "1" if current < -10e-3 else "z" if abs(current) < 1e-6 else "x"
            print(f"{cell} at {corner.name} A={a} EN={en}: {current * 1e3:+.6f} mA into PAD, reads {seen}, "
                  f"bufif1 gives {bufif1(a, en)}")
            assert seen == bufif1(a, en)
