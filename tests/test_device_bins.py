"""Pullup finger width against the kit's pfet_01v8_hvt bins"""

from pathlib import Path

import jinja2

from essotables.decks import project_header
from essotables.engine import Job, Point, run_jobs
from essotables.kit import find_kit, read_corners

DECK = Path(__file__).parent / "cases" / "decks" / "pfet_hvt_fingers.spice"


def test_seven_micron_fingers_are_faster_at_ff():
    kit = find_kit()
    corners = {corner.process: corner for corner in read_corners()}
    template = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined)
    point = Point((), "op", ("vd5#branch", "vd7#branch"), 1)
    jobs = [Job(f"fingers.{name}", template.render(header=project_header(kit, corners[name]),
                                                   vcc=corners[name].vdd), [point])
            for name in ("tt", "ff")]
    results, _ = run_jobs(jobs, workers=2, cache=None)
    current = {(name, width): float(results[f"fingers.{name}"][0][f"vd{width}#branch"][0])
               for name in ("tt", "ff") for width in (5, 7)}
    for (name, width), value in current.items():
        print(f"{name} w={width} um: {value * 1e3:.4f} mA at Vcc/2")

    # the kit's bin at 5 um gives less current at ff than at tt; 7 um does not
    assert current[("ff", 7)] > current[("tt", 7)]
    assert current[("ff", 5)] < current[("tt", 5)]
