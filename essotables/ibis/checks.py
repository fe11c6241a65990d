"""Rules every written IBIS file obeys"""

import math
import re

import numpy

from essotables.ibis.model import (MAPPING_COLUMNS, RESERVED_MODELS, TABLE_KEYWORDS, IbisError, IbisFile, IVTable,
                                   Model, Pin, PinMapping, Ramp, Waveform, WaveTable, _MappingError,
                                   format_number)

MAX_NAME = 40
MAX_MAPPED_PIN = 5
MAX_BUS_LABEL = 15


def _check_file(ibis: IbisFile) -> None:
    _check_name("[File Name]", ibis.file_name)
    if ibis.file_name != ibis.file_name.lower() or not ibis.file_name.endswith(".ibs"):
        raise IbisError(f"[File Name] {ibis.file_name!r} must be lower case and end in .ibs")
    _check_text("[File Rev]", ibis.file_rev)
    _check_text("[Component]", ibis.component)
    if len(ibis.component) > MAX_NAME:
        raise IbisError(f"[Component] {ibis.component!r} is longer than {MAX_NAME} characters")
    _check_text("[Manufacturer]", ibis.manufacturer)
    for number, line in enumerate(ibis.source.split("\n")):
        _check_text(f"[Source] line {number}", line, text_line=True)
    for number, line in enumerate(ibis.notes):
        _check_text(f"[Notes] line {number}", line, text_line=True)
    for number, line in enumerate(ibis.header_comment):
        _check_text(f"header comment line {number}", line, comment=True)

    # models
    if not ibis.models:
        raise IbisError("no [Model] to write")
    names = set()
    for model in ibis.models:
        _check_model(model)
        if model.name in names:
            raise IbisError(f"[Model] {model.name!r} is given twice")
        names.add(model.name)

    # pins
    if not ibis.pins:
        raise IbisError("no [Pin] rows to write")
    seen = set()
    for pin in ibis.pins:
        _check_name("pin name", pin.name)
        _check_name(f"pin {pin.name} signal", pin.signal)
        _check_name(f"pin {pin.name} model", pin.model)
        if pin.name in seen:
            raise IbisError(f"pin {pin.name!r} is given twice")
        seen.add(pin.name)
        if pin.model not in names and pin.model not in RESERVED_MODELS:
            raise IbisError(f"pin {pin.name} uses model {pin.model!r}, which is not in the file")
    if ibis.pin_mapping:
        _check_pin_mapping(ibis.pins, ibis.pin_mapping)


def _check_model(model: Model) -> None:
    _check_name("[Model]", model.name)
    if model.name.upper() in RESERVED_MODELS + ("NA",):
        raise IbisError(f"[Model] {model.name!r} is a reserved word")
    where = f"[Model] {model.name}"
    _check_name(f"{where} Model_type", model.model_type)
    for number, line in enumerate(model.notes):
        _check_text(f"{where} note {number}", line, comment=True)
    _check_triple(f"{where} [Voltage Range]", model.voltage_range)
    _check_triple(f"{where} [Temperature Range]", model.temperature_range)

    # tables
    unknown = [key for key in model.tables if key not in TABLE_KEYWORDS]
    if unknown:
        raise IbisError(f"{where}: unknown tables {unknown}, expected some of {list(TABLE_KEYWORDS)}")
    for keyword, table in model.tables.items():
        _check_table(f"{where} [{keyword}]", table, IVTable)

    # values of C_comp, ramp and waveforms
    _check_time_domain(model)

    # C_comp is written with its smallest value as min and its largest as max
    for name, value in model.capacitances().items():
        if not value[1] <= value[0] <= value[2]:
            raise IbisError(f"{where} {name} must read typ, min, max with min <= typ <= max, got {value}")

    # the split places C_comp's charge on the two rails, so it comes whole and beside C_comp
    split = [model.c_comp_pullup is not None, model.c_comp_pulldown is not None]
    if any(split) and not all(split):
        raise IbisError(f"{where}: C_comp_pullup and C_comp_pulldown are given together or not at all")
    if all(split) and model.c_comp is None:
        raise IbisError(f"{where}: C_comp_pullup and C_comp_pulldown need C_comp beside them")

    # a model with edges is a complete model
    if (model.ramp is not None or model.rising or model.falling) and model.c_comp is None:
        raise IbisError(f"{where}: [Ramp] and waveforms need C_comp, which their data includes")
    if (model.rising or model.falling) and model.ramp is None:
        raise IbisError(f"{where}: a model with waveforms needs [Ramp] too")


