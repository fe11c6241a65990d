"""Characterisation of the driver libraries"""

from dataclasses import dataclass

import numpy

from essotables.engine.cache import Cache
from essotables.engine.decks import group_deck, project_header, project_netlist
from essotables.engine.kit import Corner, Kit, KitError, find_kit, read_corners
from essotables.engine.pool import Job, Stats, run_jobs
from essotables.ibis.model import COLUMNS, IVTable, Model, Ramp, Waveform, WaveTable, format_number
from essotables.measure import edge, iv, isso, offcap
from essotables.measure.dc import MeasureError
from essotables.measure.edge import Shape
from essotables.measure.rows import choose_rows, choose_times

# driver libraries, their cells and their supply bus labels
LIBRARIES = {
    "esso_io_1v8": ["esso_driver_1v8", "esso_driver_1v8_lvt"],
    "esso_io_3v3": ["esso_driver_3v3"],
}
BUSES = {"esso_io_1v8": ("VDD18", "VSS18"), "esso_io_3v3": ("VDD33", "VSS33")}

# stimulus times: a 100 ps input edge, a 1 ns PAD ramp for the three-state capacitance
SHAPE = Shape(edge_start=100e-12, edge_end=200e-12, edge_stop=10.1e-9, step=5e-12,
              ramp_start=100e-12, ramp_top=1.1e-9, ramp_fall=3.1e-9, ramp_end=4.1e-9, ramp_stop=6.1e-9)
SHAPES = {"esso_io_1v8": SHAPE, "esso_io_3v3": SHAPE}

# waveform tables: the IBIS row limit and the placement target over swing or peak
WAVEFORM_ROWS = 1000
WAVEFORM_TOLERANCE = 1e-3

# fixtures of [Ramp]: rising into R_load to the pulldown reference, falling into R_load to the pullup reference
RAMP_LOADS = {"rising": "pulldown_ref", "falling": "pullup_ref"}


@dataclass
class Measured:
    """One cell at one corner, reduced from its runs"""
    columns: dict[str, numpy.ndarray]
    resistance: tuple[float, float]
    capacitance: offcap.Capacitance
    edges: dict[tuple[str, str], edge.Edge]


@dataclass
class Result:
    library: str
    corners: list[Corner]
    models: list[Model]
    measured: dict[tuple[str, str], Measured]
    companion: dict[tuple[str, str, str], "Companion"]


@dataclass
class Companion:
    """The rows of one cell's edge into one load: time and, for each column, PAD voltage and supply currents"""
    time: numpy.ndarray
    pad: dict[str, numpy.ndarray]
    vdd: dict[str, numpy.ndarray]
    vss: dict[str, numpy.ndarray]


def library_of(cell: str) -> str:
    for library, cells in LIBRARIES.items():
        if cell in cells:
            return library
    raise KitError(f"no library holds cell {cell!r}; known cells: {', '.join(sum(LIBRARIES.values(), []))}")


def span_of(corners: list[Corner]) -> float:
    return max(corner.vdd for corner in corners)


def group_points(cells: list[str], corner: Corner, span: float, shape: Shape) -> dict:
    """Every point of the universal fixture deck, each run once for every cell in lockstep"""
    points = {**iv.points(cells, corner, span), **isso.points(cells, corner, span),
              **edge.points(cells, corner, shape)}
    points["offcap"] = offcap.point(cells, corner, shape)
    return points


def corner_jobs(library: str, kit: Kit, corners: list[Corner], header: str | None = None,
                netlist: str | None = None) -> list[Job]:
    """One universal fixture deck for each corner"""
    cells = LIBRARIES[library]
    span = span_of(corners)
    shape = SHAPES[library]
    jobs = []
    for corner in corners:
        deck = group_deck(library, corner, cells,
                          header if header is not None else project_header(kit, corner),
                          netlist if netlist is not None else project_netlist(cells), shape)
        jobs.append(Job(f"{library}.{corner.name}", deck, group_points(cells, corner, span, shape)))
    return jobs


