"""Behavioural driver replayed in its own fixtures"""

import argparse
import sys
from pathlib import Path

import jinja2
import numpy

from essotables.engine.kit import corner_by_name
from essotables.engine.pool import Point, batch_run
from essotables.ibis.model import COLUMNS
from essotables.playback import decks, run
from essotables.playback.behaviour import IDLE

CASES = Path(__file__).resolve().parent.parent / "decks"

# edge start and selector switching of the fixture deck
START = 1e-9
SWITCH = 0.1e-12
STEP = 0.5e-12

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)


def fixture_run(driver, wave, reference: float, kind: str, variant: str, folder: Path) -> dict:
    """One edge at START into the waveform's own fixture, in ngspice -b"""
    rising = kind == "rising"
    deck = TEMPLATES.get_template("playback_fixture.spice").render(
        name=driver.name, variant=variant, kind=kind, subcircuit=decks.subcircuit(driver, variant), vcc=driver.vcc,
        r_fixture=wave.r_fixture, v_fixture=reference, rising=1.0 if rising else IDLE,
        falling=IDLE if rising else 1.0, before=0.0 if rising else 1.0, after=1.0 if rising else 0.0,
        switch=START - SWITCH, start=START)
    stop = START + float(wave.table.time[-1]) + 0.1e-9
    point = Point((), decks.analysis(stop, STEP), ("time", "v(pad)", "vdd#branch"), 100000)
    return batch_run(deck, point, folder)


def composite_at_peak(ibis_path: Path, cell: str, corner_name: str, library: str, folder: Path) -> list[str]:
    """The IBIS 5.0 model's VDD current at the row where each [Composite Current] peaks, against that row"""
    corner = corner_by_name(corner_name, library)
    ibs = run.read_model(ibis_path)
    driver = run.driver_model(ibs, cell, corner)
    model = next(item for item in ibs.models if item.name == cell)
    lines = []
    for kind, waves in (("rising", model.rising), ("falling", model.falling)):
        for number, wave in enumerate(waves):
            reference = wave.v_fixture[COLUMNS.index(corner.column)]
            vectors = fixture_run(driver, wave, reference, kind, "ibis", folder / f"{kind}{number}")
            written = numpy.asarray(getattr(wave.composite, corner.column), dtype=float)
            peak = int(numpy.argmax(numpy.abs(written)))
            replayed = float(numpy.interp(START + wave.composite.time[peak], vectors["time"], vectors["vdd#branch"]))
            error = 100.0 * (replayed - written[peak]) / abs(written[peak])
            lines.append(f"{kind} into {wave.r_fixture:g} ohm to {reference:g} V: peak {written[peak] * 1e3:.4f} mA "
                         f"at {wave.composite.time[peak] * 1e12:.1f} ps, replayed {replayed * 1e3:.4f} mA, "
                         f"error_pct = {error:.4f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("ibis", type=Path)
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("library")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    for line in composite_at_peak(arguments.ibis, arguments.cell, arguments.corner, arguments.library,
                                  arguments.folder):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
