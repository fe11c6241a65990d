"""IBIS 5.0 reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from essotables.ibis.checks import _check_pin_mapping, _check_time_domain
from essotables.ibis.model import (CAPACITANCES, MAPPING_COLUMNS, PACKAGE_PARAMETERS, RESERVED_MODELS,
                                   TABLE_KEYWORDS, WAVE_KEYWORDS, IbisError, IbisFile, IVTable, Model, Pin,
                                   PinMapping, Ramp, Triple, Waveform, WaveTable, _MappingError)

# scale suffixes as powers of ten, with the units allowed after them
SCALES = {"T": 12, "G": 9, "M": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
UNITS = ("", "V", "A", "F", "H", "s", "Ohm", "ohm")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?(.*)")


def parse_number(token: str) -> float:
    """Read one IBIS number, with an optional scale suffix and unit."""
    match = NUMBER.fullmatch(token)
    if match is None:
        raise IbisError(f"{token!r} is not a number")
    mantissa, exponent, suffix = match.groups()
    exponent = int(exponent or 0)

    # split the suffix into scale and unit
    if suffix[:3].lower() == "meg":
        raise IbisError(f"{token!r}: 'meg' is a SPICE suffix, IBIS writes mega as M")
    if suffix[:1] in SCALES:
        exponent += SCALES[suffix[0]]
        suffix = suffix[1:]
    if suffix not in UNITS:
        raise IbisError(f"{token!r}: {suffix!r} is neither an IBIS scale suffix nor a unit")

    # rebuild the decimal text so the scale does not add a rounding step
    return float(f"{mantissa}e{exponent}")


def read_ibs(path) -> IbisFile:
    path = Path(path)
    return _Reader(str(path), path.read_bytes()).read()


def _normal(keyword: str) -> str:
    return " ".join(keyword.replace("_", " ").split()).lower()


KEYWORDS = {_normal(name): name for name in TABLE_KEYWORDS}
WAVES = {_normal(name): name for name in WAVE_KEYWORDS}
SINGLE_KEYWORDS = ("ibis ver", "comment char", "file name", "file rev", "source", "notes",
                   "component", "manufacturer", "package", "pin", "pin mapping")
RANGE_KEYWORDS = ("temperature range", "voltage range")
FIXTURES = ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max")
UNSUPPORTED_FIXTURES = ("L_fixture", "C_fixture", "R_dut", "L_dut", "C_dut")


@dataclass
class _ModelDraft:
    name: str
    line: int
    notes: list[str] = field(default_factory=list)
    model_type: str | None = None
    ranges: dict[str, Triple] = field(default_factory=dict)
    capacitances: dict[str, Triple] = field(default_factory=dict)
    tables: dict[str, IVTable] = field(default_factory=dict)
    ramp: Ramp | None = None
    ramp_line: int = 0
    rising: list[Waveform] = field(default_factory=list)
    falling: list[Waveform] = field(default_factory=list)
    taking_notes: bool = True


@dataclass
class _TableDraft:
    keyword: str
    line: int
    kind: type = IVTable
    rows: list[tuple[float, float, float | None, float | None]] = field(default_factory=list)


@dataclass
class _RampDraft:
    line: int
    ratios: dict[str, tuple[Triple, Triple]] = field(default_factory=dict)
    r_load: float | None = None


@dataclass
class _WaveDraft:
    keyword: str
    line: int
    fixture: dict[str, float] = field(default_factory=dict)
    table: WaveTable | None = None
    composite: WaveTable | None = None
    composite_line: int = 0


class _Reader:
    def __init__(self, source: str, data: bytes):
        self.source = source
        self.lines = data.split(b"\n")
        if self.lines and self.lines[-1] == b"":
            self.lines.pop()
        self.texts: list[str] = []
        self.number = 0
        self.header_comment: list[str] = []
        self.first_line: dict[str, int] = {}
        self.fields: dict[str, str] = {}
        self.source_lines: list[str] = []
        self.notes: list[str] = []
        self.package: dict[str, int] = {}
        self.pins: list[tuple[int, Pin]] = []
        self.mapping: list[tuple[int, PinMapping]] = []
        self.models: list[Model] = []
        self.model: _ModelDraft | None = None
        self.table: _TableDraft | None = None
        self.ramp: _RampDraft | None = None
        self.wave: _WaveDraft | None = None
        self.section: str | None = None
        self.end_line = 0

    def fail(self, message: str, number: int | None = None):
        number = self.number if number is None else number
        text = self.texts[number - 1] if 0 < number <= len(self.texts) else ""
        raise IbisError(f"{self.source}:{number}: {message}: {text!r}")

    def read(self) -> IbisFile:
        if not self.lines:
            raise IbisError(f"{self.source}: file is empty")
        for raw in self.lines:
            self.number += 1
            try:
                line = raw.decode("ascii").rstrip("\r")
            except UnicodeDecodeError:
                self.texts.append(raw.decode("ascii", "replace"))
                self.fail("line is not ASCII")
            self.texts.append(line)
            self.read_line(line)
        if not self.end_line:
            self.fail("file ends without [End]")
        return self.finish()

    def read_line(self, line: str) -> None:
        # keep the '|' of [Comment Char] from reading as a comment
        if re.match(r"\[comment[ _]+char\]", line, re.IGNORECASE):
            content = line.rstrip()
        else:
            content = line.split("|", 1)[0].rstrip()

        # keep comments at the top and under [Model]
        if not content.strip():
            if "|" in line:
                text = line.split("|", 1)[1]
                text = text[1:] if text.startswith(" ") else text
                if not self.first_line:
                    self.header_comment.append(text)
                elif self.model is not None and self.model.taking_notes:
                    self.model.notes.append(text)
            return
        if self.end_line:
            self.fail("text after [End]")
        if self.model is not None:
            self.model.taking_notes = False

        if content.startswith("["):
            self.read_keyword(content)
        elif content.lstrip().startswith("["):
            self.fail("a keyword must start in column 1")
        else:
            self.read_data(content)

    def read_keyword(self, content: str) -> None:
        match = re.fullmatch(r"\[([^\[\]]+)\](.*)", content)
        if match is None:
            self.fail("malformed keyword")
        written, rest = match[1], match[2].strip()
        name = _normal(written)
        if not self.first_line and name != "ibis ver":
            self.fail("the file must start with [IBIS Ver]")

        # close what the keyword before opened; a composite current belongs to the open waveform
        self.close_table()
        self.close_ramp()
        if name != "composite current":
            self.close_wave()

        # check single keywords and their order
        if name in SINGLE_KEYWORDS:
            if name in self.first_line:
                self.fail(f"[{written}] appears twice, first on line {self.first_line[name]}")
            if self.models or self.model is not None:
                self.fail(f"[{written}] must come before the first [Model]")
            self.first_line[name] = self.number
        self.section = name

        if name == "ibis ver":
            if not re.fullmatch(r"\d+\.\d+", rest):
                self.fail("[IBIS Ver] needs a version number such as 5.0")
        elif name == "comment char":
            if rest.split()[:1] != ["|_char"]:
                self.fail("only '|' is supported as the comment character")
        elif name == "file name":
            if len(rest.split()) != 1:
                self.fail("[File Name] takes one name")
            self.fields[name] = rest
        elif name in ("file rev", "component", "manufacturer"):
            if not rest:
                self.fail(f"[{written}] needs a value")
            self.fields[name] = rest
        elif name == "source":
            self.source_lines = [rest] if rest else []
        elif name == "notes":
            self.notes = [rest] if rest else []
        elif name == "package":
            self.expect_nothing(rest, written)
        elif name == "pin":
            if [word.lower() for word in rest.split()] != ["signal_name", "model_name"]:
                self.fail("[Pin] must read 'signal_name model_name'; R_pin, L_pin and C_pin are not supported")
        elif name == "pin mapping":
            if "pin" not in self.first_line:
                self.fail("[Pin Mapping] must follow [Pin]")
            if [word.lower() for word in rest.split()] != list(MAPPING_COLUMNS):
                self.fail(f"[Pin Mapping] must read '{' '.join(MAPPING_COLUMNS)}'; ext_ref is not supported")
        elif name == "model":
            self.close_model()
            if len(rest.split()) != 1:
                self.fail("[Model] takes one name")
            self.model = _ModelDraft(rest, self.number)
        elif name in RANGE_KEYWORDS:
            draft = self.current_model(written)
            if name in draft.ranges:
                self.fail(f"[{written}] appears twice in [Model] {draft.name}")
            values = [self.value(token) for token in rest.split()]
            if len(values) != 3:
                self.fail(f"[{written}] needs 3 values (typ, min, max), found {len(values)}")
            draft.ranges[name] = tuple(values)
            self.section = "model"
        elif name in KEYWORDS:
            draft = self.current_model(written)
            keyword = KEYWORDS[name]
            if keyword in draft.tables:
                self.fail(f"[{written}] appears twice in [Model] {draft.name}")
            self.expect_nothing(rest, written)
            self.table = _TableDraft(keyword, self.number)
            self.section = "table"
        elif name == "ramp":
            draft = self.current_model(written)
            if draft.ramp_line:
                self.fail(f"[{written}] appears twice in [Model] {draft.name}, first on line {draft.ramp_line}")
            self.expect_nothing(rest, written)
            draft.ramp_line = self.number
            self.ramp = _RampDraft(self.number)
        elif name in WAVES:
            self.current_model(written)
            self.expect_nothing(rest, written)
            self.wave = _WaveDraft(WAVES[name], self.number)
            self.section = "wave"
        elif name == "composite current":
            self.current_model(written)
            if self.wave is None or self.wave.composite_line:
                self.fail("[Composite Current] must follow the table of a [Rising Waveform] or [Falling Waveform]")
            self.expect_nothing(rest, written)
            self.wave.composite_line = self.number
            self.table = _TableDraft("Composite Current", self.number, WaveTable)
            self.section = "table"
        elif name == "end":
            self.expect_nothing(rest, written)
            self.close_model()
            self.end_line = self.number
        else:
            self.fail(f"[{written}] is not a keyword this reader handles")

    def read_data(self, content: str) -> None:
        tokens = content.split()
        section = self.section
        if not self.first_line:
            self.fail("text before [IBIS Ver]")
        elif section == "source":
            self.source_lines.append(content)
        elif section == "notes":
            self.notes.append(content)
        elif section == "pin":
            if len(tokens) != 3:
                self.fail(f"expected 3 columns (pin, signal_name, model_name), found {len(tokens)}")
            self.pins.append((self.number, Pin(*tokens)))
        elif section == "pin mapping":
            if len(tokens) != 1 + len(MAPPING_COLUMNS):
                self.fail(f"expected 5 columns (pin, {', '.join(MAPPING_COLUMNS)}), found {len(tokens)}")
            self.mapping.append((self.number, PinMapping(*tokens)))
        elif section == "table":
            self.read_row(tokens)
        elif section == "wave" and self.is_number(tokens[0]):
            self.table = _TableDraft(self.wave.keyword, self.wave.line, WaveTable)
            self.section = "table"
            self.read_row(tokens)
        elif section == "wave":
            self.read_fixture(content)
        elif section == "ramp":
            self.read_ramp(tokens, content)
        elif section in ("package", "model") and self.is_number(tokens[0]):
            self.fail("table row outside a table keyword")
        elif section == "package":
            self.read_package(tokens)
        elif section == "model":
            self.read_subparameter(tokens)
        elif self.is_number(tokens[0]):
            self.fail("table row outside a table keyword")
        else:
            self.fail("unexpected text")

    def read_subparameter(self, tokens: list[str]) -> None:
        names = {name.lower(): name for name in CAPACITANCES}
        name = tokens[0].lower()
        if name == "model_type":
            if len(tokens) != 2:
                self.fail("Model_type takes one value")
            if self.model.model_type is not None:
                self.fail("Model_type appears twice")
            self.model.model_type = tokens[1]
        elif name in names:
            name = names[name]
            if name in self.model.capacitances:
                self.fail(f"{name} appears twice")
            if len(tokens) != 4:
                self.fail(f"{name} needs 3 values (typ, min, max), found {len(tokens) - 1}")
            self.model.capacitances[name] = self.triple(tokens[1:])
        else:
            self.fail(f"unknown sub-parameter {tokens[0]!r} in [Model]")

    def read_ramp(self, tokens: list[str], content: str) -> None:
        draft = self.ramp
        name = tokens[0].lower()
        if name in ("dv/dt_r", "dv/dt_f"):
            name = "dV/dt_r" if name == "dv/dt_r" else "dV/dt_f"
            if name in draft.ratios:
                self.fail(f"{name} appears twice in [Ramp]")
            if len(tokens) != 4:
                self.fail(f"{name} needs 3 ratios dV/dt (typ, min, max), found {len(tokens) - 1}")

            # NA in min or max stands for the typ value
            if tokens[1].upper() == "NA":
                self.fail("NA is not allowed here")
            typ = self.ratio(tokens[1])
            ratios = [typ if token.upper() == "NA" else self.ratio(token) for token in tokens[1:]]
            draft.ratios[name] = (tuple(swing for swing, _ in ratios), tuple(time for _, time in ratios))
        elif name.startswith("r_load"):
            match = re.fullmatch(r"R_load\s*=\s*(\S+)", content.strip(), re.IGNORECASE)
            if match is None:
                self.fail("expected 'R_load = value'")
            if draft.r_load is not None:
                self.fail("R_load appears twice in [Ramp]")
            draft.r_load = self.value(match[1])
        else:
            self.fail(f"unknown sub-parameter {tokens[0]!r} in [Ramp]")

    def read_fixture(self, content: str) -> None:
        draft = self.wave
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", content.strip())
        if match is None:
            self.fail(f"expected 'name = value' or a table row in [{draft.keyword}]")
        names = {name.lower(): name for name in FIXTURES}
        written = match[1]
        if written.lower() in (name.lower() for name in UNSUPPORTED_FIXTURES):
            self.fail(f"{written} is not supported: the waveform must be taken at the die into R_fixture alone")
        if written.lower() not in names:
            self.fail(f"unknown sub-parameter {written!r} in [{draft.keyword}]")
        name = names[written.lower()]
        if name in draft.fixture:
            self.fail(f"{name} appears twice in [{draft.keyword}]")
        draft.fixture[name] = self.value(match[2])

    def read_package(self, tokens: list[str]) -> None:
        names = {name.lower(): name for name in PACKAGE_PARAMETERS}
        name = names.get(tokens[0].lower())
        if name is None:
            self.fail(f"unknown [Package] parameter {tokens[0]!r}")
        if name in self.package:
            self.fail(f"{name} appears twice")
        if len(tokens) != 4:
            self.fail(f"expected 4 columns ({name}, typ, min, max), found {len(tokens)}")
        values = [self.value(tokens[1])] + [self.value(token, allow_na=True) for token in tokens[2:]]
        if any(value not in (None, 0.0) for value in values):
            self.fail("package values must be zero: IbisFile describes the die alone")
        self.package[name] = self.number

    def read_row(self, tokens: list[str]) -> None:
        draft = self.table
        axis, limit = draft.kind.AXIS, draft.kind.MAX_ROWS
        rows = draft.rows
        if len(tokens) != 4:
            self.fail(f"expected 4 columns ({axis}, typ, min, max), found {len(tokens)}")
        if len(rows) == limit:
            self.fail(f"[{draft.keyword}] has more than {limit} rows")
        position = self.value(tokens[0])
        typ = self.value(tokens[1])
        low = self.value(tokens[2], allow_na=True)
        high = self.value(tokens[3], allow_na=True)
        if rows:
            previous = rows[-1]
            if position <= previous[0]:
                self.fail(f"{axis} {tokens[0]} is not above the row before it")
            for column, value, first in (("min", low, rows[0][2]), ("max", high, rows[0][3])):
                if (value is None) != (first is None):
                    self.fail(f"{column} column mixes NA and numbers")
        rows.append((position, typ, low, high))

    def value(self, token: str, allow_na: bool = False) -> float | None:
        if token.upper() == "NA":
            if allow_na:
                return None
            self.fail("NA is not allowed here")
        try:
            return parse_number(token)
        except IbisError as error:
            self.fail(str(error))

    def triple(self, tokens: list[str]) -> Triple:
        # NA in min or max stands for the typ value
        typ = self.value(tokens[0])
        low, high = (self.value(token, allow_na=True) for token in tokens[1:])
        return (typ, typ if low is None else low, typ if high is None else high)

    def ratio(self, token: str) -> tuple[float, float]:
        parts = token.split("/")
        if len(parts) != 2 or not all(parts):
            self.fail(f"{token!r} is not a ratio dV/dt")
        return self.value(parts[0]), self.value(parts[1])

    @staticmethod
    def is_number(token: str) -> bool:
        return re.match(r"[+-]?\.?\d", token) is not None

    def expect_nothing(self, rest: str, written: str) -> None:
        if rest:
            self.fail(f"[{written}] takes no value on its line")

    def current_model(self, written: str) -> _ModelDraft:
        if self.model is None:
            self.fail(f"[{written}] outside a [Model]")
        return self.model

    def close_table(self) -> None:
        draft = self.table
        if draft is None:
            return
        self.table = None
        if len(draft.rows) < 2:
            self.fail(f"[{draft.keyword}] has {len(draft.rows)} row(s), at least 2 are needed", draft.line)
        axis, typ, low, high = zip(*draft.rows)
        table = draft.kind(
            numpy.array(axis),
            numpy.array(typ),
            None if low[0] is None else numpy.array(low),
            None if high[0] is None else numpy.array(high),
        )
        try:
            table.check()
        except IbisError as error:
            self.fail(f"[{draft.keyword}]: {error}", draft.line)
        if draft.kind is IVTable:
            self.model.tables[draft.keyword] = table
        elif draft.keyword == "Composite Current":
            self.wave.composite = table
        else:
            self.wave.table = table

    def close_ramp(self) -> None:
        draft = self.ramp
        if draft is None:
            return
        self.ramp = None
        for name in ("dV/dt_r", "dV/dt_f"):
            if name not in draft.ratios:
                self.fail(f"[Ramp] has no {name}", draft.line)
        self.model.ramp = Ramp(draft.ratios["dV/dt_r"], draft.ratios["dV/dt_f"],
                               50.0 if draft.r_load is None else draft.r_load)

    def close_wave(self) -> None:
        draft = self.wave
        if draft is None:
            return
        self.wave = None
        if draft.table is None:
            self.fail(f"[{draft.keyword}] has no table", draft.line)
        for name in ("R_fixture", "V_fixture"):
            if name not in draft.fixture:
                self.fail(f"[{draft.keyword}] has no {name}", draft.line)

        # V_fixture holds for every corner unless its min or max is given
        fixture = draft.fixture
        voltage = fixture["V_fixture"]
        waveform = Waveform(
            r_fixture=fixture["R_fixture"],
            v_fixture=(voltage, fixture.get("V_fixture_min", voltage), fixture.get("V_fixture_max", voltage)),
            table=draft.table,
            composite=draft.composite,
        )
        if draft.composite is not None and not numpy.array_equal(draft.composite.time, draft.table.time):
            self.fail(f"[Composite Current] must have the time points of its [{draft.keyword}]",
                      draft.composite_line)
        waves = self.model.rising if draft.keyword == "Rising Waveform" else self.model.falling
        waves.append(waveform)

    def close_model(self) -> None:
        self.close_table()
        self.close_ramp()
        self.close_wave()
        draft = self.model
        if draft is None:
            return
        self.model = None
        if draft.model_type is None:
            self.fail(f"[Model] {draft.name} has no Model_type", draft.line)
        for keyword in RANGE_KEYWORDS:
            if keyword not in draft.ranges:
                self.fail(f"[Model] {draft.name} has no [{keyword.title()}]", draft.line)
        model = Model(
            name=draft.name,
            model_type=draft.model_type,
            voltage_range=draft.ranges["voltage range"],
            temperature_range=draft.ranges["temperature range"],
            tables=draft.tables,
            notes=draft.notes,
            c_comp=draft.capacitances.get("C_comp"),
            c_comp_pullup=draft.capacitances.get("C_comp_pullup"),
            c_comp_pulldown=draft.capacitances.get("C_comp_pulldown"),
            ramp=draft.ramp,
            rising=draft.rising,
            falling=draft.falling,
        )
        try:
            _check_time_domain(model)
        except IbisError as error:
            self.fail(str(error), draft.line)
        self.models.append(model)

    def finish(self) -> IbisFile:
        # check the required keywords
        required = ("file name", "file rev", "component", "manufacturer", "package", "pin")
        for name in required:
            if name not in self.first_line:
                self.fail(f"no [{name.title()}] before [End]", self.end_line)
        for name in PACKAGE_PARAMETERS:
            if name not in self.package:
                self.fail(f"[Package] has no {name}", self.first_line["package"])
        if not self.pins:
            self.fail("[Pin] has no rows", self.first_line["pin"])
        if not self.models:
            self.fail("no [Model] before [End]", self.end_line)

        # check the pins against the models
        names = {model.name for model in self.models}
        seen = set()
        for number, pin in self.pins:
            if pin.name in seen:
                self.fail(f"pin {pin.name} is given twice", number)
            seen.add(pin.name)
            if pin.model not in names and pin.model.upper() not in RESERVED_MODELS:
                self.fail(f"pin {pin.name} uses model {pin.model!r}, which is not in the file", number)

        # check the bus labels against the supply pins
        if "pin mapping" in self.first_line:
            keyword_line = self.first_line["pin mapping"]
            if not self.mapping:
                self.fail("[Pin Mapping] has no rows", keyword_line)
            try:
                _check_pin_mapping([pin for _, pin in self.pins], [row for _, row in self.mapping])
            except _MappingError as error:
                self.fail(str(error), keyword_line if error.row is None else self.mapping[error.row][0])

        return IbisFile(
            file_name=self.fields["file name"],
            file_rev=self.fields["file rev"],
            source="\n".join(self.source_lines),
            notes=self.notes,
            component=self.fields["component"],
            manufacturer=self.fields["manufacturer"],
            pins=[pin for _, pin in self.pins],
            models=self.models,
            header_comment=self.header_comment,
            pin_mapping=[row for _, row in self.mapping],
        )
