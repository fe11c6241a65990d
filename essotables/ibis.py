"""IBIS 5.0 writer and reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from essotables.files import write_atomic
from essotables.table import Table

TABLE_KEYWORDS = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp", "ISSO PD", "ISSO PU")
COLUMNS = ("typ", "min", "max")
RESERVED_MODELS = ("POWER", "GND", "NC")
PACKAGE_PARAMETERS = ("R_pkg", "L_pkg", "C_pkg")
MAX_LINE = 80
MAX_NAME = 40
MAX_ROWS = 100

# scale suffixes as powers of ten, with the units allowed after them
SCALES = {"T": 12, "G": 9, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
UNITS = ("", "V", "A", "F", "H", "s", "Ohm", "ohm")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?(.*)")

VALUE_COLUMN = 20
HEADER_COMMENT = "| voltage I(typ) I(min) I(max)"
PACKAGE_COMMENT = "| The die is modelled alone, with no package: R, L and C are zero."


class IbisError(ValueError):
    pass


@dataclass(eq=False)
class IVTable:
    voltage: numpy.ndarray
    typ: numpy.ndarray
    min: numpy.ndarray | None = None
    max: numpy.ndarray | None = None

    def __post_init__(self):
        self.voltage = _column_array("voltage", self.voltage)
        self.typ = _column_array("typ", self.typ)
        if self.min is not None:
            self.min = _column_array("min", self.min)
        if self.max is not None:
            self.max = _column_array("max", self.max)

    def __eq__(self, other):
        if not isinstance(other, IVTable):
            return NotImplemented
        for name in ("voltage",) + COLUMNS:
            mine, theirs = getattr(self, name), getattr(other, name)
            if (mine is None) != (theirs is None):
                return False
            if mine is not None and not numpy.array_equal(mine, theirs):
                return False
        return True

    def check(self) -> None:
        """Raise IbisError unless the table can be written as IBIS."""
        rows = self.voltage.size
        if rows < 2:
            raise IbisError(f"{rows} row(s), at least 2 are needed")
        if rows > MAX_ROWS:
            raise IbisError(f"{rows} rows, IBIS allows at most {MAX_ROWS}")
        for name in ("voltage",) + COLUMNS:
            values = getattr(self, name)
            if values is None:
                continue
            if values.size != rows:
                raise IbisError(f"{name} column has {values.size} rows, voltage has {rows}")
            bad = numpy.flatnonzero(~numpy.isfinite(values))
            if bad.size:
                index = int(bad[0])
                raise IbisError(f"{name} column row {index} is {values[index]!r}")
        bad = numpy.flatnonzero(numpy.diff(self.voltage) <= 0)
        if bad.size:
            index = int(bad[0]) + 1
            raise IbisError(
                f"voltage must be strictly increasing: row {index} ({self.voltage[index]!r}) "
                f"follows {self.voltage[index - 1]!r}"
            )

    def column(self, name: str) -> Table:
        if name not in COLUMNS:
            raise IbisError(f"column must be one of {', '.join(COLUMNS)}, got {name!r}")
        values = getattr(self, name)
        if values is None:
            raise IbisError(f"{name} column is NA")
        return Table([self.voltage], values, names=["voltage"], extrapolate=True)


@dataclass
class Model:
    name: str
    model_type: str
    voltage_range: tuple[float, float, float]
    temperature_range: tuple[float, float, float]
    tables: dict[str, IVTable]
    notes: list[str] = field(default_factory=list)


@dataclass
class Pin:
    name: str
    signal: str
    model: str


@dataclass
class IbisFile:
    file_name: str
    file_rev: str
    source: str
    notes: list[str]
    component: str
    manufacturer: str
    pins: list[Pin]
    models: list[Model]
    header_comment: list[str] = field(default_factory=list)


def format_number(value: float) -> str:
    # add zero so that -0.0 prints as 0.00000e+00
    return f"{float(value) + 0.0:.5e}"


def parse_number(token: str) -> float:
    """Read one IBIS number, with an optional scale suffix and unit."""
    match = NUMBER.fullmatch(token)
    if match is None:
        raise IbisError(f"{token!r} is not a number")
    mantissa, exponent, suffix = match.groups()
    exponent = int(exponent or 0)

    # split the suffix into scale and unit
    if suffix[:3].lower() == "meg":
        raise IbisError(f"{token!r}: 'meg' is a SPICE suffix, IBIS has none like it")
    if suffix[:1] == "M":
        raise IbisError(
            f"{token!r}: upper-case M is refused because IBIS and SPICE disagree on it "
            "(mega or milli); write the value in exponent notation"
        )
    if suffix[:1] in SCALES:
        exponent += SCALES[suffix[0]]
        suffix = suffix[1:]
    if suffix not in UNITS:
        raise IbisError(f"{token!r}: {suffix!r} is neither an IBIS scale suffix nor a unit")

    # rebuild the decimal text so the scale does not add a rounding step
    return float(f"{mantissa}e{exponent}")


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

    # models
    for model in ibis.models:
        lines += [
            "",
            _keyword("Model", model.name),
            *(_comment(text) for text in model.notes),
            f"{'Model_type':<{VALUE_COLUMN}}{model.model_type}",
            "",
            _values("| variable", ["typ", "min", "max"]),
            _values("[Temperature Range]", [format_number(v) for v in model.temperature_range]),
            _values("[Voltage Range]", [format_number(v) for v in model.voltage_range]),
        ]
        for keyword in TABLE_KEYWORDS:
            if keyword in model.tables:
                lines += ["", f"[{keyword}]", HEADER_COMMENT]
                lines += _table_rows(model.tables[keyword])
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


def read_ibs(path) -> IbisFile:
    path = Path(path)
    return _Reader(str(path), path.read_bytes()).read()


def _column_array(name: str, values) -> numpy.ndarray:
    try:
        array = numpy.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise IbisError(f"{name} column is not numeric: {error}") from None
    if array.ndim != 1:
        raise IbisError(f"{name} column must be one-dimensional, got shape {array.shape}")
    return array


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


def _table_rows(table: IVTable) -> list[str]:
    columns = [[format_number(v) for v in table.voltage]]
    for name in COLUMNS:
        values = getattr(table, name)
        columns.append(["NA"] * table.voltage.size if values is None else [format_number(v) for v in values])
    return [" ".join(f"{cell:>12}" for cell in row) for row in zip(*columns)]


# writer checks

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
        if not isinstance(table, IVTable):
            raise IbisError(f"{where} [{keyword}] is a {type(table).__name__}, not an IVTable")
        try:
            table.check()
        except IbisError as error:
            raise IbisError(f"{where} [{keyword}]: {error}") from None

        # rounding to 6 digits must not merge two voltages
        printed = [float(format_number(v)) for v in table.voltage]
        for row in range(1, len(printed)):
            if printed[row] <= printed[row - 1]:
                raise IbisError(
                    f"{where} [{keyword}]: rows {row - 1} and {row} print the same voltage, "
                    f"{format_number(table.voltage[row])}"
                )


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


# reader

def _normal(keyword: str) -> str:
    return " ".join(keyword.replace("_", " ").split()).lower()


KEYWORDS = {_normal(name): name for name in TABLE_KEYWORDS}
SINGLE_KEYWORDS = ("ibis ver", "comment char", "file name", "file rev", "source", "notes",
                   "component", "manufacturer", "package", "pin")
RANGE_KEYWORDS = ("temperature range", "voltage range")


@dataclass
class _ModelDraft:
    name: str
    line: int
    notes: list[str] = field(default_factory=list)
    model_type: str | None = None
    ranges: dict[str, tuple[float, float, float]] = field(default_factory=dict)
    tables: dict[str, IVTable] = field(default_factory=dict)
    taking_notes: bool = True


@dataclass
class _TableDraft:
    keyword: str
    line: int
    rows: list[tuple[float, float, float | None, float | None]] = field(default_factory=list)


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
        self.models: list[Model] = []
        self.model: _ModelDraft | None = None
        self.table: _TableDraft | None = None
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
        self.close_table()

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
        elif section == "table":
            self.read_row(tokens)
        elif section in ("package", "model") and self.is_number(tokens[0]):
            self.fail("table row outside a table keyword")
        elif section == "package":
            self.read_package(tokens)
        elif section == "model":
            if tokens[0].lower() != "model_type":
                self.fail(f"unknown sub-parameter {tokens[0]!r} in [Model]")
            if len(tokens) != 2:
                self.fail("Model_type takes one value")
            if self.model.model_type is not None:
                self.fail("Model_type appears twice")
            self.model.model_type = tokens[1]
        elif self.is_number(tokens[0]):
            self.fail("table row outside a table keyword")
        else:
            self.fail("unexpected text")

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
        rows = self.table.rows
        if len(tokens) != 4:
            self.fail(f"expected 4 columns (voltage, typ, min, max), found {len(tokens)}")
        if len(rows) == MAX_ROWS:
            self.fail(f"[{self.table.keyword}] has more than {MAX_ROWS} rows")
        voltage = self.value(tokens[0])
        typ = self.value(tokens[1])
        low = self.value(tokens[2], allow_na=True)
        high = self.value(tokens[3], allow_na=True)
        if rows:
            previous = rows[-1]
            if voltage <= previous[0]:
                self.fail(f"voltage {tokens[0]} is not above the row before it")
            for column, value, first in (("min", low, rows[0][2]), ("max", high, rows[0][3])):
                if (value is None) != (first is None):
                    self.fail(f"{column} column mixes NA and numbers")
        rows.append((voltage, typ, low, high))

    def value(self, token: str, allow_na: bool = False) -> float | None:
        if token.upper() == "NA":
            if allow_na:
                return None
            self.fail("NA is not allowed here")
        try:
            return parse_number(token)
        except IbisError as error:
            self.fail(str(error))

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
        voltage, typ, low, high = zip(*draft.rows)
        table = IVTable(
            numpy.array(voltage),
            numpy.array(typ),
            None if low[0] is None else numpy.array(low),
            None if high[0] is None else numpy.array(high),
        )
        try:
            table.check()
        except IbisError as error:
            self.fail(f"[{draft.keyword}]: {error}", draft.line)
        self.model.tables[draft.keyword] = table

    def close_model(self) -> None:
        self.close_table()
        draft = self.model
        if draft is None:
            return
        self.model = None
        if draft.model_type is None:
            self.fail(f"[Model] {draft.name} has no Model_type", draft.line)
        for keyword in RANGE_KEYWORDS:
            if keyword not in draft.ranges:
                self.fail(f"[Model] {draft.name} has no [{keyword.title()}]", draft.line)
        self.models.append(Model(
            name=draft.name,
            model_type=draft.model_type,
            voltage_range=draft.ranges["voltage range"],
            temperature_range=draft.ranges["temperature range"],
            tables=draft.tables,
            notes=draft.notes,
        ))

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
        )
