"""Device tables of the gate-driven model"""

from dataclasses import dataclass

import numpy

from essotables.engine.decks import render
from essotables.engine.kit import Corner
from essotables.engine.pool import Point
from essotables.measure.dc import MeasureError
from essotables.measure.roles import ROLES, Roles
from essotables.table import Table

# grid step of each library, chosen from the unseen points of the tables (scripts/device_step.py)
STEPS = {"esso_io_1v8": 0.06, "esso_io_3v3": 0.03}

# Vgs and Vds of the tables as shares of the domain's highest Vcc, in the frame of an n device
GATE_RANGE = (-0.15, 1.2)
DRAIN_RANGE = (-0.3, 1.25)

# small-signal frequency of the capacitance lines
FREQUENCY = 1e6

# lowest Vds of the drain line, as a share of the domain's highest Vcc: further down, the channel turns on in
# reverse and its intrinsic current swamps the overlap, so the line's last capacitances are held beyond it
DRAIN_LINE_LOW = -0.1

# largest share of its full scale by which a table may miss a direct operating point between its rows
UNSEEN_BOUND_PCT = 0.5


@dataclass(frozen=True)
class Grid:
    """Vgs (x) and Vds (y) of the tables, both on one lattice of the step"""
    gate: numpy.ndarray
    drain: numpy.ndarray
    step: float
    span: float

    @classmethod
    def of(cls, span: float, step: float) -> "Grid":
        if not (step > 0 and span > 0):
            raise MeasureError(f"a device grid needs a positive step and span, got {step} V and {span} V")

        def axis(low: float, high: float) -> numpy.ndarray:
            # a range end on the lattice stays where it is, whatever the rounding of the product
            first = int(numpy.floor(low * span / step + 1e-9))
            last = int(numpy.ceil(high * span / step - 1e-9))
            return numpy.round(numpy.arange(first, last + 1) * step, 9)

        return cls(axis(*GATE_RANGE), axis(*DRAIN_RANGE), step, span)

    @property
    def centres(self) -> "Grid":
        """The midpoint of every cell, off the grid in both axes, the last interval of each included"""
        return Grid(numpy.round(self.gate[:-1] + self.step / 2, 9), numpy.round(self.drain[:-1] + self.step / 2, 9),
                    self.step, self.span)

    def sweep(self) -> str:
        # the drain is the inner sweep, so a vector reshapes to [gate, drain]
        return (f"dc vdrain {float(self.drain[0])!r} {float(self.drain[-1])!r} {self.step!r} "
                f"vgate {float(self.gate[0])!r} {float(self.gate[-1])!r} {self.step!r}")

    @property
    def size(self) -> int:
        return self.gate.size * self.drain.size

    @property
    def source_line(self) -> numpy.ndarray:
        """Gate voltages of the gate-source overlap line, the channel off"""
        return self.gate[self.gate <= 1e-9]

    @property
    def drain_line(self) -> numpy.ndarray:
        """Drain voltages of the gate-drain overlap and junction line, the channel off both ways"""
        return self.drain[self.drain >= DRAIN_LINE_LOW * self.span - 1e-9]


@dataclass
class DeviceTable:
    """One device in the frame of an n device: currents and charges on the grid, and the capacitances beside them

    A p device is described by Vsg, Vsd and the current from source to drain, so both polarities share one form.
    Charges are those of the gate and the drain terminals, the source taking the rest, because the body is tied
    to the source in every driver.
    """
    role: str
    instance: str
    polarity: str
    gate: numpy.ndarray
    drain: numpy.ndarray
    current: numpy.ndarray
    gate_charge: numpy.ndarray
    drain_charge: numpy.ndarray
    overlap_drain: tuple[numpy.ndarray, numpy.ndarray]
    overlap_source: tuple[numpy.ndarray, numpy.ndarray]
    junction: tuple[numpy.ndarray, numpy.ndarray]

    @property
    def full_current(self) -> float:
        return float(numpy.max(numpy.abs(self.current)))


def sign(polarity: str) -> float:
    return 1.0 if polarity == "n" else -1.0


