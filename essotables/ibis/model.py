"""IBIS 5.0 tables in memory"""

from dataclasses import dataclass, field

import numpy

from essotables.table import Table

TABLE_KEYWORDS = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp", "ISSO PD", "ISSO PU")
WAVE_KEYWORDS = ("Rising Waveform", "Falling Waveform")
COLUMNS = ("typ", "min", "max")
RESERVED_MODELS = ("POWER", "GND", "NC")
PACKAGE_PARAMETERS = ("R_pkg", "L_pkg", "C_pkg")
CAPACITANCES = ("C_comp", "C_comp_pullup", "C_comp_pulldown")
MAPPING_COLUMNS = ("pulldown_ref", "pullup_ref", "gnd_clamp_ref", "power_clamp_ref")
MAX_ROWS = 100
MAX_WAVE_ROWS = 1000

Triple = tuple[float, float, float]


class IbisError(ValueError):
    pass


class _MappingError(IbisError):
    """A [Pin Mapping] fault, with the index of the row at fault or None"""

    def __init__(self, row: int | None, message: str):
        super().__init__(message)
        self.row = row


class _Columns:
    """Shared body of the I-V and wave tables: one axis and typ, min and max columns."""

    AXIS = ""
    MAX_ROWS = 0
    EXTRAPOLATE = False

    def __post_init__(self):
        setattr(self, self.AXIS, _column_array(self.AXIS, getattr(self, self.AXIS)))
        for name in COLUMNS:
            values = getattr(self, name)
            if values is not None:
                setattr(self, name, _column_array(name, values))

    def __eq__(self, other):
        if type(other) is not type(self):
            return NotImplemented
        for name in (self.AXIS,) + COLUMNS:
            mine, theirs = getattr(self, name), getattr(other, name)
            if (mine is None) != (theirs is None):
                return False
            if mine is not None and not numpy.array_equal(mine, theirs):
                return False
        return True

    @property
    def axis(self) -> numpy.ndarray:
        return getattr(self, self.AXIS)

    def check(self) -> None:
        """Raise IbisError unless the table can be written as IBIS."""
        axis = self.axis
        rows = axis.size
        if rows < 2:
            raise IbisError(f"{rows} row(s), at least 2 are needed")
        if rows > self.MAX_ROWS:
            raise IbisError(f"{rows} rows, IBIS allows at most {self.MAX_ROWS}")
        if self.typ is None:
            raise IbisError("typ column is NA, IBIS needs typ")
        for name in (self.AXIS,) + COLUMNS:
            values = getattr(self, name)
            if values is None:
                continue
            if values.size != rows:
                raise IbisError(f"{name} column has {values.size} rows, {self.AXIS} has {rows}")
            bad = numpy.flatnonzero(~numpy.isfinite(values))
            if bad.size:
                index = int(bad[0])
                raise IbisError(f"{name} column row {index} is {values[index]!r}")
        bad = numpy.flatnonzero(numpy.diff(axis) <= 0)
        if bad.size:
            index = int(bad[0]) + 1
            raise IbisError(
                f"{self.AXIS} must be strictly increasing: row {index} ({axis[index]!r}) "
                f"follows {axis[index - 1]!r}"
            )

    def column(self, name: str) -> Table:
        if name not in COLUMNS:
            raise IbisError(f"column must be one of {', '.join(COLUMNS)}, got {name!r}")
        values = getattr(self, name)
        if values is None:
            raise IbisError(f"{name} column is NA")
        return Table([self.axis], values, names=[self.AXIS], extrapolate=self.EXTRAPOLATE)


@dataclass(eq=False)
class IVTable(_Columns):
    voltage: numpy.ndarray
    typ: numpy.ndarray
    min: numpy.ndarray | None = None
    max: numpy.ndarray | None = None

    AXIS = "voltage"
    MAX_ROWS = MAX_ROWS
    EXTRAPOLATE = True


@dataclass(eq=False)
class WaveTable(_Columns):
    time: numpy.ndarray
    typ: numpy.ndarray
    min: numpy.ndarray | None = None
    max: numpy.ndarray | None = None

    # a waveform holds no meaning outside its window, so lookups there fail
    AXIS = "time"
    MAX_ROWS = MAX_WAVE_ROWS
    EXTRAPOLATE = False


@dataclass
class Waveform:
    r_fixture: float
    v_fixture: Triple
    table: WaveTable
    composite: WaveTable | None = None


@dataclass
class Ramp:
    rising: tuple[Triple, Triple]
    falling: tuple[Triple, Triple]
    r_load: float = 50.0


@dataclass
class PinMapping:
    pin: str
    pulldown_ref: str
    pullup_ref: str
    gnd_clamp_ref: str
    power_clamp_ref: str


@dataclass
class Model:
    name: str
    model_type: str
    voltage_range: Triple
    temperature_range: Triple
    tables: dict[str, IVTable]
    notes: list[str] = field(default_factory=list)
    c_comp: Triple | None = None
    c_comp_pullup: Triple | None = None
    c_comp_pulldown: Triple | None = None
    ramp: Ramp | None = None
    rising: list[Waveform] = field(default_factory=list)
    falling: list[Waveform] = field(default_factory=list)

    def capacitances(self) -> dict[str, Triple]:
        values = (self.c_comp, self.c_comp_pullup, self.c_comp_pulldown)
        return {name: value for name, value in zip(CAPACITANCES, values) if value is not None}

    def waveforms(self) -> list[tuple[str, int, Waveform]]:
        return [(keyword, number, waveform)
                for keyword, waves in zip(WAVE_KEYWORDS, (self.rising, self.falling))
                for number, waveform in enumerate(waves, 1)]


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
    pin_mapping: list[PinMapping] = field(default_factory=list)


def format_number(value: float) -> str:
    # add zero so that -0.0 prints as 0.00000e+00
    return f"{float(value) + 0.0:.5e}"


def _column_array(name: str, values) -> numpy.ndarray:
    try:
        array = numpy.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise IbisError(f"{name} column is not numeric: {error}") from None
    if array.ndim != 1:
        raise IbisError(f"{name} column must be one-dimensional, got shape {array.shape}")
    return array
