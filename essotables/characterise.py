"""Characterisation of a driver library"""

from dataclasses import dataclass

import numpy

from essotables import ibis
from essotables.ibis import COLUMNS
from essotables.cache import Cache
from essotables.decks import group_deck, project_header, project_netlist
from essotables.engine import Job, Stats, run_jobs
from essotables.kit import Corner, Kit, find_kit, read_corners
from essotables.measure import iv, isso
from essotables.measure.rows import choose_rows

# driver libraries and their cells
LIBRARIES = {"esso_io_1v8": ["esso_driver_1v8"]}


@dataclass
class Result:
    library: str
    corners: list[Corner]
    models: list[ibis.Model]
    resistance: dict[tuple[str, str], tuple[float, float]]
    stats: Stats


def span_of(corners: list[Corner]) -> float:
    return max(corner.vdd for corner in corners)


def corner_jobs(library: str, kit: Kit, corners: list[Corner], header: str | None = None,
                netlist: str | None = None, extra: dict | None = None) -> list[Job]:
    """One universal fixture deck for each corner, with every point of every cell"""
    cells = LIBRARIES[library]
    span = span_of(corners)
    jobs = []
    for corner in corners:
        deck = group_deck(library, corner, cells,
                          header if header is not None else project_header(kit, corner),
                          netlist if netlist is not None else project_netlist(cells))
        points = []
        for cell in cells:
            points += list(cell_points(cell, corner, span).values())
        if extra:
            points += extra.get(corner.name, [])
        jobs.append(Job(f"{library}.{corner.name}", deck, points))
    return jobs


def cell_points(cell: str, corner: Corner, span: float) -> dict:
    return {**iv.points(cell, corner, span), **isso.points(cell, corner, span)}


def characterise(library: str = "esso_io_1v8", workers: int | None = None, cache: Cache | None = None,
                 progress=None) -> Result:
    kit = find_kit()
    corners = read_corners(library)
    span = span_of(corners)
    cells = LIBRARIES[library]
    jobs = corner_jobs(library, kit, corners)
    results, stats = run_jobs(jobs, workers=workers, cache=cache, kit_version=kit.version, progress=progress)

    models = []
    resistance = {}
    offsets = {corner.name: 0 for corner in corners}
    for cell in cells:
        per_corner = {}
        for corner, job in zip(corners, jobs):
            names = list(cell_points(cell, corner, span))
            start = offsets[corner.name]
            named = dict(zip(names, results[job.name][start:start + len(names)]))
            offsets[corner.name] += len(names)
            measured = iv.currents(cell, corner, span, named)
            per_corner[corner.column] = {**iv.columns(corner, span, measured),
                                         **isso.columns(cell, corner, span, named)}
            resistance[(cell, corner.name)] = iv.output_resistance(corner, span, measured)
        models.append(_model(cell, corners, span, per_corner))
    return Result(library, corners, models, resistance, stats)


def _model(cell: str, corners: list[Corner], span: float, per_corner: dict) -> ibis.Model:
    by_column = {corner.column: corner for corner in corners}
    missing = [column for column in COLUMNS if column not in by_column]
    if missing:
        raise ValueError(f"no corner gives the {', '.join(missing)} column")
    tables = {}
    axes = {
        "Pulldown": (iv.table_grid(span), iv.required_rows(corners, span)),
        "Pullup": (iv.table_grid(span), iv.required_rows(corners, span)),
        "GND Clamp": (iv.table_grid(span), iv.required_rows(corners, span)),
        "POWER Clamp": (iv.table_grid(span), iv.required_rows(corners, span)),
        "ISSO PD": (isso.offset_grid(span), isso.required_rows(corners, span)),
        "ISSO PU": (isso.offset_grid(span), isso.required_rows(corners, span)),
    }
    for name, (voltage, required) in axes.items():
        values = [per_corner[column][name] for column in COLUMNS]
        rows = choose_rows(voltage, values, required)
        tables[name] = ibis.IVTable(voltage[rows], *(numpy.asarray(value)[rows] for value in values))
    return ibis.Model(
        name=cell,
        model_type="3-state",
        voltage_range=tuple(by_column[column].vdd for column in COLUMNS),
        temperature_range=tuple(by_column[column].temp for column in COLUMNS),
        tables=tables,
        notes=[
            "C_comp and [Ramp] are not written yet, so this model is incomplete.",
            "Pullup and POWER Clamp voltages are relative to VDD.",
            "Pullup and pulldown currents are net of the three-stated current.",
        ],
    )