def deck(cell: str, corner: Corner, header: str, roles: Roles) -> str:
    """The six devices in fixtures of their own, swept together"""
    devices = []
    for role in ROLES:
        device = roles.devices[role]
        devices.append(dict(role=role, name=device.name, suffix="" if device.polarity == "n" else "p",
                            line=device.line(f"{role}_d", f"{role}_g", f"{role}_s", "0", name=f"x{role}")))
    saves = dict.fromkeys(dc_vectors(roles) + ac_vectors())
    return render("devices.spice", cell=cell, corner=corner, header=header, devices=devices, saves=" ".join(saves))


def parameter(roles: Roles, role: str, name: str) -> str:
    """The vector of an operating-point value of a device inside its kit subcircuit"""
    return f"@m.x{role}.m{roles.devices[role].model}[{name}]".lower()


def dc_vectors(roles: Roles) -> tuple[str, ...]:
    names = ["v(x)", "v(y)"]
    for role in ROLES:
        names += [f"v{role}_d#branch", parameter(roles, role, "qg"), parameter(roles, role, "qd")]
    return tuple(names)


def ac_vectors() -> tuple[str, ...]:
    return tuple(name for role in ROLES for name in (f"v{role}_g#branch", f"v{role}_d#branch"))


def _alters(gate: float, drain: float, excited: str | None) -> tuple:
    return (("vgate", float(gate)), ("vdrain", float(drain)),
            ("@vdrain[acmag]", 1.0 if excited == "drain" else 0.0),
            ("@vsource[acmag]", 1.0 if excited == "source" else 0.0))


def points(roles: Roles, grid: Grid) -> dict[str, Point]:
    """The grid and its centres as DC sweeps, and the two capacitance lines point by point"""
    found = {
        "devices.grid": Point(_alters(0.0, 0.0, None), grid.sweep(), dc_vectors(roles), grid.size + 10),
        "devices.centres": Point(_alters(0.0, 0.0, None), grid.centres.sweep(), dc_vectors(roles),
                                 grid.centres.size + 10),
    }
    analysis = f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}"
    for index, drain in enumerate(grid.drain_line):
        found[f"devices.drain.{index}"] = Point(_alters(0.0, drain, "drain"), analysis, ac_vectors(), 10)
    for index, gate in enumerate(grid.source_line):
        found[f"devices.source.{index}"] = Point(_alters(gate, 0.0, "source"), analysis, ac_vectors(), 10)
    return found


def _on_grid(vectors: dict, name: str, expected: numpy.ndarray, where: str) -> None:
    values = numpy.asarray(vectors[name], dtype=float)
    if values.shape != expected.shape or numpy.max(numpy.abs(values - expected)) > 1e-6:
        raise MeasureError(f"{where}: {name} does not run over the grid of the sweep")


def swept(roles: Roles, grid: Grid, vectors: dict, where: str) -> dict[str, dict[str, numpy.ndarray]]:
    """Drain current and intrinsic charges of every device on a grid, [gate, drain], in the frame of an n device

    The kit's models report the charges of a p device already in that frame, so only its current changes sign.
    """
    gate, drain = numpy.meshgrid(grid.gate, grid.drain, indexing="ij")
    missing = [name for name in dc_vectors(roles) if name not in vectors]
    if missing:
        raise MeasureError(f"{where} holds no {', '.join(missing)}")
    _on_grid(vectors, "v(x)", gate.ravel(), where)
    _on_grid(vectors, "v(y)", drain.ravel(), where)
    shape = (grid.gate.size, grid.drain.size)
    found = {}
    for role in ROLES:
        polarity = roles.devices[role].polarity
        found[role] = {
            "current": sign(polarity) * numpy.asarray(vectors[f"v{role}_d#branch"], dtype=float).reshape(shape),
            "qg": numpy.asarray(vectors[parameter(roles, role, "qg")], dtype=float).reshape(shape),
            "qd": numpy.asarray(vectors[parameter(roles, role, "qd")], dtype=float).reshape(shape),
        }
    return found