def characterise(libraries: list[str], workers: int | None = None, cache: Cache | None = None,
                 progress=None) -> tuple[list[Result], Stats]:
    """Simulate every library in one pool, then reduce each"""
    kit = find_kit()
    corners = {library: read_corners(library) for library in libraries}
    jobs = {library: corner_jobs(library, kit, corners[library]) for library in libraries}
    results, stats = run_jobs([job for group in jobs.values() for job in group], workers=workers, cache=cache,
                              kit_version=kit.version, progress=progress)
    return [reduce(library, corners[library], results) for library in libraries], stats


def reduce(library: str, corners: list[Corner], results: dict) -> Result:
    """Tables, capacitance and edges of every cell of a library, and its IBIS models"""
    span = span_of(corners)
    shape = SHAPES[library]
    measured = {}
    for corner in corners:
        vectors = results[f"{library}.{corner.name}"]
        for cell in LIBRARIES[library]:
            currents = iv.currents(cell, corner, span, vectors)
            edges = {(load, kind): edge.reduce(cell, corner, load, kind, vectors[f"edge.{load}.{kind}"])
                     for load in edge.LOADS for kind in edge.EDGES}
            measured[(cell, corner.name)] = Measured(
                columns={**iv.columns(corner, span, currents), **isso.columns(cell, corner, span, vectors)},
                resistance=iv.output_resistance(corner, span, currents),
                capacitance=offcap.reduce(cell, corner, shape, vectors["offcap"]),
                edges=edges,
            )

    models = []
    companion = {}
    for cell in LIBRARIES[library]:
        per_column = {corner.column: measured[(cell, corner.name)] for corner in corners}
        tables = {(load, kind): waveform_rows(cell, load, kind, per_column)
                  for load in edge.LOADS for kind in edge.EDGES}
        companion.update({(cell, load, kind): rows for (load, kind), rows in tables.items()})
        models.append(_model(cell, corners, span, per_column, tables))
    return Result(library, corners, models, measured, companion)


def waveform_rows(cell: str, load: str, kind: str, per_column: dict[str, Measured]) -> Companion:
    """Rows shared by the typ, min and max edges, on the time points of the simulations"""
    edges = {column: per_column[column].edges[(load, kind)] for column in COLUMNS}
    end = max(item.window for item in edges.values())
    for column, item in edges.items():
        if item.time[-1] < end:
            raise MeasureError(f"{cell} {load} {kind}: the {column} run ends before the longest window")
    # take the time points as the file prints them, so that no two rows print the same time
    time = numpy.concatenate([item.time[item.time <= end] for item in edges.values()] + [[end]])
    time = numpy.unique([float(format_number(value)) for value in time])
    time = time[time <= float(format_number(end))]

    # resample every column on the shared axis and scale it by its swing or peak
    columns, scales = [], []
    sampled = {"pad": {}, "vdd": {}, "vss": {}}
    for column, item in edges.items():
        sampled["pad"][column] = numpy.interp(time, item.time, item.pad)
        sampled["vdd"][column] = numpy.interp(time, item.time, item.currents["vdd"])
        sampled["vss"][column] = numpy.interp(time, item.time, item.currents["vss"])
        swing = abs(sampled["pad"][column][-1] - sampled["pad"][column][0])
        if swing < 0.1 * max(abs(sampled["pad"][column]).max(), 1e-3):
            raise MeasureError(f"{cell} {load} {kind} {column}: PAD swings only {swing} V")
        for name, scale in (("pad", swing), ("vdd", abs(sampled["vdd"][column]).max()),
                            ("vss", abs(sampled["vss"][column]).max())):
            columns.append(sampled[name][column])
            scales.append(scale)
    rows = choose_times(time, columns, scales, WAVEFORM_ROWS, WAVEFORM_TOLERANCE)
    return Companion(time[rows], *({column: values[rows] for column, values in sampled[name].items()}
                                   for name in ("pad", "vdd", "vss")))


def _triple(values: dict[str, float]) -> tuple[float, float, float]:
    return tuple(float(values[column]) for column in COLUMNS)