def _check_time_domain(model: Model) -> None:
    """Check C_comp, [Ramp] and the waveforms, which the reader checks the same way."""
    where = f"[Model] {model.name}"

    # capacitances
    for name, value in model.capacitances().items():
        _check_triple(f"{where} {name}", value)
        if min(value) <= 0:
            raise IbisError(f"{where} {name} must be positive, got {tuple(value)}")

    # ramp
    if model.ramp is not None:
        ramp = model.ramp
        if not isinstance(ramp, Ramp):
            raise IbisError(f"{where} [Ramp] is a {type(ramp).__name__}, not a Ramp")
        for name, ratio in (("dV/dt_r", ramp.rising), ("dV/dt_f", ramp.falling)):
            if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
                raise IbisError(f"{where} [Ramp] {name} must be (dV, dt), got {ratio!r}")
            for part, values in zip(("dV", "dt"), ratio):
                _check_triple(f"{where} [Ramp] {name} {part}", values)
                if min(values) <= 0:
                    raise IbisError(f"{where} [Ramp] {name} {part} must be positive, got {tuple(values)}")
        _check_positive(f"{where} [Ramp] R_load", ramp.r_load)

    # waveforms
    for keyword, number, waveform in model.waveforms():
        label = f"{where} [{keyword}] {number}"
        if not isinstance(waveform, Waveform):
            raise IbisError(f"{label} is a {type(waveform).__name__}, not a Waveform")
        _check_positive(f"{label} R_fixture", waveform.r_fixture)
        _check_triple(f"{label} V_fixture", waveform.v_fixture)
        _check_table(label, waveform.table, WaveTable)
        if waveform.composite is not None:
            _check_table(f"{label} [Composite Current]", waveform.composite, WaveTable)
            time, own = waveform.table.time, waveform.composite.time
            if time.size != own.size:
                raise IbisError(
                    f"{label} [Composite Current] has {own.size} time points, its waveform has {time.size}"
                )
            bad = numpy.flatnonzero(time != own)
            if bad.size:
                index = int(bad[0])
                raise IbisError(
                    f"{label} [Composite Current] time row {index} is {own[index]!r}, "
                    f"its waveform's is {time[index]!r}; both must have the same time points"
                )


def _check_table(where: str, table, kind: type) -> None:
    if not isinstance(table, kind):
        raise IbisError(f"{where} must be a {kind.__name__}, got a {type(table).__name__}")
    try:
        table.check()
    except IbisError as error:
        raise IbisError(f"{where}: {error}") from None

    # rounding to 6 digits must not merge two points of the axis
    printed = [float(format_number(v)) for v in table.axis]
    for row in range(1, len(printed)):
        if printed[row] <= printed[row - 1]:
            raise IbisError(
                f"{where}: rows {row - 1} and {row} print the same {table.AXIS}, "
                f"{format_number(table.axis[row])}"
            )