def capacitance(vectors: dict, name: str, polarity: str, where: str) -> float:
    """dQ/dV of a terminal from its meter's current, for a unit excitation of the frame's own sign"""
    if name not in vectors or len(vectors[name]) != 1:
        raise MeasureError(f"{where} holds no single value of {name}")
    return float(numpy.imag(vectors[name][0])) / (2 * numpy.pi * FREQUENCY * sign(polarity))


def charge_of(voltage: numpy.ndarray, capacitance: numpy.ndarray, at) -> numpy.ndarray:
    """The integral of a sampled capacitance from 0 V, the end capacitance held beyond the samples"""
    voltage = numpy.asarray(voltage, dtype=float)
    capacitance = numpy.asarray(capacitance, dtype=float)
    if voltage.size < 2 or numpy.any(numpy.diff(voltage) <= 0) or capacitance.shape != voltage.shape:
        raise MeasureError("a capacitance line needs at least two increasing voltages and a value at each")
    running = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * numpy.diff(voltage))])

    def integral(value):
        value = numpy.asarray(value, dtype=float)
        below = running[0] + (value - voltage[0]) * capacitance[0]
        above = running[-1] + (value - voltage[-1]) * capacitance[-1]

        # between samples the capacitance is linear, so the charge is quadratic
        index = numpy.clip(numpy.searchsorted(voltage, value, side="right") - 1, 0, voltage.size - 2)
        offset = value - voltage[index]
        slope = (capacitance[index + 1] - capacitance[index]) / (voltage[index + 1] - voltage[index])
        inside = running[index] + capacitance[index] * offset + 0.5 * slope * offset ** 2
        return numpy.where(value < voltage[0], below, numpy.where(value > voltage[-1], above, inside))

    return integral(at) - integral(0.0)


def lines(roles: Roles, grid: Grid, results: dict, intrinsic: dict) -> dict[str, dict[str, tuple]]:
    """Gate-drain and gate-source overlap and drain junction capacitance of every device, from the AC lines

    The drain line holds the gate at the source, so the channel is off and the gate current is overlap alone;
    the intrinsic part that the DC sweep gives is taken off all the same. The source line excites the source with
    the body held, which an off channel does not couple to the gate.
    """
    found = {}
    zero = int(numpy.argmin(numpy.abs(grid.gate)))
    if abs(grid.gate[zero]) > 1e-9:
        raise MeasureError("the device grid holds no Vgs of 0 V for the drain line")
    for role in ROLES:
        polarity = roles.devices[role].polarity
        line = numpy.isin(grid.drain, grid.drain_line)
        qg = numpy.gradient(intrinsic[role]["qg"][zero], grid.drain)[line]
        qd = numpy.gradient(intrinsic[role]["qd"][zero], grid.drain)[line]
        gate_drain, drain_drain = [], []
        for index in range(grid.drain_line.size):
            where = f"devices.drain.{index}"
            vectors = results.get(where)
            if vectors is None:
                raise MeasureError(f"the device run holds no {where}")
            gate_drain.append(capacitance(vectors, f"v{role}_g#branch", polarity, where))
            drain_drain.append(capacitance(vectors, f"v{role}_d#branch", polarity, where))
        overlap = qg - numpy.array(gate_drain)
        junction = numpy.array(drain_drain) - qd - overlap
        source = []
        for index in range(grid.source_line.size):
            where = f"devices.source.{index}"
            vectors = results.get(where)
            if vectors is None:
                raise MeasureError(f"the device run holds no {where}")
            source.append(-capacitance(vectors, f"v{role}_g#branch", polarity, where))
        # the drain line runs Vgd = -Vds, so its overlap is taken over increasing Vgd
        found[role] = {"overlap_drain": (-grid.drain_line[::-1], overlap[::-1]),
                       "overlap_source": (grid.source_line, numpy.array(source)),
                       "junction": (grid.drain_line, junction)}
    return found