def _spread(values: dict[str, float]) -> tuple[float, float, float]:
    """typ, then the smallest and largest of every corner, as IBIS reads min and max of C_comp"""
    return float(values["typ"]), float(min(values.values())), float(max(values.values()))


def _model(cell: str, corners: list[Corner], span: float, per_column: dict[str, Measured],
           waveforms: dict[tuple[str, str], Companion]) -> Model:
    by_column = {corner.column: corner for corner in corners}
    missing = [column for column in COLUMNS if column not in by_column]
    if missing:
        raise ValueError(f"no corner gives the {', '.join(missing)} column")

    # I-V and ISSO tables on their shared voltage columns
    tables = {}
    axes = {
        "Pulldown": (iv.table_grid(span), iv.required_rows(corners, span)),
        "Pullup": (iv.table_grid(span), iv.required_rows(corners, span)),
        "GND Clamp": (iv.table_grid(span), iv.required_rows(corners, span)),
        "POWER Clamp": (iv.table_grid(span), iv.required_rows(corners, span)),
        "ISSO PD": (isso.offset_grid(span), isso.required_rows(corners, span)),
        "ISSO PU": (isso.offset_grid(span), isso.required_rows(corners, span)),
    }
    for column in COLUMNS:
        extra = iv.fixture_rows(by_column[column], span, per_column[column].columns, edge.LOADS["pulldown_ref"][0])
        for name, voltages in extra.items():
            axes[name][1].extend(voltages)
    for name, (voltage, required) in axes.items():
        values = [per_column[column].columns[name] for column in COLUMNS]
        rows = choose_rows(voltage, values, sorted(set(required)))
        tables[name] = IVTable(voltage[rows], *(numpy.asarray(value)[rows] for value in values))

    # waveforms into the two 50 ohm fixtures, each with its composite current
    waves = {"rising": [], "falling": []}
    for load in ("pulldown_ref", "pullup_ref"):
        resistance = edge.LOADS[load][0]
        reference = _triple({column: edge.reference(by_column[column].vdd, load) for column in COLUMNS})
        for kind in edge.EDGES:
            rows = waveforms[(load, kind)]
            waves[kind].append(Waveform(
                r_fixture=resistance,
                v_fixture=reference,
                table=WaveTable(rows.time, *(rows.pad[column] for column in COLUMNS)),
                composite=WaveTable(rows.time, *(rows.vdd[column] for column in COLUMNS)),
            ))

    # ramp, 20 % to 80 % of the swing into R_load
    ramp = {}
    for kind, load in RAMP_LOADS.items():
        swings, times = {}, {}
        for column in COLUMNS:
            item = per_column[column].edges[(load, kind)]
            low, high = edge.transition_time(item)
            swings[column] = 0.6 * abs(item.end_voltage - item.start_voltage)
            times[column] = high - low
        ramp[kind] = (_triple(swings), _triple(times))

    capacitance = {column: per_column[column].capacitance for column in COLUMNS}
    return Model(
        name=cell,
        model_type="3-state",
        voltage_range=tuple(by_column[column].vdd for column in COLUMNS),
        temperature_range=tuple(by_column[column].temp for column in COLUMNS),
        tables=tables,
        notes=[
            "Pullup and POWER Clamp voltages are relative to VDD.",
            "Pullup and pulldown currents are net of the three-stated current.",
            "Currents are positive into the buffer's pin.",
            "Waveform time 0 is the 50 % crossing of a 100 ps input edge.",
        ],
        c_comp=_spread({column: value.total for column, value in capacitance.items()}),
        c_comp_pullup=_spread({column: value.pullup for column, value in capacitance.items()}),
        c_comp_pulldown=_spread({column: value.pulldown for column, value in capacitance.items()}),
        ramp=Ramp(rising=ramp["rising"], falling=ramp["falling"], r_load=edge.LOADS["pulldown_ref"][0]),
        rising=waves["rising"],
        falling=waves["falling"],
    )
