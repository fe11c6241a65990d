"""esso_driver_1v8 against its Verilog model"""

import re

from essotables.decks import CELLS, group_deck, project_header, project_netlist
from essotables.engine import Job, run_jobs
from essotables.kit import find_kit, read_corners
from essotables.measure.dc import State, current_into_pad, operating_point

CELL = "esso_driver_1v8"


def bufif1(data: int, enable: int) -> str:
    return ("1" if data else "0") if enable else "z"


def test_verilog_is_a_bufif1():
    text = (CELLS / f"{CELL}.v").read_text()
    assert re.search(r"\bbufif1\s+\w+\s*\(\s*PAD\s*,\s*A\s*,\s*EN\s*\)", text)


def test_netlist_does_what_the_verilog_says():
    kit = find_kit()
    corner = read_corners()[0]
    deck = group_deck("esso_io_1v8", corner, [CELL], project_header(kit, corner), project_netlist([CELL]))
    inputs = [(a, en) for en in (0, 1) for a in (0, 1)]
    half = corner.vdd / 2
    points = [operating_point(CELL, State(corner.vdd, 0.0, half, a, en)) for a, en in inputs]
    results, _ = run_jobs([Job("logic", deck, points)], workers=1, cache=None)

    # PAD held at Vcc/2: a driven level pulls at least 10 mA, a floating PAD draws under 1 uA
    for (a, en), vectors in zip(inputs, results["logic"]):
        current = float(current_into_pad(CELL, vectors)[0])
        seen = "0" if current > 10e-3 else "1" if current < -10e-3 else "z" if abs(current) < 1e-6 else "x"
        print(f"A={a} EN={en}: {current * 1e3:+.6f} mA into PAD, reads {seen}, bufif1 gives {bufif1(a, en)}")
        assert seen == bufif1(a, en)