def _check_pin_mapping(pins: list[Pin], mapping: list[PinMapping]) -> None:
    """Raise _MappingError, which names the row at fault, unless [Pin Mapping] is legal."""
    kinds = {pin.name: pin.model.upper() for pin in pins}
    rows = {}
    for index, row in enumerate(mapping):
        if not isinstance(row, PinMapping):
            raise _MappingError(index, f"[Pin Mapping] row {index} is a {type(row).__name__}, not a PinMapping")
        where = f"[Pin Mapping] pin {row.pin}"
        if row.pin not in kinds:
            raise _MappingError(index, f"{where} is not a pin of [Pin]")
        if row.pin in rows:
            raise _MappingError(index, f"{where} is given twice")
        if len(row.pin) > MAX_MAPPED_PIN:
            raise _MappingError(index, f"{where}: a pin name may have at most {MAX_MAPPED_PIN} characters")
        rows[row.pin] = index
        for name in MAPPING_COLUMNS:
            label = getattr(row, name)
            if not isinstance(label, str) or not re.fullmatch(r"[!-~]+", label) or re.search(r"[|\[\]]", label):
                raise _MappingError(index, f"{where} {name} {label!r} is not a bus label or NC")
            if len(label) > MAX_BUS_LABEL:
                raise _MappingError(index, f"{where} {name} {label!r} is longer than {MAX_BUS_LABEL} characters")

        # supply pins carry their own bus in the column of their kind, and NC elsewhere
        labels = [getattr(row, name) for name in MAPPING_COLUMNS]
        expected = {"GND": (0, "pulldown_ref"), "POWER": (1, "pullup_ref")}.get(kinds[row.pin])
        if kinds[row.pin] == "NC" and any(label.upper() != "NC" for label in labels):
            raise _MappingError(index, f"{where} is an NC pin, so every column must be NC")
        if expected is not None:
            column, name = expected
            if labels[column].upper() == "NC":
                raise _MappingError(index, f"{where} is a {kinds[row.pin]} pin and needs its bus label in {name}")
            if any(label.upper() != "NC" for number, label in enumerate(labels) if number != column):
                raise _MappingError(index, f"{where} is a {kinds[row.pin]} pin, so only {name} may hold a label")
    missing = [name for name in kinds if name not in rows]
    if missing:
        raise _MappingError(None, f"[Pin Mapping] has no row for pin(s) {', '.join(missing)}")

    # every bus label must reach a POWER or GND pin
    buses = {label for row in mapping if kinds[row.pin] in ("POWER", "GND")
             for label in (row.pulldown_ref, row.pullup_ref) if label.upper() != "NC"}
    for index, row in enumerate(mapping):
        for name in MAPPING_COLUMNS:
            label = getattr(row, name)
            if label.upper() != "NC" and label not in buses:
                raise _MappingError(index, f"[Pin Mapping] pin {row.pin} {name} {label!r} "
                                           "is a bus label that no POWER or GND pin carries")


def _check_positive(where: str, value) -> None:
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise IbisError(f"{where} must be a number: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise IbisError(f"{where} must be a positive number, got {value!r}")


def _check_triple(where: str, values) -> None:
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise IbisError(f"{where} must be three numbers: {error}") from None
    if len(values) != 3:
        raise IbisError(f"{where} must be three numbers (typ, min, max), got {len(values)}")
    if not all(numpy.isfinite(values)):
        raise IbisError(f"{where} has a value that is not finite: {values}")


def _check_name(where: str, name) -> None:
    if not isinstance(name, str) or not re.fullmatch(r"[!-~]+", name) or re.search(r"[|\[\]]", name):
        raise IbisError(f"{where} {name!r} must be printable ASCII without spaces, '|', '[' or ']'")
    if len(name) > MAX_NAME:
        raise IbisError(f"{where} {name!r} is longer than {MAX_NAME} characters")


def _check_text(where: str, text, comment: bool = False, text_line: bool = False) -> None:
    if not isinstance(text, str):
        raise IbisError(f"{where} must be text, got {type(text).__name__}")
    if not text.isascii() or not text.isprintable():
        raise IbisError(f"{where} {text!r} has characters other than printable ASCII")
    if text != text.rstrip():
        raise IbisError(f"{where} {text!r} ends in white space")
    if comment:
        return
    if text != text.lstrip():
        raise IbisError(f"{where} {text!r} starts with white space")
    if not text.strip():
        raise IbisError(f"{where} is empty")
    if "|" in text:
        raise IbisError(f"{where} {text!r} holds the comment character '|'")
    # a free text line starting with '[' would read back as a keyword
    if text_line and text.startswith("["):
        raise IbisError(f"{where} {text!r} starts with '['")