def charges(grid: Grid, intrinsic: dict, capacitances: dict) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Gate and drain terminal charges on a grid: intrinsic, overlap and drain junction"""
    gate, drain = numpy.meshgrid(grid.gate, grid.drain, indexing="ij")
    overlap_drain = charge_of(*capacitances["overlap_drain"], gate - drain)
    overlap_source = charge_of(*capacitances["overlap_source"], gate)
    junction = charge_of(*capacitances["junction"], drain)
    return (intrinsic["qg"] + overlap_source + overlap_drain, intrinsic["qd"] - overlap_drain + junction)


def reduce(roles: Roles, grid: Grid, results: dict) -> dict[str, DeviceTable]:
    """The tables of every device from one run of the device deck"""
    if "devices.grid" not in results:
        raise MeasureError("the device run holds no grid sweep")
    intrinsic = swept(roles, grid, results["devices.grid"], "devices.grid")
    found = {}
    for role, capacitances in lines(roles, grid, results, intrinsic).items():
        gate_charge, drain_charge = charges(grid, intrinsic[role], capacitances)
        device = roles.devices[role]
        found[role] = DeviceTable(role, device.name, device.polarity, grid.gate, grid.drain,
                                  intrinsic[role]["current"], gate_charge, drain_charge,
                                  capacitances["overlap_drain"], capacitances["overlap_source"],
                                  capacitances["junction"])
    return found


def direct(roles: Roles, grid: Grid, results: dict) -> dict[str, dict[str, numpy.ndarray]]:
    """Current and terminal charges of every device at the centres of the grid's cells, straight from ngspice"""
    if "devices.grid" not in results or "devices.centres" not in results:
        raise MeasureError("the device run holds no grid or centre sweep")
    intrinsic = swept(roles, grid, results["devices.grid"], "devices.grid")
    centres = grid.centres
    between = swept(roles, centres, results["devices.centres"], "devices.centres")
    found = {}
    for role, capacitances in lines(roles, grid, results, intrinsic).items():
        gate_charge, drain_charge = charges(centres, between[role], capacitances)
        found[role] = {"current": between[role]["current"], "gate_charge": gate_charge, "drain_charge": drain_charge}
    return found


@dataclass(frozen=True)
class Unseen:
    """The worst point of one table between its rows, in percent of the table's full scale"""
    role: str
    table: str
    gate: float
    drain: float
    value: float
    direct: float
    percent: float


def unseen(tables: dict[str, dict[str, tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]]], centres: Grid,
           found: dict[str, dict[str, numpy.ndarray]]) -> list[Unseen]:
    """Each table against direct operating points at the centres of its cells, the worst point of each

    A table is (Vgs axis, Vds axis, values[gate, drain]); the scale of a current is its largest magnitude and that
    of a charge its range, so that an error reads against what the device swings through.
    """
    worst = []
    gate, drain = numpy.meshgrid(centres.gate, centres.drain, indexing="ij")
    for role in ROLES:
        if role not in tables or role not in found:
            raise MeasureError(f"no table or direct run of the {role} device")
        for name, (x, y, values) in tables[role].items():
            if name not in found[role]:
                raise MeasureError(f"no direct run of the {role} {name}")
            if x[0] > centres.gate[0] or x[-1] < centres.gate[-1] or y[0] > centres.drain[0] or y[-1] < centres.drain[-1]:
                raise MeasureError(f"the {role} {name} table does not cover the points it is checked at")
            table = Table([x, y], values, names=["Vgs", "Vds"])(gate, drain)
            expected = numpy.asarray(found[role][name], dtype=float)
            if expected.shape != table.shape or not numpy.all(numpy.isfinite(expected)):
                raise MeasureError(f"the direct {role} {name} does not fill the centres of the grid")
            scale = (numpy.max(numpy.abs(values)) if name == "current" else numpy.ptp(values))
            if not scale > 0:
                raise MeasureError(f"the {role} {name} table is flat, so it has no scale")
            error = numpy.abs(table - expected) / scale
            index = numpy.unravel_index(int(numpy.argmax(error)), error.shape)
            worst.append(Unseen(role, name, float(gate[index]), float(drain[index]), float(table[index]),
                                float(expected[index]), 100.0 * float(error[index])))
    return worst


def table_set(table: DeviceTable) -> dict[str, tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]]:
    return {"current": (table.gate, table.drain, table.current),
            "gate_charge": (table.gate, table.drain, table.gate_charge),
            "drain_charge": (table.gate, table.drain, table.drain_charge)}
