"""IBIS 5.0 writer"""

from pathlib import Path

from essotables.engine.files import write_atomic
from essotables.ibis.checks import _check_file
from essotables.ibis.model import (COLUMNS, MAPPING_COLUMNS, PACKAGE_PARAMETERS, TABLE_KEYWORDS, IbisError,
                                   IbisFile, IVTable, PinMapping, Ramp, WaveTable, format_number)

MAX_LINE = 80

VALUE_COLUMN = 20
HEADER_COMMENT = "| voltage I(typ) I(min) I(max)"
WAVE_COMMENT = "| time V(typ) V(min) V(max)"
COMPOSITE_COMMENT = "| time I(typ) I(min) I(max)"
PACKAGE_COMMENT = "| The die is modelled alone, with no package: R, L and C are zero."


def format_ibs(ibis: IbisFile) -> str:
    _check_file(ibis)
    lines = [_comment(text) for text in ibis.header_comment]

    # file header
    source = ibis.source.split("\n")
    lines += [
        _keyword("IBIS Ver", "5.0"),
        _keyword("File Name", ibis.file_name),
        _keyword("File Rev", ibis.file_rev),
        _keyword("Source", source[0]),
        *source[1:],
        "[Notes]",
        *ibis.notes,
        "",
    ]

    # component, package and pins
    lines += [
        _keyword("Component", ibis.component),
        _keyword("Manufacturer", ibis.manufacturer),
        "[Package]",
        PACKAGE_COMMENT,
        _values("| variable", ["typ", "min", "max"]),
    ]
    for name in PACKAGE_PARAMETERS:
        lines.append(_values(name, [format_number(0.0)] * 3))
    lines.append("")
    name_width = max(len("[Pin]"), *(len(pin.name) for pin in ibis.pins))
    signal_width = max(len("signal_name"), *(len(pin.signal) for pin in ibis.pins))
    lines.append(f"{'[Pin]':<{name_width}}  {'signal_name':<{signal_width}}  model_name")
    for pin in ibis.pins:
        lines.append(f"{pin.name:<{name_width}}  {pin.signal:<{signal_width}}  {pin.model}")
    if ibis.pin_mapping:
        lines += ["", *_mapping_rows(ibis.pin_mapping)]

    # models
    for model in ibis.models:
        lines += [
            "",
            _keyword("Model", model.name),
            *(_comment(text) for text in model.notes),
            f"{'Model_type':<{VALUE_COLUMN}}{model.model_type}",
            "",
            _values("| variable", ["typ", "min", "max"]),
            *(_values(name, [format_number(v) for v in value]) for name, value in model.capacitances().items()),
            _values("[Temperature Range]", [format_number(v) for v in model.temperature_range]),
            _values("[Voltage Range]", [format_number(v) for v in model.voltage_range]),
        ]
        for keyword in TABLE_KEYWORDS:
            if keyword in model.tables:
                lines += ["", f"[{keyword}]", HEADER_COMMENT]
                lines += _table_rows(model.tables[keyword])
        if model.ramp is not None:
            lines += ["", *_ramp_lines(model.ramp)]
        for keyword, _, waveform in model.waveforms():
            lines += ["", f"[{keyword}]"]
            lines += [f"R_fixture = {format_number(waveform.r_fixture)}"]
            for name, value in zip(("V_fixture", "V_fixture_min", "V_fixture_max"), waveform.v_fixture):
                lines.append(f"{name} = {format_number(value)}")
            lines += [WAVE_COMMENT, *_table_rows(waveform.table)]
            if waveform.composite is not None:
                lines += ["", "[Composite Current]", COMPOSITE_COMMENT, *_table_rows(waveform.composite)]
    lines += ["", "[End]"]

    # check every line before anything is written
    for number, line in enumerate(lines, 1):
        if len(line) > MAX_LINE:
            raise IbisError(f"line {number} has {len(line)} characters, IBIS allows {MAX_LINE}: {line!r}")
        if not line.isascii() or not line.isprintable():
            raise IbisError(f"line {number} has characters other than printable ASCII: {line!r}")
    return "\n".join(lines) + "\n"


def write_ibs(path, ibis: IbisFile) -> None:
    path = Path(path)
    if path.name != ibis.file_name:
        raise IbisError(f"[File Name] {ibis.file_name!r} must match the file written, {path.name!r}")
    write_atomic(path, format_ibs(ibis).encode("ascii"))


def _comment(text: str) -> str:
    return f"| {text}" if text else "|"


def _keyword(keyword: str, value: str) -> str:
    label = f"[{keyword}]"
    if not value:
        return label
    return f"{label:<{VALUE_COLUMN - 1}} {value}"


def _values(label: str, values: list[str]) -> str:
    cells = " ".join(f"{value:>12}" for value in values)
    return f"{label:<{VALUE_COLUMN - 1}} {cells}"


def _table_rows(table: IVTable | WaveTable) -> list[str]:
    columns = [[format_number(v) for v in table.axis]]
    for name in COLUMNS:
        values = getattr(table, name)
        columns.append(["NA"] * table.axis.size if values is None else [format_number(v) for v in values])
    return [" ".join(f"{cell:>12}" for cell in row) for row in zip(*columns)]


def _ramp_lines(ramp: Ramp) -> list[str]:
    # one ratio is 23 characters, so three of them leave room for an 8-character label only
    lines = ["[Ramp]", "| variable typ min max"]
    for name, (swing, time) in (("dV/dt_r", ramp.rising), ("dV/dt_f", ramp.falling)):
        cells = [f"{format_number(dv)}/{format_number(dt)}" for dv, dt in zip(swing, time)]
        lines.append(f"{name:<8}{' '.join(cells)}")
    lines.append(f"R_load = {format_number(ramp.r_load)}")
    return lines


def _mapping_rows(mapping: list[PinMapping]) -> list[str]:
    rows = [["[Pin Mapping]", *MAPPING_COLUMNS]]
    rows += [[row.pin, *(getattr(row, name) for name in MAPPING_COLUMNS)] for row in mapping]
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
